# CMOS transmission gate: nfet on clk and pfet on clkb in parallel between a and b

namespace eval nanotagcells {
    # Two metal2 bars cross every finger's strips, so a finger must be long
    # enough to hold both via rows with metal2 space between them.
    variable tgate_finger {min 1.0 max 10.0}
    variable tgate_lmax 4.0
}

# One device's parameters: kit name, total width, length and fingers.
# Returns {device finger l nf}, the finger width in um.
proc nanotagcells::tgate_device {who params kind device_key w_key l_key nf_key} {
    variable devices
    variable tgate_finger
    variable tgate_lmax
    variable grid

    set default sky130_fd_pr__${kind}_01v8_lvt
    set device [expr {[dict exists $params $device_key] ? [dict get $params $device_key] : $default}]
    if {![dict exists $devices $device]} {
        error "$who: parameter $device_key: unknown device '$device'"
    }

    # thick-oxide devices would need their own spacing to the other half
    if {![string match "*_${kind}_01v8*" $device]} {
        error "$who: parameter $device_key must be a 1.8 V $kind, got '$device'"
    }
    set limits [dict get $devices $device]
    set lmax $tgate_lmax
    if {[dict exists $limits lmax]} {
        set lmax [expr {min($lmax, [dict get $limits lmax])}]
    }

    set nf [count $who $params $nf_key 1 64]
    set l [length $who $params $l_key [dict get $limits lmin] $lmax]
    set finger_min [expr {max([dict get $limits wmin], [dict get $tgate_finger min])}]
    set w [length $who $params $w_key [expr {$nf * $finger_min}] \
        [expr {$nf * [dict get $tgate_finger max]}]]
    if {[units $w] % $nf != 0} {
        error "$who: parameter $w_key = $w um over $nf fingers gives fingers off the $grid um grid"
    }
    return [list $device [expr {[units $w] / $nf * $grid}] $l $nf]
}

proc nanotagcells::tgate {params} {
    variable magdir
    variable grid
    set who tgate
    known $who $params {name nw nl nf_n pw pl nf_p nfet pfet}

    set name [word $who $params name]
    lassign [tgate_device $who $params nfet nfet nw nl nf_n] nfet n_finger nl nf_n
    lassign [tgate_device $who $params pfet pfet pw pl nf_p] pfet p_finger pl nf_p
    foreach cell [list $name ${name}_ring] {
        if {[cellname list exists $cell] ne "0"} {
            error "$who: parameter name: cell $cell exists already"
        }
    }

    # devices, with an n-tap strip over the pfet's top gate row
    file mkdir $magdir
    set parent [cellname list self]
    set n_cell [magic::gencell_makecell sky130::$nfet \
        w $n_finger l $nl nf $nf_n m 1 guard 0 topc 1 botc 1]
    cellname filepath $n_cell $magdir
    writeall force $n_cell
    set p_cell [magic::gencell_makecell sky130::$pfet \
        w $p_finger l $pl nf $nf_p m 1 guard 0 topc 1 botc 1]
    cellname filepath $p_cell $magdir
    writeall force $p_cell
    well_tap $p_cell top
    writeall force $p_cell

    # the pfet's well keeps 0.4 um from the nfet's diffusion
    set n [tgate_terminals $n_cell]
    set p [tgate_terminals $p_cell]
    set p_x [expr {[lindex [dict get $n diff] 2] + 80 - [lindex [dict get $p well] 0]}]
    set p [tgate_moved $p $p_x 0]

    set units [lindex [magic::units] 0]
    load $name
    magic::units internal
    place $n_cell nfet 0 0
    place $p_cell pfet $p_x 0

    # gate rows joined on metal1 at the outer side of each device
    set clk [tgate_gate $n west]
    set clkb [tgate_gate $p east]

    # ring 0.2 um clear of everything inside
    lassign [bounds [list [dict get $n outline] [dict get $p outline] $clk $clkb]] x1 y1 x2 y2
    set x1 [expr {$x1 - 40}]; set y1 [expr {$y1 - 40}]
    set x2 [expr {$x2 + 40}]; set y2 [expr {$y2 + 40}]
    set ring_width 0.5
    set ring [units $ring_width]
    set ring_cell [guard_ring [dict create name ${name}_ring \
        box [list [expr {$x1 * $grid}] [expr {$y1 * $grid}] [expr {$x2 * $grid}] [expr {$y2 * $grid}]] \
        type ptap width $ring_width]]
    load $name
    magic::units internal
    place $ring_cell ring 0 0

    # a on a metal2 bar over the upper ends of the even strips, b on one
    # over the lower ends of the odd strips, both across the whole cell.
    # Each via sits on a 0.26 x 0.32 um metal1 pad for via1's 0.085 um end
    # enclosure. Magic's own rules only see that enclosure around a square
    # via, so the via is painted square in the middle of its pad.
    set top [expr {min([lindex [dict get $n strip_y] 1], [lindex [dict get $p strip_y] 1])}]
    set bottom [expr {max([lindex [dict get $n strip_y] 0], [lindex [dict get $p strip_y] 0])}]
    set a_bar [list [expr {$x1 - $ring}] [expr {$top - 64}] [expr {$x2 + $ring}] $top]
    set b_bar [list [expr {$x1 - $ring}] $bottom [expr {$x2 + $ring}] [expr {$bottom + 64}]]
    paint_box metal2 {*}$a_bar
    paint_box metal2 {*}$b_bar
    foreach device [list $n $p] {
        set index 0
        foreach strip [dict get $device strips] {
            lassign $strip sx1 - sx2 -
            set middle [expr {($sx1 + $sx2) / 2}]
            set bar [expr {$index % 2 == 0 ? $a_bar : $b_bar}]
            paint_box metal1 [expr {$middle - 26}] [lindex $bar 1] [expr {$middle + 26}] [lindex $bar 3]
            paint_box via1 [expr {$middle - 26}] [expr {[lindex $bar 1] + 6}] [expr {$middle + 26}] [expr {[lindex $bar 3] - 6}]
            incr index
        }
    }

    # Labels sit on paint of the top cell, because Magic's extraction joins
    # a label only to paint of the label's own cell.
    set vdd [dict get $p tap]
    paint_box metal1 {*}$vdd
    set vss [list [expr {$x1 + 60}] [expr {$y1 - $ring}] [expr {$x1 + 200}] $y1]
    paint_box metal1 {*}$vss
    port_label a metal2 [lreplace $a_bar 2 2 [expr {$x1 - $ring + 100}]] 1
    port_label b metal2 [lreplace $b_bar 0 0 [expr {$x2 + $ring - 100}]] 2
    port_label clk metal1 $clk 3
    port_label clkb metal1 $clkb 4
    port_label vdd metal1 $vdd 5
    port_label vss metal1 $vss 6
    select clear

    return [finish $name $parent $units]
}

