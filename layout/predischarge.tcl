proc draw_predischarge {cell pitch} {
    global pd bc wd term
    begin_cell $cell

    # device size (W L in um)
    set pdis_w 0.42; set pdis_l 0.15

    set height 3.1
    set y_wbl 0.2
    set y_rbl 1.0
    set rail_vss 1.55
    set y_dev 2.05

    # wbl: metal 4 from the write driver onto the array's metal 2 line
    strap m4 0.3 [list $wd(x_wbl4) -0.5 $wd(x_wbl4) $y_wbl]
    via3 $wd(x_wbl4) $y_wbl
    via2 $wd(x_wbl4) $y_wbl
    rect m3 [expr {$wd(x_wbl4) - 0.19}] [expr {$y_wbl - 0.32}] [expr {$wd(x_wbl4) + 0.19}] [expr {$y_wbl + 0.32}]
    strap m2 0.2 [list $wd(x_wbl4) $y_wbl $bc(x_wbl) $y_wbl $bc(x_wbl) $height]

    # rbl: the array's metal 2 line over metal 3 onto the periphery's metal 4
    strap m2 0.14 [list $bc(x_rbl) $y_rbl $bc(x_rbl) $height]
    via2 $bc(x_rbl) $y_rbl
    strap m3 0.3 [list $bc(x_rbl) $y_rbl $wd(x_rbl4) $y_rbl]
    via3 $wd(x_rbl4) $y_rbl
    strap m4 0.3 [list $wd(x_rbl4) -0.5 $wd(x_rbl4) $y_rbl]

    # pre-discharge device, drain to rbl on metal 1
    chain 2.72 $y_dev bottom [list [list MN1 nfet_01v8 $pdis_w $pdis_l 0]]
    gate_contact MN1 n
    stack3 [cx MN1 gt] [cy MN1 gt]
    strap m3 0.3 [list 0 [cy MN1 gt] $pitch [cy MN1 gt]]
    set pd(pdis) [cy MN1 gt]
    set y_drain [cy MN1 d]
    mcon [cx MN1 d] $y_drain
    strap m1 0.23 [list [cx MN1 d] $y_drain $bc(x_rbl) $y_drain]
    via1 $bc(x_rbl) $y_drain

    # vss rail and tap
    ptap 0.35 [expr {$rail_vss - 0.085}] [expr {$pitch - 0.35}] [expr {$rail_vss + 0.085}]
    rect m1 0 [expr {$rail_vss - 0.15}] $pitch [expr {$rail_vss + 0.15}]
    for {set x 0.45} {$x < $pitch - 0.3} {set x [expr {$x + 0.6}]} {mcon $x $rail_vss horz}
    strap li 0.17 [list [cx MN1 s] [cy MN1 s] [cx MN1 s] $rail_vss]
    via1 $bc(x_vss) $rail_vss

    # supplies and virtual rails pass through; vdd lands on the write driver's top rail
    strap m2 0.14 [list $bc(x_vss) 0 $bc(x_vss) $height]
    strap m2 0.14 [list $bc(x_vdd) [expr {$wd(rail_vdd_top) - $wd(height)}] $bc(x_vdd) $height]
    via1 $bc(x_vdd) [expr {$wd(rail_vdd_top) - $wd(height)}]
    strap m2 0.14 [list $bc(x_vvdd) 0 $bc(x_vvdd) $height]
    strap m2 0.14 [list $bc(x_vvss) 0 $bc(x_vvss) $height]

    set pd(height) $height
}
