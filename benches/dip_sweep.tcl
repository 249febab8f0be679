lappend auto_path [file join [pwd] tcl]
package require oscmeas

set settings [dict create \
    -corners {tt slow fast} \
    -levels {0 0.3 0.6} \
    -lengths {100n 1u} \
    -en {steady dipping} \
    -jobs 3 \
    -rev HEAD \
    -out build/dips \
    -report 0]

proc usage {} {
    puts stderr "usage: tclsh benches/dip_sweep.tcl ?-corners list? ?-levels list? ?-lengths list?\
        ?-en list? ?-jobs n? ?-rev commit? ?-out folder? ?-report 1?"
    exit 2
}

if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![dict exists $settings $key]} usage
    dict set settings $key $value
}
foreach source [dict get $settings -en] {
    if {$source ni {steady dipping}} usage
}
set out [file normalize [dict get $settings -out]]

# one signoff sim a case, each on one core
set cases {}
foreach corner [dict get $settings -corners] {
    foreach level [dict get $settings -levels] {
        foreach length [dict get $settings -lengths] {
            foreach source [dict get $settings -en] {
                set name ${corner}_${level}v_${length}_$source
                set en_on_ip [expr {$source eq "dipping"}]
                set command [list signoff sim signoff/osc.toml dip --corner $corner -j 1 \
                    --at dip_level=$level --at dip_length=$length --at en_on_ip=$en_on_ip \
                    --out [file join $out $name]]
                lappend cases [dict create name $name corner $corner level $level \
                    length $length source $source command $command]
            }
        }
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc start {index} {
    global cases out running tree
    set case [lindex $cases $index]
    set log [open [file join $out [dict get $case name].log] w]
    set channel [open |[concat [list sh -c {cd "$0" && exec "$@"} $tree] \
        [dict get $case command] [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $index $channel $log [clock seconds]]
    incr running
}

proc finish {index channel log started} {
    global cases out running next done
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set name [dict get [lindex $cases $index] name]
    set seconds [expr {[clock seconds] - $started}]
    write_file [file join $out $name.seconds] $seconds
    incr running -1
    puts "$name: [expr {$status ? "exit status $status" : "done"}] in $seconds s"
    if {$next < [llength $cases]} {
        start $next
        incr next
    } elseif {$running == 0} {
        set done 1
    }
}

if {![dict get $settings -report]} {
    # every case runs on a clean copy of one commit, so the table names exactly the design that ran
    file mkdir $out
    set tree [file join $out tree]
    file delete -force $tree
    file mkdir $tree
    set commit [exec git rev-parse --short [dict get $settings -rev]]
    exec git archive $commit | tar -x -C $tree
    # the whole IP simulates the drawn core, so the copy draws it first
    exec make -C $tree layout >@ stdout 2>@ stderr
    write_file [file join $out commit] $commit

    set running 0
    set next 0
    while {$next < [llength $cases] && $next < [dict get $settings -jobs]} {
        start $next
        incr next
    }
    if {[llength $cases] > 0} {
        vwait done
    }
}

# figures from the case's log, else the post script's complaint, else an ngspice error
proc result {case} {
    global out
    set path [file join $out [dict get $case name].log]
    if {![file exists $path]} {
        return [list "not run" "" "" ""]
    }
    set text [read_file $path]
    if {[regexp {error_pct=([-+0-9.eE]+)} $text -> error]
            && [regexp {freq_before_mhz=([-+0-9.eE]+)} $text -> before]
            && [regexp {freq_after_mhz=([-+0-9.eE]+)} $text -> after]} {
        return [list [format %.3f $error] [format %.2f $before] [format %.2f $after] ""]
    }
    if {[regexp {dip_post: [^\n;]*dip\.txt: ([^\n;]+)} $text -> message]} {
        if {[regexp {rising clk edges from 2 us after} $message]} {
            return [list "no clock" "" "" $message]
        }
        return [list "no result" "" "" $message]
    }
    foreach run [glob -nocomplain -directory [file join $out [dict get $case name]] -- spec/dip/*/run.log] {
        set errors [oscmeas::spice_errors [read_file $run]]
        if {[llength $errors]} {
            return [list "no result" "" "" "ngspice: [string trim [lindex $errors 0]]"]
        }
    }
    list "no result" "" "" "no figures and no complaint in $path"
}

set commit_path [file join $out commit]
set commit [expr {[file exists $commit_path] ? [string trim [read_file $commit_path]] : "unknown"}]
set lines [list "commit $commit" ""]
set format "%-6s %-6s %-7s %-8s %-10s %-9s %-9s %-6s %s"
lappend lines [format $format corner level length en error_pct before after s note]
foreach case $cases {
    lassign [result $case] error before after note
    set seconds_path [file join $out [dict get $case name].seconds]
    set seconds [expr {[file exists $seconds_path] ? [string trim [read_file $seconds_path]] : ""}]
    lappend lines [format $format [dict get $case corner] [dict get $case level] \
        [dict get $case length] [dict get $case source] $error $before $after $seconds $note]
}
write_file [file join $out results.txt] [join $lines \n]
puts [join $lines \n]
