package require tcltest 2.5
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require crossings

set cases $::case_folder

proc case {name} {
    file join $::cases $name
}

# a run folder as make crossings leaves it: sim.log, status and the signoff run
proc crossing_run {folder bench corner log status {files {}}} {
    file delete -force $folder
    file mkdir [file join $folder signoff spec $bench $corner]
    if {$log ne ""} {
        file copy [case $log] [file join $folder sim.log]
    }
    if {$status ne ""} {
        makeFile $status status $folder
    }
    dict for {target source} $files {
        file copy [case $source] [file join $folder signoff spec $bench $corner $target]
    }
    return $folder
}

set rows [crossings::spec_rows [case crossing_limits.toml]]
foreach corner [crossings::corners [case crossing_corners.toml]] {
    set crossing([dict get $corner name]) $corner
}

proc row {name} {
    foreach row $::rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# configuration

test crossings-1 {the run configuration is the corners and the project's benches} -body {
    crossings::run_config "kind = \"models\"\n\n\[\[corner\]\]\nname = \"ff_hot_low\"\n" \
        [oscmeas::read_text [case crossing_project.toml]]
} -result {kind = "models"

[[corner]]
name = "ff_hot_low"

[library]
cells = ["osc_bias", "osc_vtoi", "osc_core", "osc_latch"]
schematic = "cells/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "osc"
deck = "benches/osc.sp"
post = "tclsh benches/osc_post.tcl"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
as_printed = ["max_mv"]
}

test crossings-2 {a project configuration without benches fails} -body {
    crossings::run_config "kind = \"models\"\n" "include = \"x.toml\"\n\[library\]\ncells = \[\]\n"
} -returnCodes error -result {the project configuration has no [[bench]]}

test crossings-3 {corners are read with their passives} -body {
    lmap corner [crossings::corners [case crossing_corners.toml]] {
        dict get $corner name
    }
} -result {ss_cold_low ff_hot_low}

# specification rows

test crossings-4 {rows are read with limits, stretch, corners and samples} -body {
    lmap row $rows {
        list [dict get $row name] [dict get $row figure] [crossings::limit_text $row] \
            [dict get $row stretch] [dict get $row corners] [dict get $row samples]
    }
} -result {{freq_typ osc.freq_mhz {95 to 105 MHz} false tt 0} {duty osc.duty_pct {45 to 55 %} false {} 0} {delay osc.td_ns {at most 0.32 ns} true {} 0} {offset_mismatch offset.max_mv {at most 10 mV} false {} 20} {saturation headroom.margin_mv {at least 0 mV} false slow 0}}

test crossings-5 {a missing limits file fails} -body {
    crossings::spec_rows [case absent.toml]
} -returnCodes error -match glob -result {*absent.toml: no such file}

test crossings-6 {a limit that is not a number fails} -body {
    crossings::spec_rows [makeFile "\[\[spec\]\]\nname = \"duty\"\nfigure = \"osc.duty_pct\"\nmin = forty\n" bad.toml]
} -returnCodes error -match regexp -result {bad\.toml: \[\[spec\]\] min: cannot read the value "forty"$}

test crossings-7 {a row without min or max fails} -body {
    crossings::spec_rows [makeFile "\[\[spec\]\]\nname = \"duty\"\nfigure = \"osc.duty_pct\"\n" open.toml]
} -returnCodes error -match glob -result {*open.toml: row duty has neither min nor max}

test crossings-8 {rows at tt alone or over samples do not apply at a crossing} -body {
    lmap row $rows {crossings::applies $row}
} -result {{tt only} {} {} {mismatch samples} {}}

# printed figures

test crossings-9 {signoff's line gives the state and the names of the figures} -body {
    crossings::summary [oscmeas::read_text [case crossing_osc.log]] osc ss_cold_low
} -result {state ok message {} names {t_start t_stop i_avg idd_ua t_cross t_release td_ns freq_mhz period_ns duty_pct swing_pct}}

test crossings-10 {a figure printed more than once reads as its range} -body {
    set summary [crossings::summary [oscmeas::read_text [case crossing_headroom.log]] headroom ff_hot_low]
    list [dict get $summary names] [crossings::numbers 0.057175..0.88463]
} -result {{t_peak ramp_peak m margin_mv} {0.057175 0.88463}}

test crossings-11 {a line cut short keeps the names it shows} -body {
    set summary [crossings::summary [oscmeas::read_text [case crossing_cut.log]] core_ramp ff_hot_low]
    list [llength [dict get $summary names]] [lindex [dict get $summary names] end]
} -result {30 step_16_15_ps}

test crossings-12 {a failure printed in place of figures is kept} -body {
    crossings::summary [oscmeas::read_text [case crossing_failed.log]] offset ss_cold_low
} -match glob -result {state failed message {the measure trip_a found nothing, *run.log} names {}}

test crossings-13 {a figure that is not a number fails} -body {
    crossings::summary [oscmeas::read_text [case crossing_garbled.log]] osc ss_cold_low
} -returnCodes error -result {td_ns: "nan" is neither a number nor a range}

test crossings-14 {the line of another bench or corner is not taken} -body {
    set text [oscmeas::read_text [case crossing_osc.log]]
    list [catch {crossings::summary $text osc ss_cold} first] $first \
        [catch {crossings::summary $text os ss_cold_low} second] $second
} -result {1 {no line for osc at ss_cold} 1 {no line for os at ss_cold_low}}

test crossings-15 {a line with settings before the figures is read} -body {
    dict get [crossings::summary "trim ff_wcs_low temp=27.0 vdd=1.2: error_pct=0.31, code=5" \
        trim ff_wcs_low] names
} -result {error_pct code}

test crossings-16 {a log gives every value printed under each name} -body {
    set deck [crossings::printed [case crossing_osc_run.txt]]
    set post [crossings::printed [case crossing_osc_post.txt]]
    set margins [crossings::printed [case crossing_headroom_run.txt]]
    list [dict keys $deck] [dict get $deck i_avg] [dict get $post freq_mhz] \
        [llength [dict get $margins m]] [crossings::shown [dict get $margins m]]
} -result {{t_start t_stop i_avg idd_ua t_cross t_release td_ns} -1.899260e-04 83.9083 16 0.057175..0.88463}

test crossings-17 {a value in a log that is not a number fails} -body {
    crossings::printed [case crossing_nan_run.txt]
} -returnCodes error -match glob -result {*crossing_nan_run.txt line 3: t_release reads "nan", not a number}

# corner settings

test crossings-18 {a deck's corner is read from its model and option lines} -body {
    set folder [makeDirectory settings_deck]
    file copy -force [case crossing_settings.txt] [file join $folder run.sp]
    set settings [crossings::settings $folder]
    list $settings [crossings::settings_text $settings]
} -result {{process ss res wcs cap wcs hbt wcs temp -40 vdd 1.08} {ss, 1.08 V, -40 C, wcs}}

test crossings-19 {a command's header gives its corner too} -body {
    set folder [makeDirectory settings_command]
    file copy -force [case crossing_header.txt] [file join $folder header.spice]
    crossings::settings_text [crossings::settings $folder]
} -result {ff, 1.2 V, 27 C, wcs}

test crossings-20 {a header without its temperature fails} -body {
    set folder [makeDirectory settings_cut]
    set lines [split [oscmeas::read_text [case crossing_header.txt]] \n]
    makeFile [join [lsearch -all -inline -not $lines {.temp*}] \n] header.spice $folder
    crossings::settings $folder
} -returnCodes error -match glob -result {*header.spice: no setting of temp}

test crossings-21 {two different supplies in one deck fail} -body {
    set folder [makeDirectory settings_twice]
    makeFile "[oscmeas::read_text [case crossing_settings.txt]].param vdd=1.2\n" run.sp $folder
    crossings::settings $folder
} -returnCodes error -match glob -result {*run.sp: conflicting settings of vdd}

test crossings-22 {settings are held to the crossing} -body {
    set settings {process ss res wcs cap wcs hbt wcs temp -40 vdd 1.08}
    list [catch {crossings::check_settings $settings $crossing(ss_cold_low)}] \
        [catch {crossings::check_settings [dict replace $settings vdd 1.32] $crossing(ss_cold_low)} message] $message \
        [catch {crossings::check_settings [dict replace $settings cap bcs] $crossing(ss_cold_low)} message] $message \
        [catch {crossings::check_settings [dict replace $settings temp -40.0] $crossing(ss_cold_low)}]
} -result {0 1 {simulated at vdd 1.32, not 1.08} 1 {simulated with cap bcs, not wcs} 0}

# run folders

test crossings-23 {a finished run gives its figures and corner settings} -body {
    set folder [crossing_run [makeDirectory run_ok] osc ss_cold_low crossing_osc.log 0 \
        {run.sp crossing_settings.txt run.log crossing_osc_run.txt post.log crossing_osc_post.txt}]
    set run [crossings::read_run $folder osc ss_cold_low $crossing(ss_cold_low)]
    list [dict get $run state] [dict get $run settings] [dict get $run figures swing_pct] \
        [dict get $run figures td_ns] [dict get $run netlists]
} -result {ok {ss, 1.08 V, -40 C, wcs} 108.052 0.9845 {Schematic of sg13g2_buf_1, sg13g2_buf_8, osc_bias, osc_vtoi, osc_core and 1 more}}

test crossings-24 {the device with the least margin is read from the log} -body {
    set folder [crossing_run [makeDirectory run_headroom] headroom ff_hot_low crossing_headroom.log 0 \
        {run.sp crossing_settings_ff.txt run.log crossing_headroom_run.txt}]
    dict get [crossings::read_run $folder headroom ff_hot_low $crossing(ff_hot_low) true] device
} -result xbias.xm1

test crossings-25 {every broken run is a failure with its reason} -body {
    set base [makeDirectory runs_broken]
    set good {run.sp crossing_settings.txt run.log crossing_osc_run.txt post.log crossing_osc_post.txt}
    set results {}
    lappend results [crossings::read_run [file join $base absent] osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base unfinished] osc ss_cold_low \
        crossing_osc.log "" $good] osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base nolog] osc ss_cold_low \
        "" 0 $good] osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base exit] offset ss_cold_low \
        crossing_failed.log 1] offset ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base silent] osc ss_cold_low \
        crossing_silent.log 0 $good] osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base garbled] osc ss_cold_low \
        crossing_garbled.log 0 $good] osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base nodeck] osc ss_cold_low \
        crossing_osc.log 0 {run.log crossing_osc_run.txt post.log crossing_osc_post.txt}] osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base nopost] osc ss_cold_low \
        crossing_osc.log 0 {run.sp crossing_settings.txt run.log crossing_osc_run.txt}] osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base nan] osc ss_cold_low \
        crossing_osc.log 0 {run.sp crossing_settings.txt run.log crossing_nan_run.txt}] osc ss_cold_low $crossing(ss_cold_low)]
    set folder [crossing_run [file join $base nodevice] headroom ff_hot_low crossing_headroom.log 0 \
        {run.sp crossing_settings_ff.txt run.log crossing_headroom_run.txt}]
    set where [file join $folder signoff spec headroom ff_hot_low]
    set lines [split [viewFile run.log $where] \n]
    makeFile [join [lsearch -all -inline -not $lines {least margin in *}] \n] run.log $where
    lappend results [crossings::read_run $folder headroom ff_hot_low $crossing(ff_hot_low) true]
    set folder [crossing_run [file join $base unsaid] osc ss_cold_low crossing_osc.log 0 $good]
    makeFile [lindex [split [viewFile sim.log $folder] \n] 0] sim.log $folder
    lappend results [crossings::read_run $folder osc ss_cold_low $crossing(ss_cold_low)]
    lappend results [crossings::read_run [crossing_run [file join $base elsewhere] osc ss_cold_low \
        crossing_osc.log 0 $good] osc ss_cold_low $crossing(ff_hot_low)]
    lappend results [crossings::read_run [crossing_run [file join $base status] osc ss_cold_low \
        crossing_osc.log killed $good] osc ss_cold_low $crossing(ss_cold_low)]
    lmap run $results {
        list [dict get $run state] [dict get $run message]
    }
} -match glob -result {{failed {not run}} {failed {no exit status, the run did not finish}} {failed {*sim.log: no such file}} {failed {the measure trip_a found nothing, *}} {failed {no line 'name = number' was printed}} {failed {unreadable output: td_ns: "nan" is neither a number nor a range, sim.log ends with: osc ss_cold_low: *}} {failed {*ss_cold_low: no run.sp or header.spice}} {failed {*ss_cold_low: freq_mhz is in signoff's line but in no log}} {failed {*run.log line 3: t_release reads "nan", not a number}} {failed {*run.log: no device named for the least margin}} {failed {signoff did not say which netlists it simulated}} {failed {simulated with process ss, not ff}} {failed {exit status "killed"}}}

# judging

test crossings-26 {a figure on its bound is met, one just outside is missed} -body {
    lmap value {45 55 44.99 55.01} {crossings::met [row duty] $value}
} -result {1 1 0 0}

test crossings-27 {only rows that apply at a crossing are judged} -body {
    set run [dict create state ok figures {freq_mhz 83.9 duty_pct 56.2 td_ns 0.98}]
    lmap verdict [crossings::verdicts $rows osc $run] {
        dict values $verdict
    }
} -result {{duty false duty_pct 56.2 {missed, 56.2 against 45 to 55 %}} {delay true td_ns 0.98 {missed, 0.98 against at most 0.32 ns}}}

test crossings-28 {a failed run or a missing figure is never met} -body {
    set failed [crossings::verdicts $rows osc [dict create state failed figures {}]]
    set missing [crossings::verdicts $rows osc [dict create state ok figures {duty_pct 50}]]
    list [lmap verdict $failed {dict get $verdict verdict}] [lmap verdict $missing {dict get $verdict verdict}]
} -result {{{not judged, the run failed} {not judged, the run failed}} {met {missed, td_ns not printed}}}

test crossings-29 {a figure printed more than once is judged by its worse value} -body {
    set low [crossings::verdicts $rows headroom [dict create state ok figures {margin_mv {-3 40}}]]
    set high [crossings::verdicts $rows osc [dict create state ok figures {duty_pct {50 55.5} td_ns 0.2}]]
    list [dict get [lindex $low 0] value] [dict get [lindex $high 0] verdict]
} -result {-3 {missed, 55.5 against 45 to 55 %}}

test crossings-30 {the least of a lower-bounded figure is the worst, in either order} -body {
    list [crossings::worst [row saturation] {{ss_cold_low 132.6} {ff_hot_low 57.2}}] \
        [crossings::worst [row saturation] {{ff_hot_low 57.2} {ss_cold_low 132.6}}]
} -result {{ff_hot_low 57.2} {ff_hot_low 57.2}}

test crossings-31 {the greatest of an upper-bounded figure is the worst, in either order} -body {
    list [crossings::worst [row delay] {{ss_cold_low 0.98} {ff_hot_low 0.48}}] \
        [crossings::worst [row delay] {{ff_hot_low 0.48} {ss_cold_low 0.98}}]
} -result {{ss_cold_low 0.98} {ss_cold_low 0.98}}

test crossings-32 {the figure nearest a bound of a window is the worst, in either order} -body {
    list [crossings::worst [row duty] {{ss_cold_low 46.0} {ff_hot_low 54.5}}] \
        [crossings::worst [row duty] {{ff_hot_low 54.5} {ss_cold_low 46.0}}] \
        [crossings::worst [row duty] {{ss_cold_low 45.2} {ff_hot_low 54.5}}]
} -result {{ff_hot_low 54.5} {ff_hot_low 54.5} {ss_cold_low 45.2}}

# tables

test crossings-33 {a table is written in reStructuredText} -body {
    crossings::rst_table {crossing max_mv} {{ss_cold_low 0.3976} {ff_hot_low 0.383}}
} -result {===========  ======
crossing     max_mv
===========  ======
ss_cold_low  0.3976
ff_hot_low   0.383
===========  ======}

test crossings-34 {an empty cell fails} -body {
    crossings::rst_table {crossing max_mv} {{ss_cold_low ""}}
} -returnCodes error -result {a table row has an empty cell}

# the document, from a build folder with one good, one failed and one missing run

proc table_folder {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    makeFile [clock scan {2026-12-23 08:00 UTC}] started $folder
    makeFile [clock scan {2026-12-23 08:17 UTC}] finished $folder
    makeFile 613a39aacdb8 commit $folder
    makeFile "" changes $folder
    crossing_run [file join $folder osc-ss_cold_low] osc ss_cold_low crossing_osc.log 0 \
        {run.sp crossing_settings.txt run.log crossing_osc_run.txt post.log crossing_osc_post.txt}
    crossing_run [file join $folder offset-ss_cold_low] offset ss_cold_low crossing_failed.log 1
    return $folder
}

proc run_table {folder} {
    set output [file join $folder crossings.rst]
    set here [pwd]
    cd $::root
    set status [catch {
        exec [info nameofexecutable] sweeps/table.tcl $folder $output [case crossing_corners.toml] \
            [case crossing_limits.toml] osc-ss_cold_low offset-ss_cold_low headroom-ff_hot_low 2>@1
    } message]
    cd $here
    list $status [file exists $output]
}

test crossings-35 {the document keeps every failure and says how it was made} -body {
    set folder [table_folder table_runs]
    set result [run_table $folder]
    set text [viewFile crossings.rst $folder]
    list $result \
        [regexp {^\S.*\n=+\n\nGenerated by ``make crossings`` \(sweeps/table\.tcl\) from the run started\s2026-12-23\s08:00\sUTC\sat\sproject\scommit\s613a39aacdb8\.} $text] \
        [regexp {The run took 17\s+minutes} $text] \
        [regexp {Of the 3 runs, 2 failed\. 0 figures miss a binding row and 1 figure misses a\s+stretch row\.} $text] \
        [regexp -line {^osc\s+ss_cold_low\s+delay \(stretch\)\s+td_ns\s+missed, 0\.9845 against at most 0\.32 ns$} $text] \
        [regexp -line {^offset\s+ss_cold_low\s+the run\s+all\s+the measure trip_a found nothing} $text] \
        [regexp -line {^Simulated: Schematic of sg13g2_buf_1, sg13g2_buf_8, osc_bias, osc_vtoi, osc_core and 1 more\.$} $text] \
        [regexp -line {^ff_hot_low\s+not read\s+failed\s+failed\s+run failed: not run$} $text] \
        [regexp -line {^ss_cold_low\s+ss, 1\.08 V, -40 C, wcs\s+83\.908\s+51\.077\s+108\.05\s+0\.9845\s+189\.93\s+delay \(stretch\) missed, 0\.9845 against at most 0\.32 ns; met: duty$} $text]
} -result {{0 1} 1 1 1 1 1 1 1 1}

test crossings-36 {without its start stamp no document is written} -body {
    set folder [table_folder table_unstamped]
    file delete [file join $folder started]
    run_table $folder
} -result {1 0}

cleanupTests
