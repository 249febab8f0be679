package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require oscmeas
package require blockmodel

proc case {name} {
    file join $::case_folder $name
}

# piecewise-linear columns on one grid, sampled at every vertex

proc sample {vertices grid} {
    lmap point $grid {
        set value [lindex $vertices 1]
        foreach {x0 v0} [lrange $vertices 0 end-2] {x1 v1} [lrange $vertices 2 end] {
            if {$point >= $x0 && $point <= $x1} {
                set value [expr {$v0 + ($v1 - $v0) * ($point - $x0) / ($x1 - $x0)}]
                break
            }
            if {$point > $x1} {
                set value $v1
            }
        }
        set value
    }
}

proc signals {scale columns {extra {}}} {
    set grid $extra
    dict for {name vertices} $columns {
        foreach {x value} $vertices {
            lappend grid $x
        }
    }
    set grid [lsort -real -unique $grid]
    set table [dict create $scale $grid]
    dict for {name vertices} $columns {
        dict set table $name [sample $vertices $grid]
    }
    return $table
}

proc rounded {figures {digits 4}} {
    dict map {name value} $figures {format %.${digits}g $value}
}

proc in_ns {values} {
    lmap value $values {format %.4g [expr {$value * 1e9}]}
}

# comparator outputs falling through half supply at their trip points

proc comparator {trip} {
    list 0.5 1.2 [expr {$trip - 0.01}] 1.2 [expr {$trip + 0.01}] 0.0 0.7 0.0
}

proc trip_sweep {trip_a trip_b} {
    signals v-sweep [dict create v(sup) {0.5 1.2 0.7 1.2} v(vrep) {0.5 0.6265 0.7 0.6265} \
        v(cmp_a) [comparator $trip_a] v(cmp_b) [comparator $trip_b]] \
        [lmap step [lsearch -all [lrepeat 201 x] x] {expr {0.5 + 0.001 * $step}}]
}

test trip-1 {replica voltage and the mean of both trip points} -body {
    rounded [oscmeas::trip_levels [trip_sweep 0.6302 0.6218]]
} -result {vrep 0.6265 trip_a 0.6302 trip_b 0.6218 vtrip 0.626}

test trip-2 {the comparators the other way round} -body {
    rounded [oscmeas::trip_levels [trip_sweep 0.6218 0.6302]]
} -result {vrep 0.6265 trip_a 0.6218 trip_b 0.6302 vtrip 0.626}

test trip-3 {a comparator that never trips fails} -body {
    set table [trip_sweep 0.6302 0.6218]
    dict set table v(cmp_b) [lrepeat [llength [dict get $table v-sweep]] 1.2]
    oscmeas::trip_levels $table
} -returnCodes error -result {comparator b falls through half supply 0 times in the sweep, once expected}

test trip-4 {a comparator that trips twice fails} -body {
    set table [signals v-sweep [dict create v(sup) {0.5 1.2 0.7 1.2} v(vrep) {0.5 0.6 0.7 0.6} \
        v(cmp_a) {0.5 1.2 0.55 0.0 0.6 1.2 0.65 0.0 0.7 0.0} v(cmp_b) [comparator 0.6]]]
    oscmeas::trip_levels $table
} -returnCodes error -result {comparator a falls through half supply 2 times in the sweep, once expected}

test trip-5 {a sweep file reads by its own scale, and a garbled one fails} -body {
    set good [makeFile " v-sweep v(sup) v(vrep) v(cmp_a) v(cmp_b)\n0.5 1.2 0.6 1.2 1.2\n0.7 1.2 0.6 0.0 0.0" sweep.txt]
    set bad [makeFile " v-sweep v(sup) v(vrep) v(cmp_a) v(cmp_b)\n0.5 1.2 0.6 1.2 1.2\n0.7 1.2 nan 0.0 0.0" bad.txt]
    list [rounded [oscmeas::trip_levels [oscmeas::read_table $good {v(cmp_a)} v-sweep]]] \
        [catch {oscmeas::read_table $bad {v(cmp_a)} v-sweep} message] $message \
        [catch {oscmeas::read_table $good {v(cmp_a)}} message] [string match *time $message]
} -match glob -result {{vrep 0.6 trip_a 0.6 trip_b 0.6 vtrip 0.6} 1 {*bad.txt line 3: "nan" is not a number} 1 1}

