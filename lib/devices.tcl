# kit devices drawn through Magic's sky130 generators, then wired as diodes or switches

namespace eval nanotagcells {
    # minimum sizes (um) from the kit's generator defaults
    variable devices {
        sky130_fd_pr__pfet_01v8_lvt {wmin 0.42 lmin 0.35}
        sky130_fd_pr__pfet_01v8     {wmin 0.42 lmin 0.15}
        sky130_fd_pr__pfet_01v8_hvt {wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_01v8     {wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_01v8_lvt {wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_03v3_nvt {wmin 0.42 lmin 0.50}
    }
}

# Draw one multi-finger device with its own tap ring. The gate contacts and the
# ring's metal1 go on one side (top or bottom), which is where the diode's
# gate, drain and body meet. Returns the generated cell's name.
proc nanotagcells::device {params} {
    variable devices
    variable magdir
    set who device
    known $who $params {device w l nf side}

    set type [required $who $params device]
    if {![dict exists $devices $type]} {
        error "$who: parameter device: unknown device '$type'"
    }
    set limits [dict get $devices $type]
    set w [length $who $params w [dict get $limits wmin]]
    set l [length $who $params l [dict get $limits lmin]]
    set nf [count $who $params nf 1 64]
    set side [choice $who $params side {top bottom}]

    set top [expr {$side eq "top"}]
    set bottom [expr {!$top}]
    set cell [magic::gencell_makecell sky130::$type \
        w $w l $l nf $nf m 1 guard 1 \
        topc $top botc $bottom viagt [expr {100 * $top}] viagb [expr {100 * $bottom}]]

    file mkdir $magdir
    cellname filepath $cell $magdir
    writeall force $cell
    return $cell
}

# rectangles of a saved cell, by layer, in internal units
proc nanotagcells::shapes {cell} {
    variable magdir
    set path [file join $magdir $cell.mag]
    if {![file readable $path]} {
        error "shapes: no layout file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result [dict create]
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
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

# Terminal metal of a device cell drawn by nanotagcells::device, in the cell's
# internal units. Strips are numbered from the left; even strips are the
# upstream (source) side, odd strips the downstream (drain) side. Returns
#   down   metal1 joining gates, odd strips and the ring's metal1
#   up     metal1 bar joining the even strips, on the side away from the gates
#   extra  metal1 strip extensions to paint with them
#   well   outline of the well (or of the tap ring where there is no well)
proc nanotagcells::terminals {cell side} {
    set shapes [shapes $cell]
    if {$side eq "bottom"} {
        set flipped [dict create]
        dict for {layer rects} $shapes {
            dict set flipped $layer [lmap rect $rects {flip_rect $rect}]
        }
        set shapes $flipped
    }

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
    foreach rect $metal {
        lassign $rect x1 y1 x2 y2
        if {$y1 >= $ring_inner_top - 20} {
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
    if {[llength $strips] < 2 || [llength $pads] < 1 || [llength $ring_metal] < 1} {
        error "terminals: $cell does not have the expected strips, gate pads and ring metal"
    }
    lassign [bounds $ring_metal] rx1 ry1 rx2 ry2

    set even {}
    set odd {}
    set index 0
    foreach strip $strips {
        if {$index % 2 == 0} {lappend even $strip} else {lappend odd $strip}
        incr index
    }

    # downstream block from the gate pads to the ring metal
    lassign [bounds [concat $pads $odd]] bx1 - bx2 -
    lassign [bounds $pads] - py1 - -
    set down [list $bx1 $py1 $bx2 $ry2]
    set extra {}
    foreach strip $odd {
        lassign $strip x1 y1 x2 y2
        lappend extra [list $x1 $y2 $x2 $py1]
    }

    # upstream bar below the strips, 0.15 um clear of the odd strips' ends
    lassign [bounds $even] ux1 - ux2 -
    lassign [bounds $odd] - oy1 - -
    set bar_top [expr {$oy1 - 30}]
    set up [list $ux1 [expr {$bar_top - 30}] $ux2 $bar_top]
    foreach strip $even {
        lassign $strip x1 y1 x2 y2
        lappend extra [list $x1 $bar_top $x2 $y1]
    }

    set wells [matching $shapes {^nwell$}]
    if {[llength $wells] == 0} {
        set wells $taps
    }
    set well [bounds $wells]

    if {$side eq "bottom"} {
        set down [flip_rect $down]
        set up [flip_rect $up]
        set well [flip_rect $well]
        set extra [lmap rect $extra {flip_rect $rect}]
    }
    return [dict create down $down up $up extra $extra well $well]
}

# place a cell with its origin at (x, y) internal units in the edit cell
proc nanotagcells::place {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $instance
    select clear
    return $instance
}

proc nanotagcells::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
