source layout/column.tcl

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
