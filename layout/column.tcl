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
