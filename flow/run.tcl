#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

set root [pwd]
set work $root/build/flow
set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk]
set sdc $root/flow/nor8t_sequencer.sdc
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
set ::env(TMPDIR) /tmp

# flow settings
if {[catch {exec {*}$make -s print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "cannot read the flow settings: $printed"
}
set settings [dict create]
foreach line [split $printed \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "the flow gives no $name"
    }
}

# stock flow from a clean folder
file delete -force $work
file mkdir $work
if {[catch {exec {*}$make finish >& $work/make.log}]} {
    fail "the flow stopped, see build/flow/make.log"
}
set odb [dict get $settings RESULTS_DIR]/6_final.odb
if {![file exists $odb]} {
    fail "the flow wrote no 6_final.odb"
}

# detailed router violations
set route_log [read_text [dict get $settings LOG_DIR]/5_2_route.log]
if {![string match "*Complete detail routing*" $route_log]} {
    fail "detailed routing did not complete"
}
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {[llength $counts] == 0} {
    fail "no violation count in 5_2_route.log"
}
set violations [lindex $counts end]
set markers [regexp -all -line {^\s*violation type:} \
    [read_text [dict get $settings REPORTS_DIR]/5_route_drc.rpt]]
if {$markers != $violations} {
    fail "the router log gives $violations violations and its report $markers"
}

# one corner in each session, routed wires extracted at that corner's RC
set session {
    read_liberty $::env(CORNER_LIB)
    read_db $::env(CORNER_ODB)
    read_sdc $::env(CORNER_SDC)
    set_propagated_clock [all_clocks]
    set_operating_conditions -analysis_type on_chip_variation
    set sta_recovery_removal_checks_enabled 1
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(CORNER_RULES)
    write_spef $::env(CORNER_SPEF)
    read_spef $::env(CORNER_SPEF)

    report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3
    puts "setup_slack = [worst_slack -max]"
    puts "hold_slack = [worst_slack -min]"
}

set slack [dict create]
foreach {corner lib rc} [list slow SLOW_LIB_FILES max fast FAST_LIB_FILES min] {
    if {[llength [dict get $settings $lib]] != 1} {
        fail "$lib must name exactly one Liberty file"
    }
    set ::env(CORNER_LIB) [dict get $settings $lib]
    set ::env(CORNER_ODB) $odb
    set ::env(CORNER_SDC) $sdc
    set ::env(CORNER_RULES) $rules.$rc.calibre
    set ::env(CORNER_SPEF) $work/$corner.spef
    set log $work/timing_$corner.log
    if {[catch {exec openroad -no_init -exit /dev/stdin << $session >& $log}]} {
        fail "timing at the $corner corner stopped, see build/flow/timing_$corner.log"
    }

    set text [read_text $log]
    set worst ""
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack = (\\S+)\$" $text -> value]
                || ![string is double -strict $value]} {
            fail "no $check slack in build/flow/timing_$corner.log"
        }
        # an unconstrained design reports a slack of about 1e39
        if {abs($value) > 1e6} {
            fail "nothing is timed for $check at the $corner corner"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    dict set slack $corner $worst
}

puts [format "slow_slack_ns = %.3f" [dict get $slack slow]]
puts [format "fast_slack_ns = %.3f" [dict get $slack fast]]
puts "route_violations = $violations"
