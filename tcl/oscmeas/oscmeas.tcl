package require Tcl 8.6
package provide oscmeas 1.0

namespace eval oscmeas {
    # maximum time step of the trim and model benches' whole-IP runs (doc/time_steps.rst)
    variable whole_step 10p
}

# reading wrdata tables

proc oscmeas::read_table {path {columns {}} {scale time}} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header -1
    foreach line $lines {
        incr header
        if {[string trim $line] ne ""} break
    }
    set names [regexp -all -inline {\S+} [lindex $lines $header]]
    if {[lindex $names 0] ne $scale} {
        error "$path: the header does not begin with $scale"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: the header names a column twice"
    }
    foreach name $columns {
        if {$name ni $names} {
            error "$path: no column $name in the header"
        }
    }

    set width [llength $names]
    foreach name $names {
        set column($name) {}
    }
    set number [expr {$header + 1}]
    foreach line [lrange $lines $header+1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {[^-+.0-9eE \t\r]|(?:^|\s)[-+]?0\d} $line]} {
            foreach field [regexp -all -inline {\S+} $line] {
                if {![is_number $field]} {
                    error "$path line $number: \"$field\" is not a number"
                }
            }
        }
        if {[llength $line] != $width} {
            error "$path line $number: [llength $line] fields under a header of $width"
        }
        foreach field $line name $names {
            if {![string is double -strict $field]} {
                error "$path line $number: $name reads \"$field\", not a number"
            }
            lappend column($name) $field
        }
    }
    if {[llength $column($scale)] < 2} {
        error "$path: fewer than two rows"
    }

    set previous [lindex $column($scale) 0]
    foreach value [lrange $column($scale) 1 end] {
        if {$value <= $previous} {
            error "$path: $scale does not increase ($value after $previous)"
        }
        set previous $value
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

proc oscmeas::is_number {text} {
    # leading zeros are refused because Tcl reads 010 as octal
    regexp {^[-+]?(?:(?:[1-9]\d*|0)(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?$} $text
}

proc oscmeas::measure_file {path columns command {scale time}} {
    set table [read_table $path $columns $scale]
    if {[catch {{*}$command $table} result]} {
        error "$path: $result"
    }
    return $result
}

proc oscmeas::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc oscmeas::figure_lines {figures names} {
    set lines {}
    foreach name $names {
        lappend lines [format "%s = %.6g" $name [dict get $figures $name]]
    }
    return [join $lines \n]
}

# waveform arithmetic

proc oscmeas::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set rising [expr {$direction eq "rise"}]
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$rising ? ($v0 < $level && $v >= $level) : ($v0 >= $level && $v < $level)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

proc oscmeas::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time s is outside the run"
    }
    set index [lsearch -sorted -increasing -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

proc oscmeas::average {times values from} {
    set end [lindex $times end]
    if {$from < [lindex $times 0] || $from >= $end} {
        error "averaging window from $from s is outside the run"
    }
    set index [lsearch -sorted -increasing -real -bisect $times $from]
    set t0 $from
    set v0 [value_at $times $values $from]
    set area 0.0
    foreach t [lrange $times $index+1 end] v [lrange $values $index+1 end] {
        set area [expr {$area + 0.5 * ($v + $v0) * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    expr {$area / ($end - $from)}
}

proc oscmeas::edges_from {edges time} {
    lmap edge $edges {
        if {$edge < $time} continue
        set edge
    }
}

proc oscmeas::intervals {edges} {
    lmap earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        expr {$later - $earlier}
    }
}

proc oscmeas::median {numbers} {
    if {[llength $numbers] == 0} {
        error "median of no numbers"
    }
    set sorted [lsort -real $numbers]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}
}

proc oscmeas::mean_frequency {edges first count} {
    if {$first < 0 || $first + $count >= [llength $edges]} {
        error "[llength $edges] rising clk edges, [expr {$first + $count + 1}] needed"
    }
    expr {$count / ([lindex $edges $first+$count] - [lindex $edges $first])}
}

proc oscmeas::supply {table} {
    set level [lindex [dict get $table v(sup)] end]
    if {$level <= 0} {
        error "v(sup) ends at $level V"
    }
    return $level
}

proc oscmeas::enable_time {table level} {
    set rises [crossings [dict get $table time] [dict get $table v(en)] $level rise]
    if {[llength $rises] == 0} {
        error "en never rises through $level V"
    }
    lindex $rises 0
}

# clock

# eight periods after six read within 0.006 % of twenty after five (time-step study references)
proc oscmeas::clock_figures {table {skip 6} {count 8}} {
    set times [dict get $table time]
    set clock [dict get $table v(clk)]
    set supply [supply $table]
    set half [expr {$supply / 2.0}]
    set start [enable_time $table $half]

    set rises [edges_from [crossings $times $clock $half rise] $start]
    set falls [edges_from [crossings $times $clock $half fall] $start]
    set frequency [mean_frequency $rises $skip $count]
    set period [expr {1.0 / $frequency}]
    set first [lindex $rises $skip]
    set last [lindex $rises $skip+$count]

    set high 0.0
    foreach rise [lrange $rises $skip [expr {$skip + $count - 1}]] {
        set fall [lindex [edges_from $falls $rise] 0]
        set high [expr {$high + $fall - $rise}]
    }

    set window [lmap time $times value $clock {
        if {$time < $first || $time > $last} continue
        set value
    }]
    set swing [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]

    dict create \
        freq_mhz [expr {$frequency * 1e-6}] \
        period_ns [expr {$period * 1e9}] \
        duty_pct [expr {100.0 * $high / $count / $period}] \
        swing_pct [expr {100.0 * $swing / $supply}]
}

# The drift of a trimmed code reads 8 periods after 10. After 6, the clock is still
# settling by about 0.01 %, and slow code 25 read 3.999 % where it settles at 4.007 %.
proc oscmeas::settled_clock_figures {table} {
    clock_figures $table 10 8
}

proc oscmeas::deviation {point reference} {
    if {$point <= 0 || $reference <= 0} {
        error "frequencies must be positive ($point, $reference)"
    }
    expr {100.0 * abs(double($point) / $reference - 1.0)}
}

# start-up

proc oscmeas::reach_time {times values level tolerance} {
    # a ramp that ends exactly at the level can print a hair below it,
    # so coming within the tolerance counts as reaching it
    set top [tcl::mathfunc::max {*}$values]
    if {$top >= $level} {
        set target $level
    } elseif {$top >= $level - $tolerance} {
        set target [expr {$level - $tolerance}]
    } else {
        error "v(sup) peaks at $top V and never reaches $level V"
    }
    if {[lindex $values 0] >= $target} {
        return [lindex $times 0]
    }
    lindex [crossings $times $values $target rise] 0
}

proc oscmeas::startup_figures {table} {
    set times [dict get $table time]
    set clock [dict get $table v(clk)]
    set bias [dict get $table bias]
    set t108 [reach_time $times [dict get $table v(sup)] 1.08 0.001]
    set half [expr {[supply $table] / 2.0}]
    set rises [crossings $times $clock $half rise]

    # three periods from t108 + 2 us, twenty at the end
    set early [edges_from $rises [expr {$t108 + 2e-6}]]
    set early_frequency [mean_frequency $early 0 3]
    if {[llength $rises] < 21} {
        error "[llength $rises] rising clk edges in the run, 21 needed for the last twenty periods"
    }
    set final_frequency [mean_frequency $rises [expr {[llength $rises] - 21}] 20]
    if {[lindex $early 3] > [lindex $rises end-20]} {
        error "the run is too short: the periods at t108 + 2 us overlap the last twenty"
    }

    set early_bias [value_at $times $bias [expr {$t108 + 1e-6}]]
    set final_bias [average $times $bias [expr {[lindex $times end] - 100e-9}]]
    if {$final_bias == 0} {
        error "bias averages zero over the last 100 ns"
    }

    dict create \
        error_pct [deviation $early_frequency $final_frequency] \
        bias_pct [expr {100.0 * $early_bias / $final_bias}] \
        t108_us [expr {$t108 * 1e6}]
}

# supply dip

proc oscmeas::dip_figures {table {skip 10} {count 10}} {
    set times [dict get $table time]
    set clock [dict get $table v(clk)]
    set sup [dict get $table v(sup)]
    set half [expr {[supply $table] / 2.0}]
    set start [enable_time $table $half]

    # the dip starts where the supply leaves its first level by 10 mV
    set first [lindex $sup 0]
    set dip [lindex [crossings $times $sup [expr {$first - 0.01}] fall] 0]
    if {$dip eq ""} {
        error "v(sup) never dips below its first level of $first V"
    }
    set low [tcl::mathfunc::min {*}$sup]
    set bottom [lsearch -exact -real $sup $low]
    set back [reach_time [lrange $times $bottom end] [lrange $sup $bottom end] 1.08 0.001]

    # the clock settles over about ten periods after en, so the reference skips them
    set rises [edges_from [crossings $times $clock $half rise] $start]
    set before [mean_frequency $rises $skip $count]
    if {[lindex $rises $skip+$count] > $dip} {
        error "the periods before the dip end after it starts"
    }

    set late [edges_from $rises [expr {$back + 2e-6}]]
    if {[llength $late] < 4} {
        error "[llength $late] rising clk edges from 2 us after the supply is back at 1.08 V, 4 needed"
    }
    set after [mean_frequency $late 0 3]

    dict create \
        error_pct [deviation $after $before] \
        freq_before_mhz [expr {$before * 1e-6}] \
        freq_after_mhz [expr {$after * 1e-6}] \
        back_us [expr {$back * 1e6}] \
        low_v $low
}

# enable

proc oscmeas::pulse_widths {times values start supply} {
    set low [expr {0.1 * $supply}]
    set half [expr {0.5 * $supply}]
    set high [expr {0.9 * $supply}]
    set index [lsearch -sorted -increasing -real -bisect $times $start]
    set t0 $start
    set v0 [value_at $times $values $start]
    set above [expr {$v0 >= $half}]
    set rail [expr {$above ? $v0 >= $high : $v0 <= $low}]
    set away 0
    set edge {}
    set widths {}

    foreach t [lrange $times $index+1 end] v [lrange $values $index+1 end] {
        if {($v >= $half) != $above} {
            set crossing [expr {$t0 + ($half - $v0) * ($t - $t0) / ($v - $v0)}]
            if {$edge ne ""} {
                lappend widths [expr {$crossing - $edge}]
            }
            set edge $crossing
            set above [expr {!$above}]
            set rail [expr {$above ? $v >= $high : $v <= $low}]
            set away 0
        } else {
            set inside [expr {$above ? $v >= $high : $v <= $low}]
            if {$rail && !$inside} {
                set away 1
            } elseif {$away && $inside} {
                # a runt left the rail and came back without reaching half supply
                lappend widths 0.0
                set away 0
            }
            set rail $inside
        }
        set t0 $t
        set v0 $v
    }
    return $widths
}

proc oscmeas::nominal_period {table} {
    set supply [supply $table]
    set rises [crossings [dict get $table time] [dict get $table v(clk)] [expr {$supply / 2.0}] rise]
    if {[llength $rises] < 3} {
        error "[llength $rises] rising clk edges in the run, 3 needed for the nominal period"
    }
    median [intervals $rises]
}

proc oscmeas::enable_figures {table nominal} {
    set times [dict get $table time]
    set clock [dict get $table v(clk)]
    set supply [supply $table]
    set start [enable_time $table [expr {$supply / 2.0}]]

    set widths [pulse_widths $times $clock $start $supply]
    if {[llength $widths] == 0} {
        error "no whole clk pulse after en rises"
    }

    dict create \
        min_pulse_pct [expr {100.0 * [tcl::mathfunc::min {*}$widths] / $nominal}] \
        pulses [llength $widths]
}

# ramp capacitance

proc oscmeas::ramp_crossing {table {count 4}} {
    set times [dict get $table time]
    set ramp [dict get $table v(xdut.ramp_a)]
    set difference [lmap value $ramp reference [dict get $table v(xdut.vrep)] {
        expr {$value - $reference}
    }]
    set found [crossings $times $difference 0.0 rise]
    if {[llength $found] < $count} {
        error "ramp a crosses vrep [llength $found] times, $count needed"
    }
    set time [lindex $found $count-1]

    # slope over 100 ps either side of the crossing
    set before [value_at $times $ramp [expr {$time - 100e-12}]]
    set after [value_at $times $ramp [expr {$time + 100e-12}]]
    set slope [expr {($after - $before) / 200e-12}]
    if {$slope <= 0} {
        error "ramp a does not rise through its crossing"
    }
    set current [expr {abs([value_at $times [dict get $table i_ramp] $time])}]
    if {$current == 0} {
        error "no ramp current at the crossing"
    }
    dict create time $time slope $slope capacitance [expr {$current / $slope}] \
        carea [lindex [dict get $table v(carea)] 0]
}

proc oscmeas::cmim_share {nominal scaled} {
    set first [ramp_crossing $nominal]
    set second [ramp_crossing $scaled]
    set factor [expr {double([dict get $second carea]) / [dict get $first carea]}]
    if {abs($factor - 1.0) < 0.01} {
        error "the scaled run's cap_cmim differs by [format %.3g [expr {100.0 * ($factor - 1.0)}]] %, too little to read"
    }
    set c1 [dict get $first capacitance]
    set c2 [dict get $second capacitance]
    dict create \
        cap_ff [expr {1e15 * $c1}] \
        cmim_pct [expr {100.0 * ($c2 / $c1 - 1.0) / ($factor - 1.0)}]
}

# trim search

# The period is close to a + b * code, so the code nearest the target is
# predicted from the two measured codes around it, then checked against its
# neighbours and walked towards the better one.
# Codes 16 and 24 are the default prediction points because code 8 gives too
# few clock edges at slow within its 350 ns deck.
proc oscmeas::trim_search {command measured_name {target 100.0} {first {16 24}}} {
    upvar 1 $measured_name measured
    if {[dict size $measured] < 2} {
        trim_measure $command $first measured
    }

    set centre [trim_predict $measured $target]
    for {set walk 0} {$walk < 32} {incr walk} {
        set codes [trim_neighbours $centre]
        trim_measure $command $codes measured
        set best [trim_nearest $measured $codes $target]
        if {$best == $centre} {
            return [trim_landing $measured $best $target]
        }
        set centre $best
    }
    error "trim search walked 32 codes without settling"
}

proc oscmeas::trim_predict {measured target} {
    set points [lsort -integer -stride 2 -index 0 $measured]
    if {[llength $points] < 4} {
        error "trim prediction needs two measured codes, got [expr {[llength $points] / 2}]"
    }

    # interpolate between the pair around the target, else extend the end pair nearer to it
    set pair {}
    foreach {c1 f1} [lrange $points 0 end-2] {c2 f2} [lrange $points 2 end] {
        if {($f1 - $target) * ($f2 - $target) <= 0} {
            set pair [list $c1 $f1 $c2 $f2]
            break
        }
    }
    if {$pair eq ""} {
        set first [lrange $points 0 3]
        set last [lrange $points end-3 end]
        if {abs([lindex $points 1] - $target) <= abs([lindex $points end] - $target)} {
            set pair $first
        } else {
            set pair $last
        }
    }

    lassign $pair c1 f1 c2 f2
    set slope [expr {(1.0 / $f2 - 1.0 / $f1) / ($c2 - $c1)}]
    if {$slope == 0} {
        error "codes $c1 and $c2 measured the same frequency, no trim slope"
    }
    set code [expr {round($c1 + (1.0 / $target - 1.0 / $f1) / $slope)}]
    expr {min(31, max(0, $code))}
}

proc oscmeas::trim_neighbours {code} {
    lmap candidate [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$candidate < 0 || $candidate > 31} continue
        set candidate
    }
}

# ties go to the lower code
proc oscmeas::trim_nearest {measured codes target} {
    set best {}
    foreach code [lsort -integer $codes] {
        set distance [expr {abs([dict get $measured $code] / $target - 1.0)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

proc oscmeas::trim_landing {measured code target} {
    set frequency [dict get $measured $code]
    set result [dict create code $code error_pct [expr {100.0 * abs($frequency / $target - 1.0)}]]
    if {$code > 0} {
        dict set result step_down_pct [expr {100.0 * (1.0 - [dict get $measured [expr {$code - 1}]] / $frequency)}]
    }
    if {$code < 31} {
        dict set result step_up_pct [expr {100.0 * ([dict get $measured [expr {$code + 1}]] / $frequency - 1.0)}]
    }
    return $result
}

proc oscmeas::trim_span {command measured_name} {
    upvar 1 $measured_name measured
    lassign [trim_measure $command {0 16 31} measured] low middle high
    dict create \
        span_low_pct [expr {100.0 * (1.0 - $low / $middle)}] \
        span_high_pct [expr {100.0 * ($high / $middle - 1.0)}]
}

# The command is given every code still to run at once and returns their
# frequencies in the same order, so that it can simulate them side by side.
proc oscmeas::trim_measure {command codes measured_name} {
    upvar 1 $measured_name measured
    set pending {}
    foreach code $codes {
        if {![dict exists $measured $code] && $code ni $pending} {
            lappend pending $code
        }
    }

    if {[llength $pending] > 0} {
        set frequencies [{*}$command $pending]
        if {![string is list $frequencies] || [llength $frequencies] != [llength $pending]} {
            error "codes $pending measured \"$frequencies\", not one frequency each"
        }
        foreach code $pending frequency $frequencies {
            if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < 1e300)} {
                error "code $code measured \"$frequency\", not a positive frequency"
            }
        }
        foreach code $pending frequency $frequencies {
            dict set measured $code $frequency
        }
    }

    lmap code $codes {dict get $measured $code}
}

proc oscmeas::strip_includes {text} {
    join [lsearch -all -inline -not -regexp [split $text \n] {(?i)^\s*\.include\s}] \n
}

# 15 rising edges after en, and codes below 12 run down to 65 MHz at slow
proc oscmeas::trim_stop {code} {
    expr {$code < 12 ? "270n" : "230n"}
}

# a deck's control block around the lines given, one thread, wrdata with a single scale
proc oscmeas::control {lines {digits 7}} {
    concat [list "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=$digits"] $lines [list "quit" ".endc" ".end"]
}

# control lines that set vpd's pwl to the times and levels given, as a vector
proc oscmeas::pd_schedule {values} {
    set lines [list "let schedule = vector([llength $values])"]
    set index 0
    foreach value $values {
        lappend lines "let schedule\[$index\] = $value"
        incr index
    }
    lappend lines "alter @vpd\[pwl\] = schedule"
}

# the whole IP in the harness, from a bench command's settings
proc oscmeas::whole_setup {root} {
    set stdcell [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set setup [dict create \
        header [file normalize [setting SIGNOFF_HEADER]] \
        netlist [file normalize [setting SIGNOFF_NETLIST]] \
        stdcell $stdcell \
        harness [file join $root benches harness.inc] \
        top [read_text [file join $root cells osc_top.spice]]]
    foreach key {header netlist stdcell harness} {
        if {![file isfile [dict get $setup $key]]} {
            error "[dict get $setup $key]: no such file"
        }
    }
    return $setup
}

# a whole-IP deck's title, models, cells and harness
proc oscmeas::whole_lines {setup title} {
    set lines [list $title]
    foreach key {header netlist stdcell} {
        lappend lines ".include \"[dict get $setup $key]\""
    }
    lappend lines [string trim [strip_includes [dict get $setup top]]] \
        ".include \"[dict get $setup harness]\"" \
        "" \
        "vsup sup 0 {vdd}"
}

proc oscmeas::trim_deck {setup code data {point {}}} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code $code is outside 0..31"
    }
    # wrdata keeps quotes as part of the file name, so the path goes bare
    if {[regexp {\s} $data]} {
        error "$data: ngspice cannot write to a path with spaces"
    }
    set title "whole IP at trim code $code"
    set conditions [list "reset"]
    if {[llength $point] > 0} {
        lassign [check_point $point] vdd temp
        append title " at $vdd V, $temp C"
        set conditions [list "alterparam vdd=$vdd" "reset" "option temp=$temp"]
    }
    set lines [whole_lines $setup "$title from its operating point, en raised at 20 ns"]
    lappend lines "ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})"

    # same time step as the osc bench, so code 16 reads as it does there
    variable whole_step
    set stop [trim_stop $code]
    lappend lines ".option method=gear reltol=1e-4" {*}[control [list \
        "alterparam code=$code" \
        {*}$conditions \
        "save v(sup) v(en) v(clk)" \
        "tran 2p $stop 0 $whole_step" \
        "wrdata $data v(sup) v(en) v(clk)"]]
    return [join $lines \n]\n
}

# a supply and temperature point, {vdd temp}
proc oscmeas::check_point {point} {
    if {[llength $point] != 2} {
        error "a point is a supply and a temperature, not \"$point\""
    }
    lassign $point vdd temp
    if {![is_number $vdd] || !($vdd > 0 && $vdd < 2)} {
        error "supply \"$vdd\" is not a voltage in volts"
    }
    if {![is_number $temp] || $temp < -60 || $temp > 150} {
        error "temperature \"$temp\" is not in degrees Celsius"
    }
    return $point
}

# figure name of a point: 1.08 V, -40 C reads 1v08_m40c
proc oscmeas::point_name {point} {
    lassign [check_point $point] vdd temp
    set volts [string map {. v} [format %.2f $vdd]]
    set degrees [string map {- m} [format %g $temp]]
    return ${volts}_${degrees}c
}

# Each point's frequency against the reference, signed, and the worst by size.
# Points are given as a list of point and frequency; ties keep the first.
proc oscmeas::worst_drift {reference frequencies} {
    if {![string is double -strict $reference] || !($reference > 0 && $reference < 1e300)} {
        error "reference \"$reference\" is not a positive frequency"
    }
    if {[llength $frequencies] == 0 || [llength $frequencies] % 2 != 0} {
        error "no point and frequency pairs in \"$frequencies\""
    }
    set result [dict create]
    set worst {}
    foreach {point frequency} $frequencies {
        set name [point_name $point]
        if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < 1e300)} {
            error "$name: \"$frequency\" is not a positive frequency"
        }
        if {[dict exists $result drift_${name}_pct]} {
            error "$name is given twice"
        }
        set change [expr {100.0 * ($frequency / $reference - 1.0)}]
        dict set result drift_${name}_pct $change
        if {$worst eq "" || abs($change) > $worst} {
            set worst [expr {abs($change)}]
            dict set result worst_point $point
        }
    }
    dict set result drift_pct $worst
    return $result
}

# the harness with the Verilog-A model in place of the transistor IP
proc oscmeas::model_harness {text} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*xdut\s+(.*\S)\s+osc_top\s*$} $line -> nodes]} {
            lappend lines "ndut $nodes osc"
            incr found
        } elseif {[regexp {^\s*\.(?:ic|nodeset)\s.*xdut\.} $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "the harness instantiates osc_top $found times, once expected"
    }
    join $lines \n
}