# Metal of a kit device cell in its internal units:
#   diff     outline of the diffusion
#   strips   metal1 over each source or drain contact column, from the left
#   strip_y  the y range that every strip covers
#   top      gate pads above the diffusion, bottom those below
#   tap      metal1 of a well tap strip, if any
#   well     outline of the n-well, or of the diffusion where there is none
#   outline  every shape of the cell
proc nanotagcells::tgate_terminals {cell} {
    set shapes [shapes $cell]
    set diff [bounds [matching $shapes {^(mv)?[pn]diff$}]]
    lassign $diff - - - dy2
    set diff_contacts [matching $shapes {^(mv)?[pn]diffc$}]
    set gate_contacts [matching $shapes {^polycont$}]
    set tap_contacts [matching $shapes {^(mv)?[pn]subdiffcont$}]

    # metal1 is stored in pieces around each contact, so merge it first
    set strips {}
    set top {}
    set bottom {}
    set tap {}
    foreach rect [components [matching $shapes {^(metal1|viali)$}]] {
        if {[tgate_overlaps $rect $diff_contacts]} {
            lappend strips $rect
        } elseif {[tgate_overlaps $rect $gate_contacts]} {
            if {[lindex $rect 1] >= $dy2} {
                lappend top $rect
            } else {
                lappend bottom $rect
            }
        } elseif {[tgate_overlaps $rect $tap_contacts]} {
            set tap $rect
        }
    }
    set strips [lsort -integer -index 0 $strips]
    # the kit puts gate pads on both ends of a finger, or alternates them
    if {[llength $strips] < 2 || [llength $top] < 1 || [llength $bottom] < 1} {
        error "tgate: $cell does not have source and drain strips and gate pads above and below"
    }

    set strip_y1 -Inf; set strip_y2 Inf
    foreach strip $strips {
        set strip_y1 [expr {max($strip_y1, [lindex $strip 1])}]
        set strip_y2 [expr {min($strip_y2, [lindex $strip 3])}]
    }

    set wells [matching $shapes {^nwell$}]
    set well [expr {[llength $wells] ? [bounds $wells] : $diff}]
    return [dict create diff $diff strips $strips strip_y [list $strip_y1 $strip_y2] \
        top $top bottom $bottom tap $tap well $well outline [bounds [matching $shapes .]]]
}

proc nanotagcells::tgate_overlaps {rect rects} {
    lassign $rect x1 y1 x2 y2
    foreach other $rects {
        lassign $other a b c d
        if {$x1 < $c && $a < $x2 && $y1 < $d && $b < $y2} {
            return 1
        }
    }
    return 0
}

# terminals of a device placed with its origin at (dx, dy)
proc nanotagcells::tgate_moved {terminals dx dy} {
    set moved [dict create]
    dict for {key value} $terminals {
        switch $key {
            strips - top - bottom {
                set value [lmap rect $value {shift $rect $dx $dy}]
            }
            strip_y {
                set value [lmap y $value {expr {$y + $dy}}]
            }
            tap {
                if {$value ne {}} {
                    set value [shift $value $dx $dy]
                }
            }
            default {
                set value [shift $value $dx $dy]
            }
        }
        dict set moved $key $value
    }
    return $moved
}

# Join a device's gate pads in rows on metal1, and the rows with a 0.3 um
# riser on the given side, 0.14 um clear of the via pads on the strips.
# Returns the riser.
proc nanotagcells::tgate_gate {terminals side} {
    set top [bounds [dict get $terminals top]]
    set bottom [bounds [dict get $terminals bottom]]
    lassign [bounds [concat [dict get $terminals strips] [list $top $bottom]]] mx1 - mx2 -
    if {$side eq "west"} {
        set riser [list [expr {$mx1 - 92}] [lindex $bottom 1] [expr {$mx1 - 32}] [lindex $top 3]]
    } else {
        set riser [list [expr {$mx2 + 32}] [lindex $bottom 1] [expr {$mx2 + 92}] [lindex $top 3]]
    }
    lassign $riser rx1 - rx2 -
    foreach row [list $top $bottom] {
        lassign $row x1 y1 x2 y2
        paint_box metal1 [expr {min($x1, $rx1)}] $y1 [expr {max($x2, $rx2)}] $y2
    }
    paint_box metal1 {*}$riser
    return $riser
}
