package require tcltest 2.5
namespace import -force tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require trimlogic

set cases $::case_folder

proc case {name} {
    file join $::cases $name
}

proc parameter_file {name lines} {
    makeFile [join $lines \n] $name
}

set good_lines {
    "# typed in"
    "r = 10.6e3" "vrep = 0.646" "vtrip = 0.648" "v0 = 0.003" "td = 0.59e-9" "cfix = 330e-15"
    "cbit0 = 6.9e-15" "cbit1 = 13.5e-15" "cbit2 = 27.4e-15" "cbit3 = 54.2e-15" "cbit4 = 108.9e-15"
}

# round numbers: half period r C + td, every bit its own size
set simple [dict create r 10e3 vrep 0.5 vtrip 0.5 v0 0.0 td 0.0 cfix 250e-15 \
    cbit0 10e-15 cbit1 20e-15 cbit2 40e-15 cbit3 80e-15 cbit4 160e-15]

# parameter sets

test params-1 {a parameter set reads as numbers} -body {
    set params [trimlogic::read_params [case trimlogic_params.txt]]
    list [dict size $params] [dict get $params r] [dict get $params cbit4] [dict get $params td]
} -result {11 10600.0 1.089e-13 5.9e-10}

test params-2 {a missing parameter set fails} -body {
    trimlogic::read_params [case no_such_params.txt]
} -returnCodes error -match glob -result {*no_such_params.txt: no such file}

test params-3 {a value that is not a number fails} -body {
    trimlogic::read_params [parameter_file garbled.txt [lreplace $good_lines 1 1 "r = 10.6k"]]
} -returnCodes error -match glob -result {*line 2: r reads "10.6k", not a number}

test params-4 {a capacitance typed in femtofarads fails} -body {
    trimlogic::read_params [parameter_file femto.txt [lreplace $good_lines 6 6 "cfix = 330"]]
} -returnCodes error -match glob -result {*line 7: cfix = 330 lies outside 1e-16 to 1e-10}

test params-5 {a missing name fails} -body {
    trimlogic::read_params [parameter_file short.txt [lrange $good_lines 0 end-1]]
} -returnCodes error -match glob -result {*short.txt: no value for cbit4}

test params-6 {an unknown or repeated name fails} -body {
    list [catch {trimlogic::read_params [parameter_file extra.txt [linsert $good_lines 1 "rr = 1"]]} one] \
        [string range $one [string first line $one] end] \
        [catch {trimlogic::read_params [parameter_file twice.txt [linsert $good_lines 1 "td = 1e-9"]]} two] \
        [string range $two [string first line $two] end]
} -result {1 {line 2: unknown parameter rr} 1 {line 7: td is given twice}}

test params-7 {a line that is not name = value fails} -body {
    trimlogic::read_params [parameter_file bare.txt [linsert $good_lines 1 "r 10.6e3"]]
} -returnCodes error -match glob -result {*line 2: "r 10.6e3" is not a name = value line}

# model equation

test freq-1 {known answers at codes 31, 16, 15 and 0} -body {
    lmap code {31 16 15 0} {format %.4f [expr {1e-6 * [trimlogic::model_frequency $simple $code]}]}
} -result {200.0000 125.0000 121.9512 89.2857}

test freq-2 {td adds to each half period and v0 shortens the ramp} -body {
    set delayed [dict replace $simple td 1e-9]
    set lifted [dict replace $simple v0 0.25]
    list [format %.4f [expr {1e-6 * [trimlogic::model_frequency $delayed 31]}]] \
        [format %.4f [expr {1e-6 * [trimlogic::model_frequency $lifted 31]}]]
} -result {142.8571 400.0000}

test freq-3 {a higher code gives a higher frequency} -body {
    set frequencies [trimlogic::code_frequencies $simple]
    list [llength $frequencies] [expr {$frequencies eq [lsort -real $frequencies]}]
} -result {32 1}

test freq-4 {codes outside 0..31 fail} -body {
    list [catch {trimlogic::model_frequency $simple 32} message] $message \
        [catch {trimlogic::model_frequency $simple -1}]
} -result {1 {trim code 32 is outside 0..31} 1}

test nearest-1 {the nearest code, below or above the target, in both orders} -body {
    list [trimlogic::nearest_code {98.0 100.6 101.2} 100.0] \
        [trimlogic::nearest_code {101.2 100.6 98.0} 100.0] \
        [trimlogic::nearest_code {99.5 100.4} 100.0] \
        [trimlogic::nearest_code {100.4 99.5} 100.0]
} -result {1 1 1 0}

