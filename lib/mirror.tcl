# cascode current mirror with a low-voltage cascode bias

namespace eval nanotagcells {
    # rail and guard ring of each device the mirror draws
    variable mirror_devices {
        sky130_fd_pr__pfet_01v8_lvt {rail vdd ring ntap}
        sky130_fd_pr__nfet_01v8_lvt {rail vss ring ptap}
    }
}

# Reference (A) and output (B) units of the mirror row, left to right. The
# left half is spread evenly and mirrored, so both branches share a centroid
# when both counts are even.
proc nanotagcells::mirror_order {reference output} {
    if {$reference % 2 == 0 && $output % 2 == 0} {
        set half [mirror_spread [expr {$reference / 2}] [expr {$output / 2}]]
        return [concat $half [lreverse $half]]
    }
    return [mirror_spread $reference $output]
}

proc nanotagcells::mirror_spread {reference output} {
    set order {}
    set total [expr {$reference + $output}]
    for {set i 0} {$i < $total} {incr i} {
        set before [expr {int(floor(double($i) * $reference / $total + 0.5))}]
        set after [expr {int(floor(double($i + 1) * $reference / $total + 0.5))}]
        lappend order [expr {$after > $before ? "A" : "B"}]
    }
    return $order
}

# One finger of a kit device, its gate contacted on one side. Returns the
# cell's name and, in its own coordinates, the diffusion, the left and right
# metal1 strips and the gate pad.
proc nanotagcells::mirror_unit {type w l side} {
    variable magdir
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::$type \
        w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}] \
        viagt [expr {100 * $top}] viagb [expr {100 * !$top}] viagl 0 viagr 0]
    file mkdir $magdir
    cellname filepath $cell $magdir
    writeall force $cell

    set shapes [shapes $cell]
    set diffusion [bounds [matching $shapes {^[pn]diff$}]]
    lassign $diffusion - dy1 - dy2
    set strips {}
    set pad {}
    foreach rect [components [matching $shapes {^(metal1|viali)$}]] {
        lassign $rect - y1 - y2
        if {$y1 >= $dy1 - 20 && $y2 <= $dy2 + 20} {
            lappend strips $rect
        } else {
            lappend pad $rect
        }
    }
    set strips [lsort -integer -index 0 $strips]
    if {[llength $strips] != 2 || [llength $pad] != 1} {
        error "mirror: $cell does not have two strips and one gate pad"
    }
    return [dict create cell $cell diffusion $diffusion \
        left [lindex $strips 0] right [lindex $strips 1] pad [lindex $pad 0] \
        outline [bounds [matching $shapes {^(nwell|poly|[pn]diff|locali|metal1)$}]]]
}

