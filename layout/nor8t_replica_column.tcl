source layout/column.tcl

# height in the column of a point of row 15's cell, which is mirrored like every odd row,
# and of row 14's, which is not
proc replica_row_y {y} {
    global y_array rows bc
    return [expr {$y_array + $rows * $bc(height) - $y}]
}

proc replica_row14_y {y} {
    global y_array rows bc
    return [expr {$y_array + ($rows - 2) * $bc(height) + $y}]
}

# a metal 3 line onto a metal 2 supply line; the pads are filled up to a via1
# pad of the supply when one sits closer than the metal 2 spacing
proc tie_down {x y {y_fill ""}} {
    via2 $x $y
    if {$y_fill ne ""} {
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_fill
    }
}

begin_cell nor8t_replica_column
place_cell col_column 0 0

# write and read wordlines: every wwl on vss, rows 0 to 13 closed on vdd
for {set r 0} {$r < $rows} {incr r} {
    tie_down $bc(x_vss) $y_wwl($r)
    if {$r >= $rows - 2} continue
    if {$r % 2 == 0} {
        set y_rail [expr {$y_array + ($r + 1) * $bc(height)}]
    } else {
        set y_rail [expr {$y_array + $r * $bc(height)}]
    }
    tie_down $bc(x_vdd) $y_rwl($r) $y_rail
}

# row 15: q on the vdd source beside it, qb on the vss source below the n row
set y_q [replica_row_y $bc(y_rwl)]
rect li $bc(x_vdd_source) [expr {$y_q - 0.085}] $bc(x_q_gate) [expr {$y_q + 0.085}]
set y_qb_tie [replica_row_y [expr {$bc(y_n_bot) - 0.255}]]
strap li 0.17 [list $bc(x_qb) [replica_row_y [expr {$bc(y_n_bot) + 0.5}]] $bc(x_qb) $y_qb_tie \
    $bc(x_vss_source) $y_qb_tie]

# row 14: the same ties, drawn upright
set y_q [replica_row14_y $bc(y_rwl)]
rect li $bc(x_vdd_source) [expr {$y_q - 0.085}] $bc(x_q_gate) [expr {$y_q + 0.085}]
set y_qb_tie [replica_row14_y [expr {$bc(y_n_bot) - 0.255}]]
strap li 0.17 [list $bc(x_qb) [replica_row14_y [expr {$bc(y_n_bot) + 0.5}]] $bc(x_qb) $y_qb_tie \
    $bc(x_vss_source) $y_qb_tie]

# rows 14 and 15 share rwl_rep_n through a metal 3 jumper left of rbl_rep
rect m3 0 $y_rwl([expr {$rows - 2}]) 0.3 $y_rwl([expr {$rows - 1}])

# write driver and sense amplifier idle: controls on vss, din on wd_en
foreach y [list [expr {$y_wd + $wd(ben)}] [expr {$y_wd + $wd(wd_en)}] [expr {$y_wd + $wd(wa_en)}] \
        [lindex $sa(sae) 2] [lindex $sa(vref) 2]] {
    tie_down $bc(x_vss) $y
}
via3 $wd(x_din4) [expr {$y_wd + $wd(wd_en)}]

# ports: rbl_rep on the array's own metal 2 line, so no wire is added to it
column_port rwl_rep_n m3 0.3 $y_rwl([expr {$rows - 1}])
column_port pdis m3 0.3 [expr {$y_pd + $pd(pdis)}]
column_port rbl_rep m2 $bc(x_rbl) [expr {$top - 1.0}]
column_port vdd m2 $bc(x_vdd) [expr {$top - 1.0}]
column_port vss m2 $bc(x_vss) [expr {$top - 1.0}]
incr drc_errors [report_drc]

file mkdir build/layout
gds write build/layout/nor8t_replica_column.gds
puts "replica column: $pitch x [format %.3f $top] um"

if {$drc_errors > 0} {
    puts "magic drc: $drc_errors errors"
    exit 1
}
quit -noprompt