test nearest-2 {no frequencies or a frequency that is not positive fail} -body {
    list [catch {trimlogic::nearest_code {} 100.0}] [catch {trimlogic::nearest_code {99.0 0.0} 100.0}]
} -result {1 1}

test step-1 {the step gives twenty points a period of the fastest code} -body {
    format %.4g [trimlogic::step_limit $simple]
} -result 2.5e-10

# event tables

test events-1 {an eprint table reads row by row} -body {
    set table [trimlogic::read_events [case trimlogic_events.txt] $trimlogic::nodes]
    list [llength [dict get $table time]] [lindex [dict get $table time] 4] \
        [lindex [dict get $table t1_d] end] [lindex [dict get $table t0_d] end] \
        [dict get $table messages]
} -result {8 1.00008e-6 Us 0z {}}

test events-2 {values and buses, with x and z} -body {
    set table [trimlogic::read_events [case trimlogic_events.txt] $trimlogic::nodes]
    list [trimlogic::trim_at $table 1] [trimlogic::trim_at $table 6] [trimlogic::trim_at $table 7] \
        [trimlogic::rise_rows [dict get $table clk_d]] [trimlogic::rise_rows [dict get $table rst_d]]
} -result {16 24 x {2 5} 4}

test events-3 {a value that is not digital fails} -body {
    trimlogic::read_events [case trimlogic_events_garbled.txt] $trimlogic::nodes
} -returnCodes error -match glob -result {*line 22: t1_d reads "2s", not a digital value}

test events-4 {a table of other nodes fails} -body {
    trimlogic::read_events [case trimlogic_events_nodes.txt] $trimlogic::nodes
} -returnCodes error -match glob -result {*the table lists "clk_d ref_d done_d*}

test events-5 {a missing table, a file without one, a short row and a row back in time fail} -body {
    set text [viewFile [case trimlogic_events.txt]]
    set short [makeFile [string map {"    0s    1s    0s    1s    1s    0s    Us    0z" "    0s"} $text] short.txt]
    set back [makeFile [string map {3.254734812e-05 3.254684812e-06} $text] back.txt]
    set empty [makeFile "no table here" empty.txt]
    lmap path [list [case no_such_events.txt] $empty $short $back] {
        catch {trimlogic::read_events $path $trimlogic::nodes} message
        string range $message [string length [file dirname $path]] end
    }
} -result {{/no_such_events.txt: no such file} {/empty.txt: no event table} {/short.txt line 22: 2 fields where 9 are expected} {/back.txt line 22: time goes back (3.254684812e-06 after 3.254684812e-05)}}

test events-6 {messages are kept} -body {
    set text [viewFile [case trimlogic_events.txt]]
    set path [makeFile [string map {"**** Messages ****\n" "**** Messages ****\nd_cosim failed to load simulation binary.\n"} $text] messages.txt]
    dict get [trimlogic::read_events $path $trimlogic::nodes] messages
} -result {{d_cosim failed to load simulation binary.}}

# checks of one search

set settings [dict create stop 420e-6 settle 0.5e-6 periods 1000 target 100e6 landing_pct 1.0 agree_pct 0.1]
set params [trimlogic::read_params [case trimlogic_params.txt]]

proc bits {code} {
    if {[llength $code] == 5} {
        return $code
    }
    lmap bit {4 3 2 1 0} {expr {($code >> $bit) & 1 ? "1s" : "0s"}}
}

# a search as an eprint table: changes are {time rst done trim}, and clk runs
# in segments {from to frequency}
proc search_table {changes clocks} {
    set events {}
    foreach change $changes {
        lassign $change time rst done trim
        lappend events [list $time [list rst $rst done $done trim [bits $trim]]]
    }
    foreach segment $clocks {
        lassign $segment from to frequency
        set period [expr {1.0 / $frequency}]
        for {set k 0} {$from + ($k + 0.37) * $period < $to} {incr k} {
            set rise [expr {$from + ($k + 0.37) * $period}]
            lappend events [list $rise {clk 1s}] [list [expr {$rise + 0.5 * $period}] {clk 0s}]
        }
    }
    set state [dict create clk 0s rst 0s done 0s trim [bits 0]]
    set table [dict create time {} messages {}]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time values
        set state [dict merge $state $values]
        dict lappend table time $time
        dict lappend table clk_d [dict get $state clk]
        dict lappend table rst_d [dict get $state rst]
        dict lappend table done_d [dict get $state done]
        foreach node $trimlogic::trim_nodes value [dict get $state trim] {
            dict lappend table $node $value
        }
    }
    return $table
}

