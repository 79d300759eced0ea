# magic
# library generators: parameter checks and a valid call of each

# Magic's own command line is no business of tcltest
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
set nanotagcells::magdir build/test/mag
file delete -force $nanotagcells::magdir
drc off

proc diode {args} {
    nanotagcells::device [dict merge \
        {device sky130_fd_pr__pfet_01v8_lvt w 1.5 l 0.35 nf 2 side top} $args]
}

proc nvt {args} {
    nanotagcells::device [dict merge \
        {device sky130_fd_pr__nfet_03v3_nvt w 3 l 0.5 nf 4 side top} $args]
}

proc unit {args} {
    nanotagcells::mim_unit [dict merge {w 10 l 10} $args]
}

proc stack {args} {
    nanotagcells::mim_stack [dict merge {w 10 l 10} $args]
}

set ring_count 0
proc ring {args} {
    incr ::ring_count
    nanotagcells::guard_ring [dict merge \
        [dict create name ring$::ring_count box {0 0 20 10} type ptap width 0.8] $args]
}

# device

test device-valid {a valid call draws a pfet with its own n-well} -body {
    set cell [diode]
    set shapes [nanotagcells::shapes $cell]
    list [string match sky130_fd_pr__pfet_01v8_lvt_* $cell] \
        [dict exists $shapes pmoslvt] [dict exists $shapes nwell]
} -result {1 1 1}

# bounds of a layer's rectangles in a device cell, gate side up
proc layer_bounds {cell side pattern} {
    nanotagcells::bounds [nanotagcells::matching \
        [nanotagcells::oriented [nanotagcells::shapes $cell] $side] $pattern]
}

test device-tap {a pfet has its n-tap across the gate side, inside a well 0.18 um wider than the diffusion} -body {
    set found {}
    foreach side {top bottom} {
        set cell [diode side $side nf 4]
        lassign [layer_bounds $cell $side ^pdiff$] dx1 - dx2 dy2
        lassign [layer_bounds $cell $side ^nsubdiff$] tx1 ty1 tx2 -
        lassign [layer_bounds $cell $side ^nwell$] wx1 - wx2 -
        lappend found [expr {$ty1 > $dy2 && $tx1 == $dx1 && $tx2 == $dx2 && $wx1 == $dx1 - 36 && $wx2 == $dx2 + 36}]
    }
    set found
} -result {1 1}

test device-again {the generator hands back a drawn pfet, which keeps one tap row} -body {
    set first [layer_bounds [diode w 2 nf 3] top ^nsubdiff$]
    set second [layer_bounds [diode w 2 nf 3] top ^nsubdiff$]
    expr {$first eq $second}
} -result 1

test device-contacts {a 3 um finger is contacted over two cuts in its middle, a narrow one over its width} -body {
    set heights {}
    foreach w {3 0.42} {
        set cell [diode w $w nf 2]
        set rects [dict get [nanotagcells::shapes $cell] pdiffc]
        lassign [lindex $rects 0] - y1 - y2
        lassign [layer_bounds $cell top ^pdiff$] - dy1 - dy2
        lappend heights [expr {($y2 - $y1) * 0.005}] [expr {$y1 + $y2 == $dy1 + $dy2}]
    }
    set heights
} -result {0.55 1 0.3 1}

test device-missing-w {a missing width names w} -body {
    nanotagcells::device {device sky130_fd_pr__pfet_01v8_lvt l 0.35 nf 2 side top}
} -returnCodes error -result {device: missing parameter w}

test device-l-below {L just under the lvt minimum of 0.35 um} -body {
    diode l 0.345
} -returnCodes error -match glob -result {device: parameter l = 0.345 um is below*}

test device-l-minimum {L at the minimum draws} -body {
    string match sky130_* [diode l 0.35 w 1.0]
} -result 1

test device-w-below {W just under 0.42 um} -body {
    diode w 0.415
} -returnCodes error -match glob -result {device: parameter w = 0.415 um is below*}

test device-w-off-grid {W off the 5 nm grid} -body {
    diode w 1.502
} -returnCodes error -match glob -result {device: parameter w = 1.502 um is off the*grid}

test device-w-type {W that is not a number} -body {
    diode w wide
} -returnCodes error -match glob -result {device: parameter w must be a length*}

