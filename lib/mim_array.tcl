# MiM capacitors (cap_mim_m3_1): bottom plate on metal3, top plate on metal4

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

# Plates of a unit in the cell's internal units:
#   cap     outline of the capm layer
#   bottom  outline of the metal3 plate
#   top     metal4 over the top plate contact
#   stub    metal4 landing of the bottom plate (joins metal3 through via3)
#   outline the cell's extent
proc nanotagcells::plates {cell} {
    set shapes [shapes $cell]
    set cap [bounds [matching $shapes {^mimcap(contact)?$}]]
    set bottom [bounds [matching $shapes {^(metal3|via3|mimcap|mimcapcontact)$}]]
    lassign [bounds [dict get $shapes mimcapcontact]] cx1 cy1 cx2 cy2

    # metal4 is stored in pieces around the contacts
    set top {}
    set stub {}
    foreach rect [components [matching $shapes {^(metal4|via3|mimcapcontact)$}]] {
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
    set outline [bounds [concat [list $cap $bottom $top] [expr {$stub eq {} ? {} : [list $stub]}]]]
    return [dict create cap $cap bottom $bottom top $top stub $stub outline $outline]
}