proc search {changes frequency {clocks {}} {target 100e6}} {
    if {$clocks eq ""} {
        set clocks [list [list 397e-6 420e-6 $frequency]]
    }
    set settings [dict replace $::settings target $target]
    set result [trimlogic::search_figures [search_table $changes $clocks] $::params $settings]
    set figures [dict get $result figures]
    foreach key {freq_mhz model_mhz error_pct agree_pct done_us} {
        if {[dict exists $figures $key]} {
            dict set figures $key [format %.4f [dict get $figures $key]]
        }
    }
    list [lsort -stride 2 $figures] [dict get $result failed]
}

set release {{0 0s 0s 0} {1e-10 0s 0s 16} {1.00008e-6 1s 0s 16}}
set steps {{32.5e-6 1s 0s 24} {93.6e-6 1s 0s 20} {154.6e-6 1s 0s 18} {215.7e-6 1s 0s 19} {276.7e-6 1s 0s 18}
    {337.7e-6 1s 0s 17} {398.755e-6 1s 0s 18}}
set finish {{398.755e-6 1s 1s 18}}
set best_mhz [expr {1e-6 * [trimlogic::model_frequency $params 18]}]

test search-1 {a search that lands on the best code passes} -body {
    search [concat $release $steps $finish] [expr {1e6 * $best_mhz}]
} -result {{agree_pct 0.0000 best_code 18 code 18 done_us 398.7550 error_pct 0.3832 freq_mhz 99.6168 model_mhz 99.6168} {}}

test search-2 {a code next to the best fails, above it or below it} -body {
    set above [search [concat $release $steps {{398.755e-6 1s 1s 19}}] [trimlogic::model_frequency $params 19] {} 100.3e6]
    set below [search [concat $release $steps $finish] [trimlogic::model_frequency $params 18] {} 100.4e6]
    set far [search [concat $release $steps {{398.755e-6 1s 1s 17}}] [trimlogic::model_frequency $params 17]]
    list [dict get [lindex $above 0] best_code] [lindex $above 1] \
        [dict get [lindex $below 0] best_code] [lindex $below 1] [lindex $far 1]
} -result {18 best 19 best {best landing}}

test search-3 {a clock that disagrees with the model by 0.2 % fails, faster or slower} -body {
    list [lindex [search [concat $release $steps $finish] [expr {1.002e6 * $best_mhz}]] 1] \
        [lindex [search [concat $release $steps $finish] [expr {0.998e6 * $best_mhz}]] 1] \
        [lindex [search [concat $release $steps $finish] [expr {1.0009e6 * $best_mhz}]] 1]
} -result {agreement agreement {}}

test search-4 {the clock is measured from the settle time after done} -body {
    set clocks [list {300e-6 399.2e-6 80e6} [list 399.2e-6 420e-6 [expr {1e6 * $best_mhz}]]]
    dict get [lindex [search [concat $release $steps $finish] 0 $clocks] 0] freq_mhz
} -result 99.6168

test search-5 {x or z on trim or done after reset fails} -body {
    set x [search [concat $release {{50e-6 1s 0s {1s Us 0s 0s 0s}}} $steps $finish] [expr {1e6 * $best_mhz}]]
    set z [search [concat $release {{50e-6 1s 0z 24}} $steps $finish] [expr {1e6 * $best_mhz}]]
    list [lindex $x 1] [lindex $z 1]
} -result {known known}

test search-6 {unknown outputs before the release pass, a wrong reset state fails} -body {
    set before [search [concat {{0 0s Us {Us Us Us Us Us}}} [lrange $release 1 end] $steps $finish] \
        [expr {1e6 * $best_mhz}]]
    set wrong [search [concat [lrange $release 0 1] {{1.00008e-6 1s 0s 0}} $steps $finish] \
        [expr {1e6 * $best_mhz}]]
    list [lindex $before 1] [lindex $wrong 1]
} -result {{} reset_state}

test search-7 {trim moving or done falling after done fails} -body {
    set moved [search [concat $release $steps $finish {{405e-6 1s 1s 19}}] [expr {1e6 * $best_mhz}]]
    set fell [search [concat $release $steps $finish {{405e-6 1s 0s 18}}] [expr {1e6 * $best_mhz}]]
    list [lindex $moved 1] [lindex $fell 1]
} -result {holds holds}

