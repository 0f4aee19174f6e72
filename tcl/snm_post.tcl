#!/usr/bin/env tclsh
# post step of the hold_snm bench: reads butterfly.txt in the run folder, prints snm_mv

source [file join [file dirname [info script]] snm.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "snm_post: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
}
set vdd $env(SIGNOFF_VDD)

if {[catch {
    lassign [snm::read_sweep [file join $env(SIGNOFF_DIR) butterfly.txt]] right left
    set result [snm::hold $right $left $vdd]
} message]} {
    puts stderr "snm_post: $message"
    exit 1
}
puts [format "snm_mv = %.2f" [expr {1000 * [dict get $result snm]}]]
puts [format "lobe_upper_mv = %.2f" [expr {1000 * [dict get $result upper]}]]
puts [format "lobe_lower_mv = %.2f" [expr {1000 * [dict get $result lower]}]]
