lappend auto_path [file join [pwd] tcl]
package require logicmeas

proc main {} {
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not name the OpenROAD flow"
    }
    set root [pwd]
    set work [file join $root build flow]

    # a fresh work folder, so that no report of an earlier run is read
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set start [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                    WORK_HOME=$work NUM_CORES=2 >& $log} message]} {
        error "the flow failed ($message), see $log"
    }
    puts stderr "flow: [expr {[clock seconds] - $start}] s"

    set design ihp-sg13g2/osc_trim/base
    set reports [file join $work reports $design]
    set logs [file join $work logs $design]
    set figures [logicmeas::flow_figures \
        [logicmeas::read_text [file join $reports 6_corner_slack.rpt]] \
        [logicmeas::read_text [file join $logs 6_report.json]] \
        [logicmeas::read_text [file join $logs 5_2_route.log]] \
        [logicmeas::read_text [file join $reports 5_route_drc.rpt]] \
        {slow fast}]

    foreach {name format} {setup_slack_ns %.4f hold_slack_ns %.4f violations %d cells %d area_um2 %.1f} {
        puts [format "%s = $format" $name [dict get $figures $name]]
    }
}

if {[catch main message]} {
    puts stderr "flow: $message"
    exit 1
}
