package require Tcl 8.6
package require oscmeas
package provide blockmodel 1.0

namespace eval blockmodel {
    # latch deck at tt: td within 0.2 % of its 5p figure at 10p, 20p and 40p
    variable step 40p

    # the six codes of the bit capacitances, then mid code for td
    variable codes {31 30 29 27 23 15 16}
}

# running ngspice

proc blockmodel::simulate {folder name text} {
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

proc blockmodel::measure {path columns scale command args} {
    set table [oscmeas::read_table $path $columns $scale]
    if {[catch {{*}$command $table {*}$args} result]} {
        error "$path: $result"
    }
    return $result
}

# deck text

proc blockmodel::includes {setup keys} {
    lmap key $keys {format {.include "%s"} [dict get $setup $key]}
}

proc blockmodel::control {lines} {
    oscmeas::control $lines 10
}

proc blockmodel::number {value} {
    format %.7g $value
}

# piecewise-linear drive from steps of {time level}, 50 ps edges
proc blockmodel::pwl {steps} {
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

proc blockmodel::inverted {steps} {
    lmap step $steps {list [lindex $step 0] [expr {![lindex $step 1]}]}
}

# core alone at mid code: replica voltage and both static trip points
proc blockmodel::core_dc_deck {setup supply data} {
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
proc blockmodel::vtoi_deck {setup supply vref top data} {
    set lines [list "V-to-I mirror current against the ramp voltage"]
    lappend lines {*}[includes $setup {header netlist}] \
        "" \
        "vsup sup 0 [number $supply]" \
        "vref vref 0 [number $vref]" \
        "xbias sup 0 0 sup nbias osc_bias" \
        "xvtoi sup 0 0 sup nbias vref x x ramp_a ramp_b rep_in osc_vtoi" \
        "vramp ramp_a 0 0" \
        "vlink ramp_b ramp_a 0"
    join [concat $lines [control [list \
        "dc vramp 0 [number $top] 2m" \
        "let i_r = @n.xvtoi.xm7c.nsg13_lv_pmos\[ids\]" \
        "let i_b = i(vlink)" \
        "let i_a = i(vramp) - i(vlink)" \
        "let i_own = -i(vsup) - i_a - i_b" \
        "let vcas = v(xvtoi.vcas)" \
        "wrdata $data v(sup) v(x) i_r i_a i_b vcas i_own"]]] \n
}

# Bias, V-to-I and the core's replica woken from power-down: off falls at 5 ns from the
# operating point with off high, where vref sits near the supply as in the IP.
proc blockmodel::wake_deck {setup supply level data} {
    variable step
    set lines [list "bias, V-to-I and replica woken from power-down, ramp outputs held at one level"]
    lappend lines {*}[includes $setup {header netlist stdcell}] \
        "" \
        "vsup sup 0 [number $supply]" \
        "xbias sup 0 off off_n nbias osc_bias" \
        "xvtoi sup 0 off off_n nbias vref x x ramp_a ramp_b rep_in osc_vtoi" \
        "* the core's replica sets vref, its ramps held in reset at mid code" \
        "xcore sup 0 rep_in vref core_a core_b sup sup sup 0 0 0 0 cmp_a cmp_b osc_core" \
        "vramp ramp_a 0 [number $level]" \
        "vlink ramp_b ramp_a 0" \
        "" \
        "* off and off_n through kit inverters, as the latch drives them" \
        "voff off_in 0 [pwl {{0 0} {5 1}}]" \
        "xoff off off_in sup 0 sg13g2_inv_2" \
        "xoff_n off_n off sup 0 sg13g2_inv_2"
    join [concat $lines [control [list \
        "save v(sup) v(off) i(vramp) v(vref)" \
        "tran 2p 150n 0 $step" \
        "let i_ramp = i(vramp) / 2" \
        "let vref = v(vref)" \
        "wrdata $data v(sup) v(off) i_ramp vref"]]] \n
}

proc blockmodel::core_lines {setup supply mirror title} {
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

proc blockmodel::trim_lines {steps} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        lappend lines "vbit$bit bit$bit 0 [pwl [dict get $steps bit$bit]]" \
            "xbit$bit trim$bit bit$bit vdd_logic 0 sg13g2_buf_1"
    }
    return $lines
}

proc blockmodel::ramp_lines {data} {
    list \
        "let ramp_a = v(ramp_a)" \
        "let ramp_b = v(ramp_b)" \
        "let rst_a = v(rst_a)" \
        "let rst_b = v(rst_b)" \
        "let i_sup = -i(vsup)" \
        "wrdata $data v(sup) ramp_a ramp_b rst_a rst_b i_sup"
}

proc blockmodel::code_steps {steps time code} {
    foreach bit {0 1 2 3 4} {
        dict lappend steps bit$bit [list $time [expr {($code >> $bit) & 1}]]
    }
    return $steps
}

# ramp a released with ramp b as its reference, then the reverse, at mid code
proc blockmodel::start_schedule {window} {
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

proc blockmodel::start_deck {setup supply mirror level schedule data} {
    variable step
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
        "save v(sup) v(ramp_a) v(ramp_b) v(rst_a) v(rst_b) i(vsup)" \
        "tran 2p [format %.6gn [dict get $schedule stop]] 0 $step"] [ramp_lines $data]]]] \n
}

