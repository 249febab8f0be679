package require Tcl 8.6
package require oscmeas
package provide crossings 1.0

namespace eval crossings {}

# configuration files

proc crossings::split_toml {text} {
    set top {}
    set tables {}
    set name ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[?\s*([A-Za-z][A-Za-z0-9_.-]*)\s*\]\]?\s*(?:#.*)?$} $line -> header]} {
            if {$name eq ""} {
                set top $lines
            } else {
                lappend tables [list $name $lines]
            }
            set name $header
            set lines [list $line]
            continue
        }
        lappend lines $line
    }
    if {$name eq ""} {
        set top $lines
    } else {
        lappend tables [list $name $lines]
    }
    list $top $tables
}

proc crossings::run_config {corners project} {
    lassign [split_toml $corners] own_top own_tables
    lassign [split_toml $project] project_top project_tables

    # the rows, faults and the locked include stay with sign-off
    set skipped {spec fault goal rebuilt limits models}
    set top [lsearch -all -inline -not -regexp $project_top {^\s*(include|name)\s*=}]
    set lines [trim_body [concat $own_top $top]]
    foreach table $own_tables {
        lappend lines "" {*}[trim_body [lindex $table 1]]
    }
    set benches 0
    foreach table $project_tables {
        lassign $table name body
        if {$name in $skipped} continue
        if {$name eq "bench"} {
            incr benches
        }
        lappend lines "" {*}[trim_body $body]
    }
    if {$benches == 0} {
        error "the project configuration has no \[\[bench\]\]"
    }
    return [string trimright [join $lines \n]]\n
}

# comments and blank lines at the end of a table introduce the next one
proc crossings::trim_body {lines} {
    while {[llength $lines] > 0 && [regexp {^\s*(#.*)?$} [lindex $lines end]]} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

proc crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(?:#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[([^\]]*)\]\s*(?:#.*)?$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend items [toml_value $item]
        }
        return $items
    }
    regsub {\s*#.*$} $text {} bare
    if {$bare in {true false}} {
        return $bare
    }
    if {[oscmeas::is_number $bare]} {
        return $bare
    }
    error "cannot read the value \"$text\""
}

proc crossings::spec_rows {path} {
    lassign [split_toml [oscmeas::read_text $path]] top tables
    set rows {}
    foreach table $tables {
        lassign $table name body
        if {$name ne "spec"} continue
        set row [dict create stretch false corners {} samples 0]
        foreach line [lrange $body 1 end] {
            if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
            if {$key ni {name figure min max unit stretch corners samples}} continue
            if {[catch {toml_value $value} parsed]} {
                error "$path: \[\[spec\]\] $key: $parsed"
            }
            dict set row $key $parsed
        }
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a \[\[spec\]\] row has no $key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "$path: row [dict get $row name] has neither min nor max"
        }
        lappend rows $row
    }
    return $rows
}

# a crossing is a corner of the extremes, so rows held at tt alone or over
# mismatch samples are not judged on a single nominal run there
proc crossings::applies {row} {
    if {[dict get $row samples] > 0} {
        return "mismatch samples"
    }
    set corners [dict get $row corners]
    if {[llength $corners] > 0 && [lsort -unique $corners] eq "tt"} {
        return "tt only"
    }
    return ""
}

# run folders

# signoff prints one line a run, its figures or what went wrong; a long list of
# figures is cut short with "and N more", so the values come from the logs
proc crossings::summary {text bench corner} {
    set prefix "$bench $corner"
    foreach line [split $text \n] {
        if {[string first $prefix $line] != 0} continue
        set rest [string range $line [string length $prefix] end]
        if {![regexp {^(?: [A-Za-z_]+=\S+)*: (.*)$} $rest -> rest]} continue
        set rest [string trim $rest]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=} $rest]} {
            return [dict create state failed message $rest names {}]
        }
        regsub { and \d+ more$} $rest {} rest
        set names {}
        foreach pair [split $rest ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $pair -> name value]} {
                error "garbled figure \"[string trim $pair]\""
            }
            if {[catch {numbers $value} message]} {
                error "$name: $message"
            }
            lappend names $name
        }
        return [dict create state ok message "" names $names]
    }
    error "no line for $bench at $corner"
}

# the netlists that signoff simulated, schematic or extracted
proc crossings::netlists {text} {
    if {![regexp -line {^Not a sign-off\. (.+); runs in \S+$} $text -> netlists]} {
        error "signoff did not say which netlists it simulated"
    }
    return $netlists
}

