package require tcltest 2.5
namespace import -force tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require oscmeas

# fake oscillators, each keeping the batches of codes it was asked for

proc linear {offset step codes} {
    lappend ::asked $codes
    lmap code $codes {expr {$offset + $step * $code}}
}

# period linear in the code, as in the oscillator
proc periodic {fixed unit codes} {
    lappend ::asked $codes
    lmap code $codes {expr {1e3 / ($fixed - $unit * $code)}}
}

proc listed {frequencies codes} {
    lappend ::asked $codes
    lmap code $codes {lindex $frequencies $code}
}

proc search {command {target 100.0} {first {16 24}}} {
    set ::asked {}
    set measured [dict create]
    set result [oscmeas::trim_search $command measured $target $first]
    list [dict get $result code] [format %.4f [dict get $result error_pct]] \
        [lsort -integer [dict keys $measured]] $::asked
}

proc line_of {offset step} {
    lmap code [lsearch -all [lrange [lrepeat 32 x] 0 31] x] {expr {$offset + $step * $code}}
}

# prediction

test predict-1 {a period linear in the code is predicted exactly} -body {
    oscmeas::trim_predict [list 8 [expr {1e3 / 11.2}] 24 [expr {1e3 / 8.8}]] 100.0
} -result 16

test predict-2 {the pair around the target is used, not the end points} -body {
    set measured [dict create 0 80.0 16 100.0 31 150.0]
    oscmeas::trim_predict $measured 90.0
} -result 9

test predict-3 {a target outside the measured codes extends the nearer pair and is clamped} -body {
    set measured [dict create 8 90.0 24 110.0]
    list [oscmeas::trim_predict $measured 200.0] [oscmeas::trim_predict $measured 10.0] \
        [oscmeas::trim_predict $measured 112.0]
} -result {31 0 25}

test predict-4 {a flat trim gives no prediction} -body {
    oscmeas::trim_predict {8 100.0 24 100.0} 100.0
} -returnCodes error -result {codes 8 and 24 measured the same frequency, no trim slope}

test predict-5 {one code is not enough} -body {
    oscmeas::trim_predict {8 100.0} 100.0
} -returnCodes error -result {trim prediction needs two measured codes, got 1}

# search

test search-1 {a linear period lands on the prediction, its neighbours in one batch} -body {
    search {periodic 12.5 0.16}
} -result {16 0.6036 {15 16 17 24} {{16 24} {15 17}}}

test search-2 {a slightly curved trim still lands on the nearest code} -body {
    set frequencies [lmap code [line_of 0 1] {expr {80.0 + 1.3 * $code + 0.01 * $code * $code}}]
    search [list listed $frequencies]
} -result {14 0.1600 {13 14 15 16 24} {{16 24} {13 14 15}}}

test search-3 {every code too fast lands on 0} -body {
    search {linear 100.4 1.3}
} -result {0 0.4000 {0 1 16 24} {{16 24} {0 1}}}

test search-4 {every code too slow lands on 31} -body {
    search {linear 59.0 1.3}
} -result {31 0.7000 {16 24 29 30 31} {{16 24} {29 30 31}}}

test search-5 {a target nearer the code below} -body {
    search {linear 80.0 1.3} 99.8
} -result {15 0.3006 {14 15 16 24} {{16 24} {14 15}}}

test search-6 {a target nearer the code above} -body {
    search {linear 80.0 1.3} 100.5
} -result {16 0.2985 {15 16 17 24} {{16 24} {15 17}}}

test search-7 {a target halfway between two codes goes to the lower one} -body {
    search {linear 80.0 1.0} 95.5
} -result {15 0.5236 {14 15 16 24} {{16 24} {14 15}}}

test search-8 {a neighbour better than the prediction moves the walk until it settles} -body {
    set frequencies [line_of 80.0 1.3]
    lset frequencies 16 95.0
    lset frequencies 17 99.9
    search [list listed $frequencies]
} -result {17 0.1000 {16 17 18 19 20 24} {{16 24} {18 19 20} 17}}

test search-9 {a walk over several codes} -body {
    set frequencies [lmap code [line_of 0 1] {
        expr {$code < 13 ? 80.0 + 1.3 * $code : 99.9 + 0.5 * ($code - 13)}
    }]
    search [list listed $frequencies] 100.0 {8 24}
} -result {13 0.1000 {8 12 13 14 15 16 17 18 19 20 24} {{8 24} {18 19 20} 17 16 15 14 13 12}}

test search-10 {the span codes serve as the prediction points} -body {
    set ::asked {}
    set measured [dict create]
    oscmeas::trim_span {periodic 12.5 0.16} measured
    set result [oscmeas::trim_search {periodic 12.5 0.16} measured]
    list [dict get $result code] [lsort -integer [dict keys $measured]] $::asked
} -result {16 {0 15 16 17 31} {{0 16 31} {15 17}}}

