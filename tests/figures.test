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

test clock-7 {the settled window reads eight periods after ten} -body {
    set pulses [concat $before [train 25e-9 {10 12.5e-9 0.5 8 10e-9 0.4 3 5e-9 0.5}]]
    set table [enabled [clock_vertices $pulses]]
    list [rounded [oscmeas::settled_clock_figures $table]] \
        [dict get [rounded [oscmeas::clock_figures $table]] freq_mhz]
} -result {{freq_mhz 100.0000 period_ns 10.0000 duty_pct 40.0000 swing_pct 100.0000} 88.8889}

test clock-8 {the settled window needs nineteen edges after en} -body {
    set pulses [concat $before [train 25e-9 {18 10e-9 0.5}]]
    oscmeas::settled_clock_figures [enabled [clock_vertices $pulses]]
} -returnCodes error -result {18 rising clk edges, 19 needed}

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

# power-down

proc held {current {extra {}}} {
    signals [dict merge [dict create v(sup) {0.0 1.2} v(pd) {0.0 1.2} i(vsup) $current \
        v(xdut.x) {0.0 0.0}] $extra]
}

test pd-1 {a steady current is its own mean} -body {
    rounded [oscmeas::pd_figures [held {0.0 -0.5e-6 400e-9 -0.5e-6}] 100e-9]
} -result {pd_current_ua 0.5000 change_na 0.0000 node_change_mv 0.0000}

test pd-2 {a falling current reads a negative change} -body {
    set current {0.0 -2e-6 249.9e-9 -2e-6 250.1e-9 -1e-6 400e-9 -1e-6}
    set figures [oscmeas::pd_figures [held $current] 100e-9]
    format "%.2f %.0f" [dict get $figures pd_current_ua] [dict get $figures change_na]
} -result {1.50 -1000}

test pd-3 {a rising current reads a positive change} -body {
    set current {0.0 -1e-6 249.9e-9 -1e-6 250.1e-9 -2e-6 400e-9 -2e-6}
    set figures [oscmeas::pd_figures [held $current] 100e-9]
    format "%.2f %.0f" [dict get $figures pd_current_ua] [dict get $figures change_na]
} -result {1.50 1000}

test pd-4 {the current before the window is left out} -body {
    set current {0.0 -50e-6 89.9e-9 -50e-6 90e-9 -0.2e-6 400e-9 -0.2e-6}
    dict get [rounded [oscmeas::pd_figures [held $current] 100e-9]] pd_current_ua
} -result 0.2000

test pd-5 {the node that moves most over the window is read, pd left out} -body {
    set extra [dict create v(xdut.x) {0.0 0.1 100e-9 0.1 400e-9 0.105} \
        v(xdut.vrep) {0.0 1.2 100e-9 1.2 400e-9 1.198} v(pd) {0.0 1.2 400e-9 0.0}]
    dict get [rounded [oscmeas::pd_figures [held {0.0 0.0 400e-9 0.0} $extra] 100e-9]] node_change_mv
} -result 5.0000

test pd-6 {a window outside the run fails} -body {
    oscmeas::pd_figures [held {0.0 0.0 400e-9 0.0}] 500e-9
} -returnCodes error -result {the window from 5e-07 s to 4e-07 s is outside the run}

test pd-8 {a window that ends before the run reads only its own part} -body {
    set current {0.0 -1e-6 199.9e-9 -1e-6 200e-9 -3e-6 400e-9 -3e-6}
    format %.2f [dict get [oscmeas::pd_figures [held $current] 100e-9 199e-9] pd_current_ua]
} -result 1.00

test pd-9 {a window past the end of the run fails} -body {
    oscmeas::pd_figures [held {0.0 0.0 400e-9 0.0}] 100e-9 500e-9
} -returnCodes error -result {the window from 1e-07 s to 5e-07 s is outside the run}

test pd-7 {a file without the supply current fails} -setup {
    set path [makeFile "time v(sup) v(pd)\n0 1.2 1.2\n4e-07 1.2 1.2" pd_missing.txt]
} -body {
    oscmeas::measure_file $path {v(sup) v(pd) i(vsup)} [list apply {{table} {oscmeas::pd_figures $table 100e-9}}]
} -cleanup {
    removeFile pd_missing.txt
} -returnCodes error -match glob -result {*pd_missing.txt: no column i(vsup) in the header}