# "name = number" lines, each name with every value printed under it
proc crossings::printed {path} {
    set figures [dict create]
    set number 0
    foreach line [split [oscmeas::read_text $path] \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} continue
        if {![oscmeas::is_number $value]} {
            error "$path line $number: $name reads \"$value\", not a number"
        }
        dict lappend figures $name $value
    }
    return $figures
}

proc crossings::corner_folder {folder bench} {
    set parent [file join $folder signoff spec $bench]
    set found [glob -nocomplain -types d -directory $parent *]
    if {[llength $found] != 1} {
        error "[llength $found] run folders under $parent"
    }
    lindex $found 0
}

# the corner as the deck or command header really sets it
proc crossings::settings {where} {
    set decks [glob -nocomplain -directory $where run.sp header.spice]
    if {[llength $decks] != 1} {
        error "$where: no run.sp or header.spice"
    }
    set path [lindex $decks 0]
    set text [oscmeas::read_text $path]
    set patterns {
        process {^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)\s*$}
        res {^\.lib\s+\S*cornerRES\.lib\s+res_(\w+)\s*$}
        cap {^\.lib\s+\S*cornerCAP\.lib\s+cap_(\w+)\s*$}
        hbt {^\.lib\s+\S*cornerHBT\.lib\s+hbt_(\w+)\s*$}
        temp {^\.temp\s+(\S+)\s*$}
        vdd {^\.param\s+(?:.*\s)?vdd\s*=\s*([^\s{}]+)}
    }
    set settings [dict create]
    dict for {key pattern} $patterns {
        set values [lsort -unique [dict values [regexp -all -inline -line -nocase $pattern $text]]]
        if {[llength $values] != 1} {
            error "$path: [expr {[llength $values] ? "conflicting settings" : "no setting"}] of $key"
        }
        dict set settings $key [lindex $values 0]
    }
    return $settings
}

proc crossings::passives {settings} {
    set corners [lsort -unique [list [dict get $settings res] [dict get $settings cap] [dict get $settings hbt]]]
    if {[llength $corners] == 1} {
        return $corners
    }
    return "res [dict get $settings res], cap [dict get $settings cap], hbt [dict get $settings hbt]"
}

proc crossings::settings_text {settings} {
    return "[dict get $settings process], [dict get $settings vdd] V, [dict get $settings temp] C, [passives $settings]"
}

# the run must have simulated exactly the crossing that it is named after
proc crossings::check_settings {settings corner} {
    foreach key {process res cap hbt} {
        set wanted [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
        if {![string equal -nocase [dict get $settings $key] $wanted]} {
            error "simulated with $key [dict get $settings $key], not $wanted"
        }
    }
    foreach key {vdd temp} {
        if {![oscmeas::is_number [dict get $settings $key]]
                || [dict get $settings $key] != [dict get $corner $key]} {
            error "simulated at $key [dict get $settings $key], not [dict get $corner $key]"
        }
    }
}

proc crossings::figures {where names} {
    set logs [glob -nocomplain -directory $where run.log post.log command.log]
    if {[llength $logs] == 0} {
        error "$where: no run.log, post.log or command.log"
    }
    set figures [dict create]
    foreach path [lsort $logs] {
        dict for {name values} [printed $path] {
            dict lappend figures $name {*}$values
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where: $name is in signoff's line but in no log"
        }
    }
    return $figures
}

proc crossings::device {where} {
    set path [file join $where run.log]
    if {![regexp -line {^least margin in (\S+)\s*$} [oscmeas::read_text $path] -> device]} {
        error "$path: no device named for the least margin"
    }
    return $device
}

# Every problem becomes the run's message, so a run that cannot be read is a
# failed row of the table and never a blank one.
proc crossings::read_run {folder bench corner expected {device false}} {
    set run [dict create state failed message "" figures {} settings "" device "" netlists ""]
    set log [file join $folder sim.log]

    if {![file isdirectory $folder]} {
        dict set run message "not run"
        return $run
    }
    if {[catch {oscmeas::read_text [file join $folder status]} status]} {
        dict set run message "no exit status, the run did not finish"
        return $run
    }
    set status [string trim $status]
    if {[catch {oscmeas::read_text $log} text]} {
        dict set run message $text
        return $run
    }
    if {[catch {summary $text $bench $corner} summary]} {
        set last [lindex [lsearch -all -inline -regexp [split $text \n] {\S}] end]
        if {$last ne ""} {
            append summary ", sim.log ends with: [string trim $last]"
        }
        dict set run message "unreadable output: $summary"
        return $run
    }
    dict set run message [dict get $summary message]
    if {![string is integer -strict $status]} {
        dict set run message "exit status \"$status\""
        return $run
    }
    if {$status != 0} {
        if {[dict get $run message] eq ""} {
            dict set run message "signoff sim exited with $status"
        }
        return $run
    }
    if {[dict get $summary state] ne "ok"} {
        return $run
    }

    if {[catch {
        dict set run netlists [netlists $text]
        set where [corner_folder $folder $bench]
        set settings [settings $where]
        check_settings $settings $expected
        dict set run settings [settings_text $settings]
        dict set run figures [figures $where [dict get $summary names]]
        if {$device} {
            dict set run device [device $where]
        }
    } message]} {
        dict set run message $message
        return $run
    }
    dict set run state ok
    return $run
}

# judging

# signoff shows a figure printed more than once as its range, least..greatest
proc crossings::numbers {text} {
    set numbers [split [string map {.. " "} $text] " "]
    set readable [expr {[llength $numbers] in {1 2}}]
    foreach number $numbers {
        set readable [expr {$readable && [oscmeas::is_number $number]}]
    }
    if {!$readable} {
        error "\"$text\" is neither a number nor a range"
    }
    return $numbers
}

proc crossings::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {double($value) - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - double($value)}]
    }
    tcl::mathfunc::min {*}$margins
}

