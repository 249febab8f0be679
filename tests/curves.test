package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require curves

set cases [file join $root tests cases]

# figures

test figures-1 {name = number lines, other lines left out} -body {
    set figures [curves::figures [file join $cases curves_trim.log]]
    list [dict get $figures error_pct] [dict get $figures code] [dict exists $figures MHz]
} -result {0.716693 16 0}

test figures-2 {a garbled value fails} -body {
    curves::figures [file join $cases curves_garbled.log]
} -returnCodes error -match glob -result {*freq_mhz reads "100.7x", not a number}

test figures-3 {a missing file fails} -body {
    curves::figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such file}

test figures-4 {a file without figures fails} -setup {
    set path [makeFile "code 16: 100.7 MHz\n" empty.log]
} -body {
    curves::figures $path
} -returnCodes error -match glob -result {*no figures}

test figures-5 {a missing figure fails} -body {
    set path [file join $cases curves_trim.log]
    curves::figure [curves::figures $path] freq_mhz $path
} -returnCodes error -match glob -result {*no figure freq_mhz}

# trim points

test trim-1 {codes sorted by number, not by text or by print order} -body {
    curves::trim_points [file join $cases curves_trim.log]
} -result {0 79.9927 8 89.0739 16 100.717 31 133.668}

test trim-2 {a log without code figures fails} -body {
    curves::trim_points [file join $cases curves_garbled.log]
} -returnCodes error -match glob -result {*freq_mhz reads*}

# sweep folders

test sweep-1 {corner, temperature and supply from a folder name} -body {
    curves::sweep_point tt_temp_-40.0_vdd_1.08
} -result {corner tt temp -40.0 vdd 1.08}

test sweep-2 {a folder that is not a sweep point fails} -body {
    curves::sweep_point tt_vdd_1.08
} -returnCodes error -match glob -result {*not a run folder*}

test sweep-3 {series sorted by temperature, whatever the folder order} -setup {
    set base [makeDirectory sweep]
    foreach {name frequency} {tt_temp_85.0_vdd_1.2 99.0 tt_temp_-40.0_vdd_1.2 102.0
            tt_temp_27.0_vdd_1.08 97.5 tt_temp_27.0_vdd_1.2 100.5} {
        file mkdir [file join $base $name]
        set channel [open [file join $base $name post.log] w]
        puts $channel "freq_mhz = $frequency"
        close $channel
    }
} -body {
    set forward [curves::temp_series [lsort [glob -directory $base *]]]
    set backward [curves::temp_series [lsort -decreasing [glob -directory $base *]]]
    list [expr {$forward eq $backward}] [dict get $forward 1.2] [dict get $forward 1.08]
} -cleanup {
    removeDirectory sweep
} -result {1 {{-40.0 102.0} {27.0 100.5} {85.0 99.0}} {{27.0 97.5}}}

test sweep-4 {no folders fails} -body {
    curves::temp_series {}
} -returnCodes error -result {no sweep folders}

# periods

test period-1 {10 ns periods read 100 MHz at their ends} -body {
    lmap row [curves::period_frequencies {1e-6 1.01e-6 1.03e-6}] {
        lmap value $row {format %.4f $value}
    }
} -result {{1.0100 100.0000} {1.0300 50.0000}}

test period-2 {edges out of order fail} -body {
    curves::period_frequencies {1.01e-6 1e-6}
} -returnCodes error -match glob -result {clk edges out of order*}

test period-3 {one edge fails} -body {
    curves::period_frequencies {1e-6}
} -returnCodes error -result {fewer than two clk edges}

# decimation

test decimate-1 {one row every step} -body {
    set table [dict create time {0 1 2 2.5 3 4 6} a {10 11 12 12.5 13 14 16}]
    curves::decimate $table a 2
} -result {{0 10} {2 12} {4 14} {6 16}}

test decimate-2 {a step of zero fails} -body {
    curves::decimate [dict create time {0 1} a {0 1}] a 0
} -returnCodes error -result {step must be positive, not 0}

test write-1 {no rows fail} -body {
    curves::write_data [file join [temporaryDirectory] none.dat] x {}
} -returnCodes error -match glob -result {*no rows to write}

test settings-1 {options replace their defaults, in any order} -body {
    curves::settings {-run a -data b -out c} {-out x -run y}
} -result {-run y -data b -out x}

test settings-2 {an unknown option and an odd count fail} -body {
    list [catch {curves::settings {-run a} {-sweep b}} one] $one \
        [catch {curves::settings {-run a} {-run}} two] $two
} -result {1 {unknown option -sweep} 1 {options come in pairs}}

cleanupTests