# mirror current

proc mirror_sweep {{sign 1}} {
    signals v-sweep [dict create v(sup) {0.0 1.2 0.7 1.2} v(x) {0.0 0.63 0.7 0.63} \
        i_r {0.0 99.8e-6 0.7 99.8e-6} \
        i_a [list 0.0 [expr {$sign * 100.4e-6}] 0.7 [expr {$sign * 99.7e-6}]] \
        i_b [list 0.0 [expr {$sign * 100.2e-6}] 0.7 [expr {$sign * 99.5e-6}]] vcas {0.0 0.52 0.7 0.52}] \
        {0.1 0.2 0.3 0.4 0.5 0.6}
}

test mirror-1 {resistor, ramp current and the voltage that gives it over the resistor} -body {
    rounded [oscmeas::mirror_figures [mirror_sweep] 0.3] 7
} -result {r 6312.625 current 0.0001 vrep 0.6312625 mirror_pct 0.2004008 vcas 0.52}

test mirror-2 {the current follows the level} -body {
    format %.4g [dict get [oscmeas::mirror_figures [mirror_sweep] 0.7] current]
} -result 9.96e-05

test mirror-3 {currents out of the ramp nodes fail} -body {
    oscmeas::mirror_figures [mirror_sweep -1] 0.3
} -returnCodes error -result {i_a reads -0.0001001 A at 0.3 V, not a current into its node}

test mirror-4 {a level outside the sweep fails} -body {
    oscmeas::mirror_figures [mirror_sweep] 0.8
} -returnCodes error -result {level 0.8 V is outside the sweep from 0.0 to 0.7 V}

# start level: 3 mV on ramp a, then 5 mV on ramp b, at 0.15 V/ns against the partner

proc start_run {} {
    signals time [dict create v(sup) {0.0 1.2 20e-9 1.2} \
        rst_a {0.0 1.2 1.975e-9 1.2 2.025e-9 0.0 8e-9 0.0 8.05e-9 1.2 20e-9 1.2} \
        rst_b {0.0 1.2 11.975e-9 1.2 12.025e-9 0.0 18e-9 0.0 18.05e-9 1.2 20e-9 1.2} \
        ramp_a {0.0 0.0 1.999e-9 0.0 2e-9 0.003 6e-9 0.603 8e-9 0.0 12e-9 0.0 16e-9 0.6 18e-9 0.0 20e-9 0.0} \
        ramp_b {0.0 0.0 2e-9 0.0 6e-9 0.6 8e-9 0.0 11.999e-9 0.0 12e-9 0.005 16e-9 0.605 18e-9 0.0 20e-9 0.0}]
}

set start_cycles {{ramp a reference b release 2e-9} {ramp b reference a release 12e-9}}

test start-1 {each ramp against its partner, in the order run} -body {
    lmap value [oscmeas::start_levels [start_run] $start_cycles 0.6 5e-9] {format %.4g $value}
} -result {0.003 0.005}

test start-2 {a release away from the driven time fails} -body {
    oscmeas::start_levels [start_run] {{ramp a reference b release 5e-9}} 0.6 5e-9
} -returnCodes error -result {no release within 0.3 ns of 5 ns}

test start-3 {a partner that does not reach half the level in the window fails} -body {
    oscmeas::start_levels [start_run] $start_cycles 0.6 1e-9
} -returnCodes error -result {reference ramp b does not reach 0.3 V within the window after the release at 2 ns}

# latch runs: b released first at 2 ns, then a at 7 ns (4 ns ramp), b at 12 ns (4.2 ns), a at 17 ns

