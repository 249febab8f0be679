package require tcltest 2.5
namespace import -force tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# a scratch copy of what signoff sim reads for the headroom bench
proc project_copy {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach path {cells benches signoff tcl} {
        file copy [file join $::root $path] [file join $folder $path]
    }
    return $folder
}

proc replace_in {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$path has no \"$from\""
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# exit status, and the margin printed or "none"
proc headroom_run {folder} {
    set here [pwd]
    cd $folder
    set status [catch {
        exec signoff sim signoff/osc.toml headroom --corner slow --schematic -j 1 \
            --out [file join $folder signoff_run] 2>@1
    } output]
    cd $here
    set margin none
    regexp {margin_mv=([-+0-9.eE]+)} $output -> margin
    set logs [glob -nocomplain -directory [file join $folder signoff_run spec headroom] -- */run.log]
    set log ""
    foreach path $logs {
        set channel [open $path r]
        append log [read $channel]
        close $channel
    }
    list $status $margin $log
}

test headroom-garbled-device {a device name that reads nothing fails the bench, at the peak and at the crossing} -body {
    set folder [project_copy headroom_garbled]
    replace_in [file join $folder benches headroom.sp] "xvtoi.xm5 " "xvtoi.xmq5 "
    lassign [headroom_run $folder] status margin log
    list [expr {$status != 0 || ($margin ne "none" && $margin < 0)}] \
        [regexp {xvtoi\.xmq5} $log] [regexp -line {^cross_margin_mv = -1000$} $log]
} -result {1 1 1}

cleanupTests
