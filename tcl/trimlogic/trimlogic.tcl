package require Tcl 8.6
package require oscmeas
package provide trimlogic 1.0

namespace eval trimlogic {
    # model parameters in SI units, each with the range it must lie in
    variable limits {
        r     {100 1e7}
        vrep  {0.05 2.0}
        vtrip {0.05 2.0}
        v0    {0.0 2.0}
        td    {0.0 1e-7}
        cfix  {1e-16 1e-10}
        cbit0 {0.0 1e-10}
        cbit1 {0.0 1e-10}
        cbit2 {0.0 1e-10}
        cbit3 {0.0 1e-10}
        cbit4 {0.0 1e-10}
    }

    # event nodes of the deck, in the order eprint writes them
    variable nodes {clk_d rst_d done_d t4_d t3_d t2_d t1_d t0_d}
    variable trim_nodes {t4_d t3_d t2_d t1_d t0_d}
}

# model parameter sets

proc trimlogic::read_params {path} {
    variable limits
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z]\w*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $number: \"$line\" is not a name = value line"
        }
        if {![dict exists $limits $name]} {
            error "$path line $number: unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "$path line $number: $name is given twice"
        }
        if {![oscmeas::is_number $value]} {
            error "$path line $number: $name reads \"$value\", not a number"
        }
        lassign [dict get $limits $name] low high
        if {$value < $low || $value > $high} {
            error "$path line $number: $name = $value lies outside $low to $high"
        }
        dict set params $name [expr {double($value)}]
    }
    if {[catch {check_params $params} message]} {
        error "$path: $message"
    }
    return $params
}

proc trimlogic::check_params {params} {
    variable limits
    dict for {name range} $limits {
        if {![dict exists $params $name]} {
            error "no value for $name"
        }
        set value [dict get $params $name]
        lassign $range low high
        if {![string is double -strict $value] || !($value >= $low && $value <= $high)} {
            error "$name = $value lies outside $low to $high"
        }
    }
    if {[dict get $params v0] >= [dict get $params vtrip]} {
        error "v0 is not below vtrip"
    }
    return $params
}

# the set with r scaled so that the model runs at the target frequency at code
proc trimlogic::scaled_to {params code target} {
    check_params $params
    if {!($target > 0)} {
        error "target $target Hz is not a frequency"
    }
    set c [capacitance $params $code]
    dict with params {
        set ramp [expr {0.5 / $target - $td}]
        if {$ramp <= 0} {
            error "td of [format %.4g $td] s leaves no ramp at [format %.4g $target] Hz"
        }
        set resistance [expr {$ramp * $vrep / ($c * ($vtrip - $v0))}]
    }
    dict set params r $resistance
    check_params $params
}

# model equation

proc trimlogic::capacitance {params code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code $code is outside 0..31"
    }
    # a cleared bit closes its switch and adds its units
    set total [dict get $params cfix]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {!(($code >> $bit) & 1)} {
            set total [expr {$total + [dict get $params cbit$bit]}]
        }
    }
    return $total
}

proc trimlogic::model_frequency {params code} {
    set c [capacitance $params $code]
    dict with params {
        set half [expr {$r * $c * ($vtrip - $v0) / $vrep + $td}]
    }
    expr {0.5 / $half}
}

proc trimlogic::code_frequencies {params} {
    set frequencies {}
    for {set code 0} {$code < 32} {incr code} {
        lappend frequencies [model_frequency $params $code]
    }
    return $frequencies
}

proc trimlogic::distance_pct {frequency target} {
    if {!($frequency > 0) || !($target > 0)} {
        error "frequencies must be positive ($frequency, $target)"
    }
    expr {100.0 * abs(double($frequency) / $target - 1.0)}
}

proc trimlogic::nearest_code {frequencies target} {
    if {[llength $frequencies] == 0} {
        error "no frequencies to choose from"
    }
    set best {}
    set code 0
    foreach frequency $frequencies {
        set distance [distance_pct $frequency $target]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
        incr code
    }
    return $best
}

# eprint tables

