# kit devices drawn through Magic's sky130 generators, then wired as diodes or switches

namespace eval nanotagcells {
    # minimum sizes (um) from the kit's generator defaults; lmax where the
    # kit's model covers a shorter range than the generator draws
    variable devices {
        sky130_fd_pr__pfet_01v8_lvt {wmin 0.42 lmin 0.35}
        sky130_fd_pr__pfet_01v8     {wmin 0.42 lmin 0.15}
        sky130_fd_pr__pfet_01v8_hvt {wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_01v8     {wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_01v8_lvt {wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_03v3_nvt {wmin 0.42 lmin 0.50 lmax 0.90}
    }
}

# Draw one multi-finger device. The gate contacts go on one side (top or
# bottom), which is where the diode's gate and drain meet. body names what
# the body is tied to: gate puts a single n-tap strip across a pfet's gate
# side, so that its n-well is no larger than the device needs; substrate
# puts the kit's p-tap ring around an nfet, with metal1 on its left and right
# sides only, so that both terminals leave over its locali and the parent
# ties the sides to vss. Returns the generated cell's name.
proc nanotagcells::device {params} {
    variable devices
    variable magdir
    set who device
    known $who $params {device w l nf side body}

    set type [required $who $params device]
    if {![dict exists $devices $type]} {
        error "$who: parameter device: unknown device '$type'"
    }
    set limits [dict get $devices $type]
    set w [length $who $params w [dict get $limits wmin]]
    set l [length $who $params l [dict get $limits lmin] \
        [expr {[dict exists $limits lmax] ? [dict get $limits lmax] : {}}]]
    set nf [count $who $params nf 1 64]
    set side [choice $who $params side {top bottom}]
    set pfet [string match *pfet* $type]
    if {![dict exists $params body]} {
        dict set params body [expr {$pfet ? "gate" : "substrate"}]
    }
    set body [choice $who $params body {gate substrate}]

    # a pfet's well needs its tap, and an nfet's p-body tied to its gate
    # would short the substrate to the diode
    if {$pfet && $body ne "gate"} {
        error "$who: a pfet's body must be tied to its gate side, got body $body"
    }
    if {!$pfet && $body ne "substrate"} {
        error "$who: an nfet's body is the substrate, got body $body"
    }

    set top [expr {$side eq "top"}]
    set bottom [expr {!$top}]

    # Diffusion contacts are cut down to a 0.53 um column of two cuts in the
    # middle of each finger. Full-length contacts put 3 um of metal1 and li
    # of source and drain side by side on every finger, and at nA the extra
    # spreading resistance does not matter.
    set cover [expr {min(100, int(ceil(100.0 * 0.53 / ($w - 0.12))))}]

    set ring [expr {$body eq "substrate"}]
    set cell [magic::gencell_makecell sky130::$type \
        w $w l $l nf $nf m 1 guard $ring \
        topc $top botc $bottom viagt 0 viagb 0 viagl [expr {100 * $ring}] viagr [expr {100 * $ring}] \
        diffcov $cover viadrn $cover viasrc $cover]

    file mkdir $magdir
    cellname filepath $cell $magdir
    writeall force $cell
    if {$body eq "gate"} {
        well_tap $cell $side
        writeall force $cell
    }
    return $cell
}

# Add an n-tap strip across the gate side of a pfet drawn without a ring, with
# its n-well grown over it. The strip is as wide as the diffusion, so the
# well keeps its 0.18 um around both.
proc nanotagcells::well_tap {cell side} {
    set shapes [oriented [shapes $cell] $side]

    # the generator hands back a cell it has drawn before, tap and all
    if {[dict exists $shapes nsubdiff]} {
        return
    }
    lassign [bounds [matching $shapes {^pdiff$}]] dx1 - dx2 -
    lassign [bounds [matching $shapes {^(poly|polycont|locali|viali|metal1)$}]] - - - gate_y2
    lassign [bounds [dict get $shapes nwell]] wx1 wy1 wx2 -

    # 0.17 um of li space above the gate pads, then a 0.17 um contact row
    # with 0.12 um of tap at its ends
    set y1 [expr {$gate_y2 + 34}]
    set y2 [expr {$y1 + 34}]
    set layers [list \
        nwell [list $wx1 $wy1 $wx2 [expr {$y2 + 36}]] \
        nsubdiff [list $dx1 $y1 $dx2 $y2] \
        nsubdiffcont [list [expr {$dx1 + 24}] $y1 [expr {$dx2 - 24}] $y2] \
        locali [list $dx1 $y1 $dx2 $y2] \
        viali [list [expr {$dx1 + 24}] $y1 [expr {$dx2 - 24}] $y2] \
        metal1 [list [expr {$dx1 + 12}] [expr {$y1 - 6}] [expr {$dx2 - 12}] [expr {$y2 + 6}]]]

    set parent [cellname list self]
    set units [lindex [magic::units] 0]
    load $cell
    magic::units internal
    foreach {layer rect} $layers {
        if {$side eq "bottom"} {
            set rect [flip_rect $rect]
        }
        paint_box $layer {*}$rect
    }
    select clear
    magic::units $units
    if {$parent ne "" && $parent ne "(UNNAMED)"} {
        load $parent
    }
}

# Rectangles of a saved cell, by layer, in internal units. Subcells are read
# from the same folder and their rectangles added where they are placed.
proc nanotagcells::shapes {cell} {
    variable magdir
    set path [file join $magdir $cell.mag]
    if {![file readable $path]} {
        error "shapes: no layout file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Magic leaves out the magscale line of a cell whose coordinates are all
    # even on the coarser grid (long-channel kit devices), so each file's own
    # scale is applied.
    set file_a 1
    set file_b 1
    regexp -line {^magscale (\d+) (\d+)$} $text -> file_a file_b
    lassign [tech lambda] tech_a tech_b
    set factor [expr {($tech_b * $file_a) / ($tech_a * $file_b)}]

    set result [dict create]
    set layer {}
    set child {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            # checkpaint is Magic's note of where DRC must look again, not paint
            if {$layer ne "checkpaint"} {
                dict lappend result $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $factor}}]
            }
        } elseif {[regexp {^use (\S+)} $line -> child]} {
            continue
        } elseif {$child ne {} && [regexp {^transform((?: -?\d+){6})$} $line -> transform]} {
            lassign $transform a b c d e f
            set transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
            dict for {name rects} [shapes $child] {
                foreach rect $rects {
                    dict lappend result $name [transformed $rect $transform]
                }
            }
            set child {}
        }
    }
    return $result
}