test search-11 {other targets} -body {
    list [lindex [search {linear 80.0 1.3} 90.0] 0] [lindex [search {linear 80.0 1.3} 110.0] 0]
} -result {8 23}

test search-12 {the landing steps to the codes below and above} -body {
    set measured [dict create 15 99.0 16 100.0 17 101.5]
    set result [oscmeas::trim_landing $measured 16 100.0]
    lmap name {code error_pct step_down_pct step_up_pct} {format %.4g [dict get $result $name]}
} -result {16 0 1 1.5}

test search-13 {a landing at an end has a step on one side only} -body {
    list [dict keys [oscmeas::trim_landing {0 99.0 1 100.0} 0 100.0]] \
        [dict keys [oscmeas::trim_landing {30 99.0 31 100.0} 31 100.0]]
} -result {{code error_pct step_up_pct} {code error_pct step_down_pct}}

test search-14 {a failed measurement stops the search} -body {
    set measured [dict create]
    oscmeas::trim_search {error "no clock"} measured
} -returnCodes error -result {no clock}

test search-15 {a measurement that is not a frequency fails} -body {
    set frequencies [line_of 80.0 1.3]
    lset frequencies 24 nan
    set measured [dict create]
    oscmeas::trim_search [list listed $frequencies] measured
} -returnCodes error -result {code 24 measured "nan", not a positive frequency}

test search-16 {a run that returns too few frequencies fails} -body {
    set measured [dict create]
    oscmeas::trim_search {apply {codes {return 90.0}}} measured
} -returnCodes error -result {codes 16 24 measured "90.0", not one frequency each}

test search-17 {a garbled result fails} -body {
    set measured [dict create]
    oscmeas::trim_search {apply {codes {return "\{90.0 110.0"}}} measured
} -returnCodes error -result "codes 16 24 measured \"\{90.0 110.0\", not one frequency each"

# range

test span-1 {codes 0, 16 and 31 in one batch, each measured once} -body {
    set ::asked {}
    set measured [dict create 16 100.8]
    set span [oscmeas::trim_span {linear 80.0 1.3} measured]
    list [format %.4f [dict get $span span_low_pct]] [format %.4f [dict get $span span_high_pct]] \
        $::asked [lsort -integer [dict keys $measured]]
} -result {20.6349 19.3452 {{0 31}} {0 16 31}}

test span-2 {a trim that runs the wrong way gives negative spans} -body {
    set measured [dict create]
    set span [oscmeas::trim_span {linear 120.0 -1.3} measured]
    list [format %.4f [dict get $span span_low_pct]] [format %.4f [dict get $span span_high_pct]]
} -result {-20.9677 -19.6573}

test span-3 {a failed measurement stops the span} -body {
    set measured [dict create]
    oscmeas::trim_span {error "no clock"} measured
} -returnCodes error -result {no clock}

# deck

set setup [dict create header /run/header.spice netlist /run/cells.spice \
    stdcell /kit/sg13g2_stdcell.spice harness /project/benches/harness.inc \
    top ".include osc_bias.spice\n.INCLUDE osc_core.spice\n\n.subckt osc_top vdd vss\nxbias vdd vss off off_n nbias osc_bias\n.ends\n"]

test deck-1 {a trim deck in order, its leaves from the netlist} -body {
    oscmeas::trim_deck $setup 21 /run/trim_code_21.txt
} -result {whole IP at trim code 21 from its operating point, en raised at 20 ns
.include "/run/header.spice"
.include "/run/cells.spice"
.include "/kit/sg13g2_stdcell.spice"
.subckt osc_top vdd vss
xbias vdd vss off off_n nbias osc_bias
.ends
.include "/project/benches/harness.inc"

vsup sup 0 {vdd}
ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
alterparam code=21
reset
save v(sup) v(en) v(clk)
tran 2p 230n 0 10p
wrdata /run/trim_code_21.txt v(sup) v(en) v(clk)
quit
.endc
.end
}

test deck-4 {the codes below 12 run longer} -body {
    lsearch -inline -all -glob [split [oscmeas::trim_deck $setup 11 /run/x.txt] \n] tran*
} -result {{tran 2p 270n 0 10p}}

test deck-5 {code 12 runs the shorter window} -body {
    lsearch -inline -all -glob [split [oscmeas::trim_deck $setup 12 /run/x.txt] \n] tran*
} -result {{tran 2p 230n 0 10p}}

test deck-2 {a code outside five bits fails} -body {
    oscmeas::trim_deck $setup 32 /run/x.txt
} -returnCodes error -result {trim code 32 is outside 0..31}