proc latch_run {{first a} {second b}} {
    set run [signals time [dict create v(sup) {0.0 1.2 30e-9 1.2} \
        rst_$first {0.0 1.2 6.975e-9 1.2 7.025e-9 0.0 11.975e-9 0.0 12.025e-9 1.2 16.975e-9 1.2
            17.025e-9 0.0 21.975e-9 0.0 22.025e-9 1.2 30e-9 1.2} \
        rst_$second {0.0 1.2 1.975e-9 1.2 2.025e-9 0.0 6.975e-9 0.0 7.025e-9 1.2 11.975e-9 1.2
            12.025e-9 0.0 16.975e-9 0.0 17.025e-9 1.2 30e-9 1.2} \
        ramp_$first {0.0 0.0 7e-9 0.0 12e-9 0.75 12.1e-9 0.0 17e-9 0.0 22e-9 0.75 22.1e-9 0.0 30e-9 0.0} \
        ramp_$second {0.0 0.0 2e-9 0.0 7e-9 0.7 7.1e-9 0.0 12e-9 0.0 16.2e-9 0.6 17e-9 0.7
            17.1e-9 0.0 30e-9 0.0}]]
}

proc ramp_summary {ramps} {
    lmap ramp $ramps {
        list [dict get $ramp code] [dict get $ramp ramp] [in_ns [dict get $ramp time]] \
            [in_ns [dict get $ramp delay]]
    }
}

test latch-1 {the first release of a run is left out, the last ramp has no delay} -body {
    ramp_summary [oscmeas::latch_ramps [latch_run] {{code 16 start 1e-9 stop 29e-9}} 0.6]
} -result {{16 a 4 1} {16 b 4.2 0.8} {16 a 4 {}}}

test latch-2 {ramp a first} -body {
    ramp_summary [oscmeas::latch_ramps [latch_run b a] {{code 16 start 1e-9 stop 29e-9}} 0.6]
} -result {{16 b 4 1} {16 a 4.2 0.8} {16 b 4 {}}}

test latch-3 {a run with no running release of one ramp fails} -body {
    set run [latch_run]
    dict set run rst_b [sample {0.0 1.2 1.975e-9 1.2 2.025e-9 0.0 6.975e-9 0.0 7.025e-9 1.2 30e-9 1.2} \
        [dict get $run time]]
    oscmeas::latch_ramps $run {{code 31 start 1e-9 stop 14e-9}} 0.6
} -returnCodes error -result {no running release of ramp b between 1 and 14 ns}

test latch-4 {a run that has not stopped by its end fails} -body {
    oscmeas::latch_ramps [latch_run] {{code 31 start 1e-9 stop 16e-9}} 0.6
} -returnCodes error -result {ramp b is still released at 16 ns, where the run at code 31 must have stopped}

test latch-5 {a ramp that does not reach the level before its reset fails} -body {
    set run [latch_run]
    dict set run ramp_b [lmap value [dict get $run ramp_b] {expr {0.5 * $value}}]
    oscmeas::latch_ramps $run {{code 31 start 1e-9 stop 29e-9}} 0.6
} -returnCodes error -result {ramp b released at 12 ns does not reach 0.6 V before 29 ns}

# loop delay and ramp capacitance code by code

proc ramp_entry {code ramp time delay} {
    dict create code $code ramp $ramp time $time delay $delay
}

set code_ramps [list [ramp_entry 31 a 3e-9 0.5e-9] [ramp_entry 31 b 3e-9 0.52e-9] \
    [ramp_entry 31 a 3e-9 {}] [ramp_entry 16 b 4e-9 0.6e-9] [ramp_entry 16 a 4e-9 0.62e-9] \
    [ramp_entry 16 a 4e-9 0.64e-9]]

test delays-1 {each code's delay is the mean of its ramps' means} -body {
    list [dict map {code value} [oscmeas::code_delays $code_ramps] {in_ns $value}] \
        [in_ns [dict get [oscmeas::code_delays [oscmeas::latch_ramps [latch_run] \
            {{code 16 start 1e-9 stop 29e-9}} 0.6]] 16]]
} -result {{16 0.615 31 0.51} 0.9}

