# magic
# ring check (lib/checks/rings.tcl) on small layouts drawn here

set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
source lib/checks/rings.tcl
set folder build/test_rings
file delete -force $folder
set nanotagcells::magdir $folder/mag
file mkdir $folder/mag
drc off

# a text file under a stream file's name; git keeps no .gds, so it is copied here
set garbage $folder/garbage.gds
file copy -force tests/cases/rings/garbage.txt $garbage

# an nfet from poly over ndiff, its lower left corner at x y (um)
proc transistor {x y} {
    box values [nanotagcells::units $x] [nanotagcells::units [expr {$y + 0.3}]] \
        [nanotagcells::units [expr {$x + 2.0}]] [nanotagcells::units [expr {$y + 1.3}]]
    paint ndiff
    box values [nanotagcells::units [expr {$x + 0.9}]] [nanotagcells::units $y] \
        [nanotagcells::units [expr {$x + 1.05}]] [nanotagcells::units [expr {$y + 1.6}]]
    paint poly
}

# Cell NAME with a device at 2 2 (um) and the rings given as boxes around
# it; script runs in the top cell after drawing. Returns the .mag path.
proc layout {name {rings {{0 0 6 6}}} {script {}}} {
    load $name
    transistor 2 2
    set count 0
    foreach box $rings {
        set ring [nanotagcells::guard_ring [dict create name ${name}_ring[incr count] \
            box $box type ptap width 0.5]]
        load $name
        nanotagcells::place $ring ring$count 0 0
    }
    uplevel #0 $script
    load $name
    cellname filepath $name $::nanotagcells::magdir
    writeall force $name
    return [file join $::nanotagcells::magdir $name.mag]
}

# Runs the check; returns its exit status and output lines.
proc check {args} {
    set status [catch {exec tclsh lib/checks/rings.tcl -dir $::folder/work {*}$args 2>@1} output]
    if {$status} {
        set status [lindex $::errorCode 2]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status {*}$lines]
}

# erases layer over the box (um) inside the named ring cell
proc cut {ring layer x1 y1 x2 y2} {
    load $ring
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {nanotagcells::units $v}]
    erase $layer
    writeall force $ring
}

# closed rings
test rings-closed {a device in one ring} -body {
    check [layout closed]
} -result {0 {closed: closed, 1 devices} {open = 0}}

test rings-two {two rings, each around its own device} -body {
    check [layout two {{0 0 6 6}} {
        load two
        transistor 12 2
        set ring [nanotagcells::guard_ring {name two_extra box {10 0 16 6} type ptap width 0.5}]
        load two
        nanotagcells::place $ring extra 0 0
    }]
} -result {0 {two: closed, 2 devices} {open = 0}}

test rings-nested {a ring inside a ring} -body {
    check [layout nested {{0 0 6 6} {-3 -3 9 9}}]
} -result {0 {nested: closed, 1 devices} {open = 0}}

test rings-two-one-open {two rings with a second device outside both} -body {
    check [layout twoopen {{0 0 6 6}} {
        load twoopen
        transistor 20 2
        set ring [nanotagcells::guard_ring {name twoopen_extra box {10 0 16 6} type ptap width 0.5}]
        load twoopen
        nanotagcells::place $ring extra 0 0
    }]
} -result {0 {twoopen: open, 1 of 2 device shapes outside every closed ring} {open = 1}}

test rings-ntap {an n+ tap ring closes as a p+ one does} -body {
    load ntap
    transistor 2 2
    set ring [nanotagcells::guard_ring {name ntap_ring box {0 0 6 6} type ntap width 0.5}]
    load ntap
    nanotagcells::place $ring ring 0 0
    cellname filepath ntap $nanotagcells::magdir
    writeall force ntap
    check $nanotagcells::magdir/ntap.mag
} -result {0 {ntap: closed, 1 devices} {open = 0}}

# one segment gone
foreach side {north south east west} {
    test rings-no-$side "the ring without its $side segment" -body {
        check [layout no_$side {{0 0 6 6}} [list apply {{side} {
            load no_${side}_ring1
            select cell $side
            delete
            writeall force no_${side}_ring1
        }} $side]]
    } -result [list 0 "no_$side: open, 1 of 1 device shapes outside every closed ring" {open = 1}]
}

# gaps narrower than a contact (0.17 um) across the east segment, in each layer
foreach {layer name} {metal1 metal locali li psubdiff tap} {
    test rings-gap-$name "a 0.1 um gap in the ring's $layer" -body {
        check [layout gap_$name {{0 0 6 6}} [list cut gap_${name}_ring1_east $layer 6 3 6.5 3.1]]
    } -result [list 0 "gap_$name: open, 1 of 1 device shapes outside every closed ring" {open = 1}]
}

test rings-gap-corner {segments that meet only at a corner do not close} -body {
    check [layout corner {{0 0 6 6}} {
        cut corner_ring1_north metal1 -0.5 6 0 6.5
    }]
} -result {0 {corner: open, 1 of 1 device shapes outside every closed ring} {open = 1}}

