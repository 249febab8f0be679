package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $::case_folder

# a run folder holding copies of cases under the names a bench writes
proc run_folder {name files} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    dict for {target source} $files {
        file copy -force [file join $::cases $source] [file join $folder $target]
    }
    return $folder
}

proc run_script {script folder {settings {}}} {
    set settings [dict merge [dict create SIGNOFF_DIR $folder] $settings]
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
    cd $::root
    set status [catch {
        exec [info nameofexecutable] [file join benches $script] \
            > [file join $folder stdout.log] 2> [file join $folder stderr.log]
    } message options]
    cd $here
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }

    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $message
    }
    set status [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $status [string trim [viewFile stdout.log $folder]]
}

# post scripts

test post-1 {osc_post prints the clock figures} -body {
    run_script osc_post.tcl [run_folder osc {osc.txt osc.txt}]
} -result {0 {freq_mhz = 100
period_ns = 10
duty_pct = 30
swing_pct = 100}}

test post-2 {osc_post fails on a garbled file and prints nothing} -body {
    run_script osc_post.tcl [run_folder osc {osc.txt garbled.txt}]
} -result {1 {}}

test post-3 {osc_post fails on a missing file} -body {
    run_script osc_post.tcl [run_folder osc {}]
} -result {1 {}}

test post-4 {osc_post fails on a run cut short} -body {
    set folder [run_folder osc {}]
    set lines [lrange [split [viewFile osc.txt $cases] \n] 0 300]
    makeFile [join $lines \n] osc.txt $folder
    list [run_script osc_post.tcl $folder] [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*osc.txt: * rising clk edges, 15 needed}}

test post-5 {drift_post prints both frequencies and the deviation} -body {
    run_script drift_post.tcl [run_folder drift {point.txt point.txt ref.txt osc.txt}]
} -result {0 {freq_point_mhz = 97.561
freq_ref_mhz = 100
dev_pct = 2.43902}}

test post-6 {drift_post fails without its reference} -body {
    run_script drift_post.tcl [run_folder drift {point.txt point.txt}]
} -result {1 {}}

test post-7 {startup_post prints the start-up figures} -body {
    run_script startup_post.tcl [run_folder startup {startup.txt startup.txt}]
} -result {0 {error_pct = 1.96078
bias_pct = 95.0495
t108_us = 0.9}}

test post-8 {startup_post fails on a garbled file} -body {
    run_script startup_post.tcl [run_folder startup {startup.txt garbled.txt}]
} -result {1 {}}

test post-9 {enable_post prints the narrowest pulse} -body {
    run_script enable_post.tcl [run_folder enable {enable.txt enable.txt calibration.txt osc.txt}]
} -result {0 {min_pulse_pct = 20
pulses = 21}}

test post-10a {enable_post fails without its calibration run} -body {
    set folder [run_folder enable {enable.txt enable.txt}]
    list [run_script enable_post.tcl $folder] [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*calibration.txt*}}

test post-10 {enable_post fails on a file without en} -body {
    set folder [run_folder enable {enable.txt startup.txt calibration.txt osc.txt}]
    list [run_script enable_post.tcl $folder] [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*enable.txt: no column v(en) in the header}}

test post-11 {dip_post prints the dip figures} -body {
    run_script dip_post.tcl [run_folder dip {dip.txt dip.txt}]
} -result {0 {error_pct = 1.96078
freq_before_mhz = 100
freq_after_mhz = 98.0392
back_us = 2.26667
low_v = 0.3}}

test post-12 {dip_post fails when the clock does not come back} -body {
    set folder [run_folder dip {dip.txt dip_stuck.txt}]
    list [run_script dip_post.tcl $folder] [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*dip.txt: 0 rising clk edges from 2 us after the supply is back at 1.08 V, 4 needed}}

test post-13 {dip_post fails on a missing file} -body {
    set folder [run_folder dip {}]
    list [run_script dip_post.tcl $folder] [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*dip.txt: no such file}}

test post-14 {dip_post fails on a garbled file} -body {
    set folder [run_folder dip {dip.txt garbled.txt}]
    list [run_script dip_post.tcl $folder] [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*dip.txt line 3: "nan" is not a number}}

# trim, with a stand-in for ngspice whose period is 12.5 ns less 0.16 ns per code, longer
# by a tenth of the supply's fall below 1.2 V and by 100 ppm/K above 27 C

