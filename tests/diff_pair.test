# magic
# diff_pair: parameter checks, the standard cell, and the unit order read back from the layout

# Magic's own command line is no business of tcltest
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
set nanotagcells::magdir build/test_diff_pair/mag
file delete -force $nanotagcells::magdir
drc off

set pair_count 0
proc pair {args} {
    incr ::pair_count
    nanotagcells::diff_pair [dict merge [dict create name pair$::pair_count \
        device sky130_fd_pr__nfet_01v8_lvt w 8 l 2 units 2 dummies 1] $args]
}

proc mag_text {cell} {
    set handle [open [file join $nanotagcells::magdir $cell.mag]]
    set text [read $handle]
    close $handle
    return $text
}

# device instances of a saved cell as {x cell}, left to right
proc placed_units {cell} {
    set found {}
    foreach {- child transform} [regexp -all -inline -line \
            {^use (sky130_fd_pr__\S+)\s+\S+\n(?:timestamp.*\n)?transform ((?:-?\d+ ?){6})$} [mag_text $cell]] {
        lappend found [list [lindex $transform 2] $child]
    }
    return [lsort -integer -index 0 $found]
}

# port labels in their order: {index text layer}
proc ports {cell} {
    set found {}
    foreach {- layer text index} [regexp -all -inline -line \
            {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport (\d+)} [mag_text $cell]] {
        lappend found [list $index $text $layer]
    }
    return [lsort -integer -index 0 $found]
}

# Read each unit's drain, gate and source nets from a flattened copy of the
# cell, at points of bare metal1 just above each strip's contacts and on the
# gate pad's top edge, and name the unit: A for d1/g1/s, B for d2/g2/s, D
# for a dummy with every terminal on the body rail.
proc unit_order {cell body} {
    set units [placed_units $cell]
    set shape [nanotagcells::unit_shape [lindex $units 0 1]]
    lassign [dict get $shape left] lx1 - lx2 ly2
    lassign [dict get $shape right] rx1 - rx2 ry2
    lassign [dict get $shape gate] gx1 - gx2 gy2

    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    magic::units internal
    set order {}
    foreach unit $units {
        set x [lindex $unit 0]
        set nets {}
        foreach {px py} [list \
                [expr {$x + ($rx1 + $rx2) / 2}] [expr {$ry2 - 4}] \
                [expr {$x + ($gx1 + $gx2) / 2}] [expr {$gy2 - 4}] \
                [expr {$x + ($lx1 + $lx2) / 2}] [expr {$ly2 - 4}]] {
            box values $px $py [expr {$px + 2}] [expr {$py + 2}]
            select clear
            select area metal1
            lappend nets [getnode]
        }
        switch -- $nets [list \
            {d1 g1 s} {lappend order A} \
            {d2 g2 s} {lappend order B} \
            [list $body $body $body] {lappend order D} \
            default {lappend order ($nets)}]
    }
    select clear
    return $order
}

# valid calls

test pair-valid {the standard size writes the cell, its ring and six units of one cell} -body {
    set cell [pair name pair_standard]
    set units [placed_units $cell]
    list $cell [file exists [file join $nanotagcells::magdir $cell.mag]] \
        [regexp -line {^use pair_standard_ring } [mag_text $cell]] \
        [llength $units] [llength [lsort -unique [lmap unit $units {lindex $unit 1}]]]
} -result {pair_standard 1 1 6 1}

test pair-ports {ports in the netlist's order, the buses on metal2 and vss on metal1} -body {
    ports pair_standard
} -result {{1 d1 metal2} {2 d2 metal2} {3 g1 metal2} {4 g2 metal2} {5 s metal2} {6 vss metal1}}

test pair-order {units 2 read back from the layout as D A B B A D} -body {
    unit_order pair_standard vss
} -result {D A B B A D}

test pair-order-pfet {a pfet pair ties its dummies to vdd and labels vdd last} -body {
    set cell [pair name pair_pfet device sky130_fd_pr__pfet_01v8_lvt]
    list [unit_order $cell vdd] [lindex [ports $cell] end]
} -result {{D A B B A D} {6 vdd metal1}}

test pair-order-four {units 4 and two dummies a side read back as DD ABBAABBA DD} -body {
    unit_order [pair name pair_four w 2 l 1 units 4 dummies 2] vss
} -result {D D A B B A A B B A D D}

test pair-pitch {units sit at one pitch, so that every unit sees the same neighbours} -body {
    set xs [lmap unit [placed_units pair_standard] {lindex $unit 0}]
    set steps {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend steps [expr {$b - $a}]
    }
    llength [lsort -unique $steps]
} -result 1

test pair-parent {the cell that was loaded before the call is loaded again} -body {
    load pair_host
    pair
    cellname list self
} -result pair_host

test pair-minimum {the smallest nfet unit draws} -body {
    llength [placed_units [pair name pair_tiny w 0.42 l 0.15]]
} -result 6

# name

test pair-name-missing {no name} -body {
    nanotagcells::diff_pair {device sky130_fd_pr__nfet_01v8_lvt w 8 l 2 units 2 dummies 1}
} -returnCodes error -result {diff_pair: missing parameter name}

test pair-name-type {a name that is not a word} -body {
    pair name {two words}
} -returnCodes error -match glob -result {diff_pair: parameter name must be a name*}

test pair-name-exists {a second cell of the same name} -body {
    pair name pair_standard
} -returnCodes error -result {diff_pair: parameter name: cell pair_standard exists already}

