package require tcltest 2.5
namespace import -force tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require oscmeas

# piecewise-linear signals on a common time grid

proc sample {vertices times} {
    set values {}
    set index 0
    set last [expr {[llength $vertices] - 2}]
    foreach time $times {
        while {$index < $last && [lindex $vertices $index+2] <= $time} {
            incr index 2
        }
        lassign [lrange $vertices $index $index+3] t0 v0 t1 v1
        if {$index == $last || $time <= $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

proc signals {columns} {
    set times [lsort -real -unique [concat {*}[lmap {name vertices} $columns {dict keys $vertices}]]]
    set table [dict create time $times]
    dict for {name vertices} $columns {
        dict set table $name [sample $vertices $times]
    }
    return $table
}

proc train {start segments} {
    set pulses {}
    set time $start
    foreach {count period duty} $segments {
        for {set k 0} {$k < $count} {incr k} {
            lappend pulses $time [expr {$time + $duty * $period}]
            set time [expr {$time + $period}]
        }
    }
    return $pulses
}

proc clock_vertices {pulses {low 0.0} {high 1.2} {extra {}}} {
    set edge 50e-12
    set vertices [list 0.0 $low]
    foreach {rise fall} $pulses {
        lappend vertices [expr {$rise - $edge / 2}] $low [expr {$rise + $edge / 2}] $high \
            [expr {$fall - $edge / 2}] $high [expr {$fall + $edge / 2}] $low
    }
    lsort -real -stride 2 -index 0 [concat $vertices $extra]
}

proc enabled {clock} {
    signals [dict create v(sup) {0.0 1.2} v(en) {0.0 0.0 19.975e-9 0.0 20.025e-9 1.2} v(clk) $clock]
}

proc rounded {figures} {
    dict map {name value} $figures {
        if {[string is integer -strict $value]} {
            set value
        } else {
            format %.4f $value
        }
    }
}

# clock

set before [train 2e-9 {6 2e-9 0.5}]

test clock-1 {eight periods after six skipped, at 30% duty} -body {
    set pulses [concat $before [train 25e-9 {6 12.5e-9 0.5 8 10e-9 0.3 3 5e-9 0.5}]]
    rounded [oscmeas::clock_figures [enabled [clock_vertices $pulses]]]
} -result {freq_mhz 100.0000 period_ns 10.0000 duty_pct 30.0000 swing_pct 100.0000}

test clock-2 {70% duty reads 70%} -body {
    set pulses [train 25e-9 {5 10e-9 0.5 21 10e-9 0.7}]
    dict get [rounded [oscmeas::clock_figures [enabled [clock_vertices $pulses]]]] duty_pct
} -result 70.0000

test clock-3 {half the frequency reads half} -body {
    set pulses [train 25e-9 {26 20e-9 0.5}]
    dict get [rounded [oscmeas::clock_figures [enabled [clock_vertices $pulses]]]] freq_mhz
} -result 50.0000

test clock-4 {swing is the share of the supply} -body {
    set pulses [train 25e-9 {26 10e-9 0.5}]
    rounded [oscmeas::clock_figures [enabled [clock_vertices $pulses 0.03 1.17]]]
} -result {freq_mhz 100.0000 period_ns 10.0000 duty_pct 50.0000 swing_pct 95.0000}

test clock-5 {too few edges after en fail} -body {
    set pulses [concat $before [train 25e-9 {14 10e-9 0.5}]]
    oscmeas::clock_figures [enabled [clock_vertices $pulses]]
} -returnCodes error -result {14 rising clk edges, 15 needed}

test clock-6 {an en that never rises fails} -body {
    set table [signals [dict create v(sup) {0.0 1.2} v(en) {0.0 0.0} \
        v(clk) [clock_vertices [train 25e-9 {30 10e-9 0.5}]]]]
    oscmeas::clock_figures $table
} -returnCodes error -result {en never rises through 0.6 V}

test drift-1 {deviation is a magnitude against the reference} -body {
    lmap {point reference} {98.0 100.0 102.0 100.0 100.0 98.0} {
        format %.4f [oscmeas::deviation $point $reference]
    }
} -result {2.0000 2.0000 2.0408}

test drift-2 {a frequency of zero fails} -body {
    oscmeas::deviation 0.0 100.0
} -returnCodes error -result {frequencies must be positive (0.0, 100.0)}

# start-up

proc startup_table {supply {final 35}} {
    set pulses [train 2.869e-6 [list 3 10.5e-9 0.5 3 10.2e-9 0.5 $final 10e-9 0.5]]
    signals [dict create \
        v(sup) $supply \
        v(clk) [clock_vertices $pulses] \
        bias {0.0 0.0 1e-6 0.3 1.9e-6 0.48 3.1e-6 0.49 3.3e-6 0.51}]
}

test startup-1 {three periods from t108 + 2 us against the last twenty} -body {
    rounded [oscmeas::startup_figures [startup_table {0.0 0.0 1e-6 1.2}]]
} -result {error_pct 1.9608 bias_pct 95.0495 t108_us 0.9000}

test startup-2 {a ramp that ends a hair below 1.08 V reaches it at its end} -body {
    set figures [oscmeas::startup_figures [startup_table {0.0 0.0 1e-6 1.0799996}]]
    format %.3f [dict get $figures t108_us]
} -result 0.999

test startup-3 {a supply short of 1.08 V by more than 1 mV fails} -body {
    oscmeas::startup_figures [startup_table {0.0 0.0 1e-6 1.078}]
} -returnCodes error -result {v(sup) peaks at 1.078 V and never reaches 1.08 V}

test startup-4 {a run that ends inside the early periods fails} -body {
    oscmeas::startup_figures [startup_table {0.0 0.0 1e-6 1.2} 16]
} -returnCodes error -result {the run is too short: the periods at t108 + 2 us overlap the last twenty}

test startup-5 {too few edges for the last twenty periods fail} -body {
    oscmeas::startup_figures [startup_table {0.0 0.0 1e-6 1.2} 5]
} -returnCodes error -result {11 rising clk edges in the run, 21 needed for the last twenty periods}

# supply dip

set dip_supply {0.0 1.2 0.3e-6 1.2 0.4e-6 0.3 1.4e-6 0.3 2.4e-6 1.2}
# ten reference periods alternate about their mean, between periods that differ from it
proc reference {short long} {
    set segments {10 12.5e-9 0.5}
    for {set k 0} {$k < 5} {incr k} {
        lappend segments 1 $short 0.3 1 $long 0.3
    }
    train 25e-9 [concat $segments {2 12e-9 0.3}]
}
set dip_before [reference 9.8e-9 10.2e-9]

proc dip_figures {pulses {supply {}}} {
    if {$supply eq ""} {
        set supply $::dip_supply
    }
    set table [signals [dict create v(sup) $supply \
        v(en) {0.0 0.0 19.975e-9 0.0 20.025e-9 1.2} v(clk) [clock_vertices $pulses]]]
    rounded [oscmeas::dip_figures $table]
}

# back at 1.08 V at 2.2667 us, so the three periods start at the first rise after 4.2667 us,
# unequal so that two or four periods read differently
proc returned {mean} {
    set window [list 1 [expr {$mean - 0.2e-9}] 0.3 1 $mean 0.3 1 [expr {$mean + 0.2e-9}] 0.3 3 12e-9 0.3]
    concat $::dip_before [train 3e-6 {115 11e-9 0.5}] [train 4.27e-6 $window]
}

test dip-1 {three periods from 2 us after the supply is back, against periods 11 to 20 after en} -body {
    dip_figures [returned 10.2e-9]
} -result {error_pct 1.9608 freq_before_mhz 100.0000 freq_after_mhz 98.0392 back_us 2.2667 low_v 0.3000}

test dip-2 {a faster clock after the dip is measured against the one before} -body {
    dict get [dip_figures [returned 9.8e-9]] error_pct
} -result 2.0408

test dip-3 {a slower clock before the dip is the reference} -body {
    set pulses [concat [reference 10e-9 10.4e-9] [train 3e-6 {115 11e-9 0.5}] \
        [train 4.27e-6 {1 9.8e-9 0.3 1 10e-9 0.3 1 10.2e-9 0.3 3 12e-9 0.3}]]
    dict get [dip_figures $pulses] error_pct
} -result 2.0000

test dip-4 {half the frequency after the dip reads 50%} -body {
    dict get [dip_figures [returned 20e-9]] error_pct
} -result 50.0000

test dip-5 {a clock that stops at the dip fails} -body {
    dip_figures [concat $dip_before [train 2.35e-6 {5 10e-9 0.5}]]
} -returnCodes error -result {0 rising clk edges from 2 us after the supply is back at 1.08 V, 4 needed}

test dip-6 {a clock that stops after one period in the window fails} -body {
    dip_figures [concat $dip_before [train 4.27e-6 {2 10e-9 0.5}]]
} -returnCodes error -result {2 rising clk edges from 2 us after the supply is back at 1.08 V, 4 needed}

test dip-7 {periods before the dip that run into it fail} -body {
    dip_figures [returned 10.2e-9] {0.0 1.2 0.2e-6 1.2 0.3e-6 0.3 1.4e-6 0.3 2.4e-6 1.2}
} -returnCodes error -result {the periods before the dip end after it starts}

test dip-8 {a supply that stays below 1.08 V after the dip fails} -body {
    dip_figures [returned 10.2e-9] {0.0 1.2 0.3e-6 1.2 0.4e-6 0.3 1.4e-6 0.3 2.4e-6 1.07}
} -returnCodes error -result {v(sup) peaks at 1.07 V and never reaches 1.08 V}

test dip-9 {a supply that never dips fails} -body {
    dip_figures [returned 10.2e-9] {0.0 1.2}
} -returnCodes error -result {v(sup) never dips below its first level of 1.2 V}

# enable

proc widths {start count overrides} {
    set pulses [train $start [list $count 10e-9 0.5]]
    dict for {index duty} $overrides {
        set rise [lindex $pulses [expr {2 * $index}]]
        lset pulses [expr {2 * $index + 1}] [expr {$rise + $duty * 10e-9}]
    }
    return $pulses
}

proc enable_figures {pulses {extra {}}} {
    set table [enabled [clock_vertices $pulses 0.0 1.2 $extra]]
    rounded [oscmeas::enable_figures $table 10e-9]
}

test enable-1 {narrowest pulse first} -body {
    enable_figures [widths 25e-9 10 {0 0.3 5 0.4}]
} -result {min_pulse_pct 30.0000 pulses 19}

test enable-2 {narrowest pulse last} -body {
    enable_figures [widths 25e-9 10 {0 0.4 9 0.3}]
} -result {min_pulse_pct 30.0000 pulses 19}

test enable-3 {a narrow low pulse counts} -body {
    enable_figures [widths 25e-9 10 {4 0.75}]
} -result {min_pulse_pct 25.0000 pulses 19}

test enable-4 {a runt from the low rail is a pulse of zero width} -body {
    enable_figures [widths 25e-9 10 {}] {52e-9 0.0 52.5e-9 0.5 53e-9 0.0}
} -result {min_pulse_pct 0.0000 pulses 20}

test enable-5 {a runt from the high rail is a pulse of zero width} -body {
    enable_figures [widths 25e-9 10 {}] {46e-9 1.2 46.5e-9 0.7 47e-9 1.2}
} -result {min_pulse_pct 0.0000 pulses 20}

test enable-6 {ripple within 10% of a rail is no runt} -body {
    enable_figures [widths 25e-9 10 {}] {52e-9 0.0 52.5e-9 0.1 53e-9 0.0}
} -result {min_pulse_pct 50.0000 pulses 19}

test enable-7 {pulses before en are not counted} -body {
    enable_figures [concat [train 2e-9 {3 5e-9 0.2}] [widths 25e-9 10 {}]]
} -result {min_pulse_pct 50.0000 pulses 19}

test enable-8 {too few edges for the period fail} -body {
    oscmeas::nominal_period [enabled [clock_vertices [widths 25e-9 2 {}]]]
} -returnCodes error -result {2 rising clk edges in the run, 3 needed for the nominal period}

test enable-9 {the nominal period is the median rising interval} -body {
    set pulses [concat [train 25e-9 {4 8e-9 0.5}] [train 70e-9 {6 10e-9 0.5}]]
    format %.4g [oscmeas::nominal_period [enabled [clock_vertices $pulses]]]
} -result 1e-08

test enable-10 {a pulse is measured against the nominal period given} -body {
    set table [enabled [clock_vertices [widths 25e-9 10 {3 0.3}]]]
    rounded [oscmeas::enable_figures $table 20e-9]
} -result {min_pulse_pct 15.0000 pulses 19}

# files and settings of the bench scripts

test text-1 {written text reads back unchanged, without a newline added} -setup {
    set path [makeFile {} text_round.txt]
} -body {
    oscmeas::write_text $path "a = 1\nb = 2"
    oscmeas::read_text $path
} -cleanup {
    removeFile text_round.txt
} -result "a = 1\nb = 2"

test text-2 {a missing file fails} -body {
    oscmeas::read_text [file join [temporaryDirectory] no_such_file.txt]
} -returnCodes error -match glob -result {*no_such_file.txt: no such file}

test setting-1 {a set variable is returned} -setup {
    set ::env(OSCMEAS_TEST_SETTING) /tmp/header.spice
} -body {
    oscmeas::setting OSCMEAS_TEST_SETTING
} -cleanup {
    unset ::env(OSCMEAS_TEST_SETTING)
} -result /tmp/header.spice

test setting-2 {an unset or empty variable fails} -setup {
    set ::env(OSCMEAS_TEST_SETTING) ""
} -body {
    list [catch {oscmeas::setting OSCMEAS_TEST_SETTING} empty] $empty \
        [catch {oscmeas::setting OSCMEAS_TEST_UNSET} unset] $unset
} -cleanup {
    unset ::env(OSCMEAS_TEST_SETTING)
} -result {1 {OSCMEAS_TEST_SETTING is not set} 1 {OSCMEAS_TEST_UNSET is not set}}

cleanupTests