test deck-3 {a data path with spaces fails} -body {
    oscmeas::trim_deck $setup 3 {/run folder/x.txt}
} -returnCodes error -result {/run folder/x.txt: ngspice cannot write to a path with spaces}

test deck-6 {a deck at a supply and temperature point sets both after the code} -body {
    set lines [split [oscmeas::trim_deck $setup 25 /run/x.txt {1.08 85}] \n]
    list [lindex $lines 0] [lrange $lines [lsearch $lines alterparam*] [lsearch $lines tran*]]
} -result {{whole IP at trim code 25 at 1.08 V, 85 C from its operating point, en raised at 20 ns} {{alterparam code=25} {alterparam vdd=1.08} reset {option temp=85} {save v(sup) v(en) v(clk)} {tran 2p 230n 0 10p}}}

test deck-7 {a point that is not a supply and a temperature fails} -body {
    list [catch {oscmeas::trim_deck $setup 25 /run/x.txt {1.08}} one] $one \
        [catch {oscmeas::trim_deck $setup 25 /run/x.txt {85 1.08}} two] $two \
        [catch {oscmeas::trim_deck $setup 25 /run/x.txt {1.08 hot}} three] $three
} -result {1 {a point is a supply and a temperature, not "1.08"} 1 {supply "85" is not a voltage in volts} 1 {temperature "hot" is not in degrees Celsius}}

# drift of the landed code

test point-1 {point names} -body {
    lmap point {{1.08 -40} {1.32 85} {1.2 27} {1.08 -40.0}} {oscmeas::point_name $point}
} -result {1v08_m40c 1v32_85c 1v20_27c 1v08_m40c}

set drift_points {{1.08 -40} 97.5 {1.08 85} 96.0 {1.32 -40} 103.8 {1.32 85} 101.0}

test drift-1 {each point against the reference, signed, and the worst by size} -body {
    set result [oscmeas::worst_drift 100.0 $drift_points]
    list [format %.4f [dict get $result drift_pct]] [dict get $result worst_point] \
        [lmap name {1v08_m40c 1v08_85c 1v32_m40c 1v32_85c} {format %.4f [dict get $result drift_${name}_pct]}]
} -result {4.0000 {1.08 85} {-2.5000 -4.0000 3.8000 1.0000}}

test drift-2 {the worst is found in either order, a rise as well as a fall} -body {
    set forward [oscmeas::worst_drift 100.0 {{1.08 85} 96.5 {1.32 -40} 104.2}]
    set backward [oscmeas::worst_drift 100.0 {{1.32 -40} 104.2 {1.08 85} 96.5}]
    set falling [oscmeas::worst_drift 100.0 {{1.32 -40} 103.0 {1.08 85} 95.0}]
    lmap result [list $forward $backward $falling] {
        list [format %.3f [dict get $result drift_pct]] [dict get $result worst_point]
    }
} -result {{4.200 {1.32 -40}} {4.200 {1.32 -40}} {5.000 {1.08 85}}}

test drift-3 {a reference twice as high halves the frequency ratio} -body {
    format %.3f [dict get [oscmeas::worst_drift 200.0 {{1.08 85} 96.0}] drift_pct]
} -result 52.000

test drift-4 {a missing or garbled reference fails} -body {
    list [catch {oscmeas::worst_drift {} $drift_points} one] $one \
        [catch {oscmeas::worst_drift 0 $drift_points} two] $two \
        [catch {oscmeas::worst_drift nan $drift_points} three] $three
} -result {1 {reference "" is not a positive frequency} 1 {reference "0" is not a positive frequency} 1 {reference "nan" is not a positive frequency}}

test drift-5 {a missing, garbled or repeated point fails} -body {
    list [catch {oscmeas::worst_drift 100.0 {}} one] $one \
        [catch {oscmeas::worst_drift 100.0 {{1.08 85} 96.0 {1.32 -40}}} two] $two \
        [catch {oscmeas::worst_drift 100.0 {{1.08 85} x96}} three] $three \
        [catch {oscmeas::worst_drift 100.0 {{1.08 85} 96.0 {1.08 85} 97.0}} four] $four
} -result {1 {no point and frequency pairs in ""} 1 {no point and frequency pairs in "{1.08 85} 96.0 {1.32 -40}"} 1 {1v08_85c: "x96" is not a positive frequency} 1 {1v08_85c is given twice}}


test errors-1 {ngspice errors are found, figures named error are not} -body {
    oscmeas::spice_errors "Error: no such vector clk\n\"/run/x.txt\": No such file or directory\nerror_pct = 3\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nNo. of Data Rows : 20104\nWarning: node y floating"
} -result {{Error: no such vector clk} {"/run/x.txt": No such file or directory} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

cleanupTests
