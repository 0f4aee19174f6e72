proc draw_bitcell {cell pitch} {
    global bc term
    begin_cell $cell

    # device sizes (W L in um)
    set p1_w 0.42; set p1_l 0.15
    set n1_w 0.42; set n1_l 0.5
    set p2_w 0.84; set p2_l 0.7
    set n2_w 2.0;  set n2_l 0.35
    set n3_w 2.0;  set n3_l 0.35
    set p5_w 0.84; set p5_l 0.15
    set p4_w 0.84; set p4_l 0.15
    set share 0.14

    # column lines on metal 2: rbl runs between vss and its own wbl
    set x_vss 0.10
    set x_rbl 0.46
    set x_rwl 0.85
    set x_wbl 1.22
    set x_vdd 1.65

    # rows: wwl under the n row, rwl_n over the p row
    set y_wwl 0.33
    set n_bot [expr {$y_wwl + 0.275}]
    set n_w [expr {max($n2_w, $n3_w)}]
    set n_top [expr {$n_bot + $n_w}]
    set y_branch [expr {$n_top + 0.415}]
    # the extra 10 nm keeps the lvt implant of the n row 0.74 um from the hvt implant
    set p_bot [expr {$y_branch + 0.33}]
    set p_w [expr {max($p1_w, $p2_w, $p4_w, $p5_w)}]
    set p_top [expr {$p_bot + $p_w}]
    set y_top [expr {$p_top + 0.32}]
    set height [expr {$y_top + 0.42}]

    # n row: [vss N2 qb] [wbl N3 q N1 vvss]
    set x_qb 2.3
    chain [expr {$x_qb - 0.145 - $n2_l / 2.0}] $n_top top [list \
        [list MN2 nfet_01v8_lvt $n2_w $n2_l h]]
    set x_wbl_contact [expr {$x_qb + 0.56}]
    chain [expr {$x_wbl_contact + 0.145 + $n3_l / 2.0}] $n_top top [list \
        [list MN3 nfet_01v8_lvt $n3_w $n3_l h] \
        [list MN1 nfet_01v8 $n1_w $n1_l 0 0 0 $share]]
    set x_q [cx MN3 d]

    # p row: [rbl P4 rs P5 vdd P2 qb] [q P1 vvdd]
    set x_p2 [expr {$x_qb - 0.145 - $p2_l / 2.0}]
    set x_p4 [expr {$x_p2 - [shared_pitch $p5_l $p2_l] - [shared_pitch $p4_l $p5_l]}]
    chain $x_p4 $p_bot bottom [list \
        [list MP4 pfet_01v8_hvt $p4_w $p4_l 0] \
        [list MP5 pfet_01v8_hvt $p5_w $p5_l 0] \
        [list MP2 pfet_01v8_hvt $p2_w $p2_l h]]
    chain [expr {$x_q + 0.145 + $p1_l / 2.0}] $p_bot bottom [list \
        [list MP1 pfet_01v8_hvt $p1_w $p1_l 0]]

    # inverter gates through the gap
    lassign $term(MN2,g) nx0 ny0 nx1 ny1
    lassign $term(MP2,g) px0 py0 px1 py1
    rect poly [expr {max($nx0, $px0)}] $ny1 [expr {min($nx1, $px1)}] $py0
    set x_pc [expr {$x_qb + 0.21}]
    lassign $term(MN1,g) nx0 ny0 nx1 ny1
    lassign $term(MP1,g) px0 py0 px1 py1
    rect poly $px0 [expr {$y_branch - 0.075}] $px1 $py0
    rect poly $nx0 $ny1 $nx1 [expr {$y_branch + 0.075}]
    rect poly $x_pc [expr {$y_branch - 0.075}] [expr {max($nx1, $px1)}] [expr {$y_branch + 0.075}]

    # qb: drains joined by li, to the left inverter's gate through the poly branch
    # and to the read stack's gate on li under the right inverter's gate
    strap li 0.17 [list $x_qb [cy MN2 d] $x_qb [cy MP2 d]]
    polycon $x_pc $y_branch
    gate_contact MP5 s
    strap li 0.17 [list [cx MP5 gb] $y_branch $x_pc $y_branch]

    # q: drains joined by li, over the p row to the right inverter's gate
    gate_contact MP2 n
    strap li 0.17 [list $x_q [cy MN3 d] $x_q $y_top [cx MP2 gt] $y_top]

    # read wordline
    gate_contact MP4 n
    strap li 0.17 [list [cx MP4 gt] $y_top $x_rwl $y_top]
    stack3 $x_rwl $y_top
    strap m3 0.3 [list 0 $y_top $pitch $y_top]

    # write wordline
    gate_contact MN3 s
    stack3 [cx MN3 gb] $y_wwl
    strap m3 0.3 [list 0 $y_wwl $pitch $y_wwl]

    # column lines
    set y_p [expr {$p_bot + 0.21}]
    mcon [cx MP4 d] $y_p
    via1 $x_rbl $y_p
    set y_wbl [expr {$n_bot + $n_w / 2.0}]
    mcon [cx MN3 s] $y_wbl
    strap m1 0.23 [list [cx MN3 s] $y_wbl $x_wbl $y_wbl]
    via1 $x_wbl $y_wbl
    stack2 [cx MP1 s] $y_p
    set x_vvdd [cx MP1 s]
    set y_n1 [expr {$n_top - $n1_w / 2.0}]
    stack2 [cx MN1 s] $y_n1
    set x_vvss [cx MN1 s]

    # vdd: the read stack's and right inverter's source to the n-well tap on the top edge
    strap li 0.17 [list [cx MP5 s] [cy MP5 s] [cx MP5 s] $height]
    ntap [expr {[cx MP5 s] - 0.09}] [expr {$height - 0.085}] [expr {[cx MP5 s] + 0.09}] [expr {$height + 0.085}]
    mcon [cx MP5 s] $height
    rect m1 [expr {[cx MP5 s] - 0.115}] [expr {$height - 0.145}] [expr {$x_vdd + 0.18}] [expr {$height + 0.145}]
    via1 $x_vdd $height
    rect nwell 0 [expr {$p_bot - 0.35}] $pitch [expr {$height + 0.4}]

    # vss: the right inverter's source to the substrate tap on the bottom edge
    strap li 0.17 [list [cx MN2 s] [cy MN2 s] [cx MN2 s] 0]
    ptap [expr {[cx MN2 s] - 0.09}] -0.085 [expr {[cx MN2 s] + 0.09}] 0.085
    mcon [cx MN2 s] 0
    rect m1 [expr {$x_vss - 0.18}] -0.145 [expr {[cx MN2 s] + 0.115}] 0.145
    via1 $x_vss 0

    foreach {name x} [list vss $x_vss rbl $x_rbl wbl $x_wbl vdd $x_vdd vvdd $x_vvdd vvss $x_vvss] {
        rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
        set bc(x_$name) $x
    }
    set bc(height) $height
    set bc(y_wwl) $y_wwl
    set bc(y_rwl) $y_top
    set bc(y_n_bot) $n_bot
    set bc(x_qb) $x_qb
    set bc(x_q_gate) [cx MP2 gt]
    set bc(x_vdd_source) [cx MP5 s]
    set bc(x_vss_source) [cx MN2 s]
}
