source layout/common.tcl
source layout/bitcell.tcl
source layout/predischarge.tcl
source layout/write_driver.tcl
source layout/sense_amp.tcl

set pitch 4.9
set rows 16
set drc_errors 0

draw_bitcell col_bitcell $pitch
incr drc_errors [report_drc]
draw_write_driver col_write_driver $pitch
incr drc_errors [report_drc]
draw_sense_amp col_sense_amp $pitch $wd(x_din4)
incr drc_errors [report_drc]
draw_predischarge col_predischarge $pitch
incr drc_errors [report_drc]

# a labelled patch of metal in the top cell for every port
proc column_port {name layer x y} {
    if {$layer in {m3 m4}} {set half 0.15} else {set half 0.07}
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pin $name $layer $x $y
}

# sense amplifier at the bottom, then the write driver, pre-discharge and the rows
begin_cell col_column
place_cell col_sense_amp 0 0
set y_wd $sa(height)
place_cell col_write_driver 0 $y_wd
set y_pd [expr {$y_wd + $wd(height)}]
place_cell col_predischarge 0 $y_pd
set y_array [expr {$y_pd + $pd(height)}]
for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2 == 0} {
        set y [expr {$y_array + $r * $bc(height)}]
        place_cell col_bitcell 0 $y
        set y_wwl($r) [expr {$y + $bc(y_wwl)}]
        set y_rwl($r) [expr {$y + $bc(y_rwl)}]
    } else {
        # odd rows mirrored, sharing the n-well with the row below
        set y [expr {$y_array + ($r + 1) * $bc(height)}]
        place_cell col_bitcell 0 $y v
        set y_wwl($r) [expr {$y - $bc(y_wwl)}]
        set y_rwl($r) [expr {$y - $bc(y_rwl)}]
    }
}
set top [expr {$y_array + $rows * $bc(height)}]

# ports: wordlines and controls on metal 3 at the left edge, din and dout at the bottom
proc label_ports {columns} {
    global rows y_wwl y_rwl wd sa pd bc y_wd y_pd top pitch
    set x_label 0.3
    for {set r 0} {$r < $rows} {incr r} {
        column_port wwl$r m3 $x_label $y_wwl($r)
        column_port rwl_n$r m3 $x_label $y_rwl($r)
    }
    foreach {name y} [list ben [expr {$y_wd + $wd(ben)}] wd_en [expr {$y_wd + $wd(wd_en)}] \
            wa_en [expr {$y_wd + $wd(wa_en)}] pdis [expr {$y_pd + $pd(pdis)}] \
            sae [lindex $sa(sae) 2] vref [lindex $sa(vref) 2]] {
        column_port $name m3 $x_label $y
    }
    lassign $sa(dout) layer x_dout y_dout
    for {set c 0} {$c < $columns} {incr c} {
        set suffix [expr {$columns > 1 ? $c : ""}]
        set x0 [expr {$c * $pitch}]
        column_port din$suffix m4 [expr {$x0 + $wd(x_din4)}] 0.15
        column_port dout$suffix m2 [expr {$x0 + $x_dout}] $y_dout
    }
    column_port vdd m2 $bc(x_vdd) [expr {$top - 1.0}]
    column_port vss m2 $bc(x_vss) [expr {$top - 1.0}]
}

begin_cell nor8t_column
place_cell col_column 0 0
label_ports 1
incr drc_errors [report_drc]

file mkdir build/layout
gds write build/layout/nor8t_column.gds
puts "column: $pitch x [format %.3f $top] um, bitcell $pitch x [format %.3f $bc(height)] um"

# three abutted columns for the coupling study, when NOR8T_STRIP is set
if {[info exists env(NOR8T_STRIP)]} {
    begin_cell nor8t_strip
    for {set c 0} {$c < 3} {incr c} {
        place_cell col_column [expr {$c * $pitch}] 0
    }
    label_ports 3
    incr drc_errors [report_drc]
    gds write build/layout/nor8t_strip.gds
}

if {$drc_errors > 0} {
    puts "magic drc: $drc_errors errors"
    exit 1
}
quit -noprompt