proc long_run {pulses} {
    signals [dict create v(sup) {0.0 1.2} v(en) {0.0 1.2} \
        v(pd) {0.0 1.2 19.95e-9 1.2 20.05e-9 0.0 560e-9 0.0} v(clk) [clock_vertices $pulses]]
}

proc short_run {pulses} {
    signals [dict create v(sup) {0.0 1.2} v(en) {0.0 0.0 1.95e-9 0.0 2.05e-9 1.2} \
        v(pd) {0.0 0.0 149.95e-9 0.0 150.05e-9 1.2 249.95e-9 1.2 250.05e-9 0.0 800e-9 0.0} \
        v(clk) [clock_vertices $pulses]]
}

# eleven periods of 10 ns before the short power-down
set running [train 7e-9 {14 10e-9 0.5}]

proc wake_figures {long short} {
    rounded [oscmeas::wake_figures [long_run $long] [short_run [concat $::running $short]]]
}

test wake-1 {wake times after each fall of pd, steady periods} -body {
    wake_figures [train 370e-9 {8 10e-9 0.5}] [train 610e-9 {8 10e-9 0.5}]
} -result {wake_time_ns 360.0000 wake_long_ns 350.0000 wake_short_ns 360.0000 wake_error_pct 0.0000 period_ns 10.0000 first_high_pct 50.0000 stray_edges 0}

test wake-2 {the longer wake is the long one} -body {
    dict get [wake_figures [train 420e-9 {8 10e-9 0.5}] [train 610e-9 {8 10e-9 0.5}]] wake_time_ns
} -result 400.0000

test wake-3 {a long period after the short wake is the worst} -body {
    set short [train 610e-9 {1 10.3e-9 0.5 1 10.1e-9 0.5 6 10e-9 0.5}]
    dict get [wake_figures [train 370e-9 {8 10e-9 0.5}] $short] wake_error_pct
} -result 3.0000

test wake-4 {a short period after the long wake is the worst} -body {
    set long [train 370e-9 {1 9.6e-9 0.5 1 10.1e-9 0.5 6 10e-9 0.5}]
    set short [train 610e-9 {1 10.3e-9 0.5 7 10e-9 0.5}]
    dict get [wake_figures $long $short] wake_error_pct
} -result 4.0000

test wake-5 {the settled period is the mean of four after six of the short run} -body {
    set short [short_run [concat [train 7e-9 {6 10e-9 0.5 8 12.5e-9 0.5}] [train 610e-9 {8 12.5e-9 0.5}]]]
    format %.4f [dict get [oscmeas::wake_figures [long_run [train 370e-9 {8 12.5e-9 0.5}]] $short] period_ns]
} -result 12.5000

test wake-6 {a short first high phase is read} -body {
    set long [train 370e-9 {1 10e-9 0.3 7 10e-9 0.5}]
    dict get [wake_figures $long [train 610e-9 {8 10e-9 0.5}]] first_high_pct
} -result 30.0000

test wake-7 {an edge while pd is high is a stray one} -body {
    set short [concat [train 200e-9 {1 10e-9 0.5}] [train 610e-9 {8 10e-9 0.5}]]
    dict get [wake_figures [train 370e-9 {8 10e-9 0.5}] $short] stray_edges
} -result 1

test wake-8 {too few edges after the short wake fail} -body {
    wake_figures [train 370e-9 {8 10e-9 0.5}] [train 700e-9 {4 10e-9 0.5}]
} -returnCodes error -result {4 rising clk edges after pd falls in the short run, 5 needed}

test wake-9 {too few edges after the long wake fail} -body {
    wake_figures [train 520e-9 {3 10e-9 0.5}] [train 610e-9 {8 10e-9 0.5}]
} -returnCodes error -result {3 rising clk edges after pd falls in the long run, 5 needed}

test wake-10 {too few edges before the short power-down fail} -body {
    set short [short_run [concat [train 77e-9 {7 10e-9 0.5}] [train 610e-9 {8 10e-9 0.5}]]]
    oscmeas::wake_figures [long_run [train 370e-9 {8 10e-9 0.5}]] $short
} -returnCodes error -result {7 rising clk edges before pd rises, 11 needed}

test wake-11 {a long run whose pd never falls fails} -body {
    set long [long_run [train 370e-9 {8 10e-9 0.5}]]
    dict set long v(pd) [lrepeat [llength [dict get $long time]] 1.2]
    oscmeas::wake_figures $long [short_run [concat $::running [train 610e-9 {8 10e-9 0.5}]]]
} -returnCodes error -result {pd never falls}

