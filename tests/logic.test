package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require logicmeas

proc case {name} {
    file join $::case_folder $name
}

proc case_text {name} {
    logicmeas::read_text [case $name]
}

# a scratch copy of the files that the logic benches and tests read
proc project_copy {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach path {rtl tcl tests/search_tb.sv benches/reset.tcl benches/reset_tb.sv benches/flow.tcl} {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $::root $path] [file join $folder $path]
    }
    return $folder
}

proc search_run {folder} {
    set program [file join $folder search.vvp]
    exec iverilog -g2012 -o $program [file join $folder tests search_tb.sv] \
        [file join $folder rtl osc_trim.sv]
    logicmeas::search_cases [exec vvp -n $program]
}

proc codes {result} {
    set codes {}
    dict for {name values} [dict get $result cases] {
        lappend codes $name [dict get $values code]
    }
    list $codes [dict get $result failures]
}

proc bench_run {folder script {settings {}}} {
    set saved [array get ::env]
    array set ::env [concat [list SIGNOFF_DIR [file join $folder run]] $settings]
    foreach name [dict keys $settings] {
        if {[dict get $settings $name] eq ""} {
            unset ::env($name)
        }
    }
    set here [pwd]
    cd $folder
    set status [catch {
        exec [info nameofexecutable] [file join benches $script] 2> [file join $folder stderr.log]
    } output options]
    cd $here
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    list $status [string trim [regsub {child process exited abnormally} $output {}]]
}

# search against the behavioural clock

test search-1 {every case lands on the nearest code} -body {
    codes [search_run [project_copy search_clean]]
} -result {{typical 16 slow 26 fast 3 fast_edge 0 slow_edge 31 bumped 15} 0}

test search-2 {the reversed count comparison moves every code found} -body {
    set folder [project_copy search_fault]
    exec patch -s -p1 -d $folder < [file join $::root tests faults sar_compare_reversed.patch]
    codes [search_run $folder]
} -result {{typical 31 slow 0 fast 31 fast_edge 31 slow_edge 0 bumped 0} 6}

# reset bench

test reset-1 {no output bit is unknown after reset} -body {
    bench_run [project_copy reset_clean] reset.tcl
} -result {0 {unknowns = 0}}

