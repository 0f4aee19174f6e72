proc wd_rail {kind y pitch} {
    if {$kind eq "vdd"} {
        ntap 0.35 [expr {$y - 0.085}] [expr {$pitch - 0.35}] [expr {$y + 0.085}]
    } else {
        ptap 0.35 [expr {$y - 0.085}] [expr {$pitch - 0.35}] [expr {$y + 0.085}]
    }
    rect m1 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    for {set x 0.45} {$x < $pitch - 0.3} {set x [expr {$x + 0.6}]} {mcon $x $y horz}
}

proc draw_write_driver {cell pitch} {
    global wd term
    begin_cell $cell

    # device sizes (W L in um)
    set mux_p_w 0.42;     set mux_n_w 0.84
    set wd_p_w 0.42;      set wd_n_w 0.84
    set wbl_p_w 1.5;      set wbl_n_w 1.5
    set nand_p_w 0.42;    set nand_n_w 0.64
    set hdr_inv_p_w 0.42; set hdr_inv_n_w 0.42
    set ben_inv_p_w 0.42; set ben_inv_n_w 0.42
    set header_w 1.0;     set footer_w 1.0
    set cap_w 4.0;        set cap_l 1.0
    set vcap_w 1.0;       set vcap_l 1.15
    set rbl_inv_p_w 0.42; set rbl_inv_p_l 0.35
    set rbl_inv_n_w 0.64; set rbl_inv_n_l 0.35
    set rd_inv_p_w 0.42;  set rd_inv_n_w 0.42
    set gate_p_w 0.42;    set gate_n_w 0.64
    set l 0.15
    set share 0.14

    # metal 2 tracks, and metal 4 for the nets that cross the whole block
    set x_vss 0.10
    set x_vdd_low 0.45
    set x_vdd_edge [expr {$pitch - 0.25}]
    set x_vvdd 3.94
    set x_vvss 4.43
    set x_wbl4 1.0
    set x_rbl4 1.75
    set x_din4 2.66

    # W1: wbl_n gate and the wbl inverter
    set rail_vdd1 0.4
    wd_rail vdd $rail_vdd1 $pitch
    set y_stack5 0.95
    set p1_top 2.4
    chain 1.0 $p1_top top [list [list MP4 pfet_01v8_hvt $wbl_p_w $l h]]
    chain 2.0 $p1_top top [list \
        [list MP1 pfet_01v8_hvt $mux_p_w $l 0] \
        [list MP2 pfet_01v8_hvt $mux_p_w $l h] \
        [list MP9 pfet_01v8_hvt $mux_p_w $l h] \
        [list MP10 pfet_01v8_hvt $mux_p_w $l 0]]
    chain 4.32 $p1_top top [list [list MP3 pfet_01v8_hvt $wd_p_w $l 0]]
    set a [expr {$p1_top + 0.32}]
    set b [expr {$a + 0.5}]
    set c [expr {$b + 0.5}]
    set d [expr {$c + 0.5}]
    set n1_bot [expr {$d + 0.275}]
    chain 1.0 $n1_bot bottom [list [list MN4 nfet_01v8 $wbl_n_w $l h]]
    chain 2.0 $n1_bot bottom [list \
        [list MN1 nfet_01v8 $mux_n_w $l 0] \
        [list MN2 nfet_01v8 $mux_n_w $l 0] \
        [list MN10 nfet_01v8 $mux_n_w $l h] \
        [list MN9 nfet_01v8 $mux_n_w $l h]]
    chain 4.32 $n1_bot bottom [list [list MN3 nfet_01v8 $wd_n_w $l 0]]
    set n1_top [expr {$n1_bot + $wbl_n_w}]

    foreach {p n level} {MP4 MN4 a MP1 MN1 b MP2 MN2 d MP9 MN10 c MP10 MN9 a MP3 MN3 b} {
        set x [cx $p g]
        strap poly 0.15 [list $x [edge $p g n] $x [edge $n g s]]
        polycon $x [set $level]
    }

    set rail_vss1 [expr {$n1_top + 0.75}]
    foreach name {MP4 MP1 MP3} {
        strap li 0.17 [list [cx $name s] [cy $name s] [cx $name s] $rail_vdd1]
    }
    foreach name {MN4 MN3} {
        strap li 0.17 [list [cx $name s] [cy $name s] [cx $name s] $rail_vss1]
    }

    # stack5: the three outer pull-up contacts, joined under the p row
    foreach {name pin} {MP1 d MP2 d MP10 s} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $y_stack5]
        mcon [cx $name $pin] $y_stack5
    }
    strap m1 0.23 [list [cx MP1 d] $y_stack5 [cx MP10 s] $y_stack5]

    # wbl_n: pull-up drains joined in the p row, pull-down drains on the lower n track
    set y_p1 [expr {$p1_top - 0.21}]
    mcon [cx MP9 d] $y_p1
    mcon [cx MP3 d] $y_p1
    strap m1 0.23 [list [cx MP9 d] $y_p1 [cx MP3 d] $y_p1]
    set track_a [expr {$n1_bot + 0.2}]
    set track_b [expr {$n1_bot + 0.64}]
    foreach {name pin} {MN1 d MN9 d} {mcon [cx $name $pin] $track_a}
    strap m1 0.23 [list [cx MN1 d] $track_a [cx MP3 d] $track_a [cx MP3 d] $y_p1]
    strap m1 0.23 [list [cx MN1 d] $track_a [cx MN1 d] $a]
    mcon [cx MN1 d] $a
    strap li 0.17 [list [cx MP4 g] $a [cx MN1 d] $a]

    # stack2: the middle pull-down contact to the wd_en device
    mcon [cx MN2 s] $track_b
    mcon [cx MN3 d] $track_b
    strap m1 0.23 [list [cx MN2 s] $track_b [cx MN3 d] $track_b]

    # wbl: drains on metal 1 through the gap, up on metal 4
    set x_out [cx MP4 d]
    set y_out [expr {$n1_bot + 0.3}]
    mcon $x_out $y_p1
    mcon $x_out $y_out
    strap m1 0.23 [list $x_out $y_p1 $x_out $y_out $x_wbl4 $y_out]
    up4 $x_wbl4 $y_out

    # gate entries: din from metal 4, ben and wd_en from metal 3, ben_n from W2, rd on metal 4
    strap li 0.17 [list [cx MP1 g] $b $x_din4 $b]
    mcon $x_din4 $b
    up4 $x_din4 $b
    set x_ben1 [cx MP2 d]
    strap li 0.17 [list [cx MP2 g] $d $x_ben1 $d]
    stack2 $x_ben1 $d
    set x_ben_n [cx MP9 d]
    strap li 0.17 [list [cx MP9 g] $c $x_ben_n $c]
    stack2 $x_ben_n $c
    set x_rd1 [cx MP10 s]
    strap li 0.17 [list [cx MP10 g] $a $x_rd1 $a]
    mcon $x_rd1 $a
    up4 $x_rd1 $a
    set x_wd_en [cx MP3 s]
    strap li 0.17 [list [cx MP3 g] $b $x_wd_en $b]
    stack2 $x_wd_en $b
    set y_wd_en [expr {$p1_top - 0.9}]
    strap m2 0.2 [list $x_wd_en $b $x_wd_en $y_wd_en]
    via2 $x_wd_en $y_wd_en
    strap m3 0.3 [list 0 $y_wd_en $pitch $y_wd_en]
    set wd(wd_en) $y_wd_en

    # W2: rail enables (n row below, p row above)
    wd_rail vss $rail_vss1 $pitch
    set y_ben $rail_vss1
    strap m2 0.2 [list $x_ben1 $d $x_ben1 $y_ben]
    via2 $x_ben1 $y_ben
    strap m3 0.3 [list 0 $y_ben $pitch $y_ben]
    set wd(ben) $y_ben

    set n2_bot [expr {$rail_vss1 + 0.75}]
    chain 3.32 $n2_bot bottom [list \
        [list MN13 nfet_01v8 $ben_inv_n_w $l 0] \
        [list MN6 nfet_01v8 $nand_n_w $l h 0 0 $share] \
        [list MN5 nfet_01v8 $nand_n_w $l h]]
    chain 2.32 $n2_bot bottom [list [list MN7 nfet_01v8_lvt $hdr_inv_n_w $l 0]]
    set n2_top [expr {$n2_bot + $nand_n_w}]
    set a2 [expr {$n2_top + 0.275}]
    set b2 [expr {$a2 + 0.5}]
    set c2 [expr {$b2 + 0.5}]
    set p2_bot [expr {$c2 + 0.32}]
    chain 3.32 $p2_bot bottom [list \
        [list MP13 pfet_01v8_hvt $ben_inv_p_w $l 0] \
        [list MP6 pfet_01v8_hvt $nand_p_w $l h 0 0 $share] \
        [list MP5 pfet_01v8_hvt $nand_p_w $l 0]]
    chain 2.32 $p2_bot bottom [list [list MP7 pfet_01v8_hvt $hdr_inv_p_w $l 0]]
    # the row keeps its 0.84 um, so that the routing above it stays where it was
    set p2_top [expr {$p2_bot + 0.84}]

    foreach {n p} {MN13 MP13 MN6 MP6 MN5 MP5 MN7 MP7} {
        set x [cx $n g]
        strap poly 0.15 [list $x [edge $n g n] $x [edge $p g s]]
    }

    # ben on the inverter and nand gates, joined by poly, down to the ben line
    rect poly [expr {[cx MN13 g] - 0.075}] [expr {$a2 - 0.165}] [expr {[cx MN6 g] + 0.075}] [expr {$a2 + 0.165}]
    set x_ben2 [expr {([cx MN13 s] + [cx MN6 s]) / 2.0}]
    polycon $x_ben2 $a2
    stack2 $x_ben2 $a2
    strap m2 0.2 [list $x_ben2 $a2 $x_ben2 $y_ben]
    via2 $x_ben2 $y_ben

    # wa_en, from its line over the n row
    polycon [cx MN5 g] $b2
    set x_wa_en [cx MN6 d]
    strap li 0.17 [list [cx MN5 g] $b2 $x_wa_en $b2]
    stack2 $x_wa_en $b2
    set y_wa_en [expr {$n2_bot + 0.3}]
    strap m2 0.2 [list $x_wa_en $b2 $x_wa_en $y_wa_en]
    via2 $x_wa_en $y_wa_en
    strap m3 0.3 [list 0 $y_wa_en $pitch $y_wa_en]
    set wd(wa_en) $y_wa_en

    set rail_vdd2 [expr {$p2_top + 0.75}]
    foreach name {MN13 MN7} {
        strap li 0.17 [list [cx $name s] [cy $name s] [cx $name s] $rail_vss1]
    }
    foreach name {MP13 MP5 MP7} {
        strap li 0.17 [list [cx $name s] [cy $name s] [cx $name s] $rail_vdd2]
    }

    # ben_n down to W1
    mcon $x_ben_n [expr {$n2_bot + 0.21}]
    mcon $x_ben_n [expr {$p2_bot + 0.21}]
    strap m1 0.23 [list $x_ben_n [expr {$n2_bot + 0.21}] $x_ben_n [expr {$p2_bot + 0.21}]]
    via1 $x_ben_n [expr {$n2_bot + 0.21}]
    strap m2 0.2 [list $x_ben_n [expr {$n2_bot + 0.21}] $x_ben_n $c]

    # write-back gate, left of the header inverter: wd_en gates on x_gate_wd, ben_n on x_gate_ben
    set x_gate_wd 0.88
    set x_gate_ben [expr {$x_gate_wd + [shared_pitch $l $l]}]
    chain $x_gate_wd $n2_bot bottom [list \
        [list MN15 nfet_01v8 $gate_n_w $l 0] \
        [list MN14 nfet_01v8 $gate_n_w $l 0]]
    chain $x_gate_wd $p2_bot bottom [list \
        [list MP14 pfet_01v8_hvt $gate_p_w $l h] \
        [list MP15 pfet_01v8_hvt $gate_p_w $l 0]]
    foreach {n p} {MN15 MP14 MN14 MP15} {
        set x [cx $n g]
        strap poly 0.15 [list $x [edge $n g n] $x [edge $p g s]]
    }
    strap li 0.17 [list [cx MN15 d] [cy MN15 d] [cx MN15 d] $rail_vss1]
    foreach {name pin} {MP14 s MP15 s} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vdd2]
    }

    # ben_n from its inverter on level a2
    polycon $x_gate_ben $a2
    mcon $x_ben_n $a2
    strap li 0.17 [list $x_gate_ben $a2 $x_ben_n $a2]

    # wd_en from its line in W1, up on metal 4 beside the cell edge
    set x_wd_en4 0.37
    polycon $x_gate_wd $b2
    stack3 $x_gate_wd $b2
    rect m3 [expr {$x_wd_en4 - 0.19}] [expr {$b2 - 0.32}] [expr {$x_gate_wd + 0.19}] [expr {$b2 + 0.32}]
    via3 $x_wd_en4 $b2
    via3 $x_wd_en4 $y_wd_en
    strap m4 0.3 [list $x_wd_en4 $b2 $x_wd_en4 $y_wd_en]

    # rbl_foot: the gate's drain, on metal 2 up to MN11 in W3
    set x_foot 1.33
    set y_foot [expr {$n2_bot + 0.3}]
    mcon [cx MN14 s] $y_foot
    strap m1 0.23 [list [cx MN14 s] $y_foot $x_foot $y_foot]
    via1 $x_foot $y_foot

    # footer_en: nand output, to the header inverter and up to the footer
    set x_footer_n [cx MN5 d]
    set x_footer_p [cx MP5 d]
    mcon $x_footer_n [expr {$n2_bot + 0.3}]
    mcon $x_footer_p [expr {$p2_bot + 0.21}]
    strap m1 0.23 [list $x_footer_n [expr {$n2_bot + 0.3}] $x_footer_n $c2 $x_footer_p $c2 $x_footer_p [expr {$p2_bot + 0.21}]]
    polycon [cx MN7 g] $c2
    mcon $x_footer_p $c2
    strap li 0.17 [list [cx MN7 g] $c2 $x_footer_p $c2]
    set x_footer_up 3.1
    via1 $x_footer_p [expr {$p2_bot + 0.21}]
    strap m2 0.2 [list $x_footer_p [expr {$p2_bot + 0.21}] $x_footer_up [expr {$p2_bot + 0.21}]]

    # header_off: inverter output up to the header
    set x_header [cx MN7 d]
    mcon $x_header [expr {$n2_bot + 0.21}]
    set y_header [expr {$p2_bot + $hdr_inv_p_w / 2.0}]
    mcon $x_header $y_header
    strap m1 0.23 [list $x_header [expr {$n2_bot + 0.21}] $x_header $y_header]
    via1 $x_header $y_header

    # W3: write-back read and rail switches
    wd_rail vdd $rail_vdd2 $pitch
    set p3_bot [expr {$rail_vdd2 + 0.75}]
    set p3_top [expr {$p3_bot + $header_w}]
    # MP12 keeps the place it had beside a 1 um MP11, clear of the rbl line on metal 4
    chain [expr {0.75 + 0.145 + $rbl_inv_p_l / 2.0}] $p3_top top [list \
        [list MP11 pfet_01v8_hvt $rbl_inv_p_w $rbl_inv_p_l 0] \
        [list MP12 pfet_01v8_hvt $rd_inv_p_w $l h 0 0 [expr {1.0 - $rbl_inv_p_l}]]]
    chain 3.72 $p3_top top [list [list MP8 pfet_01v8 $header_w $l h]]
    set a3 [expr {$p3_top + 0.32}]
    set b3 [expr {$a3 + 0.5}]
    set c3 [expr {$b3 + 0.5}]
    set d3 [expr {$c3 + 0.5}]
    set n3_bot [expr {$d3 + 0.275}]
    chain [expr {0.75 + 0.145 + $rbl_inv_n_l / 2.0}] $n3_bot bottom [list \
        [list MN11 nfet_01v8_lvt $rbl_inv_n_w $rbl_inv_n_l 0]]
    # MN12 shares its grounded source with the capacitor, since MN11's source is rbl_foot
    chain [expr {4.21 - [shared_pitch $vcap_l $l] - [shared_pitch $l $vcap_l] - $share}] $n3_bot bottom [list \
        [list MN12 nfet_01v8 $rd_inv_n_w $l 0] \
        [list MC2 nfet_01v8 $vcap_w $vcap_l 0 0 0 $share] \
        [list MN8 nfet_01v8 $footer_w $l h]]
    set n3_top [expr {$n3_bot + max($footer_w, $vcap_w)}]

    # low-trip inverter on rbl: one poly across, contact on level c3
    lassign $term(MN11,g) gx0 gy0 gx1 gy1
    rect poly $gx0 $p3_top $gx1 $gy0
    polycon [cx MN11 g] $c3
    mcon $x_rbl4 $c3
    up4 $x_rbl4 $c3
    strap li 0.17 [list [cx MN11 g] $c3 $x_rbl4 $c3]

    # rbl_n: drains joined, to the rd inverter's gate on level b3
    set x_rbl_n [cx MP11 d]
    mcon $x_rbl_n [expr {$p3_top - 0.21}]
    mcon $x_rbl_n [expr {$n3_bot + 0.21}]
    strap m1 0.23 [list $x_rbl_n [expr {$p3_top - 0.21}] $x_rbl_n [expr {$n3_bot + 0.21}]]
    strap poly 0.15 [list [cx MP12 g] [edge MP12 g n] [cx MP12 g] $b3 [cx MN12 g] $b3 [cx MN12 g] [edge MN12 g s]]
    set x_rd_gate [expr {([cx MP12 g] + [cx MN12 g]) / 2.0}]
    polycon $x_rd_gate $b3
    rect poly [expr {[cx MN12 g] - 0.075}] [expr {$b3 - 0.165}] [expr {[cx MP12 g] + 0.075}] [expr {$b3 + 0.165}]
    mcon $x_rbl_n $b3
    strap li 0.17 [list $x_rbl_n $b3 $x_rd_gate $b3]

    # rd: drains joined on metal 1, down to W1 on metal 4
    set x_rd_p [cx MP12 d]
    set x_rd_n [cx MN12 d]
    mcon $x_rd_p [expr {$p3_top - 0.21}]
    mcon $x_rd_n [expr {$n3_bot + 0.21}]
    strap m1 0.23 [list $x_rd_p [expr {$p3_top - 0.21}] $x_rd_p $d3 $x_rd_n $d3 $x_rd_n [expr {$n3_bot + 0.21}]]
    up4 $x_rd_p $b3
    set y_rd_jog [expr {$rail_vss1 + 0.45}]
    strap m4 0.3 [list $x_rd_p $b3 $x_rd_p $y_rd_jog $x_rd1 $y_rd_jog $x_rd1 $a]

    # header and footer gates
    gate_contact MP8 n
    gate_contact MN8 s
    set x_header_up 2.0
    strap m2 0.2 [list $x_header $y_header $x_header $rail_vdd2 $x_header_up $rail_vdd2 $x_header_up $a3]
    stack2 $x_header_up $a3
    strap li 0.17 [list $x_header_up $a3 [cx MP8 gt] $a3]
    strap m2 0.2 [list $x_footer_up [expr {$p2_bot + 0.21}] $x_footer_up $d3]
    stack2 $x_footer_up $d3
    strap li 0.17 [list $x_footer_up $d3 [cx MN8 gb] $d3]

    # switches to the virtual rails
    set rail_vss3 [expr {$n3_top + 0.75}]
    set y_vvdd [expr {$p3_bot + $header_w / 2.0}]
    stack2 [cx MP8 d] $y_vvdd
    stack2 [cx MN8 d] [expr {$n3_bot + 0.5}]
    foreach name {MP11 MP12 MP8} {
        strap li 0.17 [list [cx $name s] [cy $name s] [cx $name s] $rail_vdd2]
    }
    foreach {name pin} {MN8 s MC2 d} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vss3]
    }

    # rbl_foot from the gate in W2 to MN11's source
    set y_foot3 [expr {$n3_bot + 0.21}]
    mcon [cx MN11 s] $y_foot3
    via1 [cx MN11 s] $y_foot3
    strap m2 0.14 [list [cx MN11 s] $y_foot3 $x_foot $y_foot3 $x_foot $y_foot]

    # rbl_n down to the gate's pull-ups in W2
    set x_rbl_n2 0.92
    set y_rbl_n3 [expr {$p3_top - 0.21}]
    set y_rbl_n2 [expr {$p2_bot + 0.21}]
    strap m1 0.23 [list $x_rbl_n $y_rbl_n3 $x_rbl_n2 $y_rbl_n3]
    via1 $x_rbl_n2 $y_rbl_n3
    mcon [cx MP14 d] $y_rbl_n2
    strap m1 0.23 [list [cx MP14 d] $y_rbl_n2 $x_rbl_n2 $y_rbl_n2]
    via1 $x_rbl_n2 $y_rbl_n2
    strap m2 0.14 [list $x_rbl_n2 $y_rbl_n2 $x_rbl_n2 $y_rbl_n3]

    # vvdd capacitor gate, from level c3 to the vvdd line
    set x_vcap [cx MC2 g]
    rect poly [expr {$x_vcap - 0.075}] $c3 [expr {$x_vcap + 0.075}] [edge MC2 g s]
    polycon $x_vcap $c3
    strap li 0.17 [list $x_vcap $c3 $x_vvdd $c3]
    stack2 $x_vvdd $c3

    # W4: vvss capacitor
    wd_rail vss $rail_vss3 $pitch
    set y_cap [expr {$rail_vss3 + 1.2}]
    chain [expr {$pitch / 2.0 - 1.29}] $y_cap bottom [list \
        [list MC1A pfet_01v8 $cap_w $cap_l h 0 1] \
        [list MC1B pfet_01v8 $cap_w $cap_l 0 0 1] \
        [list MC1C pfet_01v8 $cap_w $cap_l h 0 1]]
    set y_cap_gate [cy MC1A gb]
    strap li 0.17 [list [cx MC1A gb] $y_cap_gate $x_vvss $y_cap_gate]
    stack2 $x_vvss $y_cap_gate
    set rail_vdd3 [expr {$y_cap + $cap_w + 0.6}]
    foreach {name pin} {MC1A s MC1A d MC1B s MC1C d} {
        strap li 0.17 [list [cx $name $pin] [cy $name $pin] [cx $name $pin] $rail_vdd3]
    }
    wd_rail vdd $rail_vdd3 $pitch

    # wells
    set top [expr {$rail_vdd3 + 0.4}]
    rect nwell 0 0 $pitch [expr {$p1_top + 0.35}]
    rect nwell 0 [expr {$p2_bot - 0.35}] $pitch [expr {$p3_top + 0.35}]
    rect nwell 0 [expr {$y_cap - 0.7}] $pitch $top

    # supplies joining the rails, virtual rails down, long nets on metal 4
    strap m2 0.14 [list $x_vdd_low $rail_vdd1 $x_vdd_low $rail_vdd3]
    foreach y [list $rail_vdd1 $rail_vdd2 $rail_vdd3] {via1 $x_vdd_low $y}
    strap m2 0.14 [list $x_vss 0 $x_vss $top]
    strap m2 0.14 [list $x_vdd_edge 0 $x_vdd_edge $rail_vdd1]
    via1 $x_vdd_edge $rail_vdd1
    foreach y [list $rail_vss1 $rail_vss3] {via1 $x_vss $y}
    strap m2 0.14 [list $x_vvdd $y_vvdd $x_vvdd $top]
    strap m2 0.14 [list $x_vvss [expr {$n3_bot + 0.5}] $x_vvss $top]
    strap m4 0.3 [list $x_wbl4 $y_out $x_wbl4 $top]
    strap m4 0.3 [list $x_rbl4 0 $x_rbl4 $top]
    strap m4 0.3 [list $x_din4 0 $x_din4 $b]

    set wd(height) $top
    set wd(x_wbl4) $x_wbl4
    set wd(x_rbl4) $x_rbl4
    set wd(x_din4) $x_din4
    set wd(rail_vdd_top) $rail_vdd3
}
