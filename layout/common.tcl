set grid 0.005

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc put_box {x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    put_box $x0 $y0 $x1 $y1
    paint $layer
}

# manhattan path of the given width through a list of x y points
proc strap {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# contacts and vias through the kit's own procedures, centred on x y;
# those procedures read the box in internal units
proc mcon {x y {direction vert}} {
    put_box [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    units internal
    sky130::mcon_draw $direction
    units microns
}

proc via1 {x y} {
    put_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    units internal
    sky130::via1_draw
    units microns
}

proc via2 {x y} {
    put_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    units internal
    sky130::via2_draw
    units microns
}

proc via3 {x y} {
    put_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    units internal
    sky130::via3_draw
    units microns
}

# li to m2 and li to m3 stacks
proc stack2 {x y} {
    mcon $x $y
    via1 $x $y
}

proc stack3 {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# metal 1 to metal 4
proc up4 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
}

# poly contact with its li, the poly head narrow along x to clear gates at 0.44 um pitch
proc polycon {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# substrate and well taps of the given size, with li over the contact
proc ptap {x0 y0 x1 y1} {
    rect psd [expr {$x0 - 0.125}] [expr {$y0 - 0.125}] [expr {$x1 + 0.125}] [expr {$y1 + 0.125}]
    rect psc $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
}

proc ntap {x0 y0 x1 y1} {
    rect nsd [expr {$x0 - 0.125}] [expr {$y0 - 0.125}] [expr {$x1 + 0.125}] [expr {$y1 + 0.125}]
    rect nsc $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
}

proc pin {name layer x y} {
    put_box $x $y $x $y
    label $name c $layer
    port make
}

# start a new cell, or reopen one
proc begin_cell {name} {
    global edit_cell
    set edit_cell $name
    load $name
    units microns
}

# kit devices: one cell for each parameter set, placed by its gate centre

set device_cells [dict create]

array set gate_layer {
    nfet_01v8 nfet nfet_01v8_lvt nfetlvt
    pfet_01v8 pfet pfet_01v8_hvt pfethvt pfet_01v8_lvt pfetlvt
}

proc device_cell {type w l topc botc} {
    global device_cells
    set key "$type $w $l $topc $botc"
    if {![dict exists $device_cells $key]} {
        # the kit's procedures measure the box in internal units
        units internal
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 m 1 \
            guard 0 topc $topc botc $botc viasrc 0 viadrn 0 viagate 0 full_metal 0]
        units microns
        dict set device_cells $key $cell
    }
    return [device_geometry [dict get $device_cells $key] $type]
}

# gate, contacts and outline of a device cell as it stands now
proc device_geometry {cell type} {
    global gate_layer
    load $cell
    units microns
    select top cell
    set outline [box values]
    select clear
    select area $gate_layer($type)
    set gate [select bbox]
    select clear
    if {[string match n* $type]} {set contact ndc} else {set contact pdc}
    select area $contact
    set diffc [select bbox]
    select clear
    select area pc
    set poly_contacts [select bbox]
    select clear
    if {[lindex $poly_contacts 2] - [lindex $poly_contacts 0] <= 0} {set poly_contacts ""}
    load $::edit_cell
    units microns
    return [dict create cell $cell outline $outline gate $gate diffc $diffc pc $poly_contacts]
}

# orientation: 0 keeps the drain on the left and the top contact on top,
# h mirrors left to right, v top to bottom, 180 both
proc transform {orient x y} {
    switch $orient {
        0 {return [list $x $y]}
        h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
    }
}

proc transform_rect {orient x0 y0 x1 y1 dx dy} {
    lassign [transform $orient $x0 $y0] ax ay
    lassign [transform $orient $x1 $y1] bx by
    return [list [expr {min($ax, $bx) + $dx}] [expr {min($ay, $by) + $dy}] \
        [expr {max($ax, $bx) + $dx}] [expr {max($ay, $by) + $dy}]]
}

# place a device with its gate centre at x y; the terminals are kept in
# term(NAME,PIN) as li rectangles: d, s, gt (top contact), gb (bottom contact),
# and g the gate itself
proc mos {name type w l x y {orient 0} {topc 1} {botc 0}} {
    global term
    set info [device_cell $type $w $l $topc $botc]
    lassign [dict get $info gate] gx0 gy0 gx1 gy1
    set gxc [expr {($gx0 + $gx1) / 2.0}]
    set gyc [expr {($gy0 + $gy1) / 2.0}]
    lassign [transform $orient $gxc $gyc] tx ty
    set dx [expr {$x - $tx}]
    set dy [expr {$y - $ty}]
    lassign [dict get $info outline] ox0 oy0 ox1 oy1
    lassign [transform_rect $orient $ox0 $oy0 $ox1 $oy1 $dx $dy] lx ly
    put_box $lx $ly $lx $ly
    # flattened into the block, so that neighbouring devices can share diffusion
    set instance [getcell [dict get $info cell] $orient]
    select cell $instance
    flatten -doinplace
    select clear
    lassign [dict get $info diffc] cx0 cy0 cx1 cy1
    set term($name,type) $type
    set term($name,g) [transform_rect $orient $gx0 $gy0 $gx1 $gy1 $dx $dy]
    set drain_x [expr {$gx0 - 0.145}]
    set source_x [expr {$gx1 + 0.145}]
    set ly0 [expr {$cy0 - 0.08}]
    set ly1 [expr {$cy1 + 0.08}]
    set term($name,d) [transform_rect $orient [expr {$drain_x - 0.085}] $ly0 [expr {$drain_x + 0.085}] $ly1 $dx $dy]
    set term($name,s) [transform_rect $orient [expr {$source_x - 0.085}] $ly0 [expr {$source_x + 0.085}] $ly1 $dx $dy]
    set pcs [dict get $info pc]
    if {$pcs ne ""} {
        lassign $pcs px0 py0 px1 py1
        set top_y [expr {$py1 - 0.085}]
        set bottom_y [expr {$py0 + 0.085}]
        set pcx0 [expr {$gxc - 0.175}]
        set pcx1 [expr {$gxc + 0.175}]
        foreach {pin flag py} [list gt $topc $top_y gb $botc $bottom_y] {
            if {!$flag} continue
            set rectangle [transform_rect $orient $pcx0 [expr {$py - 0.085}] $pcx1 [expr {$py + 0.085}] $dx $dy]
            # the contact named for its side after the orientation
            lassign $rectangle rx0 ry0 rx1 ry1
            if {($ry0 + $ry1) / 2.0 > $y} {set term($name,gt) $rectangle} else {set term($name,gb) $rectangle}
        }
    }
    return $name
}

# centre, edges and extent of a terminal
proc cx {name pin} {
    global term
    lassign $term($name,$pin) x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}
proc cy {name pin} {
    global term
    lassign $term($name,$pin) x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}
proc edge {name pin side} {
    global term
    lassign $term($name,$pin) x0 y0 x1 y1
    switch $side {w {return $x0} s {return $y0} e {return $x1} n {return $y1}}
}

# spacing of gate centres for two devices that share one diffusion contact
proc shared_pitch {l0 l1} {
    return [expr {$l0 / 2.0 + 0.29 + $l1 / 2.0}]
}

# devices in one diffusion, left to right, the first gate centred on x0;
# each entry is {name type w l orient topc botc extra}, where orient 0 puts
# the drain on the left and h the source, and extra lengthens the shared
# contact before the device; align is bottom or top, at y
proc chain {x0 y align entries} {
    set x $x0
    set previous ""
    foreach entry $entries {
        lassign $entry name type w l orient topc botc extra
        if {$orient eq ""} {set orient 0}
        if {$topc eq ""} {set topc 0}
        if {$botc eq ""} {set botc 0}
        if {$extra eq ""} {set extra 0}
        if {$previous ne ""} {
            set x [expr {$x + [shared_pitch $previous $l] + $extra}]
        }
        if {$align eq "bottom"} {
            set gy [expr {$y + $w / 2.0}]
        } else {
            set gy [expr {$y - $w / 2.0}]
        }
        mos $name $type $w $l $x $gy $orient $topc $botc
        set previous $l
    }
    return $x
}

# report Magic's DRC on the cell being edited
proc report_drc {} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "drc errors: $count"
    if {$count > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "  [llength $boxes] x $rule: [lrange $boxes 0 5]"
        }
    }
    return $count
}

