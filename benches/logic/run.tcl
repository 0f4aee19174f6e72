#!/usr/bin/env tclsh

# "gates" runs the same benches on the synthesised netlist with the kit's cell models
set sources {rtl/nor8t_sequencer.sv}
set options {}
set suffix ""
if {[lindex $argv 0] eq "gates"} {
    set models $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set sources [list $models/primitives.v $models/sky130_fd_sc_hd.v build/synth/nor8t_sequencer.v]
    set options {-DFUNCTIONAL -DUNIT_DELAY=#0.05}
    set suffix _gates
} elseif {[llength $argv] > 0} {
    puts stderr "usage: tclsh benches/logic/run.tcl ?gates?"
    exit 1
}
# bench, top, extra sources, figures
set benches {
    sequencer_tb nor8t_sequencer_tb {model/nor8t_model.sv} {failures checks reads}
    reset_tb nor8t_sequencer_reset_tb {} {unknown_outputs samples}
}
set model_options {-I model/tt}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

file mkdir build/sim
set figures [dict create]
set errors 0

foreach {name top extra names} $benches {
    set image build/sim/$name$suffix.vvp
    set log build/sim/$name$suffix.log
    if {[catch {exec iverilog -g2012 -Wall {*}$options {*}$model_options -o $image -s $top {*}$sources {*}$extra benches/logic/$name.sv >& $log}]} {
        fail "$name does not compile, see $log"
    }
    if {[catch {exec vvp -n $image >>& $log}]} {
        fail "$name failed, see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach figure $names {
        if {![regexp -line "^$figure = (\[0-9\]+)\$" $output -> value]} {
            fail "$name printed no $figure, see $log"
        }
        dict set figures $figure $value
    }

    # misuse reported by the model counts as a failure
    incr errors [regexp -all -line {^ERROR: } $output]
}
dict incr figures failures $errors

# a bench that checked nothing has not run
foreach figure {checks reads samples} {
    if {[dict get $figures $figure] == 0} {
        fail "no $figure were made"
    }
}

puts "failures = [dict get $figures failures]"
puts "unknown_outputs = [dict get $figures unknown_outputs]"
