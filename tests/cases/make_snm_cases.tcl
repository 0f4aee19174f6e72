#!/usr/bin/env tclsh
# types out the butterfly files of the snm tests into tests/cases

set here [file dirname [info script]]
set vdd 1.8
set points 1801

# ideal inverters: right trips at q = 0.7 V, left at qb = 0.6 V
# the lobes are rectangles, 0.7 by 1.2 V and 1.1 by 0.6 V, so the snm is 0.6 V
proc write_square {path vdd points last} {
    set out [open $path w]
    for {set i 0} {$i < $points} {incr i} {
        set sweep [expr {$vdd * $i / ($points - 1.0)}]
        if {$sweep > $last} break
        set qb [expr {$sweep < 0.7 ? $vdd : 0.0}]
        set q [expr {$sweep < 0.6 ? $vdd : 0.0}]
        puts $out [format "%.6e %.6e %.6e %.6e" $sweep $qb $sweep $q]
    }
    close $out
}

write_square [file join $here snm_square.txt] $vdd $points $vdd
write_square [file join $here snm_truncated.txt] $vdd $points 1.1

# the square file with one field garbled
set in [open [file join $here snm_square.txt] r]
set lines [split [string trimright [read $in]] \n]
close $in
lset lines 900 [string map {e-01 e-0x} [lindex $lines 900]]
set out [open [file join $here snm_garbled.txt] w]
puts $out [join $lines \n]
close $out