test delays-2 {a code without a delay of one ramp fails} -body {
    oscmeas::code_delays [lreplace $code_ramps 1 1 [ramp_entry 31 b 3e-9 {}]]
} -returnCodes error -result {no loop delay of ramp b at code 31}

test delays-3 {a delay that is not positive fails} -body {
    oscmeas::code_delays [lreplace $code_ramps 3 3 [ramp_entry 16 b 4e-9 -0.6e-9]]
} -returnCodes error -result {ramp b at code 16 has a loop delay of -6e-10 s}

test capacitance-1 {ramp time plus the code's delay less td, at 100 uA over 0.6 V} -body {
    dict map {code value} [oscmeas::ramp_capacitances $code_ramps 100e-6 0.6 0.615e-9] {
        format %.5g [expr {$value * 1e15}]
    }
} -result {31 482.5 16 666.67}

test capacitance-2 {a current or swing that is not positive fails} -body {
    list [catch {oscmeas::ramp_capacitances $code_ramps 0 0.6 0.6e-9} message] $message \
        [catch {oscmeas::ramp_capacitances $code_ramps 100e-6 -0.6 0.6e-9}]
} -result {1 {current (0 A) and swing (0.6 V) must be positive} 1}

# capacitance bit by bit, in fF: 500 fixed, then 12, 24.5, 49, 98 and 198 per bit

set by_code [dict create 31 500e-15 30 512e-15 29 524.5e-15 27 549e-15 23 598e-15 15 698e-15]

test bits-1 {each bit from its own code against code 31} -body {
    dict map {name value} [oscmeas::bit_capacitances $by_code] {format %.4g [expr {$value * 1e15}]}
} -result {cfix 500 cbit0 12 cbit1 24.5 cbit2 49 cbit3 98 cbit4 198}

test bits-2 {mid code, code 0 and code 31 from the bits} -body {
    set bits [oscmeas::bit_capacitances $by_code]
    lmap code {16 0 31 15} {format %.4g [expr {[oscmeas::code_capacitance $bits $code] * 1e15}]}
} -result {683.5 881.5 500 698}

test bits-3 {a missing code fails} -body {
    oscmeas::bit_capacitances [dict remove $by_code 23]
} -returnCodes error -result {no ramp capacitance at code 23}

test bits-4 {a garbled capacitance fails} -body {
    oscmeas::bit_capacitances [dict replace $by_code 29 nan]
} -returnCodes error -result {ramp capacitance at code 29 reads "nan"}

test bits-5 {a code outside the trim fails} -body {
    oscmeas::code_capacitance [oscmeas::bit_capacitances $by_code] 32
} -returnCodes error -result {trim code 32 is outside 0..31}

# free-running core and latch: ramp a released every 10 ns from 1 ns, 400 uA with a
# 1 mA spike 100 ps wide at each release

proc free_run {periods} {
    set release {0.0 1.2}
    set current {0.0 400e-6}
    for {set k 0} {$k < $periods} {incr k} {
        set t [expr {1e-9 + $k * 10e-9}]
        lappend release [expr {$t - 25e-12}] 1.2 [expr {$t + 25e-12}] 0.0 \
            [expr {$t + 5e-9}] 0.0 [expr {$t + 5.05e-9}] 1.2
        lappend current [expr {$t - 50e-12}] 400e-6 $t 1e-3 [expr {$t + 50e-12}] 400e-6
    }
    set end [expr {$periods * 10e-9 + 2e-9}]
    signals time [dict create v(sup) [list 0.0 1.2 $end 1.2] rst_a [concat $release [list $end 1.2]] \
        i_sup [concat $current [list $end 400e-6]]]
}

test running-1 {half period and mean current from the second release of ramp a on} -body {
    rounded [oscmeas::running_figures [free_run 4]]
} -result {half 5e-09 current 0.000403}