test reset-2 {an output left out of reset is counted} -body {
    set folder [project_copy reset_dropped]
    set path [file join $folder rtl osc_trim.sv]
    set text [logicmeas::read_text $path]
    set cut [regsub {\n\s*trim\s*<= 5'd16;} $text {}]
    if {$cut eq $text} {
        error "no trim reset found to drop"
    }
    makeFile $cut osc_trim.sv [file join $folder rtl]
    set result [bench_run $folder reset.tcl]
    list [lindex $result 0] [regexp {^unknowns = [1-9]\d*$} [lindex $result 1]]
} -result {0 1}

test reset-3 {the bench fails when Icarus cannot compile the RTL} -body {
    set folder [project_copy reset_broken]
    makeFile "module osc_trim (\n" osc_trim.sv [file join $folder rtl]
    list [bench_run $folder reset.tcl] [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {reset: iverilog failed*}}

test reset-4 {the bench fails without a run folder} -body {
    bench_run [project_copy reset_nofolder] reset.tcl {SIGNOFF_DIR {}}
} -result {1 {}}

# reading the Icarus output

test unknowns-1 {known count} -body {
    logicmeas::unknowns [case_text logic_reset.txt]
} -result 3

test unknowns-2 {a run that did not finish fails} -body {
    logicmeas::unknowns "unknowns = 0\n"
} -returnCodes error -result {the reset test did not finish}

test unknowns-3 {a garbled count fails} -body {
    logicmeas::unknowns "reset test finished after 10 samples, done = 1\nunknowns = x\n"
} -returnCodes error -result {unreadable line "unknowns = x"}

test unknowns-4 {a count printed twice fails} -body {
    logicmeas::unknowns "[case_text logic_reset.txt]unknowns = 0\n"
} -returnCodes error -result {2 unknowns lines in the reset test output, not one}

test cases-1 {known cases, a case without result and the failure count} -body {
    set result [logicmeas::search_cases [case_text logic_search.txt]]
    list [dict get $result failures] [dict get $result cases slow] [dict get $result cases fast]
} -result {3 {code 24 best 26 freq_mhz 95.8222 error_pct 4.1778 periods 15} {code none periods 20}}

test cases-2 {a garbled case line fails} -body {
    logicmeas::search_cases "case typical: code = 1x best = 16\nfailures = 0\n"
} -returnCodes error -result {unreadable line "case typical: code = 1x best = 16"}

test cases-3 {output without a failure count fails} -body {
    logicmeas::search_cases [string map {"failures = 3" ""} [case_text logic_search.txt]]
} -returnCodes error -result {no single readable failures line in the search test output}

test cases-4 {output without cases fails} -body {
    logicmeas::search_cases "failures = 0\n"
} -returnCodes error -result {no case in the search test output}

# reading the flow reports

test slack-1 {setup worst at slow, hold worst at fast} -body {
    logicmeas::worst_slacks [logicmeas::corner_slacks [case_text flow_corner_slack.rpt]] {slow fast}
} -result {setup 2.9535 hold 0.1239}

test slack-2 {the same worst with the corners taken the other way round} -body {
    logicmeas::worst_slacks [logicmeas::corner_slacks [case_text flow_corner_slack.rpt]] {fast slow}
} -result {setup 2.9535 hold 0.1239}

test slack-3 {negative slacks, fast reported first, each worst from the other corner} -body {
    set slacks [logicmeas::corner_slacks [case_text flow_corner_slack_negative.rpt]]
    list [logicmeas::worst_slacks $slacks {slow fast}] [logicmeas::worst_slacks $slacks {fast slow}]
} -result {{setup -0.3150 hold -0.0230} {setup -0.3150 hold -0.0230}}

test slack-4 {a corner missing from the report fails} -body {
    set text [join [lrange [split [case_text flow_corner_slack.rpt] \n] 0 2] \n]
    logicmeas::worst_slacks [logicmeas::corner_slacks $text] {slow fast}
} -returnCodes error -result {no slack for corner fast}

test slack-5 {a corner without its hold slack fails} -body {
    logicmeas::corner_slacks "corner slow\nworst slack max 1.0\n"
} -returnCodes error -result {corner slow has no hold slack}

test slack-6 {a garbled slack fails} -body {
    logicmeas::corner_slacks [string map {0.1239 0.12.39} [case_text flow_corner_slack.rpt]]
} -returnCodes error -result {corner fast: min slack "0.12.39" is no timed path}

test slack-7 {an unconstrained corner fails} -body {
    logicmeas::corner_slacks "corner slow\nworst slack max 1e+30\nworst slack min 1e+30\n"
} -returnCodes error -result {corner slow: max slack "1e+30" is no timed path}

test slack-8 {an empty report fails} -body {
    logicmeas::corner_slacks ""
} -returnCodes error -result {no corner in the slack report}

test slack-9 {an unknown line fails} -body {
    logicmeas::corner_slacks "[case_text flow_corner_slack.rpt]tns max 0.00\n"
} -returnCodes error -result {unreadable line "tns max 0.00"}

test metric-1 {known metrics, a longer name not taken for a shorter one} -body {
    set text [case_text flow_report.json]
    list [logicmeas::metric $text finish__design__instance__count] \
        [logicmeas::metric $text finish__design__instance__count__stdcell] \
        [logicmeas::metric $text finish__timing__hold__ws]
} -result {469 469 0.123885}

test metric-2 {a missing metric fails} -body {
    logicmeas::metric [case_text flow_report.json] finish__timing__drv__max_slew
} -returnCodes error -result {metric finish__timing__drv__max_slew appears 0 times, not once}

test metric-3 {a metric that is no number fails} -body {
    logicmeas::metric {{"finish__timing__setup__ws": "nan"}} finish__timing__setup__ws
} -returnCodes error -result {metric finish__timing__setup__ws reads ""nan"", not a number}

test route-1 {the last iteration counts, with an empty DRC report} -body {
    logicmeas::route_violations [case_text flow_route.log] ""
} -result 0

test route-2 {violations left, listed in the DRC report} -body {
    logicmeas::route_violations [case_text flow_route_left.log] [case_text flow_route_drc.rpt]
} -result 2

test route-3 {a DRC report that disagrees with the log fails} -body {
    logicmeas::route_violations [case_text flow_route.log] [case_text flow_route_drc.rpt]
} -returnCodes error -result {the route log counts 0 violations and the DRC report lists 2}

test route-4 {a log without a violation count fails} -body {
    logicmeas::route_violations "\[INFO DRT-0198\] Complete detail routing.\n" ""
} -returnCodes error -result {the route log gives no violation count}

test route-5 {a garbled count fails} -body {
    logicmeas::route_violations "\[INFO DRT-0199\]   Number of violations = many.\n" ""
} -returnCodes error -result {the route log's last violation count reads "many"}

test flow-1 {known figures from a whole set of reports} -body {
    logicmeas::flow_figures [case_text flow_corner_slack.rpt] [case_text flow_report.json] \
        [case_text flow_route.log] "" {slow fast}
} -result {setup_slack_ns 2.9535 hold_slack_ns 0.1239 violations 0 cells 469 area_um2 6686.06}

test flow-2 {a corner report that disagrees with the flow's metrics fails} -body {
    logicmeas::flow_figures [case_text flow_corner_slack_negative.rpt] [case_text flow_report.json] \
        [case_text flow_route.log] "" {slow fast}
} -returnCodes error -result {worst setup slack -0.3150 ns of the corners against 2.95353 ns in the flow's metrics}

test flow-3 {the flow bench fails without the flow} -body {
    set folder [project_copy flow_missing]
    list [bench_run $folder flow.tcl {FLOW_HOME {}}] [viewFile stderr.log $folder]
} -result {{1 {}} {flow: FLOW_HOME does not name the OpenROAD flow}}

cleanupTests
