lappend auto_path [file join [pwd] tcl]
package require oscmeas

proc main {corner} {
    if {$corner ni {tt slow fast}} {
        error "corner must be tt, slow or fast, not \"$corner\""
    }

    # the trim_landing condition at the corner's process
    set out [file join build model-params $corner]
    set command [list signoff sim signoff/osc.toml model --corner $corner -j 1 \
        --at vdd=1.2 --at temp=27 --out $out]
    # signoff exits non-zero when a row misses, as model_freq_typ does away from tt, so the
    # run is judged by the parameter file that the bench writes only when it completes
    set status [catch {exec {*}$command >@ stdout 2>@ stderr} message]

    set runs [glob -nocomplain -type d -directory [file join $out spec model] *]
    if {[llength $runs] != 1} {
        error "$out: [llength $runs] model runs, one expected"
    }
    set run [lindex $runs 0]
    set conditions [oscmeas::header_conditions [oscmeas::read_text [file join $run header.spice]]]
    if {[dict get $conditions corner] ne $corner || [dict get $conditions vdd] != 1.2
            || [dict get $conditions temp] != 27} {
        error "$run ran at [dict get $conditions corner], [dict get $conditions vdd] V and [dict get $conditions temp] C, not $corner, 1.2 V and 27 C"
    }
    set path [file join $run params.txt]
    if {![file isfile $path]} {
        error "the model bench wrote no $path[expr {$status ? " ($message)" : ""}]"
    }
    if {[catch {oscmeas::read_figures [oscmeas::read_text $path] [oscmeas::model_names]} parameters]} {
        error "$path: $parameters"
    }

    set commit [exec git rev-parse --short=12 HEAD]
    set changes [exec git status --porcelain --untracked-files=no -- cells benches layout model/osc_top.va signoff tcl]
    set origin "[join $command] on commit $commit"
    if {$changes ne ""} {
        append origin " with uncommitted changes"
    }
    set target [file join model params $corner.txt]
    set channel [open $target w]
    puts -nonewline $channel [oscmeas::param_text $origin $parameters]
    close $channel
    puts "wrote $target"
}

if {[llength $argv] != 1 || [catch {main [lindex $argv 0]} message]} {
    if {[llength $argv] != 1} {
        set message "usage: tclsh model/write_params.tcl tt|slow|fast"
    }
    puts stderr "write_params: $message"
    exit 1
}
