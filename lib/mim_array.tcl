# MiM capacitors: cap_mim_m3_1 (metal3 under metal4) alone, or with a
# cap_mim_m3_2 (metal4 under metal5) stacked on it

# One unit through the kit's generator. Returns the cell's name.
proc nanotagcells::mim_unit {params} {
    variable magdir
    set who mim_unit
    known $who $params {w l}

    # side limits of the kit's generator
    set w [length $who $params w 2.0 30.0]
    set l [length $who $params l 2.0 30.0]

    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $w l $l nx 1 ny 1]
    file mkdir $magdir
    cellname filepath $cell $magdir
    writeall force $cell
    return $cell
}

# A cap_mim_m3_1 with a cap_mim_m3_2 of the same size over it. The metal4
# between them is the shared plate; the metal3 under and the metal5 over are
# tied together on the m3_1's bottom plate landing. Returns the cell's name.
#
# The m3_2 is turned a quarter anticlockwise so that its own bottom plate
# landing (via4 up to a metal5 stub, on the shared plate's net) runs along the
# top, away from the m3_1's landing on the right. Its capm2 ends on the right
# edge of the m3_1's top contact, because capm2 must not stop over that
# contact, and the landing then keeps the 1.34 um from capm2 that unrelated
# metal4 needs.
proc nanotagcells::mim_stack {params} {
    variable magdir
    set who mim_stack
    known $who $params {w l}

    set w [length $who $params w 2.0 30.0]
    set l [length $who $params l 2.0 30.0]
    set name [string map {. p} [format "mim_stack_w%g_l%g" $w $l]]

    # the m3_2 is drawn l by w, since the quarter turn swaps its sides
    set lower [mim_unit [dict create w $w l $l]]
    set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 \
        w $l l $w nx 1 ny 1]
    cellname filepath $upper $magdir
    writeall force $upper

    if {[cellname list exists $name] ne "0"} {
        cellname filepath $name $magdir
        writeall force $name
        return $name
    }

    # where the m3_2 goes, from its shapes turned as getcell turns them at 270
    set turn {0 -1 0 1 0 0}
    set lower_plates [plates $lower]
    set upper_shapes [shapes $upper]
    lassign [bounds [dict get [shapes $lower] mimcapcontact]] - - contact_x2 -
    lassign [dict get $lower_plates cap] - cap_y1 - cap_y2
    lassign [dict get $lower_plates stub] stub_x1 stub_y1 - stub_y2
    lassign [transformed [bounds [matching $upper_shapes {^mimcap2(contact)?$}]] $turn] - cap2_y1 cap2_x2 -
    lassign [transformed [bounds [dict get $upper_shapes mimcap2contact]] $turn] - - top_x2 -
    set dx [expr {$contact_x2 - $cap2_x2}]
    set dy [expr {$cap_y1 - $cap2_y1}]

    set parent [cellname list self]
    set units [lindex [magic::units] 0]
    load $name
    magic::units internal
    place $lower lower 0 0
    place $upper upper $dx $dy 270

    # vss tie at the middle height: the landing widened to a 1.18 um via4,
    # and a 1.6 um metal5 strip from the m3_2's top plate to 0.12 um past the via
    set via_x2 [expr {$stub_x1 + 236}]
    set middle [expr {($cap_y1 + $cap_y2) / 2}]
    paint_box metal4 $stub_x1 $stub_y1 $via_x2 $stub_y2
    paint_box via4 $stub_x1 [expr {$middle - 118}] $via_x2 [expr {$middle + 118}]
    paint_box metal5 [expr {$top_x2 + $dx - 320}] [expr {$middle - 160}] \
        [expr {$via_x2 + 24}] [expr {$middle + 160}]
    select clear

    cellname filepath $name $magdir
    writeall force $name
    magic::units $units
    if {$parent ne "" && $parent ne "(UNNAMED)"} {
        load $parent
    }
    return $name
}

# Plates of a unit or a stack in the cell's internal units:
#   cap     outline of the capm and capm2 layers
#   bottom  outline of the metal3 plate
#   top     metal4 over the top plate contact (in a stack, the middle plate)
#   stub    metal4 landing of the bottom plate (joins metal3 through via3)
#   outline the cell's extent
proc nanotagcells::plates {cell} {
    set shapes [shapes $cell]
    set cap [bounds [matching $shapes {^mimcap2?(contact)?$}]]
    set bottom [bounds [matching $shapes {^(metal3|via3|mimcap|mimcapcontact)$}]]
    lassign [bounds [dict get $shapes mimcapcontact]] cx1 cy1 cx2 cy2

    # metal4 is stored in pieces around the contacts
    set top {}
    set stub {}
    foreach rect [components [matching $shapes {^(metal4|via3|via4|mimcapcontact|mimcap2|mimcap2contact)$}]] {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $cx1 && $x1 < $cx2 && $y2 > $cy1 && $y1 < $cy2} {
            lappend top $rect
        } else {
            lappend stub $rect
        }
    }
    if {[llength $top] != 1 || [llength $stub] > 1} {
        error "plates: $cell does not have one top plate and at most one bottom plate landing on metal4"
    }
    set top [lindex $top 0]
    set stub [lindex $stub 0]
    set outline [bounds [matching $shapes .]]
    return [dict create cap $cap bottom $bottom top $top stub $stub outline $outline]
}