test rings-untied {a ring of tap with no contacts does not count} -body {
    check [layout untied {{0 0 6 6}} {
        foreach side {north south east west} {
            cut untied_ring1_$side psubdiffcont -1 -1 7 7
        }
    }]
} -result {0 {untied: open, 1 of 1 device shapes outside every closed ring} {open = 1}}

test rings-device-beside {a closed ring beside the device} -body {
    check [layout beside {{10 0 16 6}}]
} -result {0 {beside: open, 1 of 1 device shapes outside every closed ring} {open = 1}}

# the count over cells, in both orders
test rings-count-open-first {an open cell then a closed one} -body {
    lindex [check $folder/mag/no_north.mag $folder/mag/closed.mag] end
} -result {open = 1}

test rings-count-open-last {a closed cell then an open one} -body {
    lindex [check $folder/mag/closed.mag $folder/mag/no_north.mag] end
} -result {open = 1}

test rings-count-two-open {two open cells} -body {
    lindex [check $folder/mag/no_east.mag $folder/mag/no_west.mag] end
} -result {open = 2}

# layouts that can't be judged
test rings-no-devices {a ring with nothing inside} -body {
    load empty
    set ring [nanotagcells::guard_ring {name empty_ring box {0 0 6 6} type ptap width 0.5}]
    load empty
    nanotagcells::place $ring ring 0 0
    cellname filepath empty $nanotagcells::magdir
    writeall force empty
    check $nanotagcells::magdir/empty.mag
} -match glob -result {1 {empty: no devices in *} {rings: 1 layouts not judged}}

test rings-garbage {a file that is no stream file} -body {
    check $garbage
} -match glob -result {1 {garbage: can't be read*} {rings: 1 layouts not judged}}

test rings-missing {a cell with no layout} -body {
    check nokit_cell
} -result {1 {nokit_cell: no layout file build/gds/nokit_cell.gds} {rings: 1 layouts not judged}}

test rings-missing-among {a missing cell fails the run even when the others are closed} -body {
    lindex [check $folder/mag/closed.mag nokit_cell] 0
} -result 1

test rings-usage {no cells} -body {
    check
} -match glob -result {2 {usage:*}}

test rings-twice {one cell named twice} -body {
    lindex [check $folder/mag/closed.mag $folder/mag/closed.mag] 0
} -result 2

# signoff's netlist of the bench's cell
proc with_netlist {netlist args} {
    set ::env(SIGNOFF_NETLIST) $netlist
    try {
        check {*}$args
    } finally {
        unset ::env(SIGNOFF_NETLIST)
    }
}

test rings-netlist-agrees {one device in the layout and in the netlist} -body {
    with_netlist tests/cases/rings/closed.spice $folder/mag/closed.mag
} -result {0 {closed: closed, 1 devices} {open = 0}}

test rings-netlist-more {two devices in the netlist against one in the layout} -body {
    with_netlist tests/cases/rings/closed_two.spice $folder/mag/closed.mag
} -result {1 {closed: 1 devices found in the layout against 2 in the extracted netlist} {rings: 1 layouts not judged}}

test rings-netlist-fewer {one device in the netlist against two in the layout} -body {
    with_netlist tests/cases/rings/two_one.spice $folder/mag/two.mag
} -result {1 {two: 2 devices found in the layout against 1 in the extracted netlist} {rings: 1 layouts not judged}}

test rings-netlist-other-cell {a netlist of none of the judged cells} -body {
    with_netlist tests/cases/rings/closed.spice $folder/mag/two.mag
} -result {1 {rings: the netlist holds none of the cells judged}}

test rings-netlist-missing {a netlist that is not there} -body {
    with_netlist tests/cases/rings/nokit.spice $folder/mag/closed.mag
} -result {1 {rings: no netlist tests/cases/rings/nokit.spice}}

test rings-netlist-garbled {a netlist with no subcircuit} -body {
    with_netlist tests/cases/rings/garbage.txt $folder/mag/closed.mag
} -result {1 {rings: no subcircuit in netlist tests/cases/rings/garbage.txt}}

# the flat reader on its own
test rings-read-garbled {an unparsed rect line} -body {
    rings::read_mag tests/cases/rings/garbled.mag
} -returnCodes error -match glob -result {*unreadable line*}

test rings-read-not-flat {a layout with a subcell} -body {
    rings::read_mag tests/cases/rings/hier.mag
} -returnCodes error -match glob -result {*is not flat}

test rings-read-not-magic {a file that is no Magic layout} -body {
    rings::read_mag tests/cases/rings/garbage.txt
} -returnCodes error -match glob -result {*is not a Magic layout}

test rings-outside-no-devices {the judge refuses an empty device list} -body {
    rings::outside {} {}
} -returnCodes error -result {no devices}

cleanupTests
