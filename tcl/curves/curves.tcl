package require Tcl 8.6
package provide curves 1.0

namespace eval curves {}

# a plot script's -key value options over its defaults; an odd count or an unknown key is an
# error, which the script reports with its usage
proc curves::settings {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# gnuplot SCRIPT with each name = value given as a string variable
proc curves::plot {script args} {
    if {[catch {exec gnuplot {*}[concat {*}[lmap {name value} $args {list -e "$name='$value'"}]] $script} message]} {
        error "gnuplot $script: $message"
    }
}

# figures printed by a bench as name = number

proc curves::figures {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "$path: $name reads \"$value\", not a number"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path: no figures"
    }
    return $figures
}

proc curves::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no figure $name"
    }
    dict get $figures $name
}

# trim bench: frequency of every code it simulated

proc curves::trim_points {path} {
    set points {}
    dict for {name value} [figures $path] {
        if {[regexp {^freq_code_(\d+)_mhz$} $name -> code]} {
            lappend points [scan $code %d] $value
        }
    }
    if {[llength $points] == 0} {
        error "$path: no freq_code figures"
    }
    lsort -integer -stride 2 -index 0 $points
}

# one row every step of time, for a waveform too long to plot whole

proc curves::decimate {table columns step} {
    if {$step <= 0} {
        error "step must be positive, not $step"
    }
    set times [dict get $table time]
    set next [lindex $times 0]
    set rows {}
    set index 0
    foreach time $times {
        if {$time >= $next} {
            set row [list $time]
            foreach name $columns {
                lappend row [lindex [dict get $table $name] $index]
            }
            lappend rows $row
            set next [expr {$time + $step}]
        }
        incr index
    }
    return $rows
}

proc curves::write_data {path comment rows} {
    if {[llength $rows] == 0} {
        error "$path: no rows to write"
    }
    set channel [open $path w]
    puts $channel "# $comment"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# run folders of a sweep, named CORNER_temp_T_vdd_V

proc curves::sweep_point {name} {
    if {![regexp {^([a-z]+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $name -> corner temp vdd]
            || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "$name: not a run folder of a temp and vdd sweep"
    }
    dict create corner $corner temp [expr {double($temp)}] vdd [expr {double($vdd)}]
}

# frequency against temperature, one series a supply, sorted by temperature

proc curves::temp_series {folders} {
    set series [dict create]
    foreach folder $folders {
        set point [sweep_point [file tail $folder]]
        set path [file join $folder post.log]
        set frequency [figure [figures $path] freq_mhz $path]
        dict lappend series [dict get $point vdd] [list [dict get $point temp] $frequency]
    }
    if {[dict size $series] == 0} {
        error "no sweep folders"
    }
    dict map {vdd rows} $series {
        lsort -real -index 0 $rows
    }
}

# frequency of each clk period against its end, in us and MHz

proc curves::period_frequencies {edges} {
    if {[llength $edges] < 2} {
        error "fewer than two clk edges"
    }
    set rows {}
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        if {$edge <= $previous} {
            error "clk edges out of order at $edge s"
        }
        lappend rows [list [expr {1e6 * $edge}] [expr {1e-6 / ($edge - $previous)}]]
    }
    return $rows
}
