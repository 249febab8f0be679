lappend auto_path [file join [pwd] tcl]
package require logicmeas

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $folder
    set program [file join $folder reset_tb.vvp]
    set log [file join $folder reset_tb.log]
    file delete $program $log

    if {[catch {exec iverilog -g2012 -o $program benches/reset_tb.sv rtl/osc_trim.sv \
                    >& [file join $folder iverilog.log]} message]} {
        error "iverilog failed ($message), see [file join $folder iverilog.log]"
    }
    if {[catch {exec vvp -n $program >& $log} message]} {
        error "vvp failed ($message), see $log"
    }

    set output [logicmeas::read_text $log]
    if {[catch {logicmeas::unknowns $output} count]} {
        error "$log: $count"
    }
    puts "unknowns = $count"
}

if {[catch main message]} {
    puts stderr "reset: $message"
    exit 1
}
