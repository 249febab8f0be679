lappend auto_path [file join [pwd] tcl]
package require oscmeas

# whole-IP cases: bench, corner and the settings beside the time step
# startup and dip ran at 20 ps before the study, so only larger steps are tried there,
# and the osc cases also try 10 and 15 ps; the cases at fast and at slow code 24, where the
# trim search also runs, test whether a step that holds in the first five holds beyond them
set cases {
    startup-tt   {bench startup corner tt   at {} steps {30p 40p}}
    startup-slow {bench startup corner slow at {} steps {30p 40p}}
    dip-tt       {bench dip     corner tt   at {} steps {30p 40p}}
    dip-slow     {bench dip     corner slow at {} steps {30p 40p}}
    enable-tt    {bench enable  corner tt   at {}}
    enable-slow  {bench enable  corner slow at {}}
    drift-tt     {bench drift   corner tt   at {vdd 1.32 temp 85}}
    drift-slow   {bench drift   corner slow at {vdd 1.08 temp -40}}
    osc-tt-16    {bench osc     corner tt   at {code 16} steps {10p 15p 20p 30p 40p}}
    osc-tt-0     {bench osc     corner tt   at {code 0} steps {10p 15p 20p 30p 40p}}
    osc-tt-31    {bench osc     corner tt   at {code 31} steps {10p 15p 20p 30p 40p}}
    osc-slow-16  {bench osc     corner slow at {code 16} steps {10p 15p 20p 30p 40p}}
    osc-slow-25  {bench osc     corner slow at {code 25} steps {10p 15p 20p 30p 40p}}
    osc-slow-24  {bench osc     corner slow at {code 24} steps {10p 15p 20p 30p 40p}}
    osc-fast-16  {bench osc     corner fast at {code 16} steps {10p 15p 20p 30p 40p}}
    osc-fast-3   {bench osc     corner fast at {code 3} steps {10p 15p 20p 30p 40p}}
    delay-tt     {bench delay    corner tt   at {}}
    delay-slow   {bench delay    corner slow at {}}
    ramp_cap-tt  {bench ramp_cap corner tt   at {}}
    ramp_cap-slow {bench ramp_cap corner slow at {}}
    headroom-slow {bench headroom corner slow at {}}
    jitter-tt    {bench jitter   corner tt   at {}}
}
set reference 5p
set candidates {20p 30p 40p}

proc case_steps {setup} {
    if {[dict exists $setup steps]} {
        return [dict get $setup steps]
    }
    return $::candidates
}

# bounds against the reference: relative in percent, or absolute in points
set bounds {
    freq_mhz        {relative 0.02}
    freq_point_mhz  {relative 0.02}
    freq_ref_mhz    {relative 0.02}
    freq_before_mhz {relative 0.02}
    freq_after_mhz  {relative 0.02}
    td_ns           {relative 2}
    idd_ua          {relative 0.1}
    duty_pct        {points 0.05}
    swing_pct       {points 0.5}
    min_pulse_pct   {points 0.05}
    bias_pct        {points 0.1}
    dev_pct         {points 0.04}
    error_pct       {points 0.04}
    tcmp_a_ns       {relative 2}
    tcmp_b_ns       {relative 2}
    tlatch_a_ns     {relative 2}
    tlatch_b_ns     {relative 2}
    slope_v_per_ns  {relative 0.5}
    cap_ff          {relative 0.5}
    cmim_pct        {points 0.2}
    margin_mv       {points 2}
    ramp_peak_v     {points 0.001}
    period_ps       {relative 2}
}

proc case_name {case step} {
    return $case-$step
}