test running-2 {too few releases fail} -body {
    oscmeas::running_figures [free_run 3]
} -returnCodes error -result {3 releases of ramp a, 4 needed}

test running-3 {a current that is not drawn from the supply fails} -body {
    set run [free_run 4]
    dict set run i_sup [lmap value [dict get $run i_sup] {expr {-$value}}]
    oscmeas::running_figures $run
} -returnCodes error -result {the supply current averages -0.000403 A}

# supply resistor of the harness

test rsup-1 {the harness's own supply resistor} -body {
    oscmeas::harness_resistance [viewFile harness.inc [file join $root benches]]
} -result 10.0

test rsup-2 {no resistor, two, or a value with a unit suffix fails} -body {
    lmap text {"lsup sup_r vdd_ip 1n" "rsup sup a 10\nrsup sup b 10" "rsup sup sup_r 10m"} {
        catch {oscmeas::harness_resistance $text} message
        set message
    }
} -result {{the harness has 0 supply resistors rsup, one expected} {the harness has 2 supply resistors rsup, one expected} {rsup reads "10m", not a resistance in ohms}}

# block decks

test pwl-1 {levels hold between steps, each change a 50 ps edge} -body {
    list [blockmodel::pwl {{0 0} {1.0 1} {1.5 1} {2.5 0}}] [blockmodel::pwl {{0 1} {2 0}}]
} -result {{pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0)} {pwl(0 {vdd} 2n {vdd} 2.05n 0)}}

test schedule-1 {one segment a code, mid code last, en low after 2.5 half periods} -body {
    set schedule [blockmodel::latch_schedule 5.0]
    set segments [dict get $schedule segments]
    list [lmap segment $segments {dict get $segment code}] \
        [in_ns [dict get [lindex $segments 0] start]] [in_ns [dict get [lindex $segments 0] stop]] \
        [lrange [dict get $schedule steps en] 0 2] [format %.4g [dict get $schedule stop]]
} -result {{31 30 29 27 23 15 16} 1.25 23.05 {{0 0} {1.25 1} {13.75 0}} 158.6}

test schedule-2 {the running deck holds en and mid code, and writes the supply current} -body {
    set setup [dict create header h.spice netlist n.spice stdcell s.spice]
    set mirror [dict create current 100e-6 vcas 0.28]
    set text [blockmodel::latch_deck $setup 1.195 $mirror [blockmodel::running_schedule 60] run.txt]
    list [regexp -line -inline {^ven .*$} $text] [regexp -line -inline {^vbit4 .*$} $text] \
        [regexp -line -inline {^vbit0 .*$} $text] [regexp -line -inline {^tran .*$} $text] \
        [regexp -line -inline {^wrdata .*$} $text]
} -result {{{ven en_drv 0 pwl(0 0 0.5n 0 0.55n {vdd})}} {{vbit4 bit4 0 pwl(0 {vdd})}} {{vbit0 bit0 0 pwl(0 0)}} {{tran 2p 60n 0 40p}} {{wrdata run.txt v(sup) ramp_a ramp_b rst_a rst_b i_sup}}}

test schedule-3 {the latch has pd low and its wake count done} -body {
    set setup [dict create header h.spice netlist n.spice stdcell s.spice]
    set mirror [dict create current 100e-6 vcas 0.28]
    set text [blockmodel::latch_deck $setup 1.195 $mirror [blockmodel::running_schedule 60] run.txt]
    list [regexp -line -inline {^xlatch .*$} $text] [regexp -all -line -inline {^\.ic .*$} $text] \
        [regexp -all -line {^\.include "s\.spice"$} $text]
} -result {{{xlatch sup 0 en 0 cmp_a cmp_b rst_a rst_b clk off off_n osc_latch}} {{.ic v(xlatch.q)=0 v(xlatch.run)=0} {.ic v(xlatch.count)=1.195 v(xlatch.ready_b)=1.195}} 1}