test search-8 {done too near the stop to measure fails every clock check} -body {
    lindex [search [concat $release $steps {{412e-6 1s 1s 18}}] [expr {1e6 * $best_mhz}]] 1
} -result {done_in_time landing agreement}

test search-9 {done that never rises, or no release, stops the bench} -body {
    list [catch {search [concat $release $steps] 1e8} one] $one [catch {search {{0 0s 0s 16}} 1e8} two] $two
} -result {1 {done never rises after rst_n is released} 1 {rst_n is never released}}

test search-10 {an unknown code fails the code checks} -body {
    lindex [search [concat $release $steps {{398.755e-6 1s 1s {1s 0s 0s 1s Us}}}] [expr {1e6 * $best_mhz}]] 1
} -result {known best landing agreement}

# deck

test deck-1 {the deck carries every parameter, the step limit and its paths} -body {
    set setup [dict create name tt osdi /run/osc_top.osdi logic /run/osc_trim_cosim.vvp \
        events /run/tt.events.txt stop 420e-6 step 4.08e-10 ref_delay 2.0037e-6]
    set text [trimlogic::deck $params $setup]
    list [regexp -line -inline {^\.model osc osc_top .*$} $text] \
        [regexp -line -inline {^tran .*$} $text] [regexp -line -inline {^pre_osdi .*$} $text] \
        [regexp -line -inline {^\.model search .*$} $text] [regexp -line -inline {^eprint .*$} $text]
} -result {{{.model osc osc_top r=10600 vrep=0.646 vtrip=0.648 v0=0.003 td=5.9e-10 cfix=3.3e-13 cbit0=6.9e-15 cbit1=1.35e-14 cbit2=2.74e-14 cbit3=5.42e-14 cbit4=1.089e-13}} {{tran 1n 0.00042 0 4.08e-10}} {{pre_osdi /run/osc_top.osdi}} {{.model search d_cosim simulation="ivlng" sim_args=["osc_trim_cosim.vvp"] delay=100p}} {{eprint clk_d rst_d done_d t4_d t3_d t2_d t1_d t0_d > /run/tt.events.txt}}}

test deck-2 {a path with a space or a missing setting fails} -body {
    set setup [dict create name tt osdi "/run dir/osc_top.osdi" logic /run/logic.vvp \
        events /run/tt.events.txt stop 420e-6 step 4e-10 ref_delay 2e-6]
    list [catch {trimlogic::deck $params $setup} one] $one \
        [catch {trimlogic::deck $params [dict remove $setup step]} two] $two
} -result {1 {/run dir/osc_top.osdi: ngspice cannot take a path with spaces} 1 {no step in the deck setup}}

test deck-3 {compiled logic with capitals in its name fails, since ngspice lowercases it} -body {
    set setup [dict create name tt osdi /run/osc_top.osdi logic /Run/Osc.vvp \
        events /run/tt.events.txt stop 420e-6 step 4e-10 ref_delay 2e-6]
    catch {trimlogic::deck $params $setup} message
    set message
} -result {Osc.vvp: ngspice lowercases the name of the compiled logic}

test log-1 {a port-count warning of d_cosim and an ngspice error are problems, a clean log none} -body {
    set warning "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."
    list [trimlogic::log_problems "Note: x\n$warning\nfinish = 4.2e-04"] \
        [llength [trimlogic::log_problems "osc_trim_cosim.vvp: Unable to open input file."]] \
        [trimlogic::log_problems "Note: x\nfinish = 4.2e-04\nngspice-45 done"]
} -result {{{Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.}} 1 {}}

test finish-1 {the finish time is read from the log, and its absence fails} -body {
    list [trimlogic::finish_time "Note: x\nfinish = 4.200000e-04\nngspice-45 done"] \
        [catch {trimlogic::finish_time "ngspice-45 done"} message] $message
} -result {0.00042 1 {the log gives no finish time}}

# the bench, in a copy of the project with stand-ins for ngspice and the block runs