# one shell command a run, longest first
proc commands {out {only {}}} {
    global cases reference candidates
    set out [file normalize $out]
    set root [pwd]
    set lines {}

    # a 5 ps startup or dip run at slow takes over two hours on a loaded machine,
    # past four times the benches' own 30-minute time-out
    set config [file join $out study.toml]
    file mkdir $out
    oscmeas::write_text $config "include = \"signoff/osc.toml\"\npatience = 8\n"
    # references first, then the short benches' candidates, then the long ones'
    set order {}
    foreach {case setup} $cases {
        lappend order [list $case $reference]
    }
    set every [lsort -unique -command compare_steps [concat $candidates {*}[lmap {case setup} $cases {case_steps $setup}]]]
    foreach pass {short long} {
        foreach step $every {
            foreach {case setup} $cases {
                set long [dict exists $setup steps]
                if {($pass eq "long") != $long || $step ni [case_steps $setup]} continue
                lappend order [list $case $step]
            }
        }
    }
    foreach item $order {
        lassign $item case step
        if {[llength $only] > 0 && $case ni $only} continue
        set setup [dict get $cases $case]
        set name [case_name $case $step]
        set folder [file join $out $name]
        set arguments [list signoff sim $config [dict get $setup bench] \
            --corner [dict get $setup corner] -j 1 --at tmax=$step]
        dict for {key value} [dict get $setup at] {
            lappend arguments --at $key=$value
        }
        lappend arguments --out [file join $folder signoff]
        lappend lines [format {mkdir -p %s && cd %s && git rev-parse --short=12 HEAD > %s && /usr/bin/time -f "%%e %%U" -o %s %s > %s 2>&1; echo $? > %s} \
            $folder $root [file join $folder commit] [file join $folder time] [join $arguments] \
            [file join $folder sim.log] [file join $folder status]]
    }
    join $lines \n
}

# figures as the bench printed them, since signoff sim's summary line keeps five digits
proc figures {folder bench} {
    set runs [glob -nocomplain -type d -directory [file join $folder signoff spec $bench] *]
    if {[llength $runs] != 1} {
        return {}
    }
    set found {}
    foreach name {run.log post.log} {
        set path [file join [lindex $runs 0] $name]
        if {![file exists $path]} continue
        foreach {-> key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} [oscmeas::read_text $path]] {
            dict set found $key $value
        }
    }
    return $found
}

proc outcome {folder bench} {
    foreach file {status sim.log time} {
        if {![file exists [file join $folder $file]]} {
            return [dict create error "no $file"]
        }
    }
    # signoff sim exits 1 when a row misses, as freq_typ does away from mid code,
    # so only a run without its figures counts as failed
    set status [string trim [oscmeas::read_text [file join $folder status]]]
    set found [figures $folder $bench]
    if {[dict size $found] == 0} {
        return [dict create error "exit status $status and no figures"]
    }
    # time writes a line of its own before its figures when the command exits non-zero
    lassign [lindex [split [string trim [oscmeas::read_text [file join $folder time]]] \n] end] wall cpu
    dict create figures $found cpu $cpu
}

# distance from the reference in the bound's own terms
proc distance {name value base} {
    global bounds
    lassign [dict get $bounds $name] kind limit
    if {$kind eq "relative"} {
        if {$base == 0} {
            error "$name is zero at the reference"
        }
        set distance [expr {100.0 * abs($value / $base - 1.0)}]
    } else {
        set distance [expr {abs($value - $base)}]
    }
    list $distance [expr {$distance <= $limit}]
}

proc judge {base figures} {
    global bounds
    set worst {}
    set met 1
    dict for {name value} $base {
        if {![dict exists $bounds $name]} continue
        if {![dict exists $figures $name]} {
            return [list 0 "$name missing"]
        }
        lassign [distance $name [dict get $figures $name] $value] gap ok
        if {!$ok} {
            set met 0
            lappend worst "$name [format %.3g $gap]"
        }
    }
    list $met [join $worst ", "]
}

