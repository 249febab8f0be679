lappend auto_path [file join [pwd] tcl]
package require oscmeas

set settings [dict create \
    -corners {tt slow fast} \
    -levels {0 0.3 0.6} \
    -lengths {100n 1u} \
    -en {steady dipping} \
    -jobs 3 \
    -rev HEAD \
    -out build/dips]

proc usage {} {
    puts stderr "usage: tclsh benches/dip_sweep.tcl ?-corners list? ?-levels list? ?-lengths list? ?-en list? ?-jobs n? ?-rev commit? ?-out folder?"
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

# every case runs on a clean copy of one commit, so the table names exactly the design that ran
set out [file normalize [dict get $settings -out]]
set tree [file join $out tree]
file delete -force $tree
file mkdir $tree
set commit [exec git rev-parse --short [dict get $settings -rev]]
exec git archive $commit | tar -x -C $tree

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

proc start {index} {
    global cases out running
    set case [lindex $cases $index]
    set log [file join $out [dict get $case name].log]
    set channel [open |[concat [list sh -c {cd "$0" && exec "$@"} $::tree] \
        [dict get $case command] [list >& $log]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $index $channel]
    incr running
    dict set case started [clock milliseconds]
    lset cases $index $case
}

proc finish {index channel} {
    global cases running next done
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set case [lindex $cases $index]
    dict set case seconds [expr {([clock milliseconds] - [dict get $case started]) / 1000}]
    dict set case status $status
    lset cases $index $case
    incr running -1
    puts "[dict get $case name]: [expr {$status ? "exit $status" : "done"}] in [dict get $case seconds] s"
    if {$next < [llength $cases]} {
        start $next
        incr next
    } elseif {$running == 0} {
        set done 1
    }
}

set running 0
set next 0
while {$next < [llength $cases] && $next < [dict get $settings -jobs]} {
    start $next
    incr next
}
if {[llength $cases] > 0} {
    vwait done
}

# a figure line in the case's log, else the post script's or ngspice's complaint in the run's log
proc result {case} {
    global out
    set channel [open [file join $out [dict get $case name].log] r]
    set text [read $channel]
    close $channel
    if {[regexp {error_pct=([-+0-9.eE]+)} $text -> error]
            && [regexp {freq_before_mhz=([-+0-9.eE]+)} $text -> before]
            && [regexp {freq_after_mhz=([-+0-9.eE]+)} $text -> after]} {
        return [list [format %.3f $error] [format %.2f $before] [format %.2f $after] ""]
    }

    set runs [glob -nocomplain -directory [file join $out [dict get $case name]] -- spec/dip/*/run.log]
    if {[llength $runs] != 1} {
        return [list "no result" "" "" "[llength $runs] run logs"]
    }
    set channel [open [lindex $runs 0] r]
    set run [read $channel]
    close $channel
    set errors [oscmeas::spice_errors $run]
    if {[llength $errors]} {
        return [list "no result" "" "" "ngspice: [string trim [lindex $errors 0]]"]
    }
    if {[regexp {dip_post: [^\n]*dip.txt: ([^\n]+)} $run -> message]} {
        if {[regexp {rising clk edges from 2 us after} $message]} {
            return [list "clock did not return" "" "" $message]
        }
        return [list "no result" "" "" $message]
    }
    list "no result" "" "" "no figures and no complaint"
}

set lines [list "commit $commit" ""]
set format "%-6s %-6s %-7s %-8s %-22s %-9s %-9s %-6s %s"
lappend lines [format $format corner level length en error_pct before after s note]
foreach case $cases {
    lassign [result $case] error before after note
    lappend lines [format $format [dict get $case corner] [dict get $case level] \
        [dict get $case length] [dict get $case source] $error $before $after \
        [dict get $case seconds] $note]
}
set channel [open [file join $out results.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
