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

    return [finish $name $parent $units]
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

# Array of equal cap_mim_m3_1 units in two groups A and B, inside rings of
# dummy units and a p-tap guard ring. Every active bottom plate is on bot,
# A's top plates on a, B's on b, and the dummies' plates on vss. The
# assignment is one string per row, top row first, of A, B and D (a dummy
# inside the active part). Returns the cell's name.
proc nanotagcells::mim_array {params} {
    set who mim_array
    known $who $params {name device w l rows columns assignment dummies track}

    set name [word $who $params name]
    if {![dict exists $params device]} {
        dict set params device sky130_fd_pr__cap_mim_m3_1
    }
    set device [required $who $params device]
    if {$device ne "sky130_fd_pr__cap_mim_m3_1"} {
        error "$who: parameter device: unknown device '$device'"
    }
    set w [length $who $params w 2.0 30.0]
    set l [length $who $params l 2.0 30.0]
    set rows [count $who $params rows 1 32]
    set columns [count $who $params columns 1 32]
    set dummies [count $who $params dummies 1 4]

    # The ratio's error is the difference of a's wiring per A unit and b's
    # wiring, so a's tracks are widened until the two match.
    set track [length $who $params track 0.3 10.0]
    set groups [assignment $who $params $rows $columns]

    foreach cell [list $name ${name}_ring] {
        if {[cellname list exists $cell] ne "0"} {
            error "$who: parameter name: cell $cell exists already"
        }
    }

    set unit [mim_unit [dict create w $w l $l]]
    set plates [plates $unit]
    lassign [dict get $plates bottom] bx1 by1 bx2 by2
    lassign [dict get $plates top] tx1 ty1 tx2 ty2
    lassign [dict get $plates stub] sx1 - - -

    # spacings in internal units
    set column_gap 300
    set track_gap 200
    set a_width [units $track]
    set b_width 80
    set track_space 600
    set tap_width 200
    set spine_width 200
    set margin 300

    # grid of the whole array, dummies included, rows counted from the bottom
    set grid_rows [expr {$rows + 2 * $dummies}]
    set grid_columns [expr {$columns + 2 * $dummies}]
    set plate_width [expr {$bx2 - $bx1}]
    set plate_height [expr {$by2 - $by1}]
    set channel [expr {2 * $track_gap + $a_width + $track_space + $b_width}]
    set pitch_x [expr {$plate_width + $column_gap}]
    set pitch_y [expr {$plate_height + $channel}]
    set left [expr {$margin + $spine_width + $column_gap}]
    set bottom $margin
    set inner_x2 [expr {2 * $left + ($grid_columns - 1) * $pitch_x + $plate_width}]
    set inner_y2 [expr {2 * $bottom + ($grid_rows - 1) * $pitch_y + $plate_height}]

    # what each grid place holds: A, B, D or R (a ring dummy)
    set kind [dict create]
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            set row [expr {$r - $dummies}]
            set column [expr {$c - $dummies}]
            if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
                dict set kind $r,$c R
            } else {
                dict set kind $r,$c [string index [lindex $groups [expr {$rows - 1 - $row}]] $column]
            }
        }
    }

    # bot leaves on metal2 from the gap of the lowest active row nearest its
    # middle, under the dummies below, to the south edge
    set r $dummies
    set bot_x {}
    set middle [expr {$dummies + $columns / 2}]
    set order {}
    for {set c 0} {$c < $grid_columns} {incr c} {
        lappend order [list [expr {abs($c - $middle)}] $c]
    }
    foreach c [lmap pair [lsort -integer -index 0 $order] {lindex $pair 1}] {
        if {$c + 1 < $grid_columns && [dict get $kind $r,$c] in {A B} \
                && [dict get $kind $r,[expr {$c + 1}]] in {A B}} {
            set bot_x [expr {$left + $c * $pitch_x + $plate_width + $column_gap / 2}]
            break
        }
    }
    if {$bot_x eq {}} {
        error "$who: parameter assignment: the lowest active row needs two active units side by side"
    }
    set parent [cellname list self]
    set units [lindex [magic::units] 0]
    load $name
    magic::units internal
    drc off

    # units, placed so that each plate's lower left corner is on the grid
    set origin [dict create]
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            set x [expr {$left + $c * $pitch_x - $bx1}]
            set y [expr {$bottom + $r * $pitch_y - $by1}]
            place $unit unit_${r}_$c $x $y
            dict set origin $r,$c [list $x $y]
        }
    }

    # dummies: top plate joined to the bottom plate's landing
    dict for {place group} $kind {
        if {$group in {R D}} {
            lassign [dict get $origin $place] x y
            set middle [expr {$y + ($ty1 + $ty2) / 2}]
            paint_box metal4 [expr {$x + $tx2 - 10}] [expr {$middle - 100}] \
                [expr {$x + $sx1 + 10}] [expr {$middle + 100}]
        }
    }

    # bottom plates: active units join on metal3 across the gaps, as do
    # dummies along a row and within the rows of dummies above and below
    for {set r 0} {$r < $grid_rows} {incr r} {
        set y1 [expr {$bottom + $r * $pitch_y}]
        set y2 [expr {$y1 + $plate_height}]
        for {set c 0} {$c + 1 < $grid_columns} {incr c} {
            set here [expr {[dict get $kind $r,$c] in {A B}}]
            set next [expr {[dict get $kind $r,[expr {$c + 1}]] in {A B}}]
            if {$here == $next} {
                set x1 [expr {$left + $c * $pitch_x + $plate_width}]
                paint_box metal3 $x1 $y1 [expr {$x1 + $column_gap}] $y2
            }
        }
    }
    foreach {first last} [list 0 [expr {$dummies - 1}] \
            [expr {$dummies + $rows}] [expr {$grid_rows - 1}]] {
        paint_box metal3 $left [expr {$bottom + $first * $pitch_y}] \
            [expr {$inner_x2 - $left}] [expr {$bottom + $last * $pitch_y + $plate_height}]
    }
    for {set r $dummies} {$r + 1 < $dummies + $rows} {incr r} {
        set y1 [expr {$bottom + $r * $pitch_y + $plate_height}]
        set y2 [expr {$y1 + $channel}]
        for {set c $dummies} {$c < $dummies + $columns} {incr c} {
            set x1 [expr {$left + $c * $pitch_x}]
            if {[dict get $kind $r,$c] in {A B} && [dict get $kind [expr {$r + 1}],$c] in {A B}} {
                paint_box metal3 $x1 $y1 [expr {$x1 + $plate_width}] $y2
                set c2 [expr {$c + 1}]
                if {$c2 < $dummies + $columns && [dict get $kind $r,$c2] in {A B} && [dict get $kind [expr {$r + 1}],$c2] in {A B}} {
                    paint_box metal3 [expr {$x1 + $plate_width}] $y1 [expr {$x1 + $pitch_x}] $y2
                }
            }
        }
    }

    # Top plates reach their tracks in the channels between rows. B taps down
    # and A up, and a channel holds the row below's a track at its foot and
    # the row above's b track at its head, so no tap crosses a track. Where
    # the channel above holds b and the one below does not, A taps down
    # instead, to keep a's track out from beside b's.
    set has_b [dict create]
    for {set r 0} {$r <= $grid_rows} {incr r} {
        dict set has_b $r 0
    }
    dict for {place group} $kind {
        if {$group eq "B"} {
            dict set has_b [lindex [split $place ,] 0] 1
        }
    }
    set a_tracks {}
    set b_tracks {}
    set foot [dict create]
    set spine_a_x1 $margin
    set spine_b_x2 [expr {$inner_x2 - $margin}]
    for {set r $dummies} {$r < $dummies + $rows} {incr r} {
        set plate_y1 [expr {$bottom + $r * $pitch_y}]
        set plate_y2 [expr {$plate_y1 + $plate_height}]
        set down [expr {[dict get $has_b [expr {$r + 1}]] && ![dict get $has_b $r]}]
        if {$down} {
            set a_y2 [expr {$plate_y1 - $track_gap}]
            set a_y1 [expr {$a_y2 - $a_width}]
        } else {
            set a_y1 [expr {$plate_y2 + $track_gap}]
            set a_y2 [expr {$a_y1 + $a_width}]
        }
        set b_y2 [expr {$plate_y1 - $track_gap}]
        set b_y1 [expr {$b_y2 - $b_width}]
        set a_end {}
        set b_start {}
        for {set c $dummies} {$c < $dummies + $columns} {incr c} {
            set group [dict get $kind $r,$c]
            if {$group ni {A B}} {
                continue
            }
            lassign [dict get $origin $r,$c] x y
            set tap_x [expr {$x + ($tx1 + $tx2) / 2}]
            set tap_x1 [expr {$tap_x - $tap_width / 2}]
            set tap_x2 [expr {$tap_x1 + $tap_width}]
            if {$group eq "A" && $down} {
                paint_box metal4 $tap_x1 $a_y1 $tap_x2 [expr {$y + $ty1 + 100}]
                set a_end $tap_x2
            } elseif {$group eq "A"} {
                paint_box metal4 $tap_x1 [expr {$y + $ty2 - 100}] $tap_x2 $a_y2
                set a_end $tap_x2
            } else {
                paint_box metal4 $tap_x1 $b_y1 $tap_x2 [expr {$y + $ty1 + 100}]
                if {$b_start eq {}} {
                    set b_start $tap_x1
                }
            }
        }
        if {$a_end ne {}} {
            set track [list $spine_a_x1 $a_y1 $a_end $a_y2]
            paint_box metal4 {*}$track
            lappend a_tracks $track

            # a channel with a's track at both ends carries one wide track
            set channel_index [expr {$down ? $r : $r + 1}]
            if {[dict exists $foot $channel_index]} {
                lassign [dict get $foot $channel_index] x1 y1 x2 y2
                set lower [expr {min($y1, $a_y1)}]
                set upper [expr {max($y2, $a_y2)}]
                paint_box metal4 $spine_a_x1 $lower [expr {min($x2, $a_end)}] $upper
            }
            dict set foot $channel_index $track
        }
        if {$b_start ne {}} {
            set track [list $b_start $b_y1 $spine_b_x2 $b_y2]
            paint_box metal4 {*}$track
            lappend b_tracks $track

            # no bottom plate under b's track, to keep its capacitance down
            if {$r > $dummies} {
                box values [expr {$b_start - 200}] [expr {$b_y1 - 200}] $inner_x2 $plate_y1
                erase metal3
            }
        }
    }
    set spine_a [list $spine_a_x1 [lindex [bounds $a_tracks] 1] \
        [expr {$spine_a_x1 + $spine_width}] [lindex [bounds $a_tracks] 3]]
    set spine_b [list [expr {$spine_b_x2 - $spine_width}] [lindex [bounds $b_tracks] 1] \
        $spine_b_x2 [lindex [bounds $b_tracks] 3]]
    paint_box metal4 {*}$spine_a
    paint_box metal4 {*}$spine_b

    # Dummies reach the guard ring on metal3 straps from the outermost
    # places, dropping to its metal1 through via2 and via1 at its middle.
    set ring_width 0.8
    set ring [units $ring_width]
    set ring_middle [expr {$ring / 2}]
    set straps {}
    for {set r 0} {$r < $grid_rows} {incr r} {
        set y [expr {$bottom + $r * $pitch_y + $plate_height / 2}]
        lappend straps [list [expr {-$ring_middle}] $y $left $y]
        lappend straps [list [expr {$inner_x2 + $ring_middle}] $y [expr {$inner_x2 - $left}] $y]
    }
    for {set c 0} {$c < $grid_columns} {incr c} {
        set x [expr {$left + $c * $pitch_x + $plate_width / 2}]
        lappend straps [list $x [expr {-$ring_middle}] $x $bottom]
        lappend straps [list $x [expr {$inner_y2 + $ring_middle}] $x [expr {$inner_y2 - $bottom}]]
    }
    foreach strap $straps {
        lassign $strap x y x2 y2
        paint_box metal3 [expr {min($x, $x2) - 60}] [expr {min($y, $y2) - 60}] \
            [expr {max($x, $x2) + 60}] [expr {max($y, $y2) + 60}]
        paint_box metal2 [expr {$x - 60}] [expr {$y - 60}] [expr {$x + 60}] [expr {$y + 60}]
        paint_box via2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
        paint_box via1 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    }

    set via_y [expr {$bottom + $dummies * $pitch_y + 100}]
    set bot [list [expr {$bot_x - 60}] [expr {-$ring}] [expr {$bot_x + 60}] [expr {$via_y + 60}]]
    paint_box metal2 {*}$bot
    paint_box via2 [expr {$bot_x - 40}] [expr {$via_y - 40}] [expr {$bot_x + 40}] [expr {$via_y + 40}]

    # guard ring
    set ring_cell [guard_ring [dict create name ${name}_ring \
        box [list 0 0 [expr {$inner_x2 * 0.005}] [expr {$inner_y2 * 0.005}]] \
        type ptap width $ring_width]]
    load $name
    magic::units internal
    place $ring_cell ring 0 0

    # ports, in the netlist's order
    set vss_patch [list [expr {$left}] [expr {-$ring + 20}] [expr {$left + 400}] -20]
    paint_box metal1 {*}$vss_patch
    port_label a metal4 $spine_a 1
    port_label b metal4 $spine_b 2
    port_label bot metal2 [list [lindex $bot 0] [lindex $bot 1] [lindex $bot 2] [expr {[lindex $bot 1] + 120}]] 3
    port_label vss metal1 $vss_patch 4

    select clear
    return [finish $name $parent $units]
}