proc trimlogic::read_events {path nodes} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set start [lsearch -regexp $lines {^\s*Time or Step\s*$}]
    if {$start < 0} {
        error "$path: no event table"
    }
    set index [expr {$start + 1}]
    set names {}
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] ne ""} {
        lappend names [string trim [lindex $lines $index]]
        incr index
    }
    if {$names ne $nodes} {
        error "$path: the table lists \"$names\", not \"$nodes\""
    }

    set table [dict create time {}]
    foreach node $nodes {
        dict set table $node {}
    }
    set messages {}
    set width [expr {[llength $nodes] + 1}]
    set previous -inf
    set section rows
    foreach line [lrange $lines $index end] {
        incr index
        set line [string trim $line]
        if {[string match {\*\*\*\* Messages*} $line]} {
            set section messages
            continue
        }
        if {[string match {\*\*\*\**} $line]} {
            set section other
            continue
        }
        if {$line eq "" || $section eq "other"} continue
        if {$section eq "messages"} {
            lappend messages $line
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $index: [llength $fields] fields where $width are expected"
        }
        set time [lindex $fields 0]
        if {![oscmeas::is_number $time]} {
            error "$path line $index: time reads \"$time\", not a number"
        }
        if {$time < $previous} {
            error "$path line $index: time goes back ($time after $previous)"
        }
        set previous $time
        dict lappend table time [expr {double($time)}]
        foreach node $nodes value [lrange $fields 1 end] {
            if {![regexp {^[01U][srzu]$} $value]} {
                error "$path line $index: $node reads \"$value\", not a digital value"
            }
            dict lappend table $node $value
        }
    }
    if {[llength [dict get $table time]] == 0} {
        error "$path: the event table has no rows"
    }
    dict set table messages $messages
    return $table
}

proc trimlogic::bit_value {value} {
    # a resistive drive still reads as a level; z or an unknown state does not
    switch -- $value {
        0s - 0r { return 0 }
        1s - 1r { return 1 }
        default { return x }
    }
}

proc trimlogic::bus_value {values} {
    set total 0
    foreach value $values {
        set bit [bit_value $value]
        if {$bit eq "x"} {
            return x
        }
        set total [expr {2 * $total + $bit}]
    }
    return $total
}

proc trimlogic::rise_rows {values} {
    set rows {}
    set row 0
    set before x
    foreach value $values {
        set level [bit_value $value]
        if {$before eq "0" && $level eq "1"} {
            lappend rows $row
        }
        set before $level
        incr row
    }
    return $rows
}

proc trimlogic::trim_at {table row} {
    variable trim_nodes
    bus_value [lmap node $trim_nodes {lindex [dict get $table $node] $row}]
}

# checks of one search