# via1 and via2 with their metal grown 0.15 um past the cut on two sides,
# more than the directional enclosure asks for
proc nanotagcells::mirror_via1 {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 56}] [expr {$x + 26}] [expr {$y + 56}]
    paint_box metal2 [expr {$x - 56}] [expr {$y - 32}] [expr {$x + 56}] [expr {$y + 32}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc nanotagcells::mirror_via2 {x y} {
    paint_box metal2 [expr {$x - 73}] [expr {$y - 32}] [expr {$x + 73}] [expr {$y + 32}]
    paint_box metal3 [expr {$x - 53}] [expr {$y - 53}] [expr {$x + 53}] [expr {$y + 53}]
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc nanotagcells::mirror {params} {
    variable magdir
    variable mirror_devices
    set who mirror
    known $who $params {name device w l cascode_w cascode_l bias_w bias_l fingers ratio dummies}

    set name [word $who $params name]
    set type [required $who $params device]
    if {![dict exists $mirror_devices $type]} {
        error "$who: parameter device: unknown device '$type', must be one of [join [dict keys $mirror_devices] {, }]"
    }
    set lmin [dict get $nanotagcells::devices $type lmin]

    # The widths hold the metal2 buses that cross the rows: the rail over
    # the mirror row, ref and out over the cascode row.
    set w [length $who $params w 0.55 20]
    set l [length $who $params l $lmin 20]
    set cascode_w [length $who $params cascode_w 1.25 20]
    set cascode_l [length $who $params cascode_l $lmin 20]
    set bias_w [length $who $params bias_w 0.42 20]
    set bias_l [length $who $params bias_l $lmin 20]
    set fingers [count $who $params fingers 1 16]
    set ratio [count $who $params ratio 1 8]
    set dummies [count $who $params dummies 1 4]

    foreach cell [list $name ${name}_ring] {
        if {[cellname list exists $cell] ne "0"} {
            error "$who: parameter name: cell $cell exists already"
        }
    }
    set rail [dict get $mirror_devices $type rail]
    set ring_type [dict get $mirror_devices $type ring]

    # unit cells: gates face away from the gap between the rows
    set mirror [mirror_unit $type $w $l bottom]
    set cascode [mirror_unit $type $cascode_w $cascode_l top]
    set bias [mirror_unit $type $bias_w $bias_l bottom]

    set order [mirror_order $fingers [expr {$fingers * $ratio}]]
    set columns [concat [lrepeat $dummies D] $order [lrepeat $dummies D]]
    set count [llength $columns]
    set first $dummies
    set last [expr {$count - $dummies - 1}]

    set parent [cellname list self]
    set units [lindex [magic::units] 0]
    load $name
    magic::units internal
    drc off

    # Columns share the x of their right strips, which are the mirror
    # drain and the cascode source, so one metal1 link joins them.
    set margin 120
    set ring_um 0.6
    set gap 120
    set widths {}
    foreach unit [list $mirror $cascode] {
        lassign [dict get $unit outline] ox1 - ox2 -
        lappend widths [expr {$ox2 - $ox1}]
    }
    set pitch [expr {[tcl::mathfunc::max {*}$widths] + $gap}]
    set reach 0
    foreach unit [list $mirror $cascode] {
        lassign [dict get $unit outline] ox1 - - -
        lassign [dict get $unit right] rx1 - rx2 -
        set reach [expr {max($reach, ($rx1 + $rx2) / 2 - $ox1)}]
    }
    set x0 [expr {$margin + $reach}]
    set link_x {}
    for {set k 0} {$k < $count} {incr k} {
        lappend link_x [expr {$x0 + $k * $pitch}]
    }

    # mirror row, gate bus at the bottom
    lassign [dict get $mirror pad] - mpy1 - -
    lassign [dict get $mirror diffusion] - mdy1 - mdy2
    lassign [dict get $mirror right] mrx1 - mrx2 -
    set mirror_y [expr {$margin + 40 - $mpy1}]
    set mirror_dx [expr {-($mrx1 + $mrx2) / 2}]

    # the gap: x1 below x2, 0.5 um from either row
    set mirror_top [expr {$mirror_y + $mdy2}]
    set bus_x1 [expr {$mirror_top + 132}]
    set bus_x2 [expr {$bus_x1 + 144}]

    # cascode row and its gate bus
    lassign [dict get $cascode diffusion] - cdy1 - cdy2
    lassign [dict get $cascode right] crx1 - crx2 -
    lassign [dict get $cascode pad] - cpy1 - cpy2
    set cascode_y [expr {$bus_x2 + 132 - $cdy1}]
    set cascode_dx [expr {-($crx1 + $crx2) / 2}]
    set cascode_middle [expr {$cascode_y + ($cdy1 + $cdy2) / 2}]
    set bus_ref [expr {$cascode_middle - 67}]
    set bus_out [expr {$cascode_middle + 67}]

    # place the rows
    set k 0
    foreach x $link_x {
        nanotagcells::place [dict get $mirror cell] mirror$k [expr {$x + $mirror_dx}] $mirror_y
        nanotagcells::place [dict get $cascode cell] cascode$k [expr {$x + $cascode_dx}] $cascode_y
        incr k
    }

    # gate buses over the active pads; the bias pad sits in the top of the casc bus
    # so that its poly stays 0.21 um from the cascode poly
    lassign [dict get $mirror pad] mpx1 mpy1 mpx2 mpy2
    set first_x [lindex $link_x $first]
    set last_x [lindex $link_x $last]
    set ref_gate [list [expr {$first_x + $mirror_dx + $mpx1}] [expr {$mirror_y + $mpy1 - 40}] \
        [expr {$last_x + $mirror_dx + $mpx2}] [expr {$mirror_y + $mpy2}]]
    paint_box metal1 {*}$ref_gate
    lassign [dict get $cascode pad] cpx1 - cpx2 -
    set casc_gate [list [expr {$first_x + $cascode_dx + $cpx1}] [expr {$cascode_y + $cpy1}] \
        [expr {$last_x + $cascode_dx + $cpx2}] [expr {$cascode_y + $cpy2 + 140}]]
    paint_box metal1 {*}$casc_gate

    # drains and sources of the active columns
    lassign [dict get $mirror left] mlx1 - mlx2 -
    lassign [dict get $cascode left] clx1 - clx2 -
    set mirror_middle [expr {$mirror_y + ($mdy1 + $mdy2) / 2}]
    for {set k $first} {$k <= $last} {incr k} {
        set x [lindex $link_x $k]
        set branch [lindex $columns $k]
        paint_box metal1 [expr {$x - 23}] [expr {$mirror_y + $mdy2 - 10}] [expr {$x + 23}] [expr {$cascode_y + $cdy1 + 10}]
        mirror_via1 $x [expr {$branch eq "A" ? $bus_x1 : $bus_x2}]
        mirror_via1 [expr {$x + $mirror_dx + ($mlx1 + $mlx2) / 2}] $mirror_middle
        mirror_via1 [expr {$x + $cascode_dx + ($clx1 + $clx2) / 2}] [expr {$branch eq "A" ? $bus_ref : $bus_out}]
    }

    # dummies tied to the ring at both row ends, every terminal on the rail
    set blocks {}
    foreach {unit y dx} [list $mirror $mirror_y $mirror_dx $cascode $cascode_y $cascode_dx] {
        lassign [bounds [list [dict get $unit left] [dict get $unit right] [dict get $unit pad]]] bx1 by1 bx2 by2
        set inner_left [expr {[lindex $link_x [expr {$first - 1}]] + $dx + $bx2}]
        set inner_right [expr {[lindex $link_x [expr {$last + 1}]] + $dx + $bx1}]
        lappend blocks [list $inner_left [expr {$y + $by1}] [expr {$y + $by2}] $inner_right]
    }

    # bias device over the middle of the casc bus, its drain joined to its gate
    lassign [dict get $bias pad] bpx1 bpy1 bpx2 bpy2
    lassign [dict get $bias right] brx1 bry1 brx2 -
    lassign [dict get $bias left] blx1 - blx2 bly2
    lassign $casc_gate gx1 - gx2 gy2
    set bias_x [expr {($gx1 + $gx2) / 2 - ($bpx1 + $bpx2) / 2}]
    set bias_y [expr {$gy2 - $bpy2}]
    nanotagcells::place [dict get $bias cell] bias $bias_x $bias_y
    paint_box metal1 [expr {$bias_x + $bpx2 - 20}] [expr {$bias_y + $bpy1}] [expr {$bias_x + $brx2}] [expr {$bias_y + $bry1 + 10}]

    # metal2 buses: rail over the mirror row, x1 and x2 in the gap, ref and out over the cascodes
    set ring_width [units $ring_um]
    set bus_left [expr {$first_x + min($mirror_dx + $mlx1, $cascode_dx + $clx1) - 60}]
    set bus_right [expr {$last_x + 60}]
    foreach {net y} [list x1 $bus_x1 x2 $bus_x2 ref $bus_ref out $bus_out] {
        set bus($net) [list $bus_left [expr {$y - 32}] $bus_right [expr {$y + 32}]]
        paint_box metal2 {*}$bus($net)
    }

    # ring box
    set outlines [list [shift [dict get $bias outline] $bias_x $bias_y] $casc_gate]
    foreach {unit y dx} [list $mirror $mirror_y $mirror_dx $cascode $cascode_y $cascode_dx] {
        lappend outlines [shift [dict get $unit outline] [expr {[lindex $link_x end] + $dx}] $y]
    }
    lassign [bounds $outlines] - - right top
    set box_x2 [expr {$right + $margin}]
    set box_y2 [expr {$top + $margin}]
    set overlap [expr {$ring_width / 2}]

    # rail bus ends on the east side of the ring
    set bus(rail) [list $bus_left [expr {$mirror_middle - 32}] [expr {$box_x2 + $overlap}] [expr {$mirror_middle + 32}]]
    paint_box metal2 {*}$bus(rail)
    mirror_via1 [expr {$box_x2 + $overlap}] $mirror_middle

    # dummy blocks run into the west and east sides
    foreach block $blocks {
        lassign $block inner_left y1 y2 inner_right
        paint_box metal1 [expr {-$overlap}] $y1 $inner_left $y2
        paint_box metal1 $inner_right $y1 [expr {$box_x2 + $overlap}] $y2
    }

    # bias source up into the north side
    paint_box metal1 [expr {$bias_x + $blx1}] [expr {$bias_y + $bly2 - 10}] \
        [expr {$bias_x + $blx2}] [expr {$box_y2 + $overlap}]

    # ref from the cascode drains down to the mirror gates on metal3
    set drop_x [expr {($first_x + $last_x) / 2 + $mirror_dx}]
    set gate_y [expr {([lindex $ref_gate 1] + [lindex $ref_gate 3]) / 2}]
    mirror_via1 $drop_x $gate_y
    mirror_via2 $drop_x $gate_y
    mirror_via2 $drop_x $bus_ref
    paint_box metal3 [expr {$drop_x - 53}] $gate_y [expr {$drop_x + 53}] $bus_ref

    if {$rail eq "vdd"} {
        paint_box nwell [expr {-$ring_width - 36}] [expr {-$ring_width - 36}] \
            [expr {$box_x2 + $ring_width + 36}] [expr {$box_y2 + $ring_width + 36}]
    }

    # ports in netlist order, and the inner nodes for LVS
    port_label ref metal2 $bus(ref) 1
    port_label out metal2 $bus(out) 2
    port_label casc metal1 $casc_gate 3
    port_label $rail metal2 $bus(rail) 4
    port_label x1 metal2 $bus(x1)
    port_label x2 metal2 $bus(x2)

    # guard ring
    set grid $nanotagcells::grid
    guard_ring [dict create name ${name}_ring type $ring_type width $ring_um \
        box [list 0 0 [format %.3f [expr {$box_x2 * $grid}]] [format %.3f [expr {$box_y2 * $grid}]]]]
    load $name
    magic::units internal
    nanotagcells::place ${name}_ring ring 0 0

    select clear
    return [finish $name $parent $units]
}
