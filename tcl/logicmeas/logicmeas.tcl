package require Tcl 8.6
package provide logicmeas 1.0

namespace eval logicmeas {}

proc logicmeas::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc logicmeas::is_number {text} {
    # leading zeros are refused because Tcl reads 010 as octal
    regexp {^[-+]?(?:(?:[1-9]\d*|0)(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?$} $text
}

proc logicmeas::is_count {text} {
    regexp {^(?:[1-9]\d*|0)$} $text
}

# Icarus output

proc logicmeas::unknowns {output} {
    if {![regexp -line {^reset test finished after ([1-9]\d*) samples} $output]} {
        error "the reset test did not finish"
    }
    set lines [regexp -all -inline -line {^unknowns\s*=.*$} $output]
    if {[llength $lines] != 1} {
        error "[llength $lines] unknowns lines in the reset test output, not one"
    }
    if {![regexp {^unknowns\s*=\s*(\S+)\s*$} [lindex $lines 0] -> count]
        || ![is_count $count]} {
        error "unreadable line \"[lindex $lines 0]\""
    }
    return $count
}

proc logicmeas::search_cases {output} {
    set cases [dict create]
    foreach line [split $output \n] {
        if {![string match "case *" $line]} continue
        if {[regexp {^case (\w+): code = (\d+) best = (\d+) freq_mhz = (\S+) error_pct = (\S+) periods = (\d+)$} \
                 [string trimright $line] -> name code best freq error periods]
            && [is_count $code] && [is_count $best] && [is_number $freq]
            && [is_number $error] && [is_count $periods]} {
            set result [dict create code $code best $best freq_mhz $freq \
                            error_pct $error periods $periods]
        } elseif {[regexp {^case (\w+): no result after (\d+) reference periods$} \
                       [string trimright $line] -> name periods]} {
            set result [dict create code none periods $periods]
        } else {
            error "unreadable line \"$line\""
        }
        if {[dict exists $cases $name]} {
            error "case $name is reported twice"
        }
        dict set cases $name $result
    }
    if {[dict size $cases] == 0} {
        error "no case in the search test output"
    }

    set lines [regexp -all -inline -line {^failures\s*=.*$} $output]
    if {[llength $lines] != 1
        || ![regexp {^failures\s*=\s*(\S+)\s*$} [lindex $lines 0] -> failures]
        || ![is_count $failures]} {
        error "no single readable failures line in the search test output"
    }
    dict create cases $cases failures $failures
}

# flow reports

proc logicmeas::corner_slacks {text} {
    set slacks [dict create]
    set corner ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $slacks $corner]} {
                error "corner $corner is reported twice"
            }
            dict set slacks $corner {}
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            if {$corner eq ""} {
                error "a slack before any corner"
            }
            if {![is_number $value] || abs($value) >= 1e6} {
                error "corner $corner: $kind slack \"$value\" is no timed path"
            }
            set check [dict get {max setup min hold} $kind]
            if {[dict exists $slacks $corner $check]} {
                error "corner $corner: $check slack is reported twice"
            }
            dict set slacks $corner $check $value
        } else {
            error "unreadable line \"$line\""
        }
    }
    if {[dict size $slacks] == 0} {
        error "no corner in the slack report"
    }
    dict for {corner checks} $slacks {
        foreach check {setup hold} {
            if {![dict exists $checks $check]} {
                error "corner $corner has no $check slack"
            }
        }
    }
    return $slacks
}

proc logicmeas::worst_slacks {slacks corners} {
    set worst [dict create]
    foreach corner $corners {
        if {![dict exists $slacks $corner]} {
            error "no slack for corner $corner"
        }
        foreach check {setup hold} {
            set value [dict get $slacks $corner $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    if {[dict size $worst] == 0} {
        error "no corner to take the worst of"
    }
    return $worst
}

proc logicmeas::metric {text name} {
    set pattern "\"[string map {. \\.} $name]\"\\s*:\\s*(\[^,\\s\}\]+)"
    set values [regexp -all -inline -- $pattern $text]
    if {[llength $values] != 2} {
        error "metric $name appears [expr {[llength $values] / 2}] times, not once"
    }
    set value [lindex $values 1]
    if {![is_number $value]} {
        error "metric $name reads \"$value\", not a number"
    }
    return $value
}

proc logicmeas::route_violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = (\S+?)\.?$} $log]
    if {[llength $counts] == 0} {
        error "the route log gives no violation count"
    }
    set count [lindex $counts end]
    if {![is_count $count]} {
        error "the route log's last violation count reads \"$count\""
    }
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the route log counts $count violations and the DRC report lists $listed"
    }
    return $count
}

proc logicmeas::flow_figures {corner_report metrics route_log drc_report corners} {
    set worst [worst_slacks [corner_slacks $corner_report] $corners]

    # the flow's own worst of all corners must agree with the corner report
    foreach check {setup hold} {
        set flow [metric $metrics finish__timing__${check}__ws]
        if {abs($flow - [dict get $worst $check]) > 0.001} {
            error "worst $check slack [dict get $worst $check] ns of the corners against $flow ns in the flow's metrics"
        }
    }

    dict create \
        setup_slack_ns [dict get $worst setup] \
        hold_slack_ns [dict get $worst hold] \
        violations [route_violations $route_log $drc_report] \
        cells [metric $metrics finish__design__instance__count__stdcell] \
        area_um2 [metric $metrics finish__design__instance__area__stdcell]
}