test vtoi-1 {the V-to-I deck runs bias and V-to-I with off low and off_n at the supply} -body {
    set setup [dict create header h.spice netlist n.spice]
    set text [blockmodel::vtoi_deck $setup 1.195 0.6265 0.68 vtoi.txt]
    list [regexp -line -inline {^xbias .*$} $text] [regexp -line -inline {^xvtoi .*$} $text]
} -result {{{xbias sup 0 0 sup nbias osc_bias}} {{xvtoi sup 0 0 sup nbias vref x x ramp_a ramp_b rep_in osc_vtoi}}}

test wake-deck-1 {the wake deck lowers off at 5 ns through kit inverters, ramps held at the level} -body {
    set setup [dict create header h.spice netlist n.spice stdcell s.spice]
    set text [blockmodel::wake_deck $setup 1.195 0.313 wake.txt]
    lmap pattern {{^voff .*$} {^xoff .*$} {^xoff_n .*$} {^xvtoi .*$} {^xcore .*$} {^vramp .*$}
            {^tran .*$} {^wrdata .*$}} {
        regexp -line -inline $pattern $text
    }
} -result {{{voff off_in 0 pwl(0 0 5n 0 5.05n {vdd})}} {{xoff off off_in sup 0 sg13g2_inv_2}} {{xoff_n off_n off sup 0 sg13g2_inv_2}} {{xvtoi sup 0 off off_n nbias vref x x ramp_a ramp_b rep_in osc_vtoi}} {{xcore sup 0 rep_in vref core_a core_b sup sup sup 0 0 0 0 cmp_a cmp_b osc_core}} {{vramp ramp_a 0 0.313}} {{tran 2p 150n 0 40p}} {{wrdata wake.txt v(sup) v(off) i_ramp vref}}}

# start delay: off falls at 5.025 ns, the current rises from 10 ns at 5 uA/ns to 150 uA
# and settles to 100 uA, so it comes within 2 % at 29.6 ns and within 5 % at 29 ns

proc wake_start_run {} {
    oscmeas::read_table [case model_wake_start.txt] {v(sup) v(off) i_ramp}
}

test start-delay-1 {from the fall of off to the first time within the band} -body {
    set table [wake_start_run]
    lmap value [list [dict get [blockmodel::start_delay $table 100e-6] tstart] \
            [dict get [blockmodel::start_delay $table 100e-6 0.05] tstart] \
            [dict get [blockmodel::start_delay $table 100e-6] off]] {
        format %.3f [expr {$value * 1e9}]
    }
} -result {24.575 23.975 5.025}

test start-delay-2 {off that never falls fails} -body {
    set table [wake_start_run]
    dict set table v(off) [lrepeat [llength [dict get $table time]] 1.2]
    blockmodel::start_delay $table 100e-6
} -returnCodes error -result {off falls through half supply 0 times, once expected}

test start-delay-3 {a current that falls short of the band fails} -body {
    blockmodel::start_delay [wake_start_run] 160e-6
} -returnCodes error -result {the ramp current never comes within 2 % of its settled 160 uA}

test start-delay-4 {a current already flowing when off falls fails} -body {
    set table [wake_start_run]
    dict set table i_ramp [lmap value [dict get $table i_ramp] {expr {$value + 100e-6}}]
    blockmodel::start_delay $table 100e-6
} -returnCodes error -result {the ramp current is 100 uA when off falls, not stopped}

test start-delay-5 {a settled current or band out of range fails} -body {
    list [catch {blockmodel::start_delay [wake_start_run] 0} message] $message \
        [catch {blockmodel::start_delay [wake_start_run] 100e-6 2}]
} -result {1 {the settled current (0 A) must be positive and the band (0.02) between 0 and 1} 1}

test start-delay-6 {a garbled table fails with its line} -body {
    blockmodel::measure [case model_wake_start_garbled.txt] {v(sup) v(off) i_ramp} time \
        blockmodel::start_delay 100e-6
} -returnCodes error -match glob -result {*model_wake_start_garbled.txt line 4: 3 fields under a header of 4}

# wake: pd falls at 20.05 ns, clk first rises at 188.05 ns