proc crossings::met {row value} {
    expr {[margin $row $value] >= 0}
}

proc crossings::shown {values} {
    set values [lsort -real -unique $values]
    set text [format %.5g [lindex $values 0]]
    if {[llength $values] > 1} {
        append text .. [format %.5g [lindex $values end]]
    }
    return $text
}

proc crossings::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

# entries are crossing and value pairs; the one with the least margin is the worst
proc crossings::worst {row entries} {
    if {[llength $entries] == 0} {
        error "no values for row [dict get $row name]"
    }
    set worst {}
    foreach entry $entries {
        set margin [margin $row [lindex $entry 1]]
        if {$worst eq "" || $margin < $least} {
            set worst $entry
            set least $margin
        }
    }
    return $worst
}

proc crossings::verdicts {rows bench run} {
    set verdicts {}
    foreach row $rows {
        lassign [split [dict get $row figure] .] owner figure
        if {$owner ne $bench || [applies $row] ne ""} continue
        set name [dict get $row name]
        if {[dict get $run state] ne "ok"} {
            set verdict "not judged, the run failed"
            set value ""
        } elseif {![dict exists $run figures $figure]} {
            set verdict "missed, $figure not printed"
            set value ""
        } else {
            set value [lindex [worst $row [lmap number [dict get $run figures $figure] {
                list $figure $number
            }]] 1]
            if {[met $row $value]} {
                set verdict met
            } else {
                set verdict "missed, [shown [list $value]] against [limit_text $row]"
            }
        }
        lappend verdicts [dict create row $name stretch [dict get $row stretch] \
            figure $figure value $value verdict $verdict]
    }
    return $verdicts
}

# reStructuredText

proc crossings::rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row has [llength $row] cells under [llength $header] headings"
        }
        if {"" in $row} {
            error "a table row has an empty cell"
        }
        set widths [lmap width $widths cell $row {
            expr {max($width, [string length $cell])}
        }]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [table_line $widths $header] $rule]
    foreach row $rows {
        lappend lines [table_line $widths $row]
    }
    lappend lines $rule
    join $lines \n
}

proc crossings::table_line {widths cells} {
    string trimright [join [lmap width $widths cell $cells {format "%-*s" $width $cell}] "  "]
}

proc crossings::corners {path} {
    lassign [split_toml [oscmeas::read_text $path]] top tables
    set corners {}
    foreach table $tables {
        lassign $table name body
        if {$name ne "corner"} continue
        set corner [dict create res typ cap typ hbt typ]
        foreach line [lrange $body 1 end] {
            if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
            if {$key ni {name process vdd temp res cap hbt}} continue
            dict set corner $key [toml_value $value]
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a \[\[corner\]\] has no $key"
            }
        }
        lappend corners $corner
    }
    return $corners
}