# running several decks at once, each ngspice on one thread

# Runs the decks BASE.sp, at most PARALLEL at a time, and writes each one's output to BASE.log.
# A failed run or a log with a spice error stops the queue; the runs already started finish,
# and the error raised is that of the first failed deck in the order given, whichever ended
# first.
proc oscmeas::run_decks {bases parallel} {
    variable batch
    if {$parallel < 1} {
        error "run_decks needs at least one run at a time, not $parallel"
    }
    set batch [dict create runs {} failures {} finished 0 queue [lrange $bases $parallel end]]
    foreach base [lrange $bases 0 [expr {$parallel - 1}]] {
        start_deck $base
    }
    while {[dict size [dict get $batch runs]] > 0} {
        vwait oscmeas::batch
    }
    set failures [dict get $batch failures]
    foreach base $bases {
        if {[dict exists $failures $base]} {
            error [dict get $failures $base]
        }
    }
}

proc oscmeas::start_deck {base} {
    variable batch
    if {![file isfile $base.sp]} {
        dict set batch failures $base "$base.sp: no such file"
        return
    }
    set channel [open |[list ngspice -b $base.sp 2>@1] r]
    fconfigure $channel -blocking 0
    dict set batch runs $channel [dict create base $base output {}]
    fileevent $channel readable [list oscmeas::collect_deck $channel]
}

