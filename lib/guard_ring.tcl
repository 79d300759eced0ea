# guard ring of tap on locali and metal1, drawn as four named segments:
# p+ tap to vss, or n+ tap in n-well to vdd

# Draws cell NAME holding the segments NAME_north, _south, _east and _west
# around the inner box (um, in the parent's coordinates). The ring's outer
# edge is the inner box grown by width. Returns the cell's name.
proc nanotagcells::guard_ring {params} {
    variable magdir
    set who guard_ring
    known $who $params {name box type width}

    set name [word $who $params name]
    lassign [area $who $params box] x1 y1 x2 y2
    set type [choice $who $params type {ptap ntap}]

    # the tap must hold a 0.17 um contact with 0.12 um of tap around it
    set width [length $who $params width 0.41 10.0]

    set x1 [units $x1]; set y1 [units $y1]; set x2 [units $x2]; set y2 [units $y2]
    set ring [units $width]
    set outer_x1 [expr {$x1 - $ring}]
    set outer_y1 [expr {$y1 - $ring}]
    set outer_x2 [expr {$x2 + $ring}]
    set outer_y2 [expr {$y2 + $ring}]

    # north and south run the full width; east and west fit between them
    set segments [dict create \
        north [list $outer_x1 $y2 $outer_x2 $outer_y2 horizontal] \
        south [list $outer_x1 $outer_y1 $outer_x2 $y1 horizontal] \
        east  [list $x2 $y1 $outer_x2 $y2 vertical] \
        west  [list $outer_x1 $y1 $x1 $y2 vertical]]

    foreach cell [list $name ${name}_north ${name}_south ${name}_east ${name}_west] {
        if {[cellname list exists $cell] ne "0"} {
            error "$who: parameter name: cell $cell exists already"
        }
    }

    file mkdir $magdir
    set parent [cellname list self]
    dict for {side segment} $segments {
        set cell ${name}_$side
        load $cell
        tap_segment $type {*}$segment
        cellname filepath $cell $magdir
        writeall force $cell
    }

    load $name
    dict for {side segment} $segments {
        place ${name}_$side $side 0 0
    }
    return [finish $name $parent]
}

# One straight piece of tap with contacts, locali and metal1. The contact
# rows stop 0.3 um short of the piece's ends, so that abutting pieces only
# meet in tap and metal. An n+ piece sits in n-well 0.18 um larger all round.
proc nanotagcells::tap_segment {type x1 y1 x2 y2 direction} {
    set diffusion [dict get {ptap psubdiff ntap nsubdiff} $type]
    if {$type eq "ntap"} {
        paint_box nwell [expr {$x1 - 36}] [expr {$y1 - 36}] [expr {$x2 + 36}] [expr {$y2 + 36}]
    }
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box locali $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2

    set cut 34
    if {$direction eq "horizontal"} {
        set middle [expr {($y1 + $y2) / 2}]
        set a [expr {$x1 + 60}]; set b [expr {$middle - $cut / 2}]
        set c [expr {$x2 - 60}]; set d [expr {$b + $cut}]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        set a [expr {$middle - $cut / 2}]; set b [expr {$y1 + 60}]
        set c [expr {$a + $cut}]; set d [expr {$y2 - 60}]
    }
    paint_box ${diffusion}cont $a $b $c $d
    paint_box viali $a $b $c $d
}