# place a block with its own origin at x y
proc place_cell {cell x y {orient 0}} {
    load $cell
    units microns
    select top cell
    lassign [box values] x0 y0 x1 y1
    load $::edit_cell
    units microns
    lassign [transform_rect $orient $x0 $y0 $x1 $y1 $x $y] lx ly
    put_box $lx $ly $lx $ly
    set instance [getcell $cell $orient]
    select clear
    return $instance
}

# own gate contact at the north or south end of a gate, clear of the diffusion
# by the licon rules (0.32 um to the centre on p diffusion, 0.275 on n)
proc gate_contact {name side {distance ""}} {
    global term
    if {$distance eq ""} {
        if {[string match p* $term($name,type)]} {set distance 0.32} else {set distance 0.275}
    }
    lassign $term($name,g) x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    if {$side eq "n"} {
        set y [expr {$y1 + $distance}]
        rect poly $x0 $y1 $x1 $y
        set pin gt
    } else {
        set y [expr {$y0 - $distance}]
        rect poly $x0 $y $x1 $y0
        set pin gb
    }
    polycon $x $y
    set term($name,$pin) [list [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]]
}

# li from a gate contact to a strap level, as wide as the contact to leave no notch
proc li_drop {x y0 y1} {
    rect li [expr {$x - 0.165}] [expr {min($y0, $y1) - 0.085}] [expr {$x + 0.165}] [expr {max($y0, $y1) + 0.085}]
}