proc oscmeas::collect_deck {channel} {
    variable batch
    set output [dict get $batch runs $channel output][read $channel]
    dict set batch runs $channel output $output
    if {![eof $channel]} return

    # only a blocking close waits for ngspice and reports its exit status
    fconfigure $channel -blocking 1
    set base [dict get $batch runs $channel base]
    set failed [catch {close $channel} message]
    oscmeas::write_text $base.log $output
    set problems [spice_errors $output]
    dict unset batch runs $channel
    if {$failed} {
        dict set batch failures $base "$base.sp: ngspice failed ($message), see $base.log"
    } elseif {[llength $problems] > 0} {
        dict set batch failures $base "$base.log: [lindex $problems 0]"
    }
    set queue [dict get $batch queue]
    if {[dict size [dict get $batch failures]] == 0 && [llength $queue] > 0} {
        dict set batch queue [lrange $queue 1 end]
        start_deck [lindex $queue 0]
    }
    dict incr batch finished
}

proc oscmeas::spice_errors {log} {
    set pattern {(?i)^\s*(error|fatal)\y(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such (vector|command)|undefined parameter|unable to open|could not find|no such file|too (few|many) parameters}
    lsearch -all -inline -regexp [split $log \n] $pattern
}

# model parameters

proc oscmeas::sweep_value {sweep values level} {
    if {$level < [lindex $sweep 0] || $level > [lindex $sweep end]} {
        error "level $level V is outside the sweep from [lindex $sweep 0] to [lindex $sweep end] V"
    }
    value_at $sweep $values $level
}

proc oscmeas::trip_levels {table} {
    set sweep [dict get $table v-sweep]
    set half [expr {[supply $table] / 2.0}]
    set levels [dict create vrep [lindex [dict get $table v(vrep)] 0]]
    foreach side {a b} {
        set trips [crossings $sweep [dict get $table v(cmp_$side)] $half fall]
        if {[llength $trips] != 1} {
            error "comparator $side falls through half supply [llength $trips] times in the sweep, once expected"
        }
        dict set levels trip_$side [lindex $trips 0]
    }
    dict set levels vtrip [expr {0.5 * ([dict get $levels trip_a] + [dict get $levels trip_b])}]
    return $levels
}

proc oscmeas::mirror_figures {table level} {
    set sweep [dict get $table v-sweep]
    foreach {name column} {x v(x) resistor i_r a i_a b i_b gate vcas} {
        set $name [sweep_value $sweep [dict get $table $column] $level]
    }
    foreach {name column} {resistor i_r a i_a b i_b} {
        if {!([set $name] > 0)} {
            error "$column reads [set $name] A at $level V, not a current into its node"
        }
    }
    set r [expr {$x / $resistor}]
    set current [expr {0.5 * ($a + $b)}]
    dict create r $r current $current vrep [expr {$r * $current}] \
        mirror_pct [expr {100.0 * ($current / $resistor - 1.0)}] vcas $gate
}

proc oscmeas::release_near {times values half time tolerance} {
    foreach edge [crossings $times $values $half fall] {
        if {abs($edge - $time) <= $tolerance} {
            return $edge
        }
    }
    error "no release within [format %.3g [expr {$tolerance * 1e9}]] ns of [format %.4g [expr {$time * 1e9}]] ns"
}

proc oscmeas::last_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge >= $time} break
        set found $edge
    }
    return $found
}