# The ngspice stand-in ends the search on the code nearest to 100 MHz in the deck's own
# parameter set, or the code above it, and runs clk at that code's model frequency.
set spice_text {#!/usr/bin/env tclsh
set deck [lindex $argv end]
set channel [open $deck r]
set text [read $channel]
close $channel
regexp -line {^eprint (.*) > (\S+)$} $text -> nodes events
set mode [expr {[info exists env(STAND_IN_MODE)] ? $env(STAND_IN_MODE) : "pass"}]
if {$mode eq "crash"} {
    exit 3
}
if {$mode eq "error"} {
    puts "Error: unknown model type osc_top"
    exit 0
}

lappend auto_path [file join [file dirname [file dirname $deck]] tcl]
package require trimlogic
regexp -line {^\.model osc osc_top (.*)$} $text -> values
set params [dict create]
foreach pair $values {
    lassign [split $pair =] name value
    dict set params $name $value
}
set code [trimlogic::nearest_code [trimlogic::code_frequencies $params] 100e6]
if {$mode eq "wrong"} {
    incr code
}
set frequency [trimlogic::model_frequency $params $code]
set done [expr {$mode eq "nodone" ? "0s" : "1s"}]
set rows {}
proc row {time clk rst done code} {
    set bits [lmap bit {4 3 2 1 0} {expr {($code >> $bit) & 1 ? "1s" : "0s"}}]
    lappend ::rows [format "%.9e    %s" $time [join [list $clk $rst $done {*}$bits] "    "]]
}
row 0 0s 0s 0s 0
row 1e-10 0s 0s 0s 16
row 1.00008e-6 0s 1s 0s 16
foreach {time trial} {32.5e-6 24 93.6e-6 20 154.6e-6 18 215.7e-6 19 276.7e-6 18 337.7e-6 17} {
    row $time 0s 1s 0s $trial
}
row 398.755e-6 0s 1s $done $code
for {set k 1} {398.755e-6 + $k / $frequency < 420e-6} {incr k} {
    set rise [expr {398.755e-6 + $k / $frequency}]
    row $rise 1s 1s $done $code
    row [expr {$rise + 0.5 / $frequency}] 0s 1s $done $code
}
set channel [open $events w]
puts $channel "\n**** Results Data ****\n\nTime or Step\n[join $nodes \n]\n\n"
puts $channel [join $rows \n]
puts $channel "\n\n\n**** Messages ****\n\n\n**** Statistics ****\n"
close $channel
puts "finish = [expr {$mode eq "short" ? "3.000000e-04" : "4.200000e-04"}]"
}

set project [file dirname [file dirname [file normalize [info script]]]]
set bin [makeDirectory trimlogic_bin]
makeFile $spice_text ngspice $bin
file attributes [file join $bin ngspice] -permissions 0755

proc project_copy {} {
    set root [makeDirectory trimlogic_root]
    file delete -force {*}[glob -nocomplain -directory $root *]
    file mkdir [file join $root benches] [file join $root rtl] [file join $root build model] \
        [file join $root run]
    foreach path {benches/trimlogic.tcl benches/osc_trim_cosim.sv benches/harness.inc rtl/osc_trim.sv} {
        file copy [file join $::project $path] [file join $root $path]
    }
    file copy [file join $::project tcl] [file join $root tcl]
    set stand_in [file join $root tcl blockmodel]
    file copy -force [case blockmodel_stand_in.tcl] [file join $stand_in blockmodel.tcl]
    file copy [case trimlogic_params.txt] $stand_in
    set kit [file join $root kit ihp-sg13g2 libs.ref sg13g2_stdcell spice]
    file mkdir $kit
    foreach path [list [file join $kit sg13g2_stdcell.spice] [file join $root header.spice] \
            [file join $root cells.spice] [file join $root build model osc_top.osdi]] {
        close [open $path w]
    }
    return $root
}

proc bench {root {mode pass} {settings {}}} {
    set settings [dict merge [dict create PATH $::bin:$::env(PATH) STAND_IN_MODE $mode \
        SIGNOFF_DIR [file join $root run] PDK_ROOT [file join $root kit] \
        SIGNOFF_HEADER [file join $root header.spice] SIGNOFF_NETLIST [file join $root cells.spice]] \
        $settings]
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set here [pwd]
    cd $root
    set status [catch {
        exec [info nameofexecutable] benches/trimlogic.tcl > run/stdout.log 2> run/stderr.log
    } message options]
    cd $here
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $message
    }
    list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] \
        [string trim [viewFile stdout.log [file join $root run]]] \
        [lindex [lsearch -all -inline -not -regexp [split [viewFile stderr.log [file join $root run]] \n] \
            {^(\w+: \d+ s|\w+: r scaled by [\d.]+)?$}] end]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