# mid code with en raised at 0.5 ns and held, for the half period and the supply current
proc blockmodel::running_schedule {stop} {
    set steps [code_steps [dict create en {{0 0} {0.5 1}}] 0 16]
    dict create steps $steps stop $stop
}

# One run of the core and latch per code, en raised while both ramps are held and
# lowered in the third half period, so that each ramp runs at least once after its
# partner. The latch stops by itself after at most four half periods.
proc blockmodel::latch_schedule {half} {
    variable codes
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

proc blockmodel::latch_deck {setup supply mirror schedule data} {
    variable step
    set steps [dict get $schedule steps]
    set lines [core_lines $setup $supply $mirror "ramp times and loop delay of the extracted core and the latch at the V-to-I current"]
    lappend lines \
        "xlatch sup 0 en 0 cmp_a cmp_b rst_a rst_b clk off off_n osc_latch" \
        "* the wake count is done, as in the IP with pd low" \
        ".ic v(xlatch.q)=0 v(xlatch.run)=0" \
        ".ic v(xlatch.count)=[number $supply] v(xlatch.ready_b)=[number $supply]" \
        "xclk clk_out clk vdd_logic 0 sg13g2_buf_8" \
        "cload clk_out 0 50f" \
        "" \
        "* en and trim pins through kit cells" \
        "ven en_drv 0 [pwl [dict get $steps en]]" \
        "xen en en_drv vdd_logic 0 sg13g2_buf_1" \
        {*}[trim_lines $steps]
    join [concat $lines [control [concat [list \
        "save v(sup) v(ramp_a) v(ramp_b) v(rst_a) v(rst_b) i(vsup)" \
        "tran 2p [format %.6gn [dict get $schedule stop]] 0 $step"] [ramp_lines $data]]]] \n
}

# wake

# Start delay, from off falling through half supply to the first time the ramp current comes
# within band of its settled value. The current rises from zero, so it first comes within the
# band where it reaches (1 - band) of the settled value, and the overshoot that follows is not
# waited out.
proc blockmodel::start_delay {table settled {band 0.02}} {
    if {!($settled > 0) || !($band > 0 && $band < 1)} {
        error "the settled current ($settled A) must be positive and the band ($band) between 0 and 1"
    }
    set times [dict get $table time]
    set half [expr {[oscmeas::supply $table] / 2.0}]
    set falls [oscmeas::crossings $times [dict get $table v(off)] $half fall]
    if {[llength $falls] != 1} {
        error "off falls through half supply [llength $falls] times, once expected"
    }
    set fall [lindex $falls 0]
    set current [dict get $table i_ramp]
    set level [expr {$settled * (1 - $band)}]
    set before [oscmeas::value_at $times $current $fall]
    if {$before >= $level} {
        error [format "the ramp current is %.4g uA when off falls, not stopped" [expr {$before * 1e6}]]
    }
    set reached [lindex [oscmeas::edges_from [oscmeas::crossings $times $current $level rise] $fall] 0]
    if {$reached eq ""} {
        error [format "the ramp current never comes within %.3g %% of its settled %.4g uA" \
            [expr {100.0 * $band}] [expr {$settled * 1e6}]]
    }
    dict create tstart [expr {$reached - $fall}] off $fall
}

# time from the first fall of pd to the first rising clk edge after it, in a run that
# starts powered down
proc blockmodel::wake_time {table} {
    set times [dict get $table time]
    set half [expr {[oscmeas::supply $table] / 2.0}]
    set fall [lindex [oscmeas::crossings $times [dict get $table v(pd)] $half fall] 0]
    if {$fall eq ""} {
        error "pd never falls"
    }
    set rises [oscmeas::crossings $times [dict get $table v(clk)] $half rise]
    if {[llength $rises] > 0 && [lindex $rises 0] < $fall} {
        error [format "clk rises at %.4g ns, before pd falls at %.4g ns" \
            [expr {[lindex $rises 0] * 1e9}] [expr {$fall * 1e9}]]
    }
    if {[llength $rises] == 0} {
        error [format "no rising clk edge after pd falls at %.4g ns" [expr {$fall * 1e9}]]
    }
    expr {[lindex $rises 0] - $fall}
}

# block runs

# replica voltage, trip point and ramp current at one supply
proc blockmodel::static_runs {setup folder supply suffix} {
    set name core_dc$suffix
    set data [simulate $folder $name [core_dc_deck $setup $supply [file join $folder $name.txt]]]
    set levels [measure $data {v(sup) v(vrep) v(cmp_a) v(cmp_b)} v-sweep oscmeas::trip_levels]
    set vtrip [dict get $levels vtrip]

    # ramp current at mid swing, near its mean over a ramp
    set name vtoi$suffix
    set data [simulate $folder $name [vtoi_deck $setup $supply [dict get $levels vrep] \
        [expr {$vtrip + 0.05}] [file join $folder $name.txt]]]
    set columns {v(sup) v(x) i_r i_a i_b vcas i_own}
    set mirror [measure $data $columns v-sweep oscmeas::mirror_figures [expr {$vtrip / 2.0}]]
    set table [oscmeas::read_table $data $columns v-sweep]
    dict set mirror own [oscmeas::sweep_value [dict get $table v-sweep] [dict get $table i_own] \
        [expr {$vtrip / 2.0}]]
    dict create levels $levels mirror $mirror
}

# Model parameters from block runs of the corner in setup (header, netlist, stdcell, harness).
# The IP sits behind the harness's supply resistor, so the blocks are run twice: first at vdd
# for the IP's current, then at the supply level that this current leaves.
proc blockmodel::parameters {setup folder} {
    set path [dict get $setup header]
    if {[catch {dict get [oscmeas::header_conditions [oscmeas::read_text $path]] vdd} vdd]} {
        error "$path: $vdd"
    }
    set path [dict get $setup harness]
    if {[catch {oscmeas::harness_resistance [oscmeas::read_text $path]} resistance]} {
        error "$path: $resistance"
    }
    set columns {v(sup) ramp_a ramp_b rst_a rst_b i_sup}

    # supply level and half period at mid code
    set static [static_runs $setup $folder $vdd _vdd]
    set schedule [running_schedule 60]
    set data [simulate $folder core_running [latch_deck $setup $vdd [dict get $static mirror] \
        $schedule [file join $folder core_running.txt]]]
    set running [measure $data $columns time oscmeas::running_figures]
    set current [expr {[dict get $static mirror own] + [dict get $running current]}]
    set supply [expr {$vdd - $resistance * $current}]
    set half [dict get $running half]

    set static [static_runs $setup $folder $supply ""]
    set levels [dict get $static levels]
    set mirror [dict get $static mirror]
    set vtrip [dict get $levels vtrip]

    # start delay from power-down, against the V-to-I run's current at the same ramp level
    set data [simulate $folder wake_start [wake_deck $setup $supply [expr {$vtrip / 2.0}] \
        [file join $folder wake_start.txt]]]
    set tstart [dict get [measure $data {v(sup) v(off) i_ramp} time start_delay \
        [dict get $mirror current]] tstart]

    # start level
    set window [expr {0.8 * $half}]
    set schedule [start_schedule [expr {$window * 1e9}]]
    set data [simulate $folder core_start [start_deck $setup $supply $mirror $vtrip $schedule \
        [file join $folder core_start.txt]]]
    set v0 [oscmeas::mean [measure $data $columns time oscmeas::start_levels \
        [dict get $schedule cycles] $vtrip $window]]
    set swing [expr {$vtrip - $v0}]

    # ramp times and loop delays code by code, each at the reset sequence of the IP
    set schedule [latch_schedule [expr {$half * 1e9}]]
    set data [simulate $folder core_latch [latch_deck $setup $supply $mirror $schedule \
        [file join $folder core_latch.txt]]]
    set ramps [measure $data $columns time oscmeas::latch_ramps [dict get $schedule segments] $vtrip]
    set delays [oscmeas::code_delays $ramps]
    set td [dict get $delays 16]
    set capacitance [oscmeas::ramp_capacitances $ramps [dict get $mirror current] $swing $td]
    set bits [oscmeas::bit_capacitances $capacitance]

    set parameters [dict merge [dict create r [dict get $mirror r] vrep [dict get $mirror vrep] \
        vtrip $vtrip v0 $v0 td $td] $bits [dict create tstart $tstart]]
    set figures [dict create supply $supply current $current half $half ramps $ramps \
        delays $delays replica [dict get $levels vrep] iramp [dict get $mirror current] \
        mirror_pct [dict get $mirror mirror_pct]]
    dict create parameters $parameters figures $figures
}