proc oscmeas::first_after {edges start stop} {
    foreach edge $edges {
        if {$edge > $start && $edge <= $stop} {
            return $edge
        }
    }
    return ""
}

proc oscmeas::window_average {times values from to} {
    if {!($to > $from)} {
        error "averaging window from $from to $to s is empty"
    }
    set index [lsearch -sorted -increasing -real -bisect $times $from]
    set t0 $from
    set v0 [value_at $times $values $from]
    set area 0.0
    foreach t [lrange $times $index+1 end] v [lrange $values $index+1 end] {
        if {$t >= $to} {
            set v [value_at $times $values $to]
            set t $to
        }
        set area [expr {$area + 0.5 * ($v + $v0) * ($t - $t0)}]
        set t0 $t
        set v0 $v
        if {$t >= $to} break
    }
    expr {$area / ($to - $from)}
}

# half period and mean supply current over whole periods of a free-running core and latch,
# from the first-th release of ramp a on
proc oscmeas::running_figures {table {first 1}} {
    set times [dict get $table time]
    set half [expr {[supply $table] / 2.0}]
    set releases [crossings $times [dict get $table rst_a] $half fall]
    set periods [expr {[llength $releases] - 1 - $first}]
    if {$periods < 2} {
        error "[llength $releases] releases of ramp a, [expr {$first + 3}] needed"
    }
    set from [lindex $releases $first]
    set to [lindex $releases end]
    set current [window_average $times [dict get $table i_sup] $from $to]
    if {!($current > 0)} {
        error "the supply current averages [format %.4g $current] A"
    }
    dict create half [expr {0.5 * ($to - $from) / $periods}] current $current
}

