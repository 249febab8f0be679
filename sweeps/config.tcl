lappend auto_path [file join [pwd] tcl]
package require crossings

proc main {corners project output} {
    set text [crossings::run_config [oscmeas::read_text $corners] [oscmeas::read_text $project]]
    set channel [open $output w]
    puts -nonewline $channel "# written by make crossings from $corners and the benches of $project\n$text"
    close $channel
}

if {$argc != 3} {
    puts stderr "usage: tclsh sweeps/config.tcl CORNERS PROJECT OUTPUT"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "config: $message"
    exit 1
}
