lappend auto_path [file join [pwd] tcl]
package require oscmeas

proc main {} {
    set folder [oscmeas::run_folder]
    set columns {v(xdut.ramp_a) v(xdut.vrep) i_ramp v(carea)}
    set nominal [oscmeas::read_table [file join $folder nominal.txt] $columns]
    set scaled [oscmeas::read_table [file join $folder scaled.txt] $columns]
    puts [oscmeas::figure_lines [oscmeas::cmim_share $nominal $scaled] {cap_ff cmim_pct}]
}

if {[catch main message]} {
    puts stderr "ramp_cap_post: $message"
    exit 1
}