# a rectangle moved by a Magic transform {a b c d e f}: x' = ax + by + c, y' = dx + ey + f
proc nanotagcells::transformed {rect transform} {
    lassign $rect x1 y1 x2 y2
    lassign $transform a b c d e f
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc nanotagcells::bounds {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$x1 == Inf} {
        error "bounds: no shapes"
    }
    return [list $x1 $y1 $x2 $y2]
}

proc nanotagcells::matching {shapes pattern} {
    set rects {}
    dict for {layer list} $shapes {
        if {[regexp $pattern $layer]} {
            lappend rects {*}$list
        }
    }
    return $rects
}

# bounding boxes of the connected groups of rectangles (touching counts)
proc nanotagcells::components {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set root_i $i
                while {[lindex $parent $root_i] != $root_i} {set root_i [lindex $parent $root_i]}
                set root_j $j
                while {[lindex $parent $root_j] != $root_j} {set root_j [lindex $parent $root_j]}
                lset parent $root_j $root_i
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} {set root [lindex $parent $root]}
        dict lappend groups $root [lindex $rects $i]
    }
    set result {}
    dict for {root members} $groups {
        lappend result [bounds $members]
    }
    return $result
}

proc nanotagcells::flip_rect {rect} {
    lassign $rect x1 y1 x2 y2
    return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
}

# shapes of a cell turned so that its gate side is up
proc nanotagcells::oriented {shapes side} {
    if {$side eq "top"} {
        return $shapes
    }
    set flipped [dict create]
    dict for {layer rects} $shapes {
        dict set flipped $layer [lmap rect $rects {flip_rect $rect}]
    }
    return $flipped
}