test wake-1 {from the fall of pd to the first rising clk edge} -body {
    in_ns [oscmeas::measure_file [case model_wake.txt] {v(sup) v(pd) v(clk)} blockmodel::wake_time]
} -result 168

test wake-2 {a rising clk edge while pd is still high fails} -body {
    set table [signals time [dict create v(sup) {0.0 1.2 60e-9 1.2} \
        v(pd) {0.0 1.2 40e-9 1.2 40.1e-9 0.0 60e-9 0.0} \
        v(clk) {0.0 0.0 10e-9 0.0 10.1e-9 1.2 15e-9 1.2 15.1e-9 0.0 50e-9 0.0 50.1e-9 1.2 60e-9 1.2}]]
    blockmodel::wake_time $table
} -returnCodes error -result {clk rises at 10.05 ns, before pd falls at 40.05 ns}

test wake-3 {pd that never falls, or clk that never rises after it, fails} -body {
    set table [oscmeas::read_table [case model_wake.txt]]
    set high [dict replace $table v(pd) [lrepeat [llength [dict get $table time]] 1.2]]
    set low [dict replace $table v(clk) [lrepeat [llength [dict get $table time]] 0.0]]
    list [catch {blockmodel::wake_time $high} one] $one [catch {blockmodel::wake_time $low} two] $two
} -result {1 {pd never falls} 1 {no rising clk edge after pd falls at 20.05 ns}}

test wake-4 {a table without pd fails} -body {
    oscmeas::measure_file [case model_wake_no_pd.txt] {v(sup) v(pd) v(clk)} blockmodel::wake_time
} -returnCodes error -match glob -result {*model_wake_no_pd.txt: no column v(pd) in the header}

# agreement

test agree-1 {distance from the transistors in both directions} -body {
    lmap pair {{101 100} {99 100} {100 100}} {format %.4g [oscmeas::agreement {*}$pair]}
} -result {1 1 0}

test agree-2 {a frequency that is not positive fails} -body {
    list [catch {oscmeas::agreement 0 100} message] $message [catch {oscmeas::agreement 100 nan}]
} -result {1 {frequencies must be positive (0, 100)} 1}

# model in the harness

test harness-1 {the model takes the place of the transistor IP} -body {
    set channel [open [file join $root benches harness.inc] r]
    set text [oscmeas::model_harness [read $channel]]
    close $channel
    list [regexp -all -line {^ndut vdd_ip 0 en pd trim4 trim3 trim2 trim1 trim0 clk osc$} $text] \
        [regexp -all {xdut|\.ic} $text] [regexp -all -line {^xclk clk_out clk vdd_logic 0 sg13g2_buf_8$} $text]
} -result {1 0 1}

test harness-2 {a harness without the IP, or with two, fails} -body {
    list [catch {oscmeas::model_harness "rsup sup sup_r 10"} message] $message \
        [catch {oscmeas::model_harness "xdut a osc_top\nxdut b osc_top"} message] $message
} -result {1 {the harness instantiates osc_top 0 times, once expected} 1 {the harness instantiates osc_top 2 times, once expected}}

# parameter sets

set params_text "r = 6302.4\nvrep = 0.626683\nvtrip = 0.626303\nv0 = 0.00181924\ntd = 5.94138e-10
cfix = 5.05343e-13\ncbit0 = 1.22971e-14\ncbit1 = 2.43848e-14\ncbit2 = 4.94473e-14
cbit3 = 1.01491e-13\ncbit4 = 1.99612e-13\n"

test params-1 {a parameter file reads into its names} -body {
    set figures [oscmeas::read_figures "# comment\n$params_text" [oscmeas::model_names]]
    list [dict size $figures] [dict get $figures r] [dict get $figures cbit4]
} -result {11 6302.4 1.99612e-13}