# device

test pair-device-missing {no device} -body {
    nanotagcells::diff_pair {name pair_nodevice w 8 l 2 units 2 dummies 1}
} -returnCodes error -result {diff_pair: missing parameter device}

test pair-device-unknown {a device name the kit does not have} -body {
    pair device nokit
} -returnCodes error -match glob -result {diff_pair: parameter device: unknown device 'nokit'*}

test pair-device-other {a kit device the pair does not take} -body {
    pair device sky130_fd_pr__nfet_03v3_nvt
} -returnCodes error -match glob -result {diff_pair: parameter device: unknown device 'sky130_fd_pr__nfet_03v3_nvt'*}

# w

test pair-w-missing {no w} -body {
    nanotagcells::diff_pair {name pair_now device sky130_fd_pr__nfet_01v8_lvt l 2 units 2 dummies 1}
} -returnCodes error -result {diff_pair: missing parameter w}

test pair-w-below {w just under 0.42 um} -body {
    pair w 0.415
} -returnCodes error -match glob -result {diff_pair: parameter w = 0.415 um is below*}

test pair-w-above {w just over 20 um} -body {
    pair w 20.005
} -returnCodes error -match glob -result {diff_pair: parameter w = 20.005 um is above*}

test pair-w-grid {w off the 5 nm grid} -body {
    pair w 8.002
} -returnCodes error -match glob -result {diff_pair: parameter w = 8.002 um is off the*grid}

test pair-w-type {w that is not a number} -body {
    pair w wide
} -returnCodes error -match glob -result {diff_pair: parameter w must be a length*}

# l

test pair-l-missing {no l} -body {
    nanotagcells::diff_pair {name pair_nol device sky130_fd_pr__nfet_01v8_lvt w 8 units 2 dummies 1}
} -returnCodes error -result {diff_pair: missing parameter l}

test pair-l-below-nfet {l just under the nfet minimum of 0.15 um} -body {
    pair l 0.145
} -returnCodes error -match glob -result {diff_pair: parameter l = 0.145 um is below the minimum of 0.15*}

test pair-l-below-pfet {l just under the pfet_01v8_lvt minimum of 0.35 um} -body {
    pair device sky130_fd_pr__pfet_01v8_lvt l 0.345
} -returnCodes error -match glob -result {diff_pair: parameter l = 0.345 um is below the minimum of 0.35*}

test pair-l-above {l just over 20 um} -body {
    pair l 20.005
} -returnCodes error -match glob -result {diff_pair: parameter l = 20.005 um is above*}

test pair-l-grid {l off the 5 nm grid} -body {
    pair l 2.001
} -returnCodes error -match glob -result {diff_pair: parameter l = 2.001 um is off the*grid}

test pair-l-type {l that is not a number} -body {
    pair l long
} -returnCodes error -match glob -result {diff_pair: parameter l must be a length*}

# units

test pair-units-missing {no units} -body {
    nanotagcells::diff_pair {name pair_nounits device sky130_fd_pr__nfet_01v8_lvt w 8 l 2 dummies 1}
} -returnCodes error -result {diff_pair: missing parameter units}

test pair-units-below {one unit per half has no common centroid} -body {
    pair units 1
} -returnCodes error -match glob -result {diff_pair: parameter units = 1 is below the minimum of 2}

test pair-units-above {units past 8} -body {
    pair units 10
} -returnCodes error -match glob -result {diff_pair: parameter units = 10 is above the maximum of 8}

test pair-units-odd {an odd unit count} -body {
    pair units 3
} -returnCodes error -match glob -result {diff_pair: parameter units = 3 must be even*}

test pair-units-type {a fractional unit count} -body {
    pair units 2.5
} -returnCodes error -match glob -result {diff_pair: parameter units must be a whole number*}

# dummies

test pair-dummies-missing {no dummies} -body {
    nanotagcells::diff_pair {name pair_nodummies device sky130_fd_pr__nfet_01v8_lvt w 8 l 2 units 2}
} -returnCodes error -result {diff_pair: missing parameter dummies}

test pair-dummies-below {no dummy at the ends} -body {
    pair dummies 0
} -returnCodes error -match glob -result {diff_pair: parameter dummies = 0 is below the minimum of 1}

test pair-dummies-above {dummies past 4 a side} -body {
    pair dummies 5
} -returnCodes error -match glob -result {diff_pair: parameter dummies = 5 is above the maximum of 4}

test pair-dummies-type {dummies that are not a number} -body {
    pair dummies one
} -returnCodes error -match glob -result {diff_pair: parameter dummies must be a whole number*}

# other keys

test pair-unknown {an unknown parameter} -body {
    pair fingers 2
} -returnCodes error -result {diff_pair: unknown parameter fingers}

test pair-checks-first {a failed check draws nothing} -body {
    catch {pair name pair_refused w 0.1}
    list [cellname list exists pair_refused] \
        [file exists [file join $nanotagcells::magdir pair_refused.mag]]
} -result {0 0}

# long pairs in the full rules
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

foreach {label params} {
    nfet_l16 {device sky130_fd_pr__nfet_01v8_lvt w 16 l 16}
    pfet_l20 {device sky130_fd_pr__pfet_01v8_lvt w 8 l 20}
} {
    test pair-drc-$label "a pair of $params draws clean in the full rules" -body {
        full_drc [pair {*}$params]
    } -result 0
}

cleanupTests