# Terminal metal of a device cell drawn by nanotagcells::device, in the cell's
# internal units. Strips are numbered from the left from 0. Even strips are
# the drain side, which the diode joins to its gates, and odd strips the
# source side, so with an even finger count both outer strips are drains and
# there is one source strip fewer than drain strips. The drain is the
# downstream node of a pfet diode and the upstream node of an nfet diode. In
# the pfet diode the source diffusion is the only one that faces a well of
# another node. Returns
#   down   metal1 joining gates, even strips and the tap's metal1 if any
#   up     metal1 bar joining the odd strips, on the side away from the gates
#   extra  metal1 strip extensions to paint with them
#   well   outline of the well, of the tap where there is no well, or of
#          the device where it has neither
#   body   metal1 of a tap ring beside the diffusion, which is not joined
#          to either terminal
proc nanotagcells::terminals {cell side} {
    set shapes [oriented [shapes $cell] $side]

    lassign [bounds [matching $shapes {^(mv)?[pn]diff$}]] dx1 dy1 dx2 dy2
    set middle [expr {($dx1 + $dx2) / 2}]
    set taps [matching $shapes {^(mv)?[pn]subdiff(cont)?$}]
    set ring_inner_top Inf
    foreach rect $taps {
        lassign $rect x1 y1 x2 y2
        if {$y1 > $dy2 && $x1 <= $middle && $x2 >= $middle} {
            set ring_inner_top [expr {min($ring_inner_top, $y1)}]
        }
    }

    # metal1 is stored in pieces around each contact, so merge it first
    set contacts [dict get $shapes viali]
    set metal [components [concat [dict get $shapes metal1] $contacts]]

    # strips over the diffusion contacts, and gate pads above the diffusion
    set strips {}
    set pads {}
    set ring_metal {}
    set body {}
    foreach rect $metal {
        lassign $rect x1 y1 x2 y2
        if {$x2 < $dx1 || $x1 > $dx2} {
            lappend body $rect
        } elseif {$y1 >= $ring_inner_top - 20} {
            lappend ring_metal $rect
        } elseif {$y1 > $dy2} {
            lappend pads $rect
        } elseif {$y1 >= $dy1 - 20 && $y2 <= $dy2 + 20} {
            foreach contact $contacts {
                lassign $contact cx1 cy1 cx2 cy2
                if {$cx1 >= $x1 && $cx2 <= $x2 && $cy1 >= $y1 && $cy2 <= $y2} {
                    lappend strips $rect
                    break
                }
            }
        }
    }
    set strips [lsort -integer -index 0 [lsort -unique $strips]]
    if {[llength $strips] < 2 || [llength $pads] < 1} {
        error "terminals: $cell does not have the expected strips and gate pads"
    }
    if {[llength $taps] > 0 && [llength $ring_metal] + [llength $body] < 1} {
        error "terminals: $cell has a tap with no metal on it"
    }

    set drains {}
    set sources {}
    set index 0
    foreach strip $strips {
        if {$index % 2 == 0} {lappend drains $strip} else {lappend sources $strip}
        incr index
    }

    # gate block from the gate pads to the tap metal, if any
    lassign [bounds [concat $pads $drains]] bx1 - bx2 -
    lassign [bounds [concat $pads $ring_metal]] - py1 - py2
    set down [list $bx1 $py1 $bx2 $py2]
    set extra {}
    foreach strip $drains {
        lassign $strip x1 y1 x2 y2
        lappend extra [list $x1 $y2 $x2 $py1]
    }

    # upstream bar 0.15 um below the diffusion
    lassign [bounds $sources] ux1 - ux2 -
    set bar_top [expr {$dy1 - 30}]
    set up [list $ux1 [expr {$bar_top - 30}] $ux2 $bar_top]
    foreach strip $sources {
        lassign $strip x1 y1 x2 y2
        lappend extra [list $x1 $bar_top $x2 $y1]
    }

    set wells [matching $shapes {^nwell$}]
    if {[llength $wells] == 0} {
        set wells $taps
    }
    if {[llength $wells] == 0} {
        set wells [matching $shapes {^(mv)?[pn]diff$|^poly$|^metal1$}]
    }
    set well [bounds $wells]

    if {$side eq "bottom"} {
        set down [flip_rect $down]
        set up [flip_rect $up]
        set well [flip_rect $well]
        set extra [lmap rect $extra {flip_rect $rect}]
        set body [lmap rect $body {flip_rect $rect}]
    }
    return [dict create down $down up $up extra $extra well $well body $body]
}

# Place a cell with its origin at (x, y) internal units in the edit cell,
# turned as getcell takes it (270 is a quarter turn anticlockwise).
proc nanotagcells::place {cell instance x y {orientation {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent $x $y
    identify $instance
    select clear
    return $instance
}

proc nanotagcells::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
