lappend auto_path [file join [pwd] tcl]
package require oscmeas

proc main {} {
    set path [file join [oscmeas::run_folder] dip.txt]
    set figures [oscmeas::measure_file $path {v(sup) v(en) v(clk)} oscmeas::dip_figures]
    puts [oscmeas::figure_lines $figures {error_pct freq_before_mhz freq_after_mhz back_us low_v}]
}

if {[catch main message]} {
    puts stderr "dip_post: $message"
    exit 1
}