proc wake_setup {} {
    dict create header /run/header.spice netlist /run/cells.spice stdcell /kit/stdcell.spice \
        harness /project/benches/harness.inc top ".include osc_bias.spice\n.subckt osc_top vdd vss\n.ends\n"
}

test wake_deck-1 {the long run starts powered down and lowers pd at 20 ns} -body {
    set text [oscmeas::wake_deck [wake_setup] long /run/wake_long.txt]
    list [regexp -line -inline {^alterparam .*$} $text] [regexp -line -inline {^ven .*$} $text] \
        [regexp -all -line -inline {^let schedule\[[0-9]\] = .*$} $text] \
        [regexp -line -inline {^tran .*$} $text]
} -result {{{alterparam pd_start=1}} {{ven en_drv 0 {vdd}}} {{let schedule[0] = 0} {let schedule[1] = supply} {let schedule[2] = 20n} {let schedule[3] = supply} {let schedule[4] = 20.1n} {let schedule[5] = 0}} {{tran 2p 560n 0 80p}}}

test wake_deck-2 {the short run starts running and powers down from 150 to 250 ns} -body {
    set text [oscmeas::wake_deck [wake_setup] short /run/wake_short.txt]
    list [regexp -line -inline {^alterparam .*$} $text] [regexp -line -inline {^let schedule = .*$} $text] \
        [regexp -line -inline {^let schedule\[6\] = .*$} $text] [regexp -line -inline {^wrdata \S+} $text]
} -result {{{alterparam pd_start=0}} {{let schedule = vector(10)}} {{let schedule[6] = 250n}} {{wrdata /run/wake_short.txt}}}

test wake_deck-3 {an unknown case and a path with spaces fail} -body {
    list [catch {oscmeas::wake_deck [wake_setup] medium /run/a.txt} a] $a \
        [catch {oscmeas::wake_deck [wake_setup] long "/run dir/a.txt"} b] $b
} -result {1 {wake case medium is not long, short or late} 1 {/run dir/a.txt: ngspice cannot write to a path with spaces}}

test wake_deck-4 {the late run wakes with en low and raises en at 500 ns} -body {
    set text [oscmeas::wake_deck [wake_setup] late /run/wake_late.txt]
    list [regexp -line -inline {^alterparam .*$} $text] [regexp -line -inline {^ven .*$} $text]
} -result {{{alterparam pd_start=1}} {{ven en_drv 0 pwl(0 0 500n 0 500.1n {vdd})}}}

proc late_run {pulses} {
    signals [dict create v(sup) {0.0 1.2} v(en) {0.0 0.0 499.95e-9 0.0 500.05e-9 1.2} \
        v(pd) {0.0 1.2 19.95e-9 1.2 20.05e-9 0.0} v(clk) [clock_vertices $pulses]]
}

test late-1 {the first edge half a period after en, none before} -body {
    rounded [oscmeas::late_enable_figures [late_run [train 505e-9 {3 10e-9 0.5}]] 10e-9]
} -result {early_edges 0 en_first_pct 50.0000}

test late-2 {a pulse before en is counted} -body {
    rounded [oscmeas::late_enable_figures [late_run [concat [train 440e-9 {1 10e-9 0.5}] \
        [train 507e-9 {3 10e-9 0.5}]]] 10e-9]
} -result {early_edges 1 en_first_pct 70.0000}

test late-3 {no edge after en fails} -body {
    oscmeas::late_enable_figures [late_run [train 440e-9 {1 10e-9 0.5}]] 10e-9
} -returnCodes error -result {no rising clk edge after en rises}

proc pd_case {clock current rise} {
    signals [dict create v(sup) {0.0 1.2} v(en) {0.0 0.0 1.95e-9 0.0 2.05e-9 1.2} \
        v(pd) [list 0.0 0.0 $rise 0.0 [expr {$rise + 0.1e-9}] 1.2] v(clk) $clock \
        i(vsup) [list 0.0 -300e-6 40e-9 [expr {-$current}]]]
}

proc pd_reference {} {
    signals [dict create v(sup) {0.0 1.2} v(en) {0.0 0.0 1.95e-9 0.0 2.05e-9 1.2} \
        v(clk) [clock_vertices [train 7e-9 {4 10e-9 0.5}]]]
}

