package require tcltest 2.5
namespace import -force tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require oscmeas

# a run folder whose files carry the given times, seconds from a fixed origin
proc run_folder {path times} {
    file mkdir $path
    set index 0
    foreach time $times {
        set file [file join $path file$index]
        close [open $file w]
        file mtime $file [expr {1800000000 + $time}]
        incr index
    }
    return $path
}

test times-1 {a run lasts from its first file to its last} -body {
    set base [makeDirectory times_one]
    oscmeas::run_seconds [run_folder [file join $base run] {40 0 15}]
} -result 40

test times-2 {benches sum their runs and sort longest first, in either order on disk} -body {
    set base [makeDirectory times_two]
    run_folder [file join $base osc tt] {0 30}
    run_folder [file join $base osc slow] {5 95}
    run_folder [file join $base drift tt] {0 200}
    run_folder [file join $base aaa tt] {0 10}
    oscmeas::bench_times $base
} -result {{drift 1 200} {osc 2 120} {aaa 1 10}}

test times-3 {an empty run folder fails} -body {
    set base [makeDirectory times_three]
    file mkdir [file join $base osc tt]
    oscmeas::bench_times $base
} -returnCodes error -match glob -result {*holds no files}

test times-4 {a folder without benches fails} -body {
    oscmeas::bench_times [makeDirectory times_four]
} -returnCodes error -match glob -result {*holds no bench folders}

cleanupTests
