lappend auto_path [file join [pwd] tcl]
package require oscmeas

proc simulate {folder name text} {
    set base [file join $folder $name]
    file delete $base.txt
    oscmeas::write_text $base.sp $text
    if {[catch {exec ngspice -b $base.sp >& $base.log} message]} {
        error "$base.sp: ngspice failed ($message), see $base.log"
    }
    set problems [oscmeas::spice_errors [oscmeas::read_text $base.log]]
    if {[llength $problems] > 0} {
        error "$base.log: [lindex $problems 0]"
    }
    return $base.txt
}

proc measure {path columns scale command args} {
    set table [oscmeas::read_table $path $columns $scale]
    if {[catch {{*}$command $table {*}$args} result]} {
        error "$path: $result"
    }
    return $result
}

proc includes {setup keys} {
    lmap key $keys {format {.include "%s"} [dict get $setup $key]}
}

proc control {lines} {
    concat [list "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10"] $lines [list "quit" ".endc" ".end"]
}

proc number {value} {
    format %.7g $value
}

# piecewise-linear drive from steps of {time level}, 50 ps edges
proc pwl {steps} {
    lassign [lindex $steps 0] time level
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach step [lrange $steps 1 end] {
        lassign $step time next
        if {$next == $level} continue
        lappend points [format %.6gn $time] [expr {$level ? "{vdd}" : 0}] \
            [format %.6gn [expr {$time + 0.05}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "pwl([join $points])"
}

proc inverted {steps} {
    lmap step $steps {list [lindex $step 0] [expr {![lindex $step 1]}]}
}

# core alone at mid code: replica voltage and both static trip points
proc core_dc_deck {setup supply data} {
    set lines [list "replica voltage and comparator trip points, mid code"]
    lappend lines {*}[includes $setup {header netlist stdcell}] \
        "" \
        "vsup sup 0 [number $supply]" \
        "vlogic vdd_logic 0 {vdd}" \
        "xcore sup 0 vrep vrep ramp_a ramp_b 0 0 vdd_logic 0 0 0 0 cmp_a cmp_b osc_core" \
        "xloada ya cmp_a vdd_logic vdd_logic 0 sg13g2_nand2_1" \
        "xloadb yb cmp_b vdd_logic vdd_logic 0 sg13g2_nand2_1" \
        "vramp ramp_a 0 0.6" \
        "vlink ramp_b ramp_a 0"
    join [concat $lines [control [list \
        "op" \
        "let sweep_low = v(vrep) - 0.1" \
        "let sweep_high = v(vrep) + 0.1" \
        "set low = \$&sweep_low" \
        "set high = \$&sweep_high" \
        "dc vramp \$low \$high 0.1m" \
        "wrdata $data v(sup) v(vrep) v(cmp_a) v(cmp_b)"]]] \n
}

# bias and V-to-I with vref at the replica voltage, both ramp outputs swept together
proc vtoi_deck {setup supply vref top data} {
    set lines [list "V-to-I mirror current against the ramp voltage"]
    lappend lines {*}[includes $setup {header netlist}] \
        "" \
        "vsup sup 0 [number $supply]" \
        "vref vref 0 [number $vref]" \
        "xbias sup 0 nbias osc_bias" \
        "xvtoi sup 0 nbias vref x x ramp_a ramp_b osc_vtoi" \
        "vramp ramp_a 0 0" \
        "vlink ramp_b ramp_a 0"
    join [concat $lines [control [list \
        "dc vramp 0 [number $top] 2m" \
        "let i_r = @n.xvtoi.xm7c.nsg13_lv_pmos\[ids\]" \
        "let i_b = i(vlink)" \
        "let i_a = i(vramp) - i(vlink)" \
        "let vcas = v(xvtoi.vcas)" \
        "wrdata $data v(sup) v(x) i_r i_a i_b vcas"]]] \n
}

proc core_lines {setup supply mirror title} {
    set current [dict get $mirror current]
    set lines [list $title]
    lappend lines {*}[includes $setup {header netlist stdcell}] \
        "" \
        "vsup sup 0 [number $supply]" \
        "vlogic vdd_logic 0 {vdd}" \
        "xcore sup 0 vrep vrep ramp_a ramp_b rst_a rst_b trim4 trim3 trim2 trim1 trim0 cmp_a cmp_b osc_core" \
        "" \
        "* ramp current of the V-to-I run through a copy of its cascode at its gate voltage," \
        "* giving way within 0.2 V of the supply" \
        "vcascode vcas 0 [number [dict get $mirror vcas]]" \
        "bcharge_a sup source_a i=[number $current]*0.5*(1-tanh((v(ramp_a)-v(sup)+0.2)/0.02))" \
        "bcharge_b sup source_b i=[number $current]*0.5*(1-tanh((v(ramp_b)-v(sup)+0.2)/0.02))" \
        "xcascode_a ramp_a vcas source_a sup sg13_lv_pmos w=35u l=0.3u ng=7" \
        "xcascode_b ramp_b vcas source_b sup sg13_lv_pmos w=35u l=0.3u ng=7"
}

proc trim_lines {steps} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        lappend lines "vbit$bit bit$bit 0 [pwl [dict get $steps bit$bit]]" \
            "xbit$bit trim$bit bit$bit vdd_logic 0 sg13g2_buf_1"
    }
    return $lines
}

proc ramp_lines {data} {
    list \
        "let ramp_a = v(ramp_a)" \
        "let ramp_b = v(ramp_b)" \
        "let rst_a = v(rst_a)" \
        "let rst_b = v(rst_b)" \
        "wrdata $data v(sup) ramp_a ramp_b rst_a rst_b"
}

proc code_steps {steps time code} {
    foreach bit {0 1 2 3 4} {
        dict lappend steps bit$bit [list $time [expr {($code >> $bit) & 1}]]
    }
    return $steps
}

# ramp a released with ramp b as its reference, then the reverse, at mid code
proc start_schedule {window} {
    set hold 1.5
    set time 0.0
    set steps [code_steps [dict create rst_a {{0 1}} rst_b {{0 1}} mode_a {{0 0}} mode_b {{0 0}}] 0 16]
    set cycles {}
    foreach {ramp reference} {a b b a} {
        dict lappend steps mode_$reference [list [expr {$time + 0.25}] 1]
        dict lappend steps rst_$reference [list [expr {$time + 0.5}] 0]
        set release [expr {$time + $hold}]
        dict lappend steps rst_$ramp [list $release 0] [list [expr {$release + $window}] 1]
        lappend cycles [dict create ramp $ramp reference $reference release [expr {$release * 1e-9}]]
        set time [expr {$release + $window}]
        dict lappend steps rst_$reference [list [expr {$time + 0.25}] 1]
        dict lappend steps mode_$reference [list [expr {$time + 0.5}] 0]
        set time [expr {$time + 0.75}]
    }
    dict create steps $steps cycles $cycles stop $time
}

proc start_deck {setup supply mirror level schedule data} {
    set steps [dict get $schedule steps]
    set lines [core_lines $setup $supply $mirror "ramp start level of the extracted core at the V-to-I current"]
    lappend lines \
        "xloada ya cmp_a vdd_logic vdd_logic 0 sg13g2_nand2_1" \
        "xloadb yb cmp_b vdd_logic vdd_logic 0 sg13g2_nand2_1" \
        "" \
        "* resets and trim pins through kit cells" \
        "vreset_a reset_a 0 [pwl [inverted [dict get $steps rst_a]]]" \
        "vreset_b reset_b 0 [pwl [inverted [dict get $steps rst_b]]]" \
        "xreset_a rst_a reset_a vdd_logic 0 sg13g2_inv_2" \
        "xreset_b rst_b reset_b vdd_logic 0 sg13g2_inv_2" \
        {*}[trim_lines $steps] \
        "" \
        "* The partner ramp's own switch is open while an ideal bench switch releases it exactly" \
        "* when the ramp under test is released. A smooth 1 kohm clamp then holds it down once the" \
        "* ramp under test passes 0.8 of the level, before the partner's comparator can trip and" \
        "* fire the lock-up recovery." \
        "vmode_a mode_a 0 [pwl [dict get $steps mode_a]]" \
        "vmode_b mode_b 0 [pwl [dict get $steps mode_b]]" \
        "bcontrol_a control_a 0 v=min(v(mode_a), v(rst_b))" \
        "bcontrol_b control_b 0 v=min(v(mode_b), v(rst_a))" \
        "sreference_a ramp_a 0 control_a 0 bench_release" \
        "sreference_b ramp_b 0 control_b 0 bench_release" \
        ".model bench_release sw vt={vdd/2} vh=0 ron=1 roff=1e12" \
        "bclamp_a ramp_a 0 i=v(ramp_a)*v(mode_a)/vdd*0.5e-3*(1+tanh((v(ramp_b)-[number [expr {0.8 * $level}]])/0.02))" \
        "bclamp_b ramp_b 0 i=v(ramp_b)*v(mode_b)/vdd*0.5e-3*(1+tanh((v(ramp_a)-[number [expr {0.8 * $level}]])/0.02))"
    join [concat $lines [control [concat [list \
        "save v(sup) v(ramp_a) v(ramp_b) v(rst_a) v(rst_b)" \
        "tran 2p [format %.6gn [dict get $schedule stop]] 0 10p"] [ramp_lines $data]]]] \n
}

# One run of the core and latch per code, en raised while both ramps are held and
# lowered in the third half period, so that each ramp runs at least once after its
# partner. The latch stops by itself after at most four half periods.
proc latch_schedule {half} {
    set codes {31 30 29 27 23 15}
    set time 0.5
    set steps [code_steps [dict create en {{0 0}}] 0 [lindex $codes 0]]
    set segments {}
    foreach code $codes {
        if {$code != [lindex $codes 0]} {
            set steps [code_steps $steps $time $code]
        }
        set start [expr {$time + 0.75}]
        set stop [expr {$start + 4.3 * $half + 0.3}]
        dict lappend steps en [list $start 1] [list [expr {$start + 2.5 * $half}] 0]
        lappend segments [dict create code $code start [expr {$start * 1e-9}] stop [expr {$stop * 1e-9}]]
        set time $stop
    }
    dict create steps $steps segments $segments stop [expr {$time + 0.2}]
}

proc latch_deck {setup supply mirror schedule data} {
    set steps [dict get $schedule steps]
    set lines [core_lines $setup $supply $mirror "ramp times of the extracted core and the latch at the V-to-I current, bit by bit"]
    lappend lines \
        "xlatch sup 0 en cmp_a cmp_b rst_a rst_b clk osc_latch" \
        ".ic v(xlatch.q)=0 v(xlatch.run)=0" \
        "xclk clk_out clk vdd_logic 0 sg13g2_buf_8" \
        "cload clk_out 0 50f" \
        "" \
        "* en and trim pins through kit cells" \
        "ven en_drv 0 [pwl [dict get $steps en]]" \
        "xen en en_drv vdd_logic 0 sg13g2_buf_1" \
        {*}[trim_lines $steps]
    join [concat $lines [control [concat [list \
        "save v(sup) v(ramp_a) v(ramp_b) v(rst_a) v(rst_b)" \
        "tran 2p [format %.6gn [dict get $schedule stop]] 0 20p"] [ramp_lines $data]]]] \n
}

proc whole_ip_lines {setup title} {
    set lines [list $title]
    lappend lines {*}[includes $setup {header netlist stdcell}] \
        [string trim [oscmeas::strip_includes [dict get $setup top]]] \
        {*}[includes $setup harness] \
        "" \
        "vsup sup 0 {vdd}" \
        "ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})"
}

proc delay_deck {setup data} {
    set lines [whole_ip_lines $setup "loop delay and supply level of the whole IP at mid code, en raised at 20 ns"]
    join [concat $lines [control [list \
        "save v(sup) v(vdd_ip) v(clk) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.rst_a) v(xdut.rst_b)" \
        "tran 2p 120n 0 10p" \
        "let ramp_a = v(xdut.ramp_a)" \
        "let ramp_b = v(xdut.ramp_b)" \
        "let rst_a = v(xdut.rst_a)" \
        "let rst_b = v(xdut.rst_b)" \
        "wrdata $data v(sup) v(vdd_ip) v(clk) ramp_a ramp_b rst_a rst_b"]]] \n
}

proc model_deck {setup parameters data} {
    set values [lmap name {r vrep vtrip v0 cfix cbit0 cbit1 cbit2 cbit3 cbit4 td} {
        format %s=%s $name [number [dict get $parameters $name]]
    }]
    set lines [list "Verilog-A model at mid code from its operating point, en raised at 20 ns"]
    lappend lines {*}[includes $setup {header stdcell}] \
        ".model osc osc_top [join $values]" \
        [oscmeas::model_harness [oscmeas::read_text [dict get $setup harness]]] \
        "" \
        "vsup sup 0 {vdd}" \
        "ven en_drv 0 pwl(0 0 20n 0 20.1n {vdd})"
    join [concat $lines [control [list \
        "pre_osdi [dict get $setup osdi]" \
        "save v(sup) v(en) v(clk)" \
        "tran 2p 350n 0 10p" \
        "wrdata $data v(sup) v(en) v(clk)"]]] \n
}

proc main {} {
    set root [pwd]
    set folder [file normalize [oscmeas::setting SIGNOFF_DIR]]
    # wrdata keeps quotes as part of the file name, so the paths go bare
    if {[regexp {\s} $folder]} {
        error "$folder: ngspice cannot write to a path with spaces"
    }
    set stdcell [file join [oscmeas::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set setup [dict create \
        header [file normalize [oscmeas::setting SIGNOFF_HEADER]] \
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

    # whole IP first: the supply level that the blocks see, the half period, and the
    # run that the loop delay is read from once the trip point is known
    set delay_data [simulate $folder delay [delay_deck $setup [file join $folder delay.txt]]]
    set columns {v(sup) v(vdd_ip) v(clk) ramp_a ramp_b rst_a rst_b}
    set running [measure $delay_data $columns time oscmeas::supply_level]
    set supply [dict get $running level]
    set half [dict get $running half]

    # replica voltage and trip points
    set data [simulate $folder core_dc [core_dc_deck $setup $supply [file join $folder core_dc.txt]]]
    set levels [measure $data {v(sup) v(vrep) v(cmp_a) v(cmp_b)} v-sweep oscmeas::trip_levels]
    set vtrip [dict get $levels vtrip]

    # ramp current at mid swing, near its mean over a ramp
    set data [simulate $folder vtoi [vtoi_deck $setup $supply [dict get $levels vrep] \
        [expr {$vtrip + 0.05}] [file join $folder vtoi.txt]]]
    set mirror [measure $data {v(sup) v(x) i_r i_a i_b vcas} v-sweep oscmeas::mirror_figures \
        [expr {$vtrip / 2.0}]]
    set current [dict get $mirror current]

    # start level
    set window [expr {0.8 * $half}]
    set schedule [start_schedule [expr {$window * 1e9}]]
    set data [simulate $folder core_start [start_deck $setup $supply $mirror $vtrip $schedule \
        [file join $folder core_start.txt]]]
    set v0 [oscmeas::mean [measure $data {v(sup) ramp_a ramp_b rst_a rst_b} time oscmeas::start_levels \
        [dict get $schedule cycles] $vtrip $window]]
    set swing [expr {$vtrip - $v0}]

    # Ramp times bit by bit, each at the reset sequence of the IP. C is the charge that the
    # ramp takes from release to crossing over the swing from v0, so it holds the charge that
    # the partner's discharge pulls through the ramp-to-ramp coupling as well.
    set schedule [latch_schedule [expr {$half * 1e9}]]
    set data [simulate $folder core_latch [latch_deck $setup $supply $mirror $schedule \
        [file join $folder core_latch.txt]]]
    set ramps [measure $data {v(sup) ramp_a ramp_b rst_a rst_b} time oscmeas::latch_ramps \
        [dict get $schedule segments] $vtrip]
    set times [dict create]
    foreach ramp $ramps {
        dict lappend times [dict get $ramp code] [dict get $ramp time]
        puts stderr [format "ramp %s code %2d: %.4f ns" [dict get $ramp ramp] [dict get $ramp code] \
            [expr {[dict get $ramp time] * 1e9}]]
    }
    set capacitance [dict map {code values} $times {
        expr {$current * [oscmeas::mean $values] / $swing}
    }]
    set bits [oscmeas::bit_capacitances $capacitance]
    set c16 [oscmeas::code_capacitance $bits 16]

    # loop delay
    set delay [measure $delay_data $columns time oscmeas::loop_delay $vtrip]

    set parameters [dict merge [dict create r [dict get $mirror r] vrep [dict get $mirror vrep] \
        vtrip $vtrip v0 $v0 td [dict get $delay td]] $bits]

    # model and transistors through the same harness
    set data [simulate $folder model [model_deck $setup $parameters [file join $folder model.txt]]]
    set model [oscmeas::measure_file $data {v(sup) v(en) v(clk)} oscmeas::clock_figures]
    set data [simulate $folder osc [oscmeas::trim_deck $setup 16 [file join $folder osc.txt]]]
    set transistor [oscmeas::measure_file $data {v(sup) v(en) v(clk)} oscmeas::clock_figures]

    set f_model [dict get $model freq_mhz]
    set f_transistor [dict get $transistor freq_mhz]
    set ramp_time [expr {[dict get $parameters r] * $c16 * $swing / [dict get $parameters vrep]}]
    set lines [list \
        [format "freq_mhz = %.6g" $f_model] \
        [format "agree_pct = %.6g" [oscmeas::agreement $f_model $f_transistor]] \
        [format "transistor_freq_mhz = %.6g" $f_transistor] \
        [format "r_ohm = %.6g" [dict get $parameters r]] \
        [format "vrep_v = %.6g" [dict get $parameters vrep]] \
        [format "vtrip_v = %.6g" $vtrip] \
        [format "v0_v = %.6g" $v0] \
        [format "c_ff = %.6g" [expr {$c16 * 1e15}]] \
        [format "cfix_ff = %.6g" [expr {[dict get $bits cfix] * 1e15}]]]
    foreach bit {0 1 2 3 4} {
        lappend lines [format "cbit%d_ff = %.6g" $bit [expr {[dict get $bits cbit$bit] * 1e15}]]
    }
    lappend lines \
        [format "td_ns = %.6g" [expr {[dict get $delay td] * 1e9}]] \
        [format "td_a_ns = %.6g" [expr {[dict get $delay td_a] * 1e9}]] \
        [format "td_b_ns = %.6g" [expr {[dict get $delay td_b] * 1e9}]] \
        [format "ramp_ns = %.6g" [expr {$ramp_time * 1e9}]] \
        [format "ip_ramp_a_ns = %.6g" [expr {[dict get $delay ramp_a] * 1e9}]] \
        [format "ip_ramp_b_ns = %.6g" [expr {[dict get $delay ramp_b] * 1e9}]] \
        [format "replica_v = %.6g" [dict get $levels vrep]] \
        [format "iramp_ua = %.6g" [expr {$current * 1e6}]] \
        [format "mirror_pct = %.6g" [dict get $mirror mirror_pct]] \
        [format "vdd_ip_v = %.6g" $supply]
    puts [join $lines \n]

    set values [lmap name [oscmeas::model_names] {
        format "%s = %.7g" $name [dict get $parameters $name]
    }]
    oscmeas::write_text [file join $folder params.txt] [join $values \n]\n
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
