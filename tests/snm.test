package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl snm.tcl]
set cases [file join $here cases]

proc curves {name} {
    snm::read_sweep [file join $::cases $name]
}

test snm-square "ideal inverters give the smaller rectangle's side" -body {
    lassign [curves snm_square.txt] right left
    set result [snm::hold $right $left 1.8]
    lmap {key expected} {snm 0.6 upper 0.7 lower 0.6} {
        expr {abs([dict get $result $key] - $expected) < 0.002}
    }
} -result {1 1 1}

test snm-both-orders "swapping the curves swaps the lobes and keeps the margin" -body {
    lassign [curves snm_square.txt] right left
    set forward [snm::hold $right $left 1.8]
    set reverse [snm::hold $left $right 1.8]
    list [expr {abs([dict get $forward snm] - [dict get $reverse snm]) < 1e-9}] \
        [expr {abs([dict get $forward upper] - [dict get $reverse lower]) < 1e-9}] \
        [expr {abs([dict get $forward lower] - [dict get $reverse upper]) < 1e-9}] \
        [expr {[dict get $forward upper] > [dict get $forward lower] + 0.05}]
} -result {1 1 1 1}

test snm-truncated "a sweep that stops short fails" -body {
    lassign [curves snm_truncated.txt] right left
    snm::hold $right $left 1.8
} -returnCodes error -match glob -result {*covers q from*}

test snm-garbled "a garbled field fails" -body {
    curves snm_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test snm-missing "a missing file fails" -body {
    curves no_such_sweep.txt
} -returnCodes error -match glob -result {*no such file*}

test snm-columns "a row with three columns fails" -setup {
    set path [makeFile "0 1.8 0\n" three_columns.txt]
} -body {
    snm::read_sweep $path
} -cleanup {
    removeFile three_columns.txt
} -returnCodes error -match glob -result {*expected 4 columns*}

test snm-wrong-vdd "curves judged against a higher supply fail" -body {
    lassign [curves snm_square.txt] right left
    snm::hold $right $left 3.3
} -returnCodes error -match glob -result {*not 0 to 3.3 V*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
