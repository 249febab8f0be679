lappend auto_path [file join [pwd] tcl]
package require oscmeas
package require blockmodel

# the latch's wake count, the model's default
set wake_count 32

proc model_lines {setup parameters title} {
    set names [concat [oscmeas::model_names] tstart]
    set values [lmap name $names {
        format %s=%s $name [blockmodel::number [dict get $parameters $name]]
    }]
    set lines [list $title]
    lappend lines {*}[blockmodel::includes $setup {header stdcell}] \
        ".model osc osc_top [join $values]" \
        [oscmeas::model_harness [oscmeas::read_text [dict get $setup harness]]] \
        "" \
        "vsup sup 0 {vdd}"
}

proc model_deck {setup parameters code data} {
    set lines [model_lines $setup $parameters \
        "Verilog-A model at trim code $code from its operating point, en raised at 20 ns"]
    lappend lines "ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})"
    set stop [oscmeas::trim_stop $code]
    join [concat $lines [blockmodel::control [list \
        "pre_osdi [dict get $setup osdi]" \
        "alterparam code=$code" \
        "reset" \
        "save v(sup) v(en) v(clk)" \
        "tran 2p $stop 0 10p" \
        "wrdata $data v(sup) v(en) v(clk)"]]] \n
}

# wake at mid code from the operating point with pd high, en high and pd lowered at 20 ns

proc wake_control {setup} {
    set vdd [blockmodel::number [dict get $setup vdd]]
    list "alterparam pd_start=1" "reset" "alter @vpd\[pwl\] = \[ 0 $vdd 20n $vdd 20.1n 0 \]"
}

proc model_wake_deck {setup parameters stop data} {
    set lines [model_lines $setup $parameters \
        "Verilog-A model at mid code from its operating point with pd high, pd lowered at 20 ns"]
    lappend lines "ven en_drv 0 {vdd}"
    join [concat $lines [blockmodel::control [concat \
        [list "pre_osdi [dict get $setup osdi]"] [wake_control $setup] [list \
        "save v(sup) v(pd) v(clk)" \
        "tran 2p $stop 0 10p" \
        "wrdata $data v(sup) v(pd) v(clk)"]]]] \n
}

proc transistor_wake_deck {setup stop data} {
    set lines [list "whole IP at mid code from its operating point with pd high, pd lowered at 20 ns"]
    lappend lines {*}[blockmodel::includes $setup {header netlist stdcell}] \
        [string trim [oscmeas::strip_includes [dict get $setup top]]] \
        {*}[blockmodel::includes $setup harness] \
        "" \
        "vsup sup 0 {vdd}" \
        "ven en_drv 0 {vdd}" \
        ".option method=gear reltol=1e-4"
    # 40p, the wake bench's maximum time step
    join [concat $lines [blockmodel::control [concat [wake_control $setup] [list \
        "save v(sup) v(pd) v(clk)" \
        "tran 2p $stop 0 40p" \
        "wrdata $data v(sup) v(pd) v(clk)"]]]] \n
}

# each ngspice runs on one thread, so the three codes at tt take three cores
set parallel 3

# model and transistors through the same harness at each code, and woken at mid code
proc compare {setup folder parameters codes stop transistor_wake} {
    set transistors {}
    set models {}
    foreach code $codes {
        set suffix [expr {$code == 16 ? "" : "_code$code"}]
        set base [file join $folder osc$suffix]
        file delete $base.txt
        oscmeas::write_text $base.sp [oscmeas::trim_deck $setup $code $base.txt]
        lappend transistors $base
        set base [file join $folder model$suffix]
        file delete $base.txt
        oscmeas::write_text $base.sp [model_deck $setup $parameters $code $base.txt]
        lappend models $base
    }
    set wake [file join $folder wake]
    set model_wake [file join $folder model_wake]
    file delete $wake.txt $model_wake.txt
    oscmeas::write_text $model_wake.sp [model_wake_deck $setup $parameters $stop $model_wake.txt]
    set wakes {}
    if {$transistor_wake} {
        oscmeas::write_text $wake.sp [transistor_wake_deck $setup $stop $wake.txt]
        lappend wakes $wake
    }
    # the transistor runs are the long ones, so they start first
    oscmeas::run_decks [concat $transistors $wakes $models [list $model_wake]] $::parallel

    set columns {v(sup) v(en) v(clk)}
    set result {}
    foreach code $codes transistor $transistors model $models {
        set model [dict get [oscmeas::measure_file $model.txt $columns oscmeas::clock_figures] freq_mhz]
        set transistor [dict get [oscmeas::measure_file $transistor.txt $columns oscmeas::clock_figures] freq_mhz]
        puts stderr [format "code %2d: model %.4f MHz, transistors %.4f MHz" $code $model $transistor]
        dict set result $code [dict create model $model transistor $transistor \
            agree [oscmeas::agreement $model $transistor]]
    }

    set columns {v(sup) v(pd) v(clk)}
    dict set result wake [dict create \
        model [oscmeas::measure_file $model_wake.txt $columns blockmodel::wake_time]]
    if {$transistor_wake} {
        dict set result wake transistor [oscmeas::measure_file $wake.txt $columns blockmodel::wake_time]
    }
    return $result
}

