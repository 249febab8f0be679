lappend auto_path [file join [pwd] tcl]
package require oscmeas
package require trimlogic
package require blockmodel

# The typical set from this run's block simulations, then the same set with its resistor
# scaled so that 100 MHz falls at code 3 and at code 25, near where the fast and slow
# corners land.
set cases {tt {} r_low 3 r_high 25}
set jobs 2

# The first reference edge comes 1 us after rst_n is released and done thirteen
# reference periods later, near 399 us, so the stop leaves about 20 us of clk
# to measure after done.
set search [dict create stop 420e-6 settle 0.5e-6 periods 1000 target 100e6 \
    landing_pct 1.0 agree_pct 0.1]
set ref_delay 2.0037e-6

proc compile_logic {folder} {
    set sources {benches/osc_trim_cosim.sv rtl/osc_trim.sv}
    foreach source $sources {
        if {![file isfile $source]} {
            error "$source: no such file"
        }
    }
    set logic [file join $folder osc_trim_cosim.vvp]
    set log [file join $folder iverilog.log]
    file delete $logic
    if {[catch {exec iverilog -g2012 -s osc_trim_cosim -o $logic {*}$sources >& $log} message]} {
        error "iverilog failed ($message), see $log"
    }
    if {![file isfile $logic]} {
        error "iverilog wrote no $logic"
    }
    set warnings [string trim [oscmeas::read_text $log]]
    if {$warnings ne ""} {
        puts stderr $warnings
    }
    return $logic
}

proc start_case {name folder setup params} {
    set base [file join $folder trimlogic_$name]
    set run [dict create name $name deck $base.sp log $base.log events $base.events.txt \
        started [clock milliseconds]]
    file delete $base.log $base.events.txt
    dict set setup name $name
    dict set setup events $base.events.txt
    dict set setup step [trimlogic::step_limit $params]
    oscmeas::write_text $base.sp [trimlogic::deck $params $setup]
    # the deck names the compiled logic from the run folder
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b $base.sp >& $base.log] w} channel]
    cd $here
    if {$status} {
        error "$base.sp: ngspice did not start ($channel)"
    }
    dict set run channel $channel
    return $run
}

proc stop_cases {runs} {
    foreach run $runs {
        set channel [dict get $run channel]
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
    }
}

proc finish_case {run stop} {
    dict with run {}
    if {[catch {close $channel} message]} {
        error "$deck: ngspice failed ($message), see $log"
    }
    puts stderr [format "%s: %.0f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]

    set text [oscmeas::read_text $log]
    set problems [trimlogic::log_problems $text]
    if {[llength $problems] > 0} {
        error "$log: [lindex $problems 0]"
    }
    set finish [trimlogic::finish_time $text]
    if {$finish < $stop * (1 - 1e-9)} {
        error "$log: the run ends at [format %g $finish] s, before its stop at [format %g $stop] s"
    }

    set table [trimlogic::read_events $events $trimlogic::nodes]
    if {[llength [dict get $table messages]] > 0} {
        error "$events: [lindex [dict get $table messages] 0]"
    }
    return $table
}

proc main {} {
    global cases jobs search ref_delay
    set folder [file normalize [oscmeas::setting SIGNOFF_DIR]]
    set osdi [file normalize build/model/osc_top.osdi]
    if {![file isfile $osdi]} {
        error "$osdi: no such file (make model builds it)"
    }
    set stdcell [file join [oscmeas::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set blocks [dict create \
        header [file normalize [oscmeas::setting SIGNOFF_HEADER]] \
        netlist [file normalize [oscmeas::setting SIGNOFF_NETLIST]] \
        stdcell $stdcell \
        harness [file normalize benches/harness.inc]]
    dict for {key path} $blocks {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
    }
    set logic [compile_logic $folder]

    set measured [trimlogic::check_params [dict get [blockmodel::parameters $blocks $folder] parameters]]
    set params [dict create]
    set names {}
    foreach {name code} $cases {
        if {$code eq ""} {
            dict set params $name $measured
        } else {
            dict set params $name [trimlogic::scaled_to $measured $code [dict get $search target]]
            puts stderr [format "%s: r scaled by %.4f" $name \
                [expr {[dict get $params $name r] / [dict get $measured r]}]]
        }
        lappend names $name
    }
    set setup [dict create osdi $osdi logic $logic stop [dict get $search stop] ref_delay $ref_delay]

    # two runs at a time; every run is waited for before a failure is reported
    set waiting $names
    set running {}
    set tables [dict create]
    set problems {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $waiting] > 0 && [llength $running] < $jobs} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            if {[catch {start_case $name $folder $setup [dict get $params $name]} run]} {
                lappend problems $run
                set waiting {}
                stop_cases $running
                set running {}
                break
            }
            lappend running $run
        }
        if {[llength $running] == 0} break
        set run [lindex $running 0]
        set running [lrange $running 1 end]
        if {[catch {finish_case $run [dict get $search stop]} table]} {
            # a failed case stops the others, since a broken co-simulation can run on for good
            lappend problems $table
            set waiting {}
            stop_cases $running
            set running {}
        } else {
            dict set tables [dict get $run name] $table
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "\ntrimlogic: "]
    }

    set lines {}
    set failures 0
    foreach name $names {
        set result [trimlogic::search_figures [dict get $tables $name] [dict get $params $name] $search]
        set figures [dict get $result figures]
        set failed [dict get $result failed]
        incr failures [llength $failed]
        if {[llength $failed] > 0} {
            puts stderr "$name: failed [join $failed {, }]"
        }
        foreach {key format} {
            code "code_%s = %d"
            freq_mhz "freq_%s_mhz = %.6f"
            error_pct "error_%s_pct = %.4f"
            model_mhz "model_%s_mhz = %.6f"
            agree_pct "agree_%s_pct = %.4f"
            best_code "best_code_%s = %d"
            done_us "done_%s_us = %.3f"
        } {
            if {[dict exists $figures $key]} {
                lappend lines [format $format $name [dict get $figures $key]]
            }
        }
    }
    lappend lines "failures = $failures"
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "trimlogic: $message"
    exit 1
}