proc trimlogic::search_figures {table params settings} {
    foreach key {stop settle periods target landing_pct agree_pct} {
        if {![dict exists $settings $key]} {
            error "no $key in the search settings"
        }
        set $key [dict get $settings $key]
    }
    set times [dict get $table time]
    set rows [llength $times]
    set failed {}

    set releases [rise_rows [dict get $table rst_d]]
    if {[llength $releases] == 0} {
        error "rst_n is never released"
    }
    set release [lindex $releases 0]

    # reset state and known outputs from the release on
    if {[trim_at $table $release] ne "16" || [bit_value [lindex [dict get $table done_d] $release]] ne "0"} {
        lappend failed reset_state
    }
    for {set row $release} {$row < $rows} {incr row} {
        if {[trim_at $table $row] eq "x" || [bit_value [lindex [dict get $table done_d] $row]] eq "x"} {
            lappend failed known
            break
        }
    }

    set dones [lmap row [rise_rows [dict get $table done_d]] {
        if {$row < $release} continue
        set row
    }]
    if {[llength $dones] == 0} {
        error "done never rises after rst_n is released"
    }
    set finish [lindex $dones 0]
    set done_time [lindex $times $finish]
    set code [trim_at $table $finish]
    set figures [dict create done_us [expr {1e6 * $done_time}]]

    # trim and done hold once the search ends
    for {set row $finish} {$row < $rows} {incr row} {
        if {[trim_at $table $row] ne $code || [bit_value [lindex [dict get $table done_d] $row]] ne "1"} {
            lappend failed holds
            break
        }
    }

    set frequencies [code_frequencies $params]
    set best [nearest_code $frequencies $target]
    dict set figures best_code $best
    if {$code eq "x"} {
        lappend failed best landing agreement
        return [dict create figures $figures failed $failed]
    }
    dict set figures code $code
    set computed [lindex $frequencies $code]
    dict set figures model_mhz [expr {1e-6 * $computed}]
    if {[distance_pct $computed $target] > [distance_pct [lindex $frequencies $best] $target]} {
        lappend failed best
    }

    # clk measured from the settle time after done to the stop
    # The adc_bridge sets each edge at the time point after the crossing, at most
    # one step late, so 1000 periods keep the error under 0.01 %.
    set edges {}
    set from [expr {$done_time + $settle}]
    foreach row [rise_rows [dict get $table clk_d]] {
        set time [lindex $times $row]
        if {$time >= $from} {
            lappend edges $time
        }
    }
    if {$done_time >= $stop || [llength $edges] < $periods + 1} {
        lappend failed done_in_time landing agreement
        return [dict create figures $figures failed $failed]
    }
    set measured [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    dict set figures freq_mhz [expr {1e-6 * $measured}]
    dict set figures error_pct [distance_pct $measured $target]
    dict set figures agree_pct [distance_pct $measured $computed]
    if {[dict get $figures error_pct] > $landing_pct} {
        lappend failed landing
    }
    if {[dict get $figures agree_pct] > $agree_pct} {
        lappend failed agreement
    }
    dict create figures $figures failed $failed
}

# deck

proc trimlogic::deck {params setup} {
    variable limits
    variable nodes
    foreach key {name osdi logic events stop step ref_delay} {
        if {![dict exists $setup $key]} {
            error "no $key in the deck setup"
        }
        set $key [dict get $setup $key]
    }
    # ngspice takes these paths bare, so a space would split them
    foreach path [list $osdi $logic $events] {
        if {[regexp {\s} $path]} {
            error "$path: ngspice cannot take a path with spaces"
        }
    }
    # ngspice lowercases the .model line, so the logic goes by its bare name from
    # the run folder, where the deck is run
    set logic_name [file tail $logic]
    if {[regexp {[A-Z]} $logic_name]} {
        error "$logic_name: ngspice lowercases the name of the compiled logic"
    }
    set model ".model osc osc_top"
    foreach parameter [dict keys $limits] {
        append model [format " %s=%.10g" $parameter [dict get $params $parameter]]
    }
    set period [expr {1.0 / 32768}]
    set width [expr {$period / 2 - 2e-9}]

    set lines [list \
        "trim-search logic in Icarus around the osc_top model, $name parameter set" \
        $model \
        "" \
        "vdd vdd 0 1.2" \
        "ven en 0 pwl(0 0 20n 0 20.1n 1.2)" \
        "vpd pd 0 0" \
        "vrst rst_n 0 pwl(0 0 1u 0 1.0001u 1.2)" \
        [format "vref ref_clk 0 pulse(0 1.2 %.12g 2n 2n %.12g %.12g)" $ref_delay $width $period] \
        "ndut vdd 0 en pd t4 t3 t2 t1 t0 clk osc" \
        "" \
        "* clk, ref_clk and rst_n in, done and trim4..trim0 out, each list top bit first" \
        "asense \[clk ref_clk rst_n\] \[clk_d ref_d rst_d\] sense" \
        ".model sense adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p" \
        "alogic \[clk_d ref_d rst_d\] \[done_d t4_d t3_d t2_d t1_d t0_d\] search" \
        ".model search d_cosim simulation=\"ivlng\" sim_args=\[\"$logic_name\"\] delay=100p" \
        "adrive \[done_d t4_d t3_d t2_d t1_d t0_d\] \[done t4 t3 t2 t1 t0\] drive" \
        ".model drive dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p" \
        "" \
        ".control" \
        "set num_threads=1" \
        "pre_osdi $osdi" \
        "save v(done)" \
        [format "tran 1n %.10g 0 %.10g" $stop $step] \
        "let finish = time\[length(time)-1\]" \
        "print finish" \
        "eprint [join $nodes] > $events" \
        "quit" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

proc trimlogic::step_limit {params {points 20}} {
    # the fastest code sets the step, so that every clk half period holds several points
    set fastest [tcl::mathfunc::max {*}[code_frequencies $params]]
    expr {floor(1e12 / ($points * $fastest)) * 1e-12}
}

# ngspice's errors, and d_cosim's port-count warning, which means the logic never loaded
proc trimlogic::log_problems {log} {
    concat [oscmeas::spice_errors $log] \
        [regexp -all -inline -line {^.*mismatched XSPICE/co-simulator.*$} $log]
}

proc trimlogic::finish_time {log} {
    if {![regexp -line {^finish\s*=\s*(\S+)\s*$} $log -> time] || ![oscmeas::is_number $time]} {
        error "the log gives no finish time"
    }
    expr {double($time)}
}
