lappend auto_path [file join [pwd] tcl]
package require oscmeas

proc main {} {
    set root [pwd]
    set folder [file normalize [oscmeas::setting SIGNOFF_DIR]]
    set setup [oscmeas::whole_setup $root]

    # the wakes run side by side, each ngspice on one thread; a wake that ends with en low is
    # run at tt only, for information
    set cases [expr {[oscmeas::setting SIGNOFF_CORNER] eq "tt" ? {long short late} : {long short}}]
    set bases {}
    foreach case $cases {
        set base [file join $folder wake_$case]
        file delete $base.txt
        oscmeas::write_text $base.sp [oscmeas::wake_deck $setup $case $base.txt]
        lappend bases $base
    }
    oscmeas::run_decks $bases [llength $bases]

    set columns {v(sup) v(en) v(pd) v(clk) i(vsup)}
    lassign [lmap base $bases {oscmeas::read_table $base.txt $columns}] long short late
    set figures [oscmeas::wake_figures $long $short]
    puts [oscmeas::figure_lines $figures {wake_time_ns wake_error_pct wake_long_ns wake_short_ns
        period_ns first_high_pct stray_edges}]
    if {$late ne ""} {
        set period [expr {[dict get $figures period_ns] * 1e-9}]
        puts [oscmeas::figure_lines [oscmeas::late_enable_figures $late $period] {early_edges en_first_pct}]
    }

    # the long run holds the operating point with pd high until pd falls at 20 ns
    puts [oscmeas::figure_lines [oscmeas::pd_figures $long 2e-9 18e-9] {pd_current_ua}]
}

if {[catch main message]} {
    puts stderr "wake: $message"
    exit 1
}
