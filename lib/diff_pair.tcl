# common-centroid differential pair in one row, with dummies and its own guard ring

namespace eval nanotagcells {
    variable pair_devices {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
}

# Every unit is a single-finger device of the same size. The row holds the
# dummies, the halves in ABBA groups, then the dummies again, so four units
# per half give ABBAABBA. The body rail is vss for an nfet pair and vdd for
# a pfet pair. Returns the cell's name.
proc nanotagcells::diff_pair {params} {
    variable devices
    variable pair_devices
    variable magdir
    variable grid
    set who diff_pair
    known $who $params {name device w l units dummies}

    set name [word $who $params name]
    set type [required $who $params device]
    if {$type ni $pair_devices} {
        error "$who: parameter device: unknown device '$type', expected one of [join $pair_devices {, }]"
    }
    set limits [dict get $devices $type]

    # one finger per unit, so a larger half takes more units instead
    set w [length $who $params w [dict get $limits wmin] 20.0]
    set l [length $who $params l [dict get $limits lmin] 20.0]
    set units [count $who $params units 2 8]
    if {$units % 2} {
        error "$who: parameter units = $units must be even, so that both halves share one centroid"
    }
    set dummies [count $who $params dummies 1 4]
    foreach cell [list $name ${name}_ring] {
        if {[cellname list exists $cell] ne "0"} {
            error "$who: parameter name: cell $cell exists already"
        }
    }

    set pfet [string match *pfet* $type]
    set body [expr {$pfet ? "vdd" : "vss"}]

    # row order
    set order [lrepeat $dummies D]
    for {set group 0} {$group < $units / 2} {incr group} {
        lappend order A B B A
    }
    lappend order {*}[lrepeat $dummies D]

    # one unit cell serves every place in the row
    file mkdir $magdir
    set parent [cellname list self]
    set saved_units [lindex [magic::units] 0]
    set unit [magic::gencell_makecell sky130::$type \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    cellname filepath $unit $magdir
    writeall force $unit
    set shape [unit_shape $unit]
    lassign [dict get $shape diffusion] dx1 - dx2 -
    lassign [dict get $shape extent] - low_y - high_y
    lassign [dict get $shape left] lx1 ly1 lx2 ly2
    lassign [dict get $shape right] rx1 ry1 rx2 ry2
    lassign [dict get $shape gate] gx1 gy1 gx2 gy2
    # units 0.5 um apart
    set pitch [expr {$dx2 - $dx1 + 100}]

    load $name
    magic::units internal

    # Bus rows, from the devices outwards: d1, s, d2 below and g1, g2
    # above. With s between the drain buses, each drain bus has s for one
    # neighbour.
    set bus_height 64
    set bus_step 120
    set rows [dict create]
    foreach net {d1 s d2} index {0 1 2} {
        dict set rows $net [expr {$low_y - 120 - $index * $bus_step}]
    }
    foreach net {g1 g2} index {0 1} {
        dict set rows $net [expr {$high_y + 120 + $index * $bus_step}]
    }
    set lowest [dict get $rows d2]
    set highest [dict get $rows g2]

    # Every strip runs through the whole bus field, and every riser to the
    # top gate bus, so that A and B units cross the same wires and differ
    # only in where their vias land.
    set places {}
    set index 0
    foreach role $order {
        set x [expr {$index * $pitch}]
        place $unit unit$index $x 0
        lappend places $x
        if {$role ne "D"} {
            set half [dict get {A 1 B 2} $role]
            set source [shift [list $lx1 $ly1 $lx2 $ly2] $x 0]
            set drain [shift [list $rx1 $ry1 $rx2 $ry2] $x 0]
            strip_down $source $lowest [dict get $rows s]
            strip_down $drain $lowest [dict get $rows d$half]
            set middle [expr {$x + ($gx1 + $gx2) / 2}]
            riser [list [expr {$middle - 23}] $gy1 [expr {$middle + 23}] $gy2] \
                $highest [dict get $rows g$half]
        }
        incr index
    }

    # ring box around the devices and the bus field
    set first [lindex $places 0]
    set last [lindex $places end]
    set margin 80
    set inner_x1 [expr {$first + $dx1 - $margin}]
    set inner_x2 [expr {$last + $dx2 + $margin}]
    set inner_y1 [expr {$lowest - 56 - $margin}]
    set inner_y2 [expr {$highest + 56 + $margin}]
    set ring 100

    # dummies: both strips and the gate pad tied on metal1, then to the ring
    set tie_y1 [expr {$ly2 - 12}]
    set tie_y2 $gy2
    set tie_left [expr {[lindex $places [expr {$dummies - 1}]] + $rx2}]
    set tie_right [expr {[lindex $places end-[expr {$dummies - 1}]] + $lx1}]
    paint_box metal1 [expr {$inner_x1 - $ring / 2}] $tie_y1 $tie_left $tie_y2
    paint_box metal1 $tie_right $tie_y1 [expr {$inner_x2 + $ring / 2}] $tie_y2

    # buses cross the ring to its outer edges
    set outer_x1 [expr {$inner_x1 - $ring}]
    set outer_x2 [expr {$inner_x2 + $ring}]
    set buses [dict create]
    dict for {net y} $rows {
        set rect [list $outer_x1 [expr {$y - $bus_height / 2}] $outer_x2 [expr {$y + $bus_height / 2}]]
        paint_box metal2 {*}$rect
        dict set buses $net $rect
    }

    # the n-well spans the inside of the ring and joins the ring's own
    if {$pfet} {
        paint_box nwell $inner_x1 $inner_y1 $inner_x2 $inner_y2
    }
    select clear

    set box [lmap value [list $inner_x1 $inner_y1 $inner_x2 $inner_y2] {expr {$value * $grid}}]
    set ring_cell [guard_ring [dict create name ${name}_ring box $box \
        type [expr {$pfet ? "ntap" : "ptap"}] width [expr {$ring * $grid}]]]
    load $name
    magic::units internal
    place $ring_cell ring 0 0

    # ports in the netlist's order, the body on a patch over the south segment
    set patch [list [expr {$inner_x1 + 100}] [expr {$inner_y1 - $ring + 20}] \
        [expr {$inner_x2 - 100}] [expr {$inner_y1 - 20}]]
    paint_box metal1 {*}$patch
    set port 1
    foreach net {d1 d2 g1 g2 s} {
        port_label $net metal2 [dict get $buses $net] $port
        incr port
    }
    port_label $body metal1 $patch $port
    select clear

    return [finish $name $parent $saved_units]
}

# Shapes of a single-finger unit in its own internal units: diffusion and
# extent outlines, the left and right diffusion strips on metal1, and the
# gate pad on metal1 above the diffusion.
proc nanotagcells::unit_shape {cell} {
    set shapes [shapes $cell]
    set diffusion [bounds [matching $shapes {^[pn]diff$}]]
    lassign $diffusion dx1 dy1 dx2 dy2
    set extent [bounds [matching $shapes {^([pn]diff|poly|metal1)$}]]

    set strips {}
    set pads {}
    foreach rect [components [concat [dict get $shapes metal1] [dict get $shapes viali]]] {
        lassign $rect x1 y1 x2 y2
        if {$y1 > $dy2} {
            lappend pads $rect
        } else {
            lappend strips $rect
        }
    }
    if {[llength $strips] != 2 || [llength $pads] != 1} {
        error "unit_shape: $cell does not have two diffusion strips and one gate pad on metal1"
    }
    set strips [lsort -integer -index 0 $strips]
    return [dict create diffusion $diffusion extent $extent \
        left [lindex $strips 0] right [lindex $strips 1] gate [lindex $pads 0]]
}

# a diffusion strip carried down to the lowest bus, with a via onto its own
proc nanotagcells::strip_down {strip lowest bus} {
    lassign $strip x1 y1 x2 y2
    paint_box metal1 $x1 [expr {$lowest - 56}] $x2 $y1
    via_at [expr {($x1 + $x2) / 2}] $bus
}

# a gate riser from the pad up to the highest bus, with a via onto its own
proc nanotagcells::riser {pad highest bus} {
    lassign $pad x1 y1 x2 y2
    paint_box metal1 $x1 $y1 $x2 [expr {$highest + 56}]
    via_at [expr {($x1 + $x2) / 2}] $bus
}

# A 0.26 um via1 with metal1 0.15 um past it above and below, which meets
# the directional enclosure on a 0.23 um strip.
proc nanotagcells::via_at {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 56}] [expr {$x + 26}] [expr {$y + 56}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