proc report {out document} {
    global cases reference candidates bounds
    set commit [string trim [oscmeas::read_text [file join $out commit]]]
    set runs [dict create]
    foreach folder [glob -nocomplain -type d -directory $out *] {
        set path [file join $folder commit]
        set run_commit [expr {[file exists $path] ? [string trim [oscmeas::read_text $path]] : $commit}]
        dict incr runs $run_commit
    }
    set made [join [lmap {name count} $runs {format "%s (%d runs)" $name $count}] ", "]
    set rows {}
    set holding {}
    foreach {case setup} $cases {
        set bench [dict get $setup bench]
        set base [outcome [file join $out [case_name $case $reference]] $bench]
        if {[dict exists $base error]} {
            lappend rows [list $case $reference "" "" "reference failed: [dict get $base error]"]
            dict set holding $bench {}
            continue
        }
        set shown [lmap name [dict keys [dict get $base figures]] {
            if {![dict exists $bounds $name]} continue
            format "%s %s" $name [dict get $base figures $name]
        }]
        lappend rows [list $case $reference [dict get $base cpu] "reference" [join $shown ", "]]
        set passing {}
        foreach step [case_steps $setup] {
            set run [outcome [file join $out [case_name $case $step]] $bench]
            if {[dict exists $run error]} {
                set result [expr {[dict get $run error] eq "no status" ? "not run" : "failed"}]
                lappend rows [list $case $step "" $result [dict get $run error]]
                continue
            }
            lassign [judge [dict get $base figures] [dict get $run figures]] met worst
            lappend rows [list $case $step [dict get $run cpu] [expr {$met ? "within" : "outside"}] $worst]
            if {$met} {
                lappend passing $step
            }
        }
        # a step counts for a bench when every one of its cases holds there
        if {![dict exists $holding $bench]} {
            dict set holding $bench $passing
        } else {
            dict set holding $bench [lmap step [dict get $holding $bench] {
                if {$step ni $passing} continue
                set step
            }]
        }
    }

    set lines [list \
        ".. generated by make steps (sweeps/steps.tcl) from runs of $made" \
        "" \
        "Time-step study" \
        "===============" \
        "" \
        "Each case is one signoff sim of a whole-IP bench with the extracted core, run once with a" \
        "5 ps maximum time step as the reference and again with each candidate. A candidate holds for a" \
        "bench when it holds every bound in all of the bench's cases. The frequency errors and the drift compare two frequencies, so their bound is" \
        "twice the frequency bound, in points." \
        "" \
        "The trim and model benches run the whole IP at a code with the osc bench's circuit and clock" \
        "measurement (oscmeas::trim_deck), so they take the step of the osc cases at codes 0, 16 and 31" \
        "at tt, 16, 24 and 25 at slow and 3 and 16 at fast; the study made no trim or model run of its" \
        "own. The startup and dip benches ran at 20 ps before the study, so only 30 and 40 ps were tried" \
        "there. The osc cases also try 10 and 15 ps, and three of them, at fast and at slow code 24, test" \
        "whether a step that holds in the first five holds beyond them. The error is not monotonic in" \
        "the step, so each candidate is judged on its own. The CPU" \
        "seconds are each run's user time, with eight to eleven runs at a time on the 8 cores, so they" \
        "compare steps as ratios." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - figure" \
        "     - bound against the reference"]
    dict for {name bound} $bounds {
        lassign $bound kind limit
        lappend lines "   * - $name" "     - [expr {$kind eq "relative" ? "$limit %" : "$limit points"}]"
    }
    lappend lines \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - case" \
        "     - step" \
        "     - CPU s" \
        "     - result" \
        "     - figures at the reference, or those outside their bound"
    foreach row $rows {
        lassign $row case step cpu result detail
        lappend lines "   * - $case" "     - $step" "     - $cpu" "     - $result" "     - $detail"
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - bench" "     - candidates within every bound" "     - largest"
    dict for {bench steps} $holding {
        set step [expr {[llength $steps] ? [lindex [lsort -command compare_steps $steps] end] : "none"}]
        lappend lines "   * - $bench" "     - [expr {[llength $steps] ? [join $steps ", "] : "none"}]" "     - $step"
    }
    oscmeas::write_text $document [join $lines \n]
    puts [join $lines \n]
}

proc compare_steps {a b} {
    expr {[scan $a %d] - [scan $b %d]}
}

# sourced by its tests, the script only defines its procedures
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh sweeps/steps.tcl commands OUT ?CASE ...? | report OUT DOCUMENT"
    exit 2
}
if {[catch {
    switch -- [lindex $argv 0] {
        commands {puts [commands [lindex $argv 1] [lrange $argv 2 end]]}
        report {report [lindex $argv 1] [lindex $argv 2]}
        default {error "unknown action [lindex $argv 0]"}
    }
} message]} {
    puts stderr "steps: $message"
    exit 1
}
