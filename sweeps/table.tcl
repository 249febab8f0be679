lappend auto_path [file join [pwd] tcl]
package require crossings

# blocks in the order of the document, each with its benches and the figures shown
set blocks {
    osc_bias {bias_ramp {bias_pct bias_mv x_err_pct istart_na}}
    osc_vtoi {
        vtoi_dc {i_r_ua loop_err_pct mirror_ab_pct err_avg_pct ramp_rate_err_pct margin_mv}
        vtoi_loop {pm_deg ugf_mhz}
    }
    osc_core {
        offset {max_mv offset_a_mv offset_b_mv vrep_v}
        replica_loop {pm_deg a0_db fp2_mhz pole_ratio}
        core_ramp {v0_pct mid_ns unit_ps tcmp_ns}
    }
    osc_top {
        osc {freq_mhz duty_pct swing_pct td_ns idd_ua}
        headroom {margin_mv}
        trim {error_pct code}
    }
}

# these benches name the device with the least saturation margin in their log
set named_device {vtoi_dc headroom}

proc heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [split [regsub -all {\s+} [string trim $text] " "] " "] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc quantity {count noun} {
    expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}
}

proc stamp {folder name} {
    set text [string trim [oscmeas::read_text [file join $folder $name]]]
    if {$text eq ""} {
        error "[file join $folder $name] is empty"
    }
    return $text
}

proc crossing_list {corners} {
    set rows {}
    foreach corner $corners {
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            "[dict get $corner vdd] V" "[dict get $corner temp] C" [crossings::passives $corner]]
    }
    crossings::rst_table {crossing process supply temperature "res, cap, hbt"} $rows
}

proc verdict_text {verdicts} {
    set met {}
    set missed {}
    foreach verdict $verdicts {
        set name [dict get $verdict row]
        if {[dict get $verdict stretch]} {
            append name " (stretch)"
        }
        if {[dict get $verdict verdict] eq "met"} {
            lappend met $name
        } else {
            lappend missed "$name [dict get $verdict verdict]"
        }
    }
    set parts $missed
    if {[llength $met] > 0} {
        lappend parts "met: [join $met {, }]"
    }
    if {[llength $parts] == 0} {
        return "no row"
    }
    join $parts "; "
}

