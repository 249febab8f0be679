lappend auto_path [file join [pwd] tcl]
package require oscmeas

proc main {} {
    set folder [oscmeas::run_folder]
    set figures [oscmeas::measure_file [file join $folder pd.txt] {v(sup) v(pd) i(vsup)} \
        [list apply {{table} {oscmeas::pd_figures $table 100e-9}}]]
    puts [oscmeas::figure_lines $figures {pd_current_ua change_na node_change_mv}]
}

if {[catch main message]} {
    puts stderr "pd_post: $message"
    exit 1
}
