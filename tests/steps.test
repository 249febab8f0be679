package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require oscmeas
source [file join $root sweeps steps.tcl]

# the study's judgement of a candidate against its reference

test steps-1 {a relative bound: 0.02 % holds and 0.03 % does not, above or below} -body {
    list [distance freq_mhz 100.02 100.0] [lindex [distance freq_mhz 99.97 100.0] 1] \
        [lindex [distance freq_mhz 100.03 100.0] 1]
} -match glob -result {{0.0199* 1} 0 0}

test steps-2 {a bound in points: duty 0.04 points off holds and 0.06 does not, either sign} -body {
    list [lindex [distance duty_pct 50.04 50.0] 1] [lindex [distance duty_pct 49.94 50.0] 1] \
        [lindex [distance duty_pct 50.06 50.0] 1]
} -result {1 0 0}

test steps-3 {td bound is 2 %, so a delay twice the reference is far outside} -body {
    distance td_ns 1.2 0.6
} -result {100.0 0}

test steps-4 {a candidate lists every figure outside its bound, whichever figure is worse} -body {
    set base {freq_mhz 100.0 duty_pct 50.0 td_ns 0.6}
    list [judge $base {freq_mhz 100.05 duty_pct 50.2 td_ns 0.6}] \
        [judge $base {freq_mhz 100.0 duty_pct 50.2 td_ns 0.5}]
} -result {{0 {freq_mhz 0.05, duty_pct 0.2}} {0 {duty_pct 0.2, td_ns 16.7}}}

test steps-5 {a candidate within every bound holds} -body {
    judge {freq_mhz 100.0 duty_pct 50.0} {freq_mhz 100.01 duty_pct 50.03}
} -result {1 {}}

test steps-6 {a figure that the candidate lacks fails it} -body {
    judge {freq_mhz 100.0 duty_pct 50.0} {freq_mhz 100.0}
} -result {0 {duty_pct missing}}

test steps-7 {a reference of zero cannot bound a relative figure} -body {
    distance freq_mhz 1.0 0.0
} -returnCodes error -result {freq_mhz is zero at the reference}

test steps-8 {steps sort by their value, not as text} -body {
    lsort -command compare_steps {40p 5p 10p 20p}
} -result {5p 10p 20p 40p}

# a run folder as the study leaves it
proc study_run {folder status time figures} {
    file mkdir [file join $folder signoff spec osc tt]
    oscmeas::write_text [file join $folder status] $status\n
    oscmeas::write_text [file join $folder sim.log] "signoff sim\n"
    oscmeas::write_text [file join $folder time] $time\n
    oscmeas::write_text [file join $folder signoff spec osc tt run.log] $figures\n
    return $folder
}

test steps-9 {a run's figures at full precision and its CPU time, also when signoff sim exits 1} -body {
    set base [makeDirectory steps_run]
    set run [study_run [file join $base ok] 1 "Command exited with non-zero status 1\n97.5 88.25" \
        "freq_mhz = 100.71712\nduty_pct = 50.7356"]
    outcome $run osc
} -result {figures {freq_mhz 100.71712 duty_pct 50.7356} cpu 88.25}

test steps-10 {a run with no status was not run} -body {
    set base [makeDirectory steps_none]
    file mkdir [file join $base absent]
    outcome [file join $base absent] osc
} -result {error {no status}}

test steps-11 {a run that printed no figure failed} -body {
    set base [makeDirectory steps_garbled]
    outcome [study_run [file join $base garbled] 1 "1.0 1.0" "freq_mhz = nan-ish"] osc
} -result {error {exit status 1 and no figures}}

cleanupTests