proc main {folder output corner_file row_files runs} {
    global blocks named_device

    set started [stamp $folder started]
    set commit [stamp $folder commit]
    set changes {}
    foreach line [split [oscmeas::read_text [file join $folder changes]] \n] {
        if {[string trim $line] ne ""} {
            lappend changes [string range $line 3 end]
        }
    }
    set minutes [expr {([stamp $folder finished] - $started + 30) / 60}]
    set corners [crossings::corners $corner_file]
    set crossing_settings [dict create]
    foreach corner $corners {
        dict set crossing_settings [dict get $corner name] $corner
    }

    set rows {}
    foreach path $row_files {
        lappend rows {*}[crossings::spec_rows $path]
    }

    set planned [dict create]
    foreach run $runs {
        if {![regexp {^([a-z0-9_]+)-([a-z0-9_]+)$} $run -> bench corner]} {
            error "run $run is not BENCH-CROSSING"
        }
        if {![dict exists $crossing_settings $corner]} {
            error "run $run: no crossing $corner in $corner_file"
        }
        dict lappend planned $bench $corner
    }
    set shown {}
    dict for {block benches} $blocks {
        lappend shown {*}[dict keys $benches]
    }
    dict for {bench unused} $planned {
        if {$bench ni $shown} {
            error "bench $bench has no columns in the table"
        }
    }

    # read every run and judge it
    set results [dict create]
    set problems {}
    set binding 0
    set stretch 0
    set judged [dict create]
    dict for {bench corner_list} $planned {
        foreach corner $corner_list {
            set run [crossings::read_run [file join $folder $bench-$corner] $bench $corner \
                [dict get $crossing_settings $corner] [expr {$bench in $named_device}]]
            set verdicts [crossings::verdicts $rows $bench $run]
            dict set results $bench $corner [dict create run $run verdicts $verdicts]
            if {[dict get $run state] ne "ok"} {
                lappend problems [list $bench $corner "the run" all [dict get $run message]]
                continue
            }
            foreach verdict $verdicts {
                set name [dict get $verdict row]
                if {[dict get $verdict verdict] ne "met"} {
                    set label [expr {[dict get $verdict stretch] ? "$name (stretch)" : $name}]
                    incr [expr {[dict get $verdict stretch] ? "stretch" : "binding"}]
                    lappend problems [list $bench $corner $label [dict get $verdict figure] \
                        [dict get $verdict verdict]]
                }
                if {[oscmeas::is_number [dict get $verdict value]]} {
                    dict lappend judged $name [list $corner [dict get $verdict value]]
                }
            }
        }
    }

    set text [heading "Crossings of the corners" =]
    append text \n [paragraph "Generated by ``make crossings`` (sweeps/table.tcl) from the run started\
        [clock format $started -format {%Y-%m-%d %H:%M UTC} -gmt 1] at project commit $commit.\
        [expr {$changes eq "" ? "" : "The working tree then differed from that commit in [join $changes {, }]."}]\
        Edits by hand are lost at the next run."]

    append text \n [paragraph "Each block's shortest bench is run once with ``signoff sim`` at the\
        crossings below. The corners tt, slow and fast are judged by sign-off itself, and ss_cold_low\
        repeats the slow corner as the reference row. The headroom bench runs at the crossings at\
        1.08 V. The trim search is held at 1.2 V and 27 C, as its row is, so it runs once for each pair\
        of process and passives (ff_wcs_nom and ss_bcs_nom). Figures are rounded to five significant\
        digits. The run took $minutes [expr {$minutes == 1 ? "minute" : "minutes"}] with two\
        simulations at a time."]
    append text \n [crossing_list $corners] \n

    # findings
    append text \n [heading Findings -]
    set count [llength $runs]
    set failed [llength [lsearch -all -index 2 $problems "the run"]]
    append text \n [paragraph "Of the [quantity $count run], $failed failed.\
        [quantity $binding figure] [expr {$binding == 1 ? "misses" : "miss"}] a binding row and\
        [quantity $stretch figure] [expr {$stretch == 1 ? "misses" : "miss"}] a stretch row."]
    if {[llength $problems] > 0} {
        append text \n [crossings::rst_table {bench crossing row figure result} $problems] \n
    }
    if {[dict size $judged] > 0} {
        append text \n [paragraph "The worst figure of each judged row over the crossings:"]
        set worst_rows {}
        foreach row $rows {
            set name [dict get $row name]
            if {![dict exists $judged $name]} continue
            lassign [crossings::worst $row [dict get $judged $name]] corner value
            lappend worst_rows [list $name [dict get $row figure] [crossings::limit_text $row] \
                [crossings::shown [list $value]] $corner [expr {[crossings::met $row $value] ? "met" : "missed"}]]
        }
        append text \n [crossings::rst_table {row figure limit worst crossing result} $worst_rows] \n
    }

    # one table for each bench
    append text \n [heading Results -]
    append text \n [paragraph "A row of the specification is judged at a crossing unless it holds at tt\
        alone or over mismatch samples, and the figures of such rows are shown without a verdict. A\
        stretch row is judged and marked as such, but gates nothing."]
    dict for {block benches} $blocks {
        set present {}
        foreach bench [dict keys $benches] {
            if {[dict exists $results $bench]} {
                lappend present $bench
            }
        }
        if {[llength $present] == 0} continue
        append text \n [heading $block ~]
        foreach bench $present {
            set figures [dict get $benches $bench]
            set header [list crossing "simulated at" {*}$figures]
            if {$bench in $named_device} {
                lappend header device
            }
            lappend header rows
            set table {}
            set netlists {}
            dict for {corner result} [dict get $results $bench] {
                set run [dict get $result run]
                if {[dict get $run state] eq "ok"} {
                    lappend netlists [dict get $run netlists]
                    set line [list $corner [dict get $run settings]]
                    foreach figure $figures {
                        lappend line [expr {[dict exists $run figures $figure]
                            ? [crossings::shown [dict get $run figures $figure]] : "missing"}]
                    }
                    if {$bench in $named_device} {
                        lappend line [dict get $run device]
                    }
                    lappend line [verdict_text [dict get $result verdicts]]
                } else {
                    set line [list $corner "not read"]
                    foreach figure $figures {
                        lappend line failed
                    }
                    if {$bench in $named_device} {
                        lappend line failed
                    }
                    lappend line "run failed: [dict get $run message]"
                }
                lappend table $line
            }
            append text \n [heading $bench ^] \n [crossings::rst_table $header $table] \n
            foreach netlist [lsort -unique $netlists] {
                append text \n [paragraph "Simulated: [string trimright $netlist .]."]
            }

            set skipped {}
            foreach row $rows {
                lassign [split [dict get $row figure] .] owner figure
                if {$owner ne $bench} continue
                set reason [crossings::applies $row]
                if {$reason ne ""} {
                    lappend skipped "[dict get $row name] ($figure, $reason)"
                }
            }
            if {[llength $skipped] > 0} {
                append text \n [paragraph "Not judged here: [join $skipped {, }]."]
            }
        }
    }

    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "crossings: $count runs, $failed failed, $binding binding and $stretch stretch misses; see $output"
}

if {$argc < 5} {
    puts stderr "usage: tclsh sweeps/table.tcl FOLDER OUTPUT CORNERS ROW_FILES RUN..."
    exit 2
}
if {[catch {main {*}[lrange $argv 0 3] [lrange $argv 4 end]} message]} {
    puts stderr "crossings table: $message"
    exit 1
}
