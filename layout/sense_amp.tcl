proc draw_sense_amp {cell pitch sa_x_din} {
    global sa
    begin_cell $cell
    set xc [expr {$pitch / 2.0}]

    # device sizes (W L in um)
    set input_w 2.0;   set input_l 0.15
    set kick_w 1.5;    set kick_l 0.15
    set tail_w 1.5;    set tail_l 0.15
    set cross_p_w 1.0; set cross_p_l 0.15
    set cross_n_w 0.6; set cross_n_l 0.15
    set reset_w 0.42;  set reset_l 0.15
    set cap_w 2.0;     set cap_l 1.0
    set sae_p_w 1.5;   set sae_n_w 1.5
    set rst_p_w 0.84;  set rst_n_w 0.84
    set out_inv_p_w 0.42; set out_inv_n_w 0.84
    set buf_p_w 1.5;   set buf_n_w 0.84
    set latch_p_w 0.42; set latch_n_w 0.84
    set drive_p_w 4.0; set drive_n_w 1.2; set drive_stack_w 0.84; set keep_p_w 0.84
    set rst_cap_w 1.0; set rst_cap_l 0.45
    set l 0.15

    # longer shared contact between unequal widths, hvt boundaries and gate contacts at 0.58 um
    set share 0.14

    # bus x positions: reset and sae_n on the left, vref to the decoupling on the right
    set x_reset 0.5
    set x_sae_n 0.9
    set x_vref [expr {$pitch - 0.6}]

    # output stage and latch, row pair L1
    set rail_vss0 0.17
    ptap 0.35 0.085 [expr {$pitch - 0.35}] 0.255
    rect m1 0 0.02 $pitch 0.32
    for {set x 0.45} {$x < $pitch - 0.3} {set x [expr {$x + 0.6}]} {mcon $x $rail_vss0 horz}

    set yn 0.75
    set x_out 0.50
    set x_nand2 2.52
    set x_nand1 3.96
    chain $x_out $yn bottom [list \
        [list MND1 nfet_01v8 $drive_n_w $l h] \
        [list MND2 nfet_01v8 $drive_stack_w $l 0 0 0 $share] \
        [list MND3 nfet_01v8 $drive_stack_w $l 0]]
    chain $x_nand2 $yn bottom [list \
        [list MNL3 nfet_01v8 $latch_n_w $l 0] \
        [list MNL4 nfet_01v8 $latch_n_w $l 0]]
    chain $x_nand1 $yn bottom [list \
        [list MNL2 nfet_01v8 $latch_n_w $l h] \
        [list MNL1 nfet_01v8 $latch_n_w $l h]]
    set n_top [expr {$yn + $drive_n_w}]
    set level_a [expr {$n_top + 0.275}]
    set level_b [expr {$level_a + 0.5}]
    set level_c [expr {$level_b + 0.5}]
    set yp [expr {$level_c + 0.32}]
    chain $x_out $yp bottom [list \
        [list MPD3 pfet_01v8_hvt $keep_p_w $l h] \
        [list MPD2 pfet_01v8_hvt $drive_p_w $l 0 0 0 $share]]
    chain $x_nand2 $yp bottom [list \
        [list MPL3 pfet_01v8_hvt $latch_p_w $l 0] \
        [list MPL4 pfet_01v8_hvt $latch_p_w $l h]]
    chain $x_nand1 $yp bottom [list \
        [list MPL2 pfet_01v8_hvt $latch_p_w $l 0] \
        [list MPL1 pfet_01v8_hvt $latch_p_w $l h]]
    set p_top [expr {$yp + $drive_p_w}]

    # gates straight through the gap, contacts staggered on three levels
    foreach {n p level} {MND2 MPD2 b MNL3 MPL3 b MNL4 MPL4 a MNL2 MPL2 b MNL1 MPL1 a} {
        set x [cx $n g]
        strap poly 0.15 [list $x [edge $n g n] $x [edge $p g s]]
        polycon $x [set level_$level]
    }

    # the keeper sits over the rst pull-down, so the two gates stop at their own contacts
    strap poly 0.15 [list [cx MND1 g] [edge MND1 g n] [cx MND1 g] $level_a]
    polycon [cx MND1 g] $level_a
    strap poly 0.15 [list [cx MND3 g] [edge MND3 g n] [cx MND3 g] $level_c]
    polycon [cx MND3 g] $level_c
    strap poly 0.15 [list [cx MPD3 g] $level_c [cx MPD3 g] [edge MPD3 g s]]
    polycon [cx MPD3 g] $level_c

    # sources to the rails
    foreach {name pin} {MND1 s MND3 s MNL4 s MNL2 s} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vss0]
    }
    set rail_vdd1 [expr {$p_top + 0.9}]
    foreach {name pin} {MPD3 s MPD2 s MPL3 s MPL2 s} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vdd1]
    }

    # dout: drain of the pull-down up beside the rst entry, across the pull-up's vdd contact
    set y_low [expr {$yn + 0.6}]
    set y_dout_p [expr {$yp + 0.3}]
    mcon [cx MND1 d] $y_low
    via1 [cx MND1 d] $y_low
    mcon [cx MPD2 d] $y_dout_p
    strap m1 0.23 [list [cx MND1 d] $y_low [cx MPD2 s] $y_low [cx MPD2 s] $y_dout_p [cx MPD2 d] $y_dout_p]
    strap m2 0.2 [list [cx MND1 d] $y_low [cx MND1 d] 0]
    set sa(dout) [list m2 [cx MND1 d] 0.1]

    # qn: nand2 output, to the output stage on level c and to nand1 on level b
    set y_q [expr {$yp + 0.21}]
    foreach pin {MPL3 MPL4} {mcon [cx $pin d] $y_q}
    mcon [cx MNL3 d] [cy MNL3 d]
    strap m1 0.23 [list [cx MPL4 d] $y_q [cx MPL3 d] $y_q [cx MNL3 d] [cy MNL3 d]]
    mcon [cx MNL3 d] $level_c
    strap li 0.17 [list [cx MPD3 g] $level_c [cx MNL3 d] $level_c]
    mcon [cx MPL4 d] $level_b
    strap m1 0.23 [list [cx MPL4 d] $y_q [cx MPL4 d] $level_b]
    strap li 0.17 [list [cx MPL4 d] $level_b [cx MNL2 g] $level_b]

    # q: nand1 output, to nand2 on level a
    foreach pin {MPL1 MPL2} {mcon [cx $pin d] $y_q}
    mcon [cx MNL1 d] [cy MNL1 d]
    strap m1 0.23 [list [cx MPL2 d] $y_q [cx MPL1 d] $y_q [cx MNL1 d] [cy MNL1 d]]
    mcon [cx MPL2 d] $level_a
    strap m1 0.23 [list [cx MPL2 d] $y_q [cx MPL2 d] $level_a]
    strap li 0.17 [list [cx MPL2 d] $level_a [cx MNL4 g] $level_a]

    # entries from the row above, each beside its gate where metal 1 is free
    set x_rst_l1 [cx MND1 g]
    stack2 $x_rst_l1 $level_a
    set x_setn_out [cx MND3 s]
    strap li 0.17 [list [cx MND2 g] $level_b $x_setn_out $level_b]
    stack2 $x_setn_out $level_b
    set x_rstn_l1 [cx MNL3 s]
    strap li 0.17 [list [cx MNL3 g] $level_b $x_rstn_l1 $level_b]
    stack2 $x_rstn_l1 $level_b
    set x_setn_nand [cx MNL1 s]
    strap li 0.17 [list $x_setn_nand $level_a [cx MNL1 g] $level_a]
    stack2 $x_setn_nand $level_a

    # rst capacitor in the free part of the p row: a pfet with its gate on vss, whose channel
    # holds charge only while rst is high
    set x_cap [expr {([cx MPL3 s] + [cx MPL2 s]) / 2.0}]
    chain $x_cap [expr {$yp + 1.0}] bottom [list [list MCR pfet_01v8 $rst_cap_w $rst_cap_l 0]]
    gate_contact MCR n
    set y_cap_rst [expr {$yp + 1.5}]
    foreach pin {d s} {mcon [cx MCR $pin] $y_cap_rst}
    strap m1 0.23 [list [cx MCR s] $y_cap_rst $x_rst_l1 $y_cap_rst]
    via1 $x_rst_l1 $y_cap_rst
    set y_cap_gate [cy MCR gt]
    mcon $x_cap $y_cap_gate
    strap m1 0.23 [list $x_cap $y_cap_gate 0.10 $y_cap_gate]
    via1 0.10 $y_cap_gate

    # inverters, row pair L2 (p row below, n row above)
    set yp2 [expr {$rail_vdd1 + 0.75}]
    ntap 0.35 [expr {$rail_vdd1 - 0.085}] [expr {$pitch - 0.35}] [expr {$rail_vdd1 + 0.085}]
    rect m1 0 [expr {$rail_vdd1 - 0.15}] $pitch [expr {$rail_vdd1 + 0.15}]
    for {set x 0.45} {$x < $pitch - 0.3} {set x [expr {$x + 0.6}]} {mcon $x $rail_vdd1 horz}

    set x_sae 0.72
    set x_buf 2.30
    set x_inv 3.30
    chain $x_sae $yp2 bottom [list \
        [list MP1 pfet_01v8 $rst_p_w $l 0] \
        [list MP0 pfet_01v8 $sae_p_w $l h 0 0 $share]]
    chain $x_buf $yp2 bottom [list [list MPB pfet_01v8_hvt $buf_p_w $l h]]
    chain $x_inv $yp2 bottom [list \
        [list MPN pfet_01v8 $out_inv_p_w $l 0] \
        [list MPS pfet_01v8 $out_inv_p_w $l h]]
    set p2_top [expr {$yp2 + $sae_p_w}]
    set level2_a [expr {$p2_top + 0.32}]
    set level2_b [expr {$level2_a + 0.5}]
    set level2_c [expr {$level2_b + 0.5}]
    set n2_top [expr {$level2_c + 0.275 + $sae_n_w}]
    chain $x_sae $n2_top top [list \
        [list MN1 nfet_01v8 $rst_n_w $l 0] \
        [list MN0 nfet_01v8 $sae_n_w $l h 0 0 $share]]
    chain $x_buf $n2_top top [list [list MNB nfet_01v8 $buf_n_w $l h]]
    chain $x_inv $n2_top top [list \
        [list MNN nfet_01v8 $out_inv_n_w $l 0] \
        [list MNS nfet_01v8 $out_inv_n_w $l h]]

    foreach {p n} {MP1 MN1 MP0 MN0 MPB MNB MPS MNS MPN MNN} {
        set x [cx $p g]
        strap poly 0.15 [list $x [edge $p g n] $x [edge $n g s]]
    }

    # sae: both gates joined by poly, contact to the metal 3 control line
    set y_sae $level2_b
    set x_sae_contact [cx MP1 s]
    strap poly 0.15 [list [cx MP1 g] $y_sae [cx MP0 g] $y_sae]
    polycon $x_sae_contact $y_sae
    rect poly [expr {[cx MP1 g] - 0.075}] [expr {$y_sae - 0.165}] [expr {[cx MP0 g] + 0.075}] [expr {$y_sae + 0.165}]
    stack3 $x_sae_contact $y_sae
    strap m3 0.3 [list 0 $y_sae $pitch $y_sae]
    set sa(sae) [list m3 0.3 $y_sae]

    # rstn to the buffer gate; outn and outp gates beside the shared vdd contact
    polycon [cx MPB g] $level2_a
    polycon [cx MPS g] $level2_b
    polycon [cx MPN g] $level2_c
    set x_inv_in [cx MPN s]
    strap li 0.17 [list $x_inv_in $level2_b [cx MPS g] $level2_b]
    strap li 0.17 [list $x_inv_in $level2_c [cx MPN g] $level2_c]
    stack2 $x_inv_in $level2_b
    stack2 $x_inv_in $level2_c

    # sources to the rails
    set rail_vss2 [expr {$n2_top + 0.75}]
    foreach {name pin} {MP1 s MPB s MPS s} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vdd1]
    }
    foreach {name pin} {MN1 s MNB s MNS s} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vss2]
    }
    ptap 0.35 [expr {$rail_vss2 - 0.085}] [expr {$pitch - 0.35}] [expr {$rail_vss2 + 0.085}]
    rect m1 0 [expr {$rail_vss2 - 0.15}] $pitch [expr {$rail_vss2 + 0.15}]
    for {set x 0.45} {$x < $pitch - 0.3} {set x [expr {$x + 0.6}]} {mcon $x $rail_vss2 horz}

    # drains through the gap on metal 1
    set y_down [expr {$yp2 + 0.21}]
    foreach {p n} {MP1 MN1 MP0 MN0 MPB MNB MPS MNS MPN MNN} {
        set xp [cx $p d]
        set y1 [expr {$n2_top - 0.21}]
        mcon $xp $y_down
        mcon $xp $y1
        strap m1 0.23 [list $xp $y_down $xp $y1]
    }

    # rstn drain to the buffer gate
    mcon [cx MPN d] $level2_a
    strap li 0.17 [list [cx MPB g] $level2_a [cx MPN d] $level2_a]

    # reset and sae_n up to the core on their buses
    via1 [cx MP1 d] $y_down
    strap m2 0.2 [list [cx MP1 d] $y_down [cx MP1 d] $rail_vss2 $x_reset $rail_vss2]
    via1 [cx MP0 d] $y_down
    strap m2 0.2 [list [cx MP0 d] $y_down [cx MP0 d] [expr {$rail_vss2 + 0.4}] $x_sae_n [expr {$rail_vss2 + 0.4}]]

    # rst, rstn, setn down to the latch and the output stage
    via1 [cx MPB d] $y_down
    via1 [cx MPN d] $y_down
    via1 [cx MPS d] $y_down
    set y_ch1 [expr {$rail_vdd1 + 0.35}]
    set y_ch2 [expr {$p_top + 0.35}]
    strap m2 0.2 [list [cx MPB d] $y_down [cx MPB d] $y_ch1 $x_rst_l1 $y_ch1 $x_rst_l1 $level_a]
    strap m2 0.2 [list [cx MPN d] $y_down [cx MPN d] [expr {$p_top - 0.1}] $x_rstn_l1 [expr {$p_top - 0.1}] $x_rstn_l1 $level_b]

    # setn crosses rst and rstn on metal 1 between the p row and the rail
    strap m2 0.2 [list [cx MPS d] $y_down [cx MPS d] $y_ch2 $x_setn_nand $y_ch2 $x_setn_nand $level_a]
    via1 $x_setn_nand $y_ch2
    rect m2 [expr {[cx MPS d] - 0.1}] [expr {$y_ch2 - 0.18}] [expr {$x_setn_nand + 0.13}] [expr {$y_ch2 + 0.18}]
    strap m1 0.23 [list $x_setn_out $y_ch2 $x_setn_nand $y_ch2]
    via1 $x_setn_out $y_ch2
    strap m2 0.2 [list $x_setn_out $y_ch2 $x_setn_out $level_b]

    # StrongARM core
    set y_reset [expr {$rail_vss2 + 0.75}]
    set ya [expr {$y_reset + 0.275}]
    set first [expr {$xc - 1.45}]
    chain $first $ya bottom [list \
        [list MNR1 nfet_01v8 $reset_w $l 0 0 1] \
        [list MNR3 nfet_01v8 $reset_w $l h 0 1 $share] \
        [list MNXR nfet_01v8 $cross_n_w $l 0 0 0 $share] \
        [list MNXV nfet_01v8 $cross_n_w $l h 0 0 $share] \
        [list MNR4 nfet_01v8 $reset_w $l 0 0 1 $share] \
        [list MNR2 nfet_01v8 $reset_w $l h 0 1 $share]]
    set a_top [expr {$ya + $cross_n_w}]

    # reset bar under the row, fed from the left bus
    strap li 0.17 [list $x_reset $y_reset [cx MNR2 gb] $y_reset]
    stack2 $x_reset $y_reset
    strap m2 0.2 [list $x_reset $rail_vss2 $x_reset $y_reset]

    # vss contacts down to the rail
    foreach {name pin} {MNR1 s MNXR s MNR2 s} {
        mcon [cx $name $pin] [expr {$ya + 0.21}]
        strap m1 0.23 [list [cx $name $pin] [expr {$ya + 0.21}] [cx $name $pin] $rail_vss2]
    }

    set y_low [expr {$a_top + 0.42}]
    set y_high [expr {$y_low + 0.42}]
    set yc [expr {$y_high + 0.32}]
    chain [expr {$xc - 0.5}] $yc bottom [list [list MPXR pfet_01v8 $cross_p_w $l h]]
    chain [expr {$xc + 0.5}] $yc bottom [list [list MPXV pfet_01v8 $cross_p_w $l 0]]
    set c_top [expr {$yc + $cross_p_w}]

    # cross coupling: outp on the left gates, outn on the right gates
    set xr [cx MPXR g]
    set xv [cx MPXV g]
    strap poly 0.15 [list $xr [edge MPXR g s] $xr $y_low [cx MNXR g] $y_low [cx MNXR g] [edge MNXR g n]]
    strap poly 0.15 [list $xv [edge MPXV g s] $xv $y_high [cx MNXV g] $y_high [cx MNXV g] [edge MNXV g n]]
    polycon $xr $y_low
    polycon $xv $y_high
    rect poly [expr {$xr - 0.135}] [expr {$y_low - 0.165}] [expr {[cx MNXR g] + 0.075}] [expr {$y_low + 0.165}]
    rect poly [expr {[cx MNXV g] - 0.075}] [expr {$y_high - 0.165}] [expr {$xv + 0.135}] [expr {$y_high + 0.165}]
    set x_outn [cx MNXR d]
    set x_outp [cx MNXV d]
    strap li 0.17 [list $xr $y_low $x_outp $y_low]
    strap li 0.17 [list $x_outn $y_high $xv $y_high]
    mcon $x_outp $y_low
    mcon $x_outn $y_high
    foreach {x xtop} [list $x_outn [cx MPXR d] $x_outp [cx MPXV d]] {
        stack2 $x [expr {$ya + 0.3}]
        mcon $xtop [expr {$yc + 0.3}]
        strap m1 0.23 [list $x [expr {$ya + 0.3}] $x [expr {$yc - 0.05}] $xtop [expr {$yc - 0.05}] $xtop [expr {$yc + 0.3}]]
    }

    # outn and outp down to the inverters
    set y_outn [expr {$rail_vss2 - 0.45}]
    set y_outp [expr {$rail_vss2 + 0.4}]
    set x_outp_down [expr {[cx MPS d] - 0.06}]
    strap m2 0.2 [list $x_outn [expr {$ya + 0.3}] $x_outn $y_outn $x_inv_in $y_outn $x_inv_in $level2_c]
    strap m2 0.2 [list $x_outp [expr {$ya + 0.3}] $x_outp $y_outp $x_outp_down $y_outp $x_outp_down $level2_b $x_inv_in $level2_b]

    # input row: dummy, kickback, input pair, kickback, dummy
    set yd [expr {$c_top + 0.9}]
    set yd_kick [expr {$yd + ($input_w - $kick_w) / 2.0}]
    chain [expr {$xc - 0.22}] $yd bottom [list \
        [list MPR pfet_01v8 $input_w $input_l 0] \
        [list MPV pfet_01v8 $input_w $input_l h]]
    chain [expr {$xc - 1.66}] $yd_kick bottom [list \
        [list MDL pfet_01v8 $kick_w $kick_l 0] \
        [list MDR pfet_01v8 $kick_w $kick_l 0]]
    chain [expr {$xc + 1.22}] $yd_kick bottom [list \
        [list MDV pfet_01v8 $kick_w $kick_l 0] \
        [list MDD pfet_01v8 $kick_w $kick_l 0]]
    foreach {name side} {MPR n MPV s MDL s MDR n MDV s MDD n} {gate_contact $name $side}

    # drains of the input pair through the cross pair to the row A resets
    foreach {xa xcr xd} [list [cx MNR1 d] [cx MPXR s] [cx MPR d] [cx MNR2 d] [cx MPXV s] [cx MPV d]] {
        mcon $xa [expr {$ya + 0.21}]
        mcon $xcr [expr {$yc + 0.7}]
        mcon $xd [expr {$yd + 0.3}]
        strap m1 0.23 [list $xa [expr {$ya + 0.21}] $xa [expr {$yc + 0.7}] $xcr [expr {$yc + 0.7}] \
            $xcr [expr {$c_top + 0.4}] $xd [expr {$c_top + 0.4}] $xd [expr {$yd + 0.3}]]
    }

    # vref to the input and kickback gates, on to metal 3 and the decoupling
    set y_vref [expr {[cy MPV gb]}]
    strap li 0.17 [list [cx MPV gb] $y_vref [cx MDV gb] $y_vref]
    li_drop [cx MDV gb] $y_vref [cy MDV gb]
    strap li 0.17 [list [cx MDV gb] $y_vref $x_vref $y_vref]
    stack3 $x_vref $y_vref
    strap m3 0.3 [list 0 $y_vref $pitch $y_vref]
    set sa(vref) [list m3 0.3 $y_vref]

    # sae_n on the kickback devices: every contact, and the dummies' gates
    set y_bar_left [cy MDL gb]
    strap li 0.17 [list $x_sae_n $y_bar_left [cx MDR s] $y_bar_left]
    foreach pin {d s} {strap li 0.17 [list [cx MDL $pin] $y_bar_left [cx MDL $pin] [cy MDL $pin]]}
    strap li 0.17 [list [cx MDR s] $y_bar_left [cx MDR s] [cy MDR s]]
    stack2 $x_sae_n $y_bar_left
    strap m2 0.2 [list $x_sae_n [expr {$rail_vss2 + 0.4}] $x_sae_n $y_bar_left]
    set y_bar_right [cy MDD gt]
    foreach pin {d s} {strap li 0.17 [list [cx MDD $pin] $y_bar_right [cx MDD $pin] [cy MDD $pin]]}
    strap li 0.17 [list [cx MDV d] $y_bar_right [cx MDV d] [cy MDV d]]
    strap li 0.17 [list [expr {$xc + 0.8}] $y_bar_right [cx MDD s] $y_bar_right]

    # rbl on the input and kickback gates
    set y_rbl [cy MPR gt]
    strap li 0.17 [list [cx MPR gt] $y_rbl [cx MDR gt] $y_rbl]
    li_drop [cx MDR gt] $y_rbl [cy MDR gt]
    # rbl arrives on metal 4 from the array
    set x_rbl 1.75
    mcon $x_rbl $y_rbl
    up4 $x_rbl $y_rbl

    # tail pair, gates joined under the row
    set y_tail_bar [expr {$y_rbl + 0.48}]
    set ye [expr {$y_tail_bar + 0.32}]
    chain [expr {$xc - 0.22}] $ye bottom [list \
        [list MPTA pfet_01v8_hvt $tail_w $tail_l h] \
        [list MPTB pfet_01v8_hvt $tail_w $tail_l 0]]
    strap poly 0.15 [list [cx MPTA g] [edge MPTA g s] [cx MPTA g] $y_tail_bar [cx MPTB g] $y_tail_bar [cx MPTB g] [edge MPTB g s]]
    strap poly 0.17 [list [expr {$xc - 0.8}] $y_tail_bar [expr {$xc + 0.8}] $y_tail_bar]
    polycon [expr {$xc - 0.8}] $y_tail_bar
    polycon [expr {$xc + 0.8}] $y_tail_bar
    strap li 0.17 [list [expr {$xc + 0.8}] $y_bar_right [expr {$xc + 0.8}] $y_tail_bar]
    strap li 0.17 [list $x_sae_n $y_tail_bar [expr {$xc - 0.8}] $y_tail_bar]
    stack2 $x_sae_n $y_tail_bar
    strap m2 0.2 [list $x_sae_n $y_bar_left $x_sae_n $y_tail_bar]
    set e_top [expr {$ye + $tail_w}]

    # tail node
    mcon $xc [expr {$yd + 1.0}]
    mcon $xc [expr {$ye + 0.75}]
    strap m1 0.23 [list $xc [expr {$yd + 1.0}] $xc [expr {$ye + 0.75}]]

    # vref decoupling, gates from the right bus
    set yf [expr {$e_top + 0.85}]
    chain [expr {$xc - 0.645}] $yf bottom [list \
        [list MCVA pfet_01v8 $cap_w $cap_l h 0 1] \
        [list MCVB pfet_01v8 $cap_w $cap_l 0 0 1]]
    set y_cap [cy MCVA gb]
    strap li 0.17 [list [cx MCVA gb] $y_cap $x_vref $y_cap]
    stack2 $x_vref $y_cap
    strap m2 0.2 [list $x_vref $y_vref $x_vref $y_cap]
    set f_top [expr {$yf + $cap_w}]

    # vdd at the top: cap contacts by li, tail sources by metal 1
    set rail_vdd3 [expr {$f_top + 0.5}]
    ntap 0.35 [expr {$rail_vdd3 - 0.085}] [expr {$pitch - 0.35}] [expr {$rail_vdd3 + 0.085}]
    rect m1 0 [expr {$rail_vdd3 - 0.15}] $pitch [expr {$rail_vdd3 + 0.15}]
    for {set x 0.4} {$x < $pitch - 0.3} {set x [expr {$x + 0.6}]} {mcon $x $rail_vdd3 horz}
    foreach {name pin} {MCVA s MCVA d MCVB s} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vdd3]
    }
    foreach {name pin} {MPTA s MPTB s} {
        mcon [cx $name $pin] [expr {$ye + 0.75}]
        strap m1 0.23 [list [cx $name $pin] [expr {$ye + 0.75}] [cx $name $pin] $rail_vdd3]
    }

    # wells: the core's p devices and the two p rows of the logic
    rect nwell 0 [expr {$yc - 0.35}] $pitch [expr {$rail_vdd3 + 0.4}]
    rect nwell 0 [expr {$yp - 0.35}] $pitch [expr {$p2_top + 0.35}]

    # vdd and vss rails joined on metal 2 at the edges
    strap m2 0.14 [list [expr {$pitch - 0.25}] $rail_vdd1 [expr {$pitch - 0.25}] [expr {$rail_vdd3 + 0.4}]]
    via1 [expr {$pitch - 0.25}] $rail_vdd1
    via1 [expr {$pitch - 0.25}] $rail_vdd3
    strap m2 0.14 [list 0.10 $rail_vss0 0.10 [expr {$rail_vdd3 + 0.4}]]
    via1 0.10 $rail_vss0
    via1 0.10 $rail_vss2

    set height [expr {$rail_vdd3 + 0.4}]
    strap m4 0.3 [list $x_rbl $y_rbl $x_rbl $height]
    strap m4 0.3 [list $sa_x_din 0 $sa_x_din $height]
    set sa(height) [expr {$rail_vdd3 + 0.4}]
}