test scaled-1 {the scaled set runs at the target at its code, and r alone moves} -body {
    set scaled [trimlogic::scaled_to $params 3 100e6]
    list [format %.6f [expr {1e-6 * [trimlogic::model_frequency $scaled 3]}]] \
        [trimlogic::nearest_code [trimlogic::code_frequencies $scaled] 100e6] \
        [format %.4f [expr {[dict get $scaled r] / [dict get $params r]}]] \
        [expr {[dict remove $scaled r] eq [dict remove $params r]}]
} -result {100.000000 3 0.8005 1}

test scaled-2 {a higher code needs a larger resistor} -body {
    set scaled [trimlogic::scaled_to $params 25 100e6]
    list [trimlogic::nearest_code [trimlogic::code_frequencies $scaled] 100e6] \
        [format %.4f [expr {[dict get $scaled r] / [dict get $params r]}]]
} -result {25 1.1234}

test scaled-3 {a target beyond the loop delay, or a set without td, fails} -body {
    list [catch {trimlogic::scaled_to $params 3 1e9} one] $one \
        [catch {trimlogic::scaled_to [dict remove $params td] 3 100e6} two] $two
} -result {1 {td of 5.9e-10 s leaves no ramp at 1e+09 Hz} 1 {no value for td}}

test bench-1 {the bench runs the in-run set and its two scaled copies} -body {
    set root [project_copy]
    set result [bench $root]
    lassign $result status output message
    list $status [lmap name {tt r_low r_high} {figure $output code_$name}] \
        [lmap name {tt r_low r_high} {figure $output agree_${name}_pct}] \
        [figure $output failures] $message [lsort [glob -tails -directory [file join $root run] *.sp]]
} -result {0 {18 3 25} {0.0000 0.0000 0.0000} 0 {} {trimlogic_r_high.sp trimlogic_r_low.sp trimlogic_tt.sp}}

test bench-1a {every deck ties the model's pd pin low after en} -body {
    set root [project_copy]
    bench $root
    lmap name {tt r_low r_high} {
        set text [viewFile trimlogic_$name.sp [file join $root run]]
        list [regexp -all -line {^ndut vdd 0 en pd t4 t3 t2 t1 t0 clk osc$} $text] \
            [regexp -all -line {^vpd pd 0 0$} $text] [regexp -all -line {^ndut } $text]
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test bench-2 {a code next to the best is counted in failures} -body {
    set result [bench [project_copy] wrong]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end] [lindex $result 2]
} -result {0 {failures = 6} {r_high: failed best, landing}}

test bench-3 {an ngspice error, a crash or a run cut short stops the bench} -body {
    lmap mode {error crash short} {
        lassign [bench [project_copy] $mode] status output message
        list $status $output [regsub -all {(\s)/\S+/} $message {\1}]
    }
} -result {{1 {} {trimlogic: trimlogic_tt.log: Error: unknown model type osc_top}} {1 {} {trimlogic: trimlogic_tt.sp: ngspice failed (child process exited abnormally), see trimlogic_tt.log}} {1 {} {trimlogic: trimlogic_tt.log: the run ends at 0.0003 s, before its stop at 0.00042 s}}}

test bench-4 {a done that never rises stops the bench} -body {
    bench [project_copy] nodone
} -result {1 {} {trimlogic: done never rises after rst_n is released}}

test bench-5 {a missing netlist, header, model or RTL file stops the bench} -body {
    set root [project_copy]
    file delete [file join $root cells.spice]
    set netlist [bench $root]
    set header [bench [project_copy] pass {SIGNOFF_HEADER {}}]
    set root [project_copy]
    file delete [file join $root build model osc_top.osdi]
    set model [bench $root]
    set root [project_copy]
    file delete [file join $root rtl osc_trim.sv]
    set rtl [bench $root]
    lmap result [list $netlist $header $model $rtl] {
        lassign $result status output message
        list $status $output [regsub -all {(\s)/\S+/} $message {\1}]
    }
} -result {{1 {} {trimlogic: cells.spice: no such file}} {1 {} {trimlogic: SIGNOFF_HEADER is not set}} {1 {} {trimlogic: osc_top.osdi: no such file (make model builds it)}} {1 {} {trimlogic: rtl/osc_trim.sv: no such file}}}

test bench-6 {no committed parameter set is read} -body {
    set root [project_copy]
    file mkdir [file join $root model params]
    makeFile "r = garbled" tt.txt [file join $root model params]
    lrange [bench $root] 0 1
} -match glob -result {0 {*failures = 0}}

cleanupTests