proc oscmeas::harness_resistance {text} {
    set values [regexp -all -inline -line {^\s*rsup\s+sup\s+\S+\s+(\S+)\s*$} $text]
    if {[llength $values] != 2} {
        error "the harness has [expr {[llength $values] / 2}] supply resistors rsup, one expected"
    }
    set value [lindex $values 1]
    if {![is_number $value] || !($value > 0)} {
        error "rsup reads \"$value\", not a resistance in ohms"
    }
    expr {double($value)}
}

# Start level of a ramp released by the bench against its partner, which an ideal bench
# switch releases at the same instant, read when the partner passes half the level.
proc oscmeas::start_levels {table cycles level window {tolerance 0.3e-9}} {
    set times [dict get $table time]
    set half [expr {[supply $table] / 2.0}]
    set middle [expr {$level / 2.0}]
    set starts {}
    foreach cycle $cycles {
        set ramp [dict get $cycle ramp]
        set reference [dict get $cycle reference]
        set release [release_near $times [dict get $table rst_$ramp] $half [dict get $cycle release] $tolerance]
        set passes [crossings $times [dict get $table ramp_$reference] $middle rise]
        set pass [first_after $passes $release [expr {$release + $window}]]
        if {$pass eq ""} {
            error "reference ramp $reference does not reach $middle V within the window after the release at [format %.4g [expr {$release * 1e9}]] ns"
        }
        lappend starts [expr {[value_at $times [dict get $table ramp_$ramp] $pass] - $middle}]
    }
    return $starts
}

