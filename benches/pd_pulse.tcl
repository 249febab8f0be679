lappend auto_path [file join [pwd] tcl]
package require oscmeas

# pd raised 1.6 ns apart from 8 ns, about the first rising clk edge, so the eight times span
# 12.8 ns, more than a period at every corner; one case keeps running as the reference
set first 8e-9
set spacing 1.6e-9
set cases 8

# each ngspice runs on one thread, so three at once take three cores
set parallel 3

proc main {} {
    set root [pwd]
    set folder [file normalize [oscmeas::setting SIGNOFF_DIR]]
    set setup [oscmeas::whole_setup $root]

    # separate runs, since nine copies in one deck took over 30 times one copy's time
    set bases {}
    for {set case 0} {$case <= $::cases} {incr case} {
        set base [file join $folder pd_case_$case]
        set rise [expr {$case < $::cases ? $::first + $case * $::spacing : ""}]
        file delete $base.txt
        oscmeas::write_text $base.sp [oscmeas::pd_case_deck $setup $rise $base.txt]
        lappend bases $base
    }
    oscmeas::run_decks $bases $::parallel

    set columns {v(sup) v(en) v(pd) v(clk) i(vsup)}
    set tables [lmap base $bases {oscmeas::read_table $base.txt $columns}]
    set figures [oscmeas::pd_pulse_figures [lrange $tables 0 end-1] [lindex $tables end]]
    puts [oscmeas::figure_lines $figures {min_pulse_pct pulses period_ns stray_edges end_current_ua}]
}

if {[catch main message]} {
    puts stderr "pd_pulse: $message"
    exit 1
}
