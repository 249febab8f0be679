package require Tcl 8.6
package require trimlogic
package provide blockmodel 1.0

namespace eval blockmodel {
    variable home [file dirname [file normalize [info script]]]
}

# the parameter set of tests/cases/trimlogic_params.txt in place of the block runs
proc blockmodel::parameters {setup folder} {
    foreach key {header netlist stdcell harness} {
        if {![file isfile [dict get $setup $key]]} {
            error "[dict get $setup $key]: no such file"
        }
    }
    variable home
    set path [file join $home trimlogic_params.txt]
    dict create parameters [trimlogic::read_params $path] figures {}
}
