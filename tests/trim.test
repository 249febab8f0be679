package require tcltest 2.5
namespace import -force tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require oscmeas

# fake oscillators, each keeping the codes it was asked for

proc linear {offset step code} {
    lappend ::asked $code
    expr {$offset + $step * $code}
}

proc listed {frequencies code} {
    lappend ::asked $code
    lindex $frequencies $code
}

proc search {command {target 100.0}} {
    set ::asked {}
    set result [oscmeas::trim_search $command $target]
    list [dict get $result code] [format %.4f [dict get $result error_pct]] \
        [dict keys [dict get $result measured]] $::asked
}

# search

test sar-1 {bits decided from the top, best code below the target} -body {
    search {linear 80.0 1.3}
} -result {15 0.5000 {8 12 14 15 16} {16 8 12 14 15}}

test sar-2 {the neighbour above beats the search result} -body {
    search {linear 81.0 1.3}
} -result {15 0.5000 {8 12 13 14 15 16} {16 8 12 14 15 13}}

test sar-3 {every code too fast lands on 0} -body {
    search {linear 100.4 1.3}
} -result {0 0.4000 {0 1 2 4 8 16} {16 8 4 2 1 0}}

test sar-4 {every code too slow lands on 31} -body {
    search {linear 59.0 1.3}
} -result {31 0.7000 {16 24 28 30 31} {16 24 28 30 31}}

test sar-5 {code 31 as the neighbour above} -body {
    search {linear 60.0 1.3}
} -result {31 0.3000 {16 24 28 29 30 31} {16 24 28 30 31 29}}

test sar-6 {other targets} -body {
    list [lindex [search {linear 80.0 1.3} 90.0] 0] [lindex [search {linear 80.0 1.3} 110.0] 0]
} -result {8 23}

test sar-7 {the neighbour below beats the search result} -body {
    set frequencies [lmap code [lsearch -all [lrepeat 32 x] x] {expr {80.0 + 1.3 * $code}}]
    lset frequencies 14 100.0
    search [list listed $frequencies]
} -result {14 0.0000 {8 12 14 15 16} {16 8 12 14 15}}

test sar-8 {a failed measurement stops the search} -body {
    oscmeas::trim_search {error "no clock"}
} -returnCodes error -result {no clock}

test sar-9 {a measurement that is not a frequency fails} -body {
    oscmeas::trim_search {listed {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 nan}}
} -returnCodes error -result {code 16 measured "nan", not a positive frequency}

# range

test span-1 {codes 0 and 31 against mid code, measured once each} -body {
    set ::asked {}
    set measured [dict create 16 100.8]
    set span [oscmeas::trim_span {linear 80.0 1.3} measured]
    list [format %.4f [dict get $span span_low_pct]] [format %.4f [dict get $span span_high_pct]] \
        $::asked [lsort -integer [dict keys $measured]]
} -result {20.6349 19.3452 {0 31} {0 16 31}}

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
    top ".include osc_bias.spice\n.INCLUDE osc_core.spice\n\n.subckt osc_top vdd vss\nxbias vdd vss nbias osc_bias\n.ends\n"]

test deck-1 {a trim deck in order, its leaves from the netlist} -body {
    oscmeas::trim_deck $setup 21 /run/trim_code_21.txt
} -result {whole IP at trim code 21 from its operating point, en raised at 20 ns
.include "/run/header.spice"
.include "/run/cells.spice"
.include "/kit/sg13g2_stdcell.spice"
.subckt osc_top vdd vss
xbias vdd vss nbias osc_bias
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
tran 2p 350n 0 10p
wrdata /run/trim_code_21.txt v(sup) v(en) v(clk)
quit
.endc
.end
}

test deck-4 {the lowest codes run longer} -body {
    lsearch -inline -all -glob [split [oscmeas::trim_deck $setup 7 /run/x.txt] \n] tran*
} -result {{tran 2p 450n 0 10p}}

test deck-5 {code 8 runs as long as the osc bench} -body {
    lsearch -inline -all -glob [split [oscmeas::trim_deck $setup 8 /run/x.txt] \n] tran*
} -result {{tran 2p 350n 0 10p}}

test deck-2 {a code outside five bits fails} -body {
    oscmeas::trim_deck $setup 32 /run/x.txt
} -returnCodes error -result {trim code 32 is outside 0..31}

test deck-3 {a data path with spaces fails} -body {
    oscmeas::trim_deck $setup 3 {/run folder/x.txt}
} -returnCodes error -result {/run folder/x.txt: ngspice cannot write to a path with spaces}


test errors-1 {ngspice errors are found, figures named error are not} -body {
    oscmeas::spice_errors "Error: no such vector clk\n\"/run/x.txt\": No such file or directory\nerror_pct = 3\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nNo. of Data Rows : 20104\nWarning: node y floating"
} -result {{Error: no such vector clk} {"/run/x.txt": No such file or directory} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

cleanupTests
