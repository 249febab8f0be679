lappend auto_path [file join [pwd] tcl]
package require oscmeas

# a markdown table of bench, runs and seconds over one or more spec folders of sign-off runs
proc main {folders} {
    set totals [dict create]
    foreach folder $folders {
        foreach row [oscmeas::bench_times $folder] {
            lassign $row bench runs seconds
            dict update totals $bench entry {
                lassign [expr {[info exists entry] ? $entry : {0 0}}] total_runs total_seconds
                set entry [list [expr {$total_runs + $runs}] [expr {$total_seconds + $seconds}]]
            }
        }
    }
    set rows [lsort -integer -decreasing -index 2 [lmap {bench entry} $totals {list $bench {*}$entry}]]
    set lines [list "| bench | runs | seconds |" "| --- | --- | --- |"]
    set sum 0
    foreach row $rows {
        lassign $row bench runs seconds
        lappend lines "| $bench | $runs | $seconds |"
        incr sum $seconds
    }
    lappend lines "| all | [tcl::mathop::+ {*}[lmap row $rows {lindex $row 1}]] | $sum |"
    puts [join $lines \n]
}

if {$argc == 0} {
    puts stderr "usage: tclsh sweeps/times.tcl SPEC_FOLDER ..."
    exit 2
}
if {[catch {main $argv} message]} {
    puts stderr "times: $message"
    exit 1
}