# Ramp times, release to crossing of the level, in runs of the core and latch that start
# at en and stop by themselves, each with its loop delay, crossing to the partner's release.
# The last ramp of a run releases no partner and has no delay. The first release of a run
# is left out, because its partner was not discharged at that moment as it is in running.
proc oscmeas::latch_ramps {table segments level} {
    set times [dict get $table time]
    set half [expr {[supply $table] / 2.0}]
    foreach ramp {a b} {
        set releases($ramp) [crossings $times [dict get $table rst_$ramp] $half fall]
        set rises($ramp) [crossings $times [dict get $table ramp_$ramp] $level rise]
    }
    set results {}
    foreach segment $segments {
        set start [dict get $segment start]
        set stop [dict get $segment stop]
        foreach ramp {a b} {
            if {[value_at $times [dict get $table rst_$ramp] $stop] < $half} {
                error "ramp $ramp is still released at [format %.4g [expr {$stop * 1e9}]] ns, where the run at code [dict get $segment code] must have stopped"
            }
        }
        set found {}
        foreach ramp {a b} {
            foreach release $releases($ramp) {
                if {$release > $start && $release < $stop} {
                    lappend found [list $release $ramp]
                }
            }
        }
        set found [lsort -real -index 0 $found]
        set kept [dict create a 0 b 0]
        foreach pair [lrange $found 1 end] {
            lassign $pair release ramp
            set cross [first_after $rises($ramp) $release $stop]
            if {$cross eq ""} {
                error "ramp $ramp released at [format %.4g [expr {$release * 1e9}]] ns does not reach $level V before [format %.4g [expr {$stop * 1e9}]] ns"
            }
            set other [expr {$ramp eq "a" ? "b" : "a"}]
            set next [first_after $releases($other) $cross $stop]
            set delay [expr {$next eq "" ? "" : $next - $cross}]
            lappend results [dict create code [dict get $segment code] ramp $ramp \
                time [expr {$cross - $release}] delay $delay]
            dict incr kept $ramp
        }
        foreach ramp {a b} {
            if {[dict get $kept $ramp] == 0} {
                error "no running release of ramp $ramp between [format %.4g [expr {$start * 1e9}]] and [format %.4g [expr {$stop * 1e9}]] ns"
            }
        }
    }
    return $results
}

# mean loop delay of each code, both ramps weighed alike
proc oscmeas::code_delays {ramps} {
    set delays [dict create]
    foreach ramp $ramps {
        set delay [dict get $ramp delay]
        if {$delay eq ""} continue
        if {!($delay > 0 && $delay < 1e-6)} {
            error "ramp [dict get $ramp ramp] at code [dict get $ramp code] has a loop delay of [format %.4g $delay] s"
        }
        dict lappend delays [dict get $ramp code] [dict get $ramp ramp] $delay
    }
    set codes [lsort -unique -integer [lmap ramp $ramps {dict get $ramp code}]]
    set result [dict create]
    foreach code $codes {
        set means {}
        foreach side {a b} {
            set values {}
            if {[dict exists $delays $code]} {
                foreach {name delay} [dict get $delays $code] {
                    if {$name eq $side} {
                        lappend values $delay
                    }
                }
            }
            if {[llength $values] == 0} {
                error "no loop delay of ramp $side at code $code"
            }
            lappend means [mean $values]
        }
        dict set result $code [mean $means]
    }
    return $result
}

# Ramp capacitance of each code from its ramp time, with the code's loop delay less td
# added to it. The comparator is quicker on the steeper ramps of the high codes, and the
# model has a single td, so this difference is carried by the capacitance.
proc oscmeas::ramp_capacitances {ramps current swing td} {
    if {!($current > 0) || !($swing > 0)} {
        error "current ($current A) and swing ($swing V) must be positive"
    }
    set delays [code_delays $ramps]
    set times [dict create]
    foreach ramp $ramps {
        dict lappend times [dict get $ramp code] [dict get $ramp time]
    }
    dict map {code values} $times {
        expr {$current * ([mean $values] + [dict get $delays $code] - $td) / $swing}
    }
}

proc oscmeas::bit_capacitances {capacitance} {
    set codes {31 30 29 27 23 15}
    foreach code $codes {
        if {![dict exists $capacitance $code]} {
            error "no ramp capacitance at code $code"
        }
        set value [dict get $capacitance $code]
        if {![string is double -strict $value] || !($value > 0 && $value < 1)} {
            error "ramp capacitance at code $code reads \"$value\""
        }
    }
    set fixed [dict get $capacitance 31]
    set bits [dict create cfix $fixed]
    foreach bit {0 1 2 3 4} code [lrange $codes 1 end] {
        dict set bits cbit$bit [expr {[dict get $capacitance $code] - $fixed}]
    }
    return $bits
}

proc oscmeas::code_capacitance {bits code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code $code is outside 0..31"
    }
    set total [dict get $bits cfix]
    foreach bit {0 1 2 3 4} {
        if {!($code & (1 << $bit))} {
            set total [expr {$total + [dict get $bits cbit$bit]}]
        }
    }
    return $total
}

proc oscmeas::mean {numbers} {
    if {[llength $numbers] == 0} {
        error "mean of no numbers"
    }
    set total 0.0
    foreach number $numbers {
        set total [expr {$total + $number}]
    }
    expr {$total / [llength $numbers]}
}

proc oscmeas::agreement {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value] || !($value > 0 && $value < 1e300)} {
            error "frequencies must be positive ($model, $transistor)"
        }
    }
    expr {100.0 * abs(double($model) - $transistor) / $transistor}
}

# model parameter sets

proc oscmeas::model_names {} {
    return {r vrep vtrip v0 td cfix cbit0 cbit1 cbit2 cbit3 cbit4}
}

proc oscmeas::read_figures {text names} {
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "line $number is not \"name = number\": $line"
        }
        if {![is_number $value]} {
            error "line $number: $name reads \"$value\", not a number"
        }
        if {[dict exists $figures $name]} {
            error "line $number: $name is given twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name"
        }
    }
    return $figures
}

