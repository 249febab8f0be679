package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require oscmeas

# Ramp a rises from 0 V at slope volts per second from the start of each 10 ns cycle and is
# reset after 9 ns, against a steady vrep, with a steady ramp current. The table is sampled
# at the corners of the waveform and at every crossing of vrep, as ngspice would nearly do.

proc ramps {slope current carea {cycles 5} {vrep 0.6}} {
    set times {}
    set ramp {}
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {$k * 10e-9}]
        foreach time [list $start [expr {$start + 9e-9}] [expr {$start + 9.01e-9}]] \
            value [list 0.0 [expr {$slope * 9e-9}] 0.0] {
            lappend times $time
            lappend ramp $value
        }
    }
    set count [llength $times]
    dict create time $times v(xdut.ramp_a) $ramp v(xdut.vrep) [lrepeat $count $vrep] \
        i_ramp [lrepeat $count $current] v(carea) [lrepeat $count $carea]
}

# 60 uA into 600 fF, then into 690 fF with the area capacitance 20 % up: 450 fF is cap_cmim
set nominal [ramps [expr {60e-6 / 600e-15}] -60e-6 1.5]
set scaled [ramps [expr {60e-6 / 690e-15}] -60e-6 1.8]

proc rounded {figures} {
    dict map {name value} $figures {format %.3f $value}
}

test share-1 {capacitance and cap_cmim share of a known ramp} -body {
    rounded [oscmeas::cmim_share $nominal $scaled]
} -result {cap_ff 600.000 cmim_pct 75.000}

test share-2 {runs given the other way round read the share of the scaled run} -body {
    rounded [oscmeas::cmim_share $scaled $nominal]
} -result {cap_ff 690.000 cmim_pct 78.261}

test share-3 {half the current halves the capacitance, not the share} -body {
    rounded [oscmeas::cmim_share [ramps [expr {60e-6 / 600e-15}] 30e-6 1.5] \
        [ramps [expr {60e-6 / 690e-15}] 30e-6 1.8]]
} -result {cap_ff 300.000 cmim_pct 75.000}

test share-4 {a ramp that never reaches vrep fails} -body {
    oscmeas::cmim_share [ramps 1e7 -60e-6 1.5] $scaled
} -returnCodes error -result {ramp a crosses vrep 0 times, 4 needed}

test share-5 {too few crossings fail} -body {
    oscmeas::cmim_share [ramps [expr {60e-6 / 600e-15}] -60e-6 1.5 3] $scaled
} -returnCodes error -result {ramp a crosses vrep 3 times, 4 needed}

test share-6 {two runs at the same cap_cmim fail} -body {
    oscmeas::cmim_share $nominal [ramps [expr {60e-6 / 690e-15}] -60e-6 1.5]
} -returnCodes error -result {the scaled run's cap_cmim differs by 0 %, too little to read}

test share-7 {no ramp current fails} -body {
    oscmeas::cmim_share [ramps [expr {60e-6 / 600e-15}] 0.0 1.5] $scaled
} -returnCodes error -result {no ramp current at the crossing}

# the post script on files

proc write_table {path table} {
    set names [dict keys $table]
    set channel [open $path w]
    puts $channel [join $names " "]
    set count [llength [dict get $table time]]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [join [lmap name $names {format %.9e [lindex [dict get $table $name] $i]}] " "]
    }
    close $channel
}

proc post {files} {
    set folder [makeDirectory ramp_cap]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    dict for {name table} $files {
        write_table [file join $folder $name] $table
    }
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] benches/ramp_cap_post.tcl 2>@1} output]
    cd $here
    set ::env(SIGNOFF_DIR) $saved
    list $status $output
}

test post-1 {ramp_cap_post prints both figures} -body {
    post [dict create nominal.txt $nominal scaled.txt $scaled]
} -result {0 {cap_ff = 600
cmim_pct = 75}}

test post-2 {a missing run fails} -body {
    lindex [post [dict create nominal.txt $nominal]] 0
} -result 1

test post-3 {a missing column fails} -body {
    post [dict create nominal.txt $nominal scaled.txt [dict remove $scaled i_ramp]]
} -match glob -result {1 {*no column i_ramp in the header*}}

cleanupTests