set spice_text {#!/usr/bin/env tclsh
set deck [lindex $argv end]
set channel [open $deck r]
set text [read $channel]
close $channel
if {[info exists env(SPICE_STAND_IN_ERROR)]} {
    puts "Error: no such vector clk"
    exit 0
}
regexp {alterparam code=(\d+)} $text -> code
regexp {wrdata (\S+)} $text -> data
if {[info exists env(SPICE_STAND_IN_CRASH)] && $code == $env(SPICE_STAND_IN_CRASH)} {
    puts "segmentation fault"
    exit 1
}
set vdd 1.2
set temp 27
regexp {alterparam vdd=(\S+)} $text -> vdd
regexp {option temp=(\S+)} $text -> temp
if {[info exists env(SPICE_STAND_IN_SILENT_VDD)] && $vdd == $env(SPICE_STAND_IN_SILENT_VDD)} {
    exit 0
}
set scale [expr {1.0 + 0.1 * (1.2 - $vdd) + 1e-4 * ($temp - 27)}]
set period [expr {(12.5 - 0.16 * $code) * 1e-9 * $scale}]
set rows [list " time v(sup) v(en) v(clk)" "0.0 1.2 0.0 0.0" "19.975e-9 1.2 0.0 0.0" "20.025e-9 1.2 1.2 0.0"]
for {set k 0} {$k < 30} {incr k} {
    set rise [expr {25e-9 + $k * $period}]
    set fall [expr {$rise + $period / 2}]
    foreach {time level} [list [expr {$rise - 25e-12}] 0.0 [expr {$rise + 25e-12}] 1.2 \
            [expr {$fall - 25e-12}] 1.2 [expr {$fall + 25e-12}] 0.0] {
        lappend rows [format "%.10e 1.2 1.2 %s" $time $level]
    }
}
set channel [open $data w]
puts $channel [join $rows \n]
close $channel
}

set bin [makeDirectory spice_bin]
makeFile $spice_text ngspice $bin
file attributes [file join $bin ngspice] -permissions 0755
set kit [makeDirectory kit]
file mkdir [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice]
close [open [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] w]
set header [makeFile "* corner" header.spice]
set netlist [makeFile "* cells" cells.spice]
set trim_settings [dict create PATH $bin:$env(PATH) PDK_ROOT $kit \
    SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_CORNER tt]

test trim-1 {trim at tt predicts from the span codes and prints the span} -body {
    set folder [run_folder trim {}]
    set result [run_script trim.tcl $folder $trim_settings]
    list $result [lsort -dictionary [glob -tails -directory $folder trim_code_*.sp]]
} -result {{0 {error_pct = 0.603622
code = 16
step_down_pct = 1.58416
step_up_pct = 1.63599
drift_pct = 1.90564
drift_1v08_m40c_pct = -0.527206
drift_1v08_85c_pct = -1.74887
drift_1v32_m40c_pct = 1.90564
drift_1v32_85c_pct = 0.623868
span_low_pct = 20.48
span_high_pct = 31.8302
freq_code_0_mhz = 80
freq_code_15_mhz = 99.0099
freq_code_16_mhz = 100.604
freq_code_17_mhz = 102.249
freq_code_31_mhz = 132.626}} {trim_code_0.sp trim_code_15.sp trim_code_16.sp trim_code_16_1v08_85c.sp trim_code_16_1v08_m40c.sp trim_code_16_1v32_85c.sp trim_code_16_1v32_m40c.sp trim_code_17.sp trim_code_31.sp}}

test trim-1a {trim away from tt predicts from codes 16 and 24, holds the landed code at the four points and prints no span} -body {
    set folder [run_folder trim {}]
    set result [run_script trim.tcl $folder [dict merge $trim_settings {SIGNOFF_CORNER slow}]]
    list $result [lsort -dictionary [glob -tails -directory $folder trim_code_*.log]]
} -result {{0 {error_pct = 0.603622
code = 16
step_down_pct = 1.58416
step_up_pct = 1.63599
drift_pct = 1.90564
drift_1v08_m40c_pct = -0.527206
drift_1v08_85c_pct = -1.74887
drift_1v32_m40c_pct = 1.90564
drift_1v32_85c_pct = 0.623868
freq_code_15_mhz = 99.0099
freq_code_16_mhz = 100.604
freq_code_17_mhz = 102.249
freq_code_24_mhz = 115.473}} {trim_code_15.log trim_code_16.log trim_code_16_1v08_85c.log trim_code_16_1v08_m40c.log trim_code_16_1v32_85c.log trim_code_16_1v32_m40c.log trim_code_17.log trim_code_24.log}}

test trim-2 {trim fails on an ngspice error} -body {
    set folder [run_folder trim {}]
    set result [run_script trim.tcl $folder [dict merge $trim_settings {SPICE_STAND_IN_ERROR 1}]]
    list $result [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*trim_code_0.log: Error: no such vector clk}}

test trim-2a {trim fails when one of the runs side by side exits non-zero} -body {
    set folder [run_folder trim {}]
    set result [run_script trim.tcl $folder [dict merge $trim_settings {SPICE_STAND_IN_CRASH 16}]]
    list $result [viewFile stderr.log $folder] [viewFile trim_code_16.log $folder] \
        [file exists [file join $folder trim_code_31.txt]]
} -match glob -result {{1 {}} {trim: *trim_code_16.sp: ngspice failed (child process exited abnormally), see *trim_code_16.log} {segmentation fault} 1}

test trim-2b {trim fails when a run at a drift point writes no data} -body {
    set folder [run_folder trim {}]
    set result [run_script trim.tcl $folder [dict merge $trim_settings {SPICE_STAND_IN_SILENT_VDD 1.32}]]
    list $result [viewFile stderr.log $folder]
} -match glob -result {{1 {}} {*trim: *trim_code_16_1v32_m40c.txt: no such file}}

test trim-3 {trim fails without the corner header} -body {
    set folder [run_folder trim {}]
    set result [run_script trim.tcl $folder [dict merge $trim_settings {SIGNOFF_HEADER {}}]]
    list $result [viewFile stderr.log $folder]
} -result {{1 {}} {trim: SIGNOFF_HEADER is not set}}

cleanupTests