proc oscmeas::header_conditions {text} {
    if {![regexp {^\*\s*(\S+)} $text -> corner]} {
        error "the header does not begin with its corner"
    }
    if {![regexp -line {^\s*\.temp\s+(\S+)\s*$} $text -> temp]} {
        error "the header sets no .temp"
    }
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]} {
        error "the header sets no vdd parameter"
    }
    foreach value [list $temp $vdd] {
        if {![is_number $value]} {
            error "the header reads \"$value\", not a number"
        }
    }
    dict create corner $corner temp $temp vdd $vdd
}

proc oscmeas::param_text {origin parameters} {
    set lines [list "# generated by make model-params: $origin"]
    foreach name [model_names] {
        set value [dict get $parameters $name]
        if {![string is double -strict $value]} {
            error "$name reads \"$value\", not a number"
        }
        lappend lines [format "%s = %.7g" $name $value]
    }
    return [join $lines \n]\n
}

# files and settings of the bench scripts

proc oscmeas::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc oscmeas::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc oscmeas::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# simulation time

# seconds from a run folder's first file to its last, from the files' times
proc oscmeas::run_seconds {folder} {
    set times [lmap path [glob -nocomplain -type f -directory $folder *] {file mtime $path}]
    if {[llength $times] == 0} {
        error "$folder holds no files"
    }
    expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}
}

# runs and summed seconds of each bench under SPEC/BENCH/RUN, longest first
proc oscmeas::bench_times {spec} {
    set benches [glob -nocomplain -type d -directory $spec *]
    if {[llength $benches] == 0} {
        error "$spec holds no bench folders"
    }
    set rows {}
    foreach bench $benches {
        set runs [glob -nocomplain -type d -directory $bench *]
        if {[llength $runs] == 0} continue
        set seconds 0
        foreach run $runs {
            incr seconds [run_seconds $run]
        }
        lappend rows [list [file tail $bench] [llength $runs] $seconds]
    }
    lsort -integer -decreasing -index 2 $rows
}

# power-down

# mean supply current over a window of a run held powered down, by default to its end, and its
# change from the window's first half to its second, which shows whether the state is settled
proc oscmeas::pd_figures {table from {to ""}} {
    set times [dict get $table time]
    if {$to eq ""} {
        set to [lindex $times end]
    }
    if {$from < [lindex $times 0] || !($from < $to) || $to > [lindex $times end]} {
        error [format "the window from %.4g s to %.4g s is outside the run" $from $to]
    }
    set current [lmap value [dict get $table i(vsup)] {expr {-$value}}]
    set middle [expr {0.5 * ($from + $to)}]
    set mean [window_average $times $current $from $to]
    set change [expr {[window_average $times $current $middle $to] \
        - [window_average $times $current $from $middle]}]

    set moved 0.0
    dict for {name values} $table {
        if {![string match v(*) $name] || $name eq "v(pd)"} continue
        set step [expr {abs([value_at $times $values $to] - [value_at $times $values $from])}]
        set moved [expr {max($moved, $step)}]
    }
    dict create \
        pd_current_ua [expr {$mean * 1e6}] \
        change_na [expr {$change * 1e9}] \
        node_change_mv [expr {$moved * 1e3}]
}

# The long wake starts from the operating point with pd high and en high, and pd falls at
# 20 ns. The short one starts from the operating point with pd low, en rises at 2 ns and pd is
# high from 150 to 250 ns, after eleven periods at slow. Both stop after four periods or more
# at every corner.
proc oscmeas::wake_deck {setup case data} {
    if {[regexp {\s} $data]} {
        error "$data: ngspice cannot write to a path with spaces"
    }
    switch -- $case {
        long {
            set title "whole IP woken at 20 ns from its operating point with pd high"
            set start 1
            set schedule {0 supply 20n supply 20.1n 0}
            set enable "ven en_drv 0 {vdd}"
            set stop 560n
        }
        short {
            set title "whole IP running from 2 ns, powered down from 150 to 250 ns"
            set start 0
            set schedule {0 0 150n 0 150.1n supply 250n supply 250.1n 0}
            set enable "ven en_drv 0 pwl(0 0 2n 0 2.1n {vdd})"
            set stop 800n
        }
        late {
            set title "whole IP woken at 20 ns from its operating point with pd high and en low, en raised at 500 ns"
            set start 1
            set schedule {0 supply 20n supply 20.1n 0}
            set enable "ven en_drv 0 pwl(0 0 500n 0 500.1n {vdd})"
            set stop 540n
        }
        default {
            error "wake case $case is not long, short or late"
        }
    }
    set body [concat [list "alterparam pd_start=$start" "reset"] [pd_schedule $schedule]]
    # maximum time step from the study of the power-down benches (doc/power_down_steps.rst)
    lappend body \
        "save v(sup) v(en) v(pd) v(clk) i(vsup) v(xdut.vrep) v(xdut.x)" \
        "tran 2p $stop 0 80p" \
        "wrdata $data v(sup) v(en) v(pd) v(clk) i(vsup) v(xdut.vrep) v(xdut.x)"
    set lines [concat [whole_lines $setup $title] \
        [list $enable ".csparam supply={vdd}" ".option method=gear reltol=1e-4"] [control $body]]
    return [join $lines \n]\n
}

# a wake that ends with en low: rising clk edges before en rises, and the time from en rising
# to the first rising edge as a share of the period given
proc oscmeas::late_enable_figures {table period} {
    set times [dict get $table time]
    set half [expr {[supply $table] / 2.0}]
    set start [enable_time $table $half]
    set edges [crossings $times [dict get $table v(clk)] $half rise]
    set early [llength [lmap edge $edges {
        if {$edge >= $start} break
        set edge
    }]]
    set first [lindex [edges_from $edges $start] 0]
    if {$first eq ""} {
        error "no rising clk edge after en rises"
    }
    dict create early_edges $early en_first_pct [expr {100.0 * ($first - $start) / $period}]
}