# The rows of an assignment, checked: letters A, B and D, a row for every
# row and a letter for every column, both groups present and each group's
# centroid at the array's centre.
proc nanotagcells::assignment {who params rows columns} {
    set groups [required $who $params assignment]
    if {[catch {llength $groups} count] || $count != $rows} {
        error "$who: parameter assignment must be $rows rows of letters, got '$groups'"
    }
    set sums [dict create A {0 0 0} B {0 0 0}]
    set row 0
    foreach line $groups {
        if {![regexp {^[ABD]+$} $line] || [string length $line] != $columns} {
            error "$who: parameter assignment: row '$line' must be $columns letters of A, B and D"
        }
        for {set column 0} {$column < $columns} {incr column} {
            set group [string index $line $column]
            if {$group eq "D"} {
                continue
            }
            lassign [dict get $sums $group] n x y
            dict set sums $group [list [incr n] [expr {$x + 2 * $column - ($columns - 1)}] \
                [expr {$y + 2 * $row - ($rows - 1)}]]
        }
        incr row
    }
    dict for {group sum} $sums {
        lassign $sum n x y
        if {$n == 0} {
            error "$who: parameter assignment has no unit of group $group"
        }
        if {$x != 0 || $y != 0} {
            error "$who: parameter assignment: group $group is not centred on the array"
        }
    }

    # a dummy inside the array reaches the ring through dummies along its row
    foreach line $groups {
        if {[regexp {A.*D.*A|A.*D.*B|B.*D.*A|B.*D.*B} $line]} {
            error "$who: parameter assignment: row '$line' has a D between active units"
        }
    }
    return $groups
}