test params-2 {a missing, garbled, repeated or unreadable line fails} -body {
    lmap text [list [string map {"td = 5.94138e-10\n" ""} $params_text] \
            [string map {0.626683 nan} $params_text] "$params_text\nr = 6000" "$params_text\nr: 6000"] {
        catch {oscmeas::read_figures $text [oscmeas::model_names]} message
        set message
    }
} -result {{no td} {line 2: vrep reads "nan", not a number} {line 13: r is given twice} {line 13 is not "name = number": r: 6000}}

test params-3 {the run's conditions from its header} -body {
    set header "* tt temp=27 vdd=1.2\n.lib models mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
    list [oscmeas::header_conditions $header] \
        [catch {oscmeas::header_conditions [string map {".temp 27" ""} $header]} message] $message
} -result {{corner tt temp 27 vdd 1.2} 1 {the header sets no .temp}}

test params-3a {a header without its corner line fails} -body {
    oscmeas::header_conditions ".temp 27\n.param vdd=1.2\n"
} -returnCodes error -result {the header does not begin with its corner}

test params-4 {the file written for a parameter set} -body {
    oscmeas::param_text "run X" [oscmeas::read_figures $params_text [oscmeas::model_names]]
} -result "# generated by make model-params: run X\n$params_text"

# the bench script in a scratch project, with a stand-in for ngspice

proc scratch_project {with_model} {
    set project [makeDirectory model_project]
    file delete -force {*}[glob -nocomplain -directory $project *]
    foreach folder {tcl benches cells} {
        file link -symbolic [file join $project $folder] [file join $::root $folder]
    }
    file mkdir [file join $project build model] [file join $project run]
    if {$with_model} {
        close [open [file join $project build model osc_top.osdi] w]
    }
    set kit [file join $project kit ihp-sg13g2 libs.ref sg13g2_stdcell spice]
    file mkdir $kit
    close [open [file join $kit sg13g2_stdcell.spice] w]
    makeFile "* tt\n.temp 27\n.param vdd=1.2" header.spice $project
    close [open [file join $project cells.spice] w]
    set bin [file join $project bin]
    file mkdir $bin
    set channel [open [file join $bin ngspice] w]
    puts $channel "#!/bin/sh\necho 'Error: unknown subckt: osc_core'"
    close $channel
    file attributes [file join $bin ngspice] -permissions 0755
    return $project
}

proc run_bench {project {settings {}}} {
    set settings [dict merge [dict create SIGNOFF_DIR [file join $project run] \
        PDK_ROOT [file join $project kit] SIGNOFF_HEADER [file join $project header.spice] \
        SIGNOFF_NETLIST [file join $project cells.spice] SIGNOFF_CORNER tt PATH [file join $project bin]:$::env(PATH)] \
        $settings]
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set here [pwd]
    cd $project
    set status [catch {exec [info nameofexecutable] benches/model.tcl 2>@1} output]
    cd $here
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    list $status $output
}

test bench-1 {an ngspice error stops the bench with the log line} -body {
    run_bench [scratch_project 1]
} -match glob -result {1 {model: */run/core_dc_vdd.log: Error: unknown subckt: osc_core*}}

test bench-2 {a missing compiled model stops the bench before any run} -body {
    set project [scratch_project 0]
    list [run_bench $project] [glob -nocomplain -directory [file join $project run] *]
} -match glob -result {{1 {model: */build/model/osc_top.osdi: no such file*}} {}}

test bench-3 {a missing corner header or corner name stops the bench} -body {
    list [run_bench [scratch_project 1] {SIGNOFF_HEADER {}}] \
        [run_bench [scratch_project 1] {SIGNOFF_CORNER {}}]
} -match glob -result {{1 {model: SIGNOFF_HEADER is not set*}} {1 {model: SIGNOFF_CORNER is not set*}}}

test bench-4 {a header without its supply stops the bench before any run} -body {
    set project [scratch_project 1]
    makeFile "* tt\n.temp 27" header.spice $project
    list [run_bench $project] [glob -nocomplain -directory [file join $project run] *]
} -match glob -result {{1 {model: */header.spice: the header sets no vdd parameter*}} {}}

cleanupTests