# rising clk edges from the fall of pd until pd rises again or the run ends
proc oscmeas::wake_edges {table} {
    set times [dict get $table time]
    set half [expr {[supply $table] / 2.0}]
    set fall [lindex [crossings $times [dict get $table v(pd)] $half fall] 0]
    if {$fall eq ""} {
        error "pd never falls"
    }
    set rise [lindex [edges_from [crossings $times [dict get $table v(pd)] $half rise] $fall] 0]
    set edges {}
    foreach edge [edges_from [crossings $times [dict get $table v(clk)] $half rise] $fall] {
        if {$rise ne "" && $edge >= $rise} break
        lappend edges $edge
    }
    list $fall $edges
}

# Time from the fall of pd to the first rising clk edge in each run, and the worst period from
# that edge on against the settled period, which is the mean of count periods after skip
# periods of the short run, before its power-down. A rising edge later than one period after
# pd rises, while pd is high, is a stray one.
proc oscmeas::wake_figures {long short {skip 6} {count 4}} {
    set half [expr {[supply $short] / 2.0}]
    set times [dict get $short time]
    set start [enable_time $short $half]
    set rise [lindex [crossings $times [dict get $short v(pd)] $half rise] 0]
    if {$rise eq ""} {
        error "pd never rises in the short run"
    }
    set running [lmap edge [edges_from [crossings $times [dict get $short v(clk)] $half rise] $start] {
        if {$edge >= $rise} break
        set edge
    }]
    if {[llength $running] < $skip + $count + 1} {
        error "[llength $running] rising clk edges before pd rises, [expr {$skip + $count + 1}] needed"
    }
    set period [mean [intervals [lrange $running $skip $skip+$count]]]

    set wakes {}
    set worst 0.0
    set high {}
    foreach table [list $long $short] name {long short} {
        lassign [wake_edges $table] fall edges
        if {[llength $edges] < $count + 1} {
            error [format "%d rising clk edges after pd falls in the %s run, %d needed" \
                [llength $edges] $name [expr {$count + 1}]]
        }
        lappend wakes [expr {[lindex $edges 0] - $fall}]
        foreach interval [intervals $edges] {
            set worst [expr {max($worst, abs($interval / $period - 1.0))}]
        }
        set times [dict get $table time]
        set down [lindex [edges_from [crossings $times [dict get $table v(clk)] $half fall] [lindex $edges 0]] 0]
        if {$down eq ""} {
            error "clk never falls after its first rising edge in the $name run"
        }
        lappend high [expr {$down - [lindex $edges 0]}]
    }

    set times [dict get $short time]
    set fall [lindex [wake_edges $short] 0]
    set stray [llength [lmap edge [edges_from [crossings $times [dict get $short v(clk)] $half rise] \
        [expr {$rise + $period}]] {
        if {$edge >= $fall} break
        set edge
    }]]

    dict create \
        wake_time_ns [expr {[tcl::mathfunc::max {*}$wakes] * 1e9}] \
        wake_long_ns [expr {[lindex $wakes 0] * 1e9}] \
        wake_short_ns [expr {[lindex $wakes 1] * 1e9}] \
        wake_error_pct [expr {100.0 * $worst}] \
        period_ns [expr {$period * 1e9}] \
        first_high_pct [expr {100.0 * [tcl::mathfunc::min {*}$high] / $period}] \
        stray_edges $stray
}

# whole IP at mid code from its operating point, en raised at 2 ns and pd at time rise, or never
# with an empty rise
proc oscmeas::pd_case_deck {setup rise data} {
    if {[regexp {\s} $data]} {
        error "$data: ngspice cannot write to a path with spaces"
    }
    if {$rise ne "" && !([string is double -strict $rise] && $rise > 2.1e-9)} {
        error "pd must rise after en, not at $rise"
    }
    set lines [whole_lines $setup \
        "whole IP at mid code, en raised at 2 ns, pd raised at [expr {$rise eq "" ? "no time" : $rise}]"]
    lappend lines \
        "ven en_drv 0 pwl(0 0 2n 0 2.1n {vdd})" \
        ".csparam supply={vdd}" \
        ".option method=gear reltol=1e-4"
    set body [expr {$rise eq "" ? {} : [pd_schedule [list 0 0 $rise 0 "$rise + 100p" supply]]}]
    # maximum time step from the study of the power-down benches (doc/power_down_steps.rst)
    lappend body \
        "save v(sup) v(en) v(pd) v(clk) i(vsup)" \
        "tran 2p 40n 0 80p" \
        "wrdata $data v(sup) v(en) v(pd) v(clk) i(vsup)"
    lappend lines {*}[control $body]
    return [join $lines \n]\n
}

# narrowest clk pulse of the cases whose pd rises while running, as a share of the period of
# the reference case that keeps running, and the largest supply current at the end of a case
proc oscmeas::pd_pulse_figures {cases reference} {
    set supply [supply $reference]
    set half [expr {$supply / 2.0}]
    set nominal [median [intervals [edges_from \
        [crossings [dict get $reference time] [dict get $reference v(clk)] $half rise] \
        [enable_time $reference $half]]]]

    set narrowest {}
    set count 0
    set stray 0
    set current 0.0
    set index 0
    foreach table $cases {
        set times [dict get $table time]
        set clock [dict get $table v(clk)]
        set start [enable_time $table $half]
        set raised [lindex [crossings $times [dict get $table v(pd)] $half rise] 0]
        if {$raised eq ""} {
            error "pd of case $index never rises"
        }
        if {[lindex $clock end] > 0.1 * $supply} {
            error "clk of case $index is not low at the end of the run"
        }
        set widths [pulse_widths $times $clock $start $supply]
        if {[llength $widths] == 0} {
            error "case $index has no whole clk pulse"
        }
        lappend narrowest [tcl::mathfunc::min {*}$widths]
        incr count [llength $widths]
        incr stray [llength [edges_from [crossings $times $clock $half rise] [expr {$raised + $nominal}]]]
        set current [expr {max($current, -[lindex [dict get $table i(vsup)] end])}]
        incr index
    }
    if {$index == 0} {
        error "no case"
    }

    dict create \
        min_pulse_pct [expr {100.0 * [tcl::mathfunc::min {*}$narrowest] / $nominal}] \
        pulses $count \
        period_ns [expr {$nominal * 1e9}] \
        stray_edges $stray \
        end_current_ua [expr {$current * 1e6}]
}