proc main {} {
    set root [pwd]
    set folder [file normalize [oscmeas::setting SIGNOFF_DIR]]
    # wrdata keeps quotes as part of the file name, so the paths go bare
    if {[regexp {\s} $folder]} {
        error "$folder: ngspice cannot write to a path with spaces"
    }
    set corner [oscmeas::setting SIGNOFF_CORNER]
    set header [file normalize [oscmeas::setting SIGNOFF_HEADER]]
    set stdcell [file join [oscmeas::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set setup [dict create \
        header $header \
        netlist [file normalize [oscmeas::setting SIGNOFF_NETLIST]] \
        stdcell $stdcell \
        harness [file join $root benches harness.inc] \
        osdi [file join $root build model osc_top.osdi] \
        top [oscmeas::read_text [file join $root cells osc_top.spice]]]
    foreach key {header netlist stdcell harness osdi} {
        if {![file isfile [dict get $setup $key]]} {
            error "[dict get $setup $key]: no such file"
        }
    }

    set result [blockmodel::parameters $setup $folder]
    set parameters [dict get $result parameters]
    set figures [dict get $result figures]
    foreach ramp [dict get $figures ramps] {
        puts stderr [format "ramp %s code %2d: %.4f ns, delay %s" [dict get $ramp ramp] \
            [dict get $ramp code] [expr {[dict get $ramp time] * 1e9}] \
            [expr {[dict get $ramp delay] eq "" ? "none" : [format "%.4f ns" [expr {[dict get $ramp delay] * 1e9}]]}]]
    }

    # the wake runs end four periods after the model's first rising edge
    set c16 [oscmeas::code_capacitance $parameters 16]
    set swing [expr {[dict get $parameters vtrip] - [dict get $parameters v0]}]
    set ramp_time [expr {[dict get $parameters r] * $c16 * $swing / [dict get $parameters vrep]}]
    set period [expr {2.0 * ($ramp_time + [dict get $parameters td])}]
    set stop [format %.4gn [expr {1e9 * (20e-9 + [dict get $parameters tstart] \
        + ($::wake_count + 4.5) * $period)}]]
    dict set setup vdd [dict get [oscmeas::header_conditions [oscmeas::read_text $header]] vdd]

    set codes [expr {$corner eq "tt" ? {16 0 31} : {16}}]
    # the transistors' wake, for information, is run where the end codes are; the wake bench
    # gives it at every corner
    set compared [compare $setup $folder $parameters $codes $stop [expr {$corner eq "tt"}]]
    set mid [dict get $compared 16]
    set wake [dict get $compared wake]
    set ends [dict remove $compared 16 wake]
    set lines [list \
        [format "freq_mhz = %.6g" [dict get $mid model]] \
        [format "agree_pct = %.6g" [dict get $mid agree]] \
        [format "transistor_freq_mhz = %.6g" [dict get $mid transistor]]]
    dict for {code end} $ends {
        lappend lines [format "agree_code%d_pct = %.6g" $code [dict get $end agree]]
    }
    lappend lines [format "wake_ns = %.6g" [expr {[dict get $wake model] * 1e9}]]
    if {[dict exists $wake transistor]} {
        lappend lines [format "transistor_wake_ns = %.6g" [expr {[dict get $wake transistor] * 1e9}]]
    }
    lappend lines \
        [format "r_ohm = %.6g" [dict get $parameters r]] \
        [format "vrep_v = %.6g" [dict get $parameters vrep]] \
        [format "vtrip_v = %.6g" [dict get $parameters vtrip]] \
        [format "v0_v = %.6g" [dict get $parameters v0]] \
        [format "c_ff = %.6g" [expr {$c16 * 1e15}]] \
        [format "cfix_ff = %.6g" [expr {[dict get $parameters cfix] * 1e15}]]
    foreach bit {0 1 2 3 4} {
        lappend lines [format "cbit%d_ff = %.6g" $bit [expr {[dict get $parameters cbit$bit] * 1e15}]]
    }
    lappend lines \
        [format "td_ns = %.6g" [expr {[dict get $parameters td] * 1e9}]] \
        [format "td_code31_ns = %.6g" [expr {[dict get $figures delays 31] * 1e9}]] \
        [format "tstart_ns = %.6g" [expr {[dict get $parameters tstart] * 1e9}]] \
        [format "ramp_ns = %.6g" [expr {$ramp_time * 1e9}]] \
        [format "replica_v = %.6g" [dict get $figures replica]] \
        [format "iramp_ua = %.6g" [expr {[dict get $figures iramp] * 1e6}]] \
        [format "mirror_pct = %.6g" [dict get $figures mirror_pct]] \
        [format "idd_blocks_ua = %.6g" [expr {[dict get $figures current] * 1e6}]] \
        [format "vdd_ip_v = %.6g" [dict get $figures supply]]
    puts [join $lines \n]

    set values [lmap name [concat [oscmeas::model_names] tstart] {
        format "%s = %.7g" $name [dict get $parameters $name]
    }]
    oscmeas::write_text [file join $folder params.txt] [join $values \n]\n
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