proc pd_pulse_figures {clocks currents} {
    set cases [lmap pulses $clocks current $currents rise {8e-9 9.6e-9} {
        pd_case [clock_vertices $pulses] $current $rise
    }]
    rounded [oscmeas::pd_pulse_figures $cases [pd_reference]]
}

test pd_pulse-1 {the narrowest pulse of any case, first case narrower} -body {
    pd_pulse_figures [list [train 7e-9 {1 10e-9 0.3}] [train 7e-9 {1 10e-9 0.5}]] {0.5e-6 1.5e-6}
} -result {min_pulse_pct 30.0000 pulses 2 period_ns 10.0000 stray_edges 0 end_current_ua 1.5000}

test pd_pulse-2 {the narrowest pulse of any case, second case narrower} -body {
    pd_pulse_figures [list [train 7e-9 {1 10e-9 0.5}] [train 7e-9 {1 10e-9 0.4}]] {1.5e-6 0.5e-6}
} -result {min_pulse_pct 40.0000 pulses 2 period_ns 10.0000 stray_edges 0 end_current_ua 1.5000}

test pd_pulse-3 {a low pulse between two high ones counts} -body {
    dict get [pd_pulse_figures [list [list 7e-9 12e-9 14e-9 19e-9] [train 7e-9 {1 10e-9 0.5}]] \
        {0.5e-6 0.5e-6}] min_pulse_pct
} -result 20.0000

test pd_pulse-4 {an edge a period after pd rises is a stray one} -body {
    dict get [pd_pulse_figures [list [train 7e-9 {1 10e-9 0.5}] [train 7e-9 {3 10e-9 0.5}]] \
        {0.5e-6 0.5e-6}] stray_edges
} -result 1

test pd_pulse-5 {a clock left high fails} -body {
    set high {0.0 0.0 6.975e-9 0.0 7.025e-9 1.2}
    oscmeas::pd_pulse_figures [list [pd_case $high 0.5e-6 8e-9]] [pd_reference]
} -returnCodes error -result {clk of case 0 is not low at the end of the run}

test pd_pulse-6 {a case whose pd never rises fails} -body {
    set table [pd_case [clock_vertices [train 7e-9 {1 10e-9 0.5}]] 0.5e-6 8e-9]
    dict set table v(pd) [lrepeat [llength [dict get $table time]] 0.0]
    oscmeas::pd_pulse_figures [list $table] [pd_reference]
} -returnCodes error -result {pd of case 0 never rises}

test pd_pulse-7 {no case fails} -body {
    oscmeas::pd_pulse_figures {} [pd_reference]
} -returnCodes error -result {no case}

proc pd_setup {} {
    dict create header /run/header.spice netlist /run/cells.spice stdcell /kit/stdcell.spice \
        harness /project/benches/harness.inc top ".include osc_bias.spice\n.subckt osc_top vdd vss\n.ends\n"
}

test pd_case-1 {the deck raises pd at the time given, after en} -body {
    set text [oscmeas::pd_case_deck [pd_setup] 9.6e-9 /run/pd_case_1.txt]
    list [regexp -all -line {^\.include} $text] [regexp -line -inline {^let schedule\[2\] = .*$} $text] \
        [regexp -line -inline {^alter @vpd\[pwl\] = schedule$} $text] \
        [regexp -line -inline {^wrdata \S+} $text] [regexp -line -inline {^tran .*$} $text]
} -result {4 {{let schedule[2] = 9.6e-9}} {{alter @vpd[pwl] = schedule}} {{wrdata /run/pd_case_1.txt}} {{tran 2p 40n 0 80p}}}

test pd_case-2 {the reference deck leaves pd low} -body {
    regexp {alter @vpd} [oscmeas::pd_case_deck [pd_setup] "" /run/pd_case_8.txt]
} -result 0

test pd_case-3 {pd before en, a bad time and a path with spaces fail} -body {
    list [catch {oscmeas::pd_case_deck [pd_setup] 1e-9 /run/a.txt} a] $a \
        [catch {oscmeas::pd_case_deck [pd_setup] soon /run/a.txt} b] $b \
        [catch {oscmeas::pd_case_deck [pd_setup] 9e-9 "/run dir/a.txt"} c] $c
} -result {1 {pd must rise after en, not at 1e-9} 1 {pd must rise after en, not at soon} 1 {/run dir/a.txt: ngspice cannot write to a path with spaces}}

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