test device-nf-zero {no fingers} -body {
    diode nf 0
} -returnCodes error -match glob -result {device: parameter nf = 0 is below*}

test device-nf-fraction {a fractional finger count} -body {
    diode nf 2.5
} -returnCodes error -match glob -result {device: parameter nf must be a whole number*}

test device-nf-above {one finger past the 64 the library draws} -body {
    diode nf 65
} -returnCodes error -match glob -result {device: parameter nf = 65 is above*}

test device-unknown {a device the library does not know} -body {
    diode device nokit
} -returnCodes error -result {device: parameter device: unknown device 'nokit'}

test device-side {a side other than top or bottom} -body {
    diode side left
} -returnCodes error -match glob -result {device: parameter side must be one of*}

test device-extra {an unknown parameter} -body {
    diode width 2
} -returnCodes error -result {device: unknown parameter width}

test device-body-pfet {a pfet's well must be tied to its gate side} -body {
    diode body substrate
} -returnCodes error -result {device: a pfet's body must be tied to its gate side, got body substrate}

test device-body-nfet {an nfet's body is the substrate, never its gate} -body {
    nvt body gate
} -returnCodes error -result {device: an nfet's body is the substrate, got body gate}

test device-body-unknown {a body other than gate or substrate} -body {
    nvt body well
} -returnCodes error -match glob -result {device: parameter body must be one of gate, substrate*}

test device-nvt-l-below {L just under the native device's minimum of 0.5 um} -body {
    nvt l 0.495
} -returnCodes error -match glob -result {device: parameter l = 0.495 um is below the minimum of 0.50 um}

test device-nvt-l-above {L just over the 0.9 um that the kit's native model covers} -body {
    nvt l 0.905
} -returnCodes error -match glob -result {device: parameter l = 0.905 um is above the maximum of 0.9 um}

test device-nvt-l-longest {L at the longest the native model covers draws} -body {
    string match sky130_fd_pr__nfet_03v3_nvt_* [nvt l 0.9]
} -result 1

test device-nvt-valid {a native nfet is drawn in thick oxide with its own p-tap ring and no n-well} -body {
    set shapes [nanotagcells::shapes [nvt]]
    list [dict exists $shapes nnmos] [dict exists $shapes mvndiff] [dict exists $shapes mvpsubdiff] \
        [dict exists $shapes nwell] [dict exists $shapes pdiff]
} -result {1 1 1 0 0}

test terminals-nvt {the native nfet's ring has metal1 on its two sides only, apart from both terminals} -body {
    set found {}
    foreach side {top bottom} {
        set terminals [nanotagcells::terminals [nvt side $side] $side]
        set body [dict get $terminals body]
        lassign [dict get $terminals down] dx1 - dx2 -
        lassign [lindex $body 0] ax1 - ax2 -
        lassign [lindex $body 1] bx1 - bx2 -
        lappend found [llength $body] [expr {min($ax2, $bx2) < $dx1 && max($ax1, $bx1) > $dx2}]
    }
    set found
} -result {2 1 2 1}

# terminals

test terminals-top {gate side up: the source bar lies below the drain block} -body {
    set terminals [nanotagcells::terminals [diode side top] top]
    lassign [dict get $terminals down] - down_y1 - -
    lassign [dict get $terminals up] - - - up_y2
    expr {$up_y2 < $down_y1}
} -result 1

test terminals-bottom {gate side down: the source bar lies above the drain block} -body {
    set terminals [nanotagcells::terminals [diode side bottom] bottom]
    lassign [dict get $terminals down] - - - down_y2
    lassign [dict get $terminals up] - up_y1 - -
    expr {$up_y1 > $down_y2}
} -result 1

test terminals-outer-drains {with an even finger count both outer strips are drains} -body {
    set found {}
    foreach nf {4 3} {
        set terminals [nanotagcells::terminals [diode nf $nf] top]
        lassign [dict get $terminals down] down_x1 - down_x2 -
        lassign [dict get $terminals up] up_x1 - up_x2 -
        lappend found [expr {$up_x1 > $down_x1}] [expr {$up_x2 < $down_x2}]
    }
    set found
} -result {1 1 1 0}

test terminals-missing {a cell that was never written} -body {
    nanotagcells::terminals no_such_cell top
} -returnCodes error -match glob -result {shapes: no layout file*}

# bounds picks the least and greatest corner in either order

test bounds-order {unequal rectangles in both orders} -body {
    list [nanotagcells::bounds {{0 0 10 10} {-5 2 4 20}}] \
        [nanotagcells::bounds {{-5 2 4 20} {0 0 10 10}}]
} -result {{-5 0 10 20} {-5 0 10 20}}

test bounds-empty {no rectangles} -body {
    nanotagcells::bounds {}
} -returnCodes error -result {bounds: no shapes}

test components-split {touching pieces merge, separate ones do not} -body {
    lsort [nanotagcells::components {{0 0 10 10} {10 0 20 10} {30 0 40 10}}]
} -result {{0 0 20 10} {30 0 40 10}}

# mim_unit

test mim-valid {a valid call draws capm under a metal4 top plate} -body {
    set plates [nanotagcells::plates [unit]]
    lassign [dict get $plates cap] cx1 cy1 cx2 cy2
    lassign [dict get $plates top] tx1 ty1 tx2 ty2
    expr {$tx1 >= $cx1 && $tx2 <= $cx2 && $ty1 >= $cy1 && $ty2 <= $cy2}
} -result 1

test mim-side {a 10 um unit has a 10 um capm side} -body {
    lassign [dict get [nanotagcells::plates [unit]] cap] cx1 cy1 cx2 cy2
    expr {($cy2 - $cy1) * 0.005}
} -result 10.0

test mim-w-below {W just under the kit's 2 um} -body {
    unit w 1.995
} -returnCodes error -match glob -result {mim_unit: parameter w = 1.995 um is below*}

test mim-l-above {L just over the kit's 30 um} -body {
    unit l 30.005
} -returnCodes error -match glob -result {mim_unit: parameter l = 30.005 um is above*}

test mim-off-grid {a side off the grid} -body {
    unit w 10.001
} -returnCodes error -match glob -result {*off the*grid}

test mim-type {a side that is not a number} -body {
    unit l {}
} -returnCodes error -match glob -result {mim_unit: parameter l must be a length*}

test mim-missing {a missing side} -body {
    nanotagcells::mim_unit {w 10}
} -returnCodes error -result {mim_unit: missing parameter l}

# mim_stack

test stack-valid {a valid call draws capm, capm2 and metal5} -body {
    set shapes [nanotagcells::shapes [stack]]
    list [dict exists $shapes mimcap] [dict exists $shapes mimcap2] [dict exists $shapes metal5]
} -result {1 1 1}

test stack-cover {capm2 is as large as capm and covers the m3_1's top contact} -body {
    set shapes [nanotagcells::shapes [stack w 20 l 12]]
    lassign [nanotagcells::bounds [dict get $shapes mimcap]] mx1 my1 mx2 my2
    lassign [nanotagcells::bounds [dict get $shapes mimcap2]] qx1 qy1 qx2 qy2
    lassign [nanotagcells::bounds [dict get $shapes mimcapcontact]] cx1 cy1 cx2 cy2
    list [expr {$qx2 - $qx1 == $mx2 - $mx1}] [expr {$qy2 - $qy1 == $my2 - $my1}] \
        [expr {$qx1 <= $cx1 && $qy1 <= $cy1 && $qx2 >= $cx2 && $qy2 >= $cy2}]
} -result {1 1 1}

test stack-plates {the plates of a stack: one metal4 middle plate, one landing, metal5 inside the outline} -body {
    set cell [stack]
    set plates [nanotagcells::plates $cell]
    lassign [dict get $plates outline] ox1 oy1 ox2 oy2
    lassign [nanotagcells::bounds [dict get [nanotagcells::shapes $cell] metal5]] x1 y1 x2 y2
    list [expr {[dict get $plates stub] ne {}}] [expr {$x1 >= $ox1 && $y1 >= $oy1 && $x2 <= $ox2 && $y2 <= $oy2}]
} -result {1 1}

proc full_drc {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    return $count
}

test stack-drc {the smallest, the largest and an unequal stack draw clean in the full rules} -body {
    lmap size {{2 2} {30 30} {7.5 12.25}} {
        lassign $size w l
        full_drc [stack w $w l $l]
    }
} -result {0 0 0}

test stack-w-below {W just under the kit's 2 um} -body {
    stack w 1.995
} -returnCodes error -match glob -result {mim_stack: parameter w = 1.995 um is below*}

test stack-w-above {W just over the kit's 30 um} -body {
    stack w 30.005
} -returnCodes error -match glob -result {mim_stack: parameter w = 30.005 um is above*}

test stack-l-below {L just under the kit's 2 um} -body {
    stack l 1.995
} -returnCodes error -match glob -result {mim_stack: parameter l = 1.995 um is below*}

test stack-l-above {L just over the kit's 30 um} -body {
    stack l 30.005
} -returnCodes error -match glob -result {mim_stack: parameter l = 30.005 um is above*}

test stack-off-grid {a side off the grid} -body {
    stack l 10.001
} -returnCodes error -match glob -result {mim_stack: parameter l = 10.001 um is off the*grid}

test stack-type {a side that is not a number} -body {
    stack w ten
} -returnCodes error -match glob -result {mim_stack: parameter w must be a length*}

test stack-missing {a missing side} -body {
    nanotagcells::mim_stack {l 10}
} -returnCodes error -result {mim_stack: missing parameter w}

test stack-extra {an unknown parameter} -body {
    stack layers 2
} -returnCodes error -result {mim_stack: unknown parameter layers}

# guard_ring

test ring-valid {a valid call draws four named segments of p+ tap} -body {
    set cell [ring]
    set found {}
    foreach side {north south east west} {
        set shapes [nanotagcells::shapes ${cell}_$side]
        lappend found [expr {[dict exists $shapes psubdiff] && [dict exists $shapes metal1]}]
    }
    set found
} -result {1 1 1 1}

test ring-outline {the ring's outer edge is the inner box grown by the width} -body {
    set cell [ring box {0 0 20 10} width 1.0]
    set rects {}
    foreach side {north south east west} {
        lappend rects [nanotagcells::bounds [dict get [nanotagcells::shapes ${cell}_$side] metal1]]
    }
    nanotagcells::bounds $rects
} -result {-200 -200 4200 2200}

test ring-width-below {a width just under 0.41 um} -body {
    ring width 0.405
} -returnCodes error -match glob -result {guard_ring: parameter width = 0.405 um is below*}

test ring-width-above {a width just over 10 um} -body {
    ring width 10.005
} -returnCodes error -match glob -result {guard_ring: parameter width = 10.005 um is above*}

test ring-box-off-grid {a corner off the grid} -body {
    ring box {0 0 20.002 10}
} -returnCodes error -match glob -result {guard_ring: parameter box = 20.002 um is off*}

test ring-box-count {three numbers for a box} -body {
    ring box {0 0 20}
} -returnCodes error -match glob -result {guard_ring: parameter box must be four lengths*}

test ring-box-order {a box with x1 > x2} -body {
    ring box {20 0 0 10}
} -returnCodes error -match glob -result {guard_ring: parameter box must have x1 < x2*}

test ring-type {an unknown ring type} -body {
    ring type nokit
} -returnCodes error -match glob -result {guard_ring: parameter type must be one of*}

test ring-ntap {the n+ ring is n-tap in an n-well 0.18 um wider all round} -body {
    set cell [ring type ntap]
    set shapes [nanotagcells::shapes $cell]
    lassign [nanotagcells::bounds [nanotagcells::matching $shapes {^nsubdiff(cont)?$}]] x1 y1 x2 y2
    lassign [nanotagcells::bounds [dict get $shapes nwell]] wx1 wy1 wx2 wy2
    list [dict exists $shapes psubdiff] [expr {$x1 - $wx1}] [expr {$wy2 - $y2}] \
        [expr {$x1 * 0.005}] [expr {$x2 * 0.005}]
} -result {0 36 36 -0.8 20.8}

test ring-missing {a missing width} -body {
    nanotagcells::guard_ring {name lonely box {0 0 20 10} type ptap}
} -returnCodes error -result {guard_ring: missing parameter width}

test ring-name {a name that is not a word} -body {
    ring name {two words}
} -returnCodes error -match glob -result {guard_ring: parameter name must be a name*}

test ring-exists {a second ring of the same name} -body {
    nanotagcells::guard_ring {name twice box {0 0 20 10} type ptap width 0.8}
    nanotagcells::guard_ring {name twice box {0 0 20 10} type ptap width 0.8}
} -returnCodes error -match glob -result {guard_ring: parameter name: cell twice exists already}

cleanupTests
