lappend auto_path [file join [pwd] tcl]
package require oscmeas

# the span rows are judged at these corners only
set span_corners {tt}

# each ngspice runs on one thread, so three at once take three cores
set parallel 3

# the landed code is held at the drift row's supply and temperature points, all four at once
set drift_points {{1.08 -40} {1.08 85} {1.32 -40} {1.32 85}}

proc simulate {setup folder codes} {
    set bases {}
    foreach code $codes {
        set base [file join $folder trim_code_$code]
        file delete $base.txt
        oscmeas::write_text $base.sp [oscmeas::trim_deck $setup $code $base.txt]
        lappend bases $base
    }

    oscmeas::run_decks $bases $::parallel

    lmap code $codes base $bases {
        set figures [oscmeas::measure_file $base.txt {v(sup) v(en) v(clk)} oscmeas::clock_figures]
        puts stderr [format "code %2d: %.4f MHz" $code [dict get $figures freq_mhz]]
        dict get $figures freq_mhz
    }
}

# the reference is the landed code's own run at 1.2 V, 27 C, read in the same window
proc hold {setup folder code reference} {
    set bases {}
    foreach point $::drift_points {
        set base [file join $folder trim_code_${code}_[oscmeas::point_name $point]]
        file delete $base.txt
        oscmeas::write_text $base.sp [oscmeas::trim_deck $setup $code $base.txt $point]
        lappend bases $base
    }

    oscmeas::run_decks $bases [llength $bases]

    set columns {v(sup) v(en) v(clk)}
    set reference [dict get [oscmeas::measure_file $reference $columns oscmeas::settled_clock_figures] freq_mhz]
    set frequencies {}
    foreach point $::drift_points base $bases {
        set figures [oscmeas::measure_file $base.txt $columns oscmeas::settled_clock_figures]
        puts stderr [format "code %2d at %s V, %s C: %.4f MHz" $code {*}$point [dict get $figures freq_mhz]]
        lappend frequencies $point [dict get $figures freq_mhz]
    }
    oscmeas::worst_drift $reference $frequencies
}

proc main {} {
    set root [pwd]
    set corner [oscmeas::setting SIGNOFF_CORNER]
    set folder [file normalize [oscmeas::setting SIGNOFF_DIR]]
    set setup [oscmeas::whole_setup $root]

    # the span codes also serve the prediction where they are run
    set command [list simulate $setup $folder]
    set measured [dict create]
    set span {}
    if {$corner in $::span_corners} {
        set span [oscmeas::trim_span $command measured]
    }
    set result [oscmeas::trim_search $command measured]
    set code [dict get $result code]
    set drift [hold $setup $folder $code [file join $folder trim_code_$code.txt]]

    set lines [list \
        [format "error_pct = %.6g" [dict get $result error_pct]] \
        [format "code = %d" [dict get $result code]]]
    foreach name {step_down_pct step_up_pct} {
        if {[dict exists $result $name]} {
            lappend lines [format "%s = %.6g" $name [dict get $result $name]]
        }
    }
    lappend lines [oscmeas::figure_lines $drift \
        [concat drift_pct [lmap point $::drift_points {string cat drift_[oscmeas::point_name $point]_pct}]]]
    if {$span ne ""} {
        lappend lines [oscmeas::figure_lines $span {span_low_pct span_high_pct}]
    }
    dict for {code frequency} [lsort -integer -stride 2 -index 0 $measured] {
        lappend lines [format "freq_code_%d_mhz = %.6g" $code $frequency]
    }
    puts stderr "[dict size $measured] whole-IP runs"
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "trim: $message"
    exit 1
}
