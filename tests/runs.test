package require tcltest 2.5
namespace import -force tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require oscmeas

# oscmeas::run_decks on small RC decks: the time to 63 % of a step is each deck's time constant, its answer

proc rc_deck {folder name ohms} {
    set base [file join $folder $name]
    oscmeas::write_text $base.sp [join [list \
        "rc step $name" \
        "v1 in 0 pwl(0 0 1p 1)" \
        "r1 in out $ohms" \
        "c1 out 0 1p" \
        ".control" \
        "tran 1p 5n" \
        "meas tran t63 when v(out)=0.632 rise=1" \
        "echo t63 = \$&t63" \
        "quit" \
        ".endc" \
        ".end"] \n]\n
    return $base
}

proc t63 {base} {
    regexp -line {^t63 = ([-+0-9.eE]+)} [oscmeas::read_text $base.log] -> value
    format %.2f [expr {($value - 1e-12) * 1e9}]
}

set folder [makeDirectory runs]

test runs-1 {each deck runs and keeps its own log, three decks two at a time} -body {
    set bases [list [rc_deck $folder a 1k] [rc_deck $folder b 2k] [rc_deck $folder c 500]]
    oscmeas::run_decks $bases 2
    lmap base $bases {t63 $base}
} -result {1.00 2.00 0.50}

test runs-2 {a deck with a spice error fails the batch and names that deck} -body {
    set good [rc_deck $folder good 1k]
    set bad [rc_deck $folder bad 1k]
    oscmeas::write_text $bad.sp [string map {"r1 in out 1k" "r1 in out {nosuch}"} [oscmeas::read_text $bad.sp]]
    oscmeas::run_decks [list $good $bad] 2
} -returnCodes error -match glob -result "*bad*"

test runs-3 {a missing deck fails the batch} -body {
    oscmeas::run_decks [list [file join $folder absent]] 1
} -returnCodes error -match glob -result "*absent.sp: no such file"

test runs-4 {no run at a time is refused} -body {
    oscmeas::run_decks [list [rc_deck $folder d 1k]] 0
} -returnCodes error -match glob -result "*at least one run*"

test runs-5 {after a failure the queued decks do not start} -body {
    set bad [rc_deck $folder first 1k]
    oscmeas::write_text $bad.sp [string map {"r1 in out 1k" "r1 in out {nosuch}"} [oscmeas::read_text $bad.sp]]
    set queued [rc_deck $folder queued 1k]
    file delete $queued.log
    catch {oscmeas::run_decks [list $bad $queued] 1}
    file exists $queued.log
} -result 0

test runs-6 {of several failed decks the error names the first in the order given, whichever ends first} -body {
    set slow [rc_deck $folder slowfail 1k]
    # a long run that fails only at its end, on a vector it never had
    oscmeas::write_text $slow.sp [string map {"tran 1p 5n" "tran 0.1p 100n 0 0.1p" "meas tran" "let y = v(nosuch)\nmeas tran"} [oscmeas::read_text $slow.sp]]
    set quick [rc_deck $folder quickfail 1k]
    oscmeas::write_text $quick.sp [string map {"r1 in out 1k" "r1 in out {nosuch}"} [oscmeas::read_text $quick.sp]]
    list [catch {oscmeas::run_decks [list $slow $quick] 2} one] [string match *slowfail* $one] \
        [catch {oscmeas::run_decks [list $quick $slow] 2} two] [string match *quickfail* $two]
} -result {1 1 1 1}

cleanupTests
