# magic
# mirror generator: parameter checks and the unit order read back from the layout

# Magic's own command line is no business of tcltest
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
set nanotagcells::magdir build/test_mirror/mag
file delete -force $nanotagcells::magdir
drc off

set standard {
    device sky130_fd_pr__pfet_01v8_lvt w 3 l 8 cascode_w 3 cascode_l 1
    bias_w 1 bias_l 2 fingers 4 ratio 1 dummies 1
}

set drawn 0
proc mirror {args} {
    incr ::drawn
    nanotagcells::mirror [dict merge [dict create name mirror_test$::drawn] $::standard $args]
}

proc mag_lines {cell} {
    set handle [open [file join $nanotagcells::magdir $cell.mag]]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# labels of a saved cell: text -> {layer rect port}
proc labels {cell} {
    set result [dict create]
    set last {}
    foreach line [mag_lines $cell] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 text]} {
            dict set result $text [list $layer [list $x1 $y1 $x2 $y2] {}]
            set last $text
        } elseif {$last ne {} && [regexp {^port (\d+) } $line -> number]} {
            dict set result $last [lreplace [dict get $result $last] 2 2 $number]
        }
    }
    return $result
}

proc port_order {cell} {
    set ports {}
    dict for {text entry} [labels $cell] {
        if {[lindex $entry 2] ne {}} {
            lappend ports [list [lindex $entry 2] $text]
        }
    }
    lmap port [lsort -integer -index 0 $ports] {lindex $port 1}
}

# placed extent of every instance whose name starts with prefix, left to right
proc row {cell prefix} {
    set placed {}
    set name {}
    foreach line [mag_lines $cell] {
        if {[regexp {^use \S+\s+(\S+)$} $line -> name]} {
            continue
        }
        if {[string match $prefix* $name] && [regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $line -> dx dy]} {
            set offset [list $dx $dy]
        } elseif {[string match $prefix* $name] && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lassign $offset dx dy
            lappend placed [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            set name {}
        }
    }
    lsort -integer -index 0 $placed
}

# Units of a row as A (via onto the first bus), B (onto the second) or D
# (onto neither), found from the via1 cuts of the top cell.
proc unit_order {cell prefix first second} {
    set buses [labels $cell]
    set vias {}
    set layer {}
    foreach line [mag_lines $cell] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer eq "via1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend vias [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    set order {}
    foreach extent [row $cell $prefix] {
        lassign $extent ux1 - ux2 -
        set unit D
        foreach {bus letter} [list $first A $second B] {
            lassign [lindex [dict get $buses $bus] 1] - by1 - by2
            foreach via $vias {
                lassign $via x y
                if {$x > $ux1 && $x < $ux2 && $y > $by1 && $y < $by2} {
                    set unit $letter
                }
            }
        }
        lappend order $unit
    }
    return $order
}

# valid calls

test mirror-valid {the standard size draws its rows inside a named ring, ports in netlist order} -body {
    set cell [mirror]
    list [port_order $cell] [llength [row $cell mirror]] [llength [row $cell cascode]] \
        [llength [row $cell bias]] [expr {[lsearch [mag_lines $cell] "use ${cell}_ring *"] >= 0}]
} -result {{ref out casc vdd} 10 10 1 1}

test mirror-order {reference and output units alternate in the mirror row, a dummy at each end} -body {
    unit_order [mirror] mirror x1 x2
} -result {D A B A B B A B A D}

test mirror-cascodes {every cascode drains into the branch of the mirror unit under it} -body {
    set cell [mirror]
    expr {[unit_order $cell cascode ref out] eq [unit_order $cell mirror x1 x2]}
} -result 1

test mirror-ratio {two output units per reference unit stay interdigitated} -body {
    unit_order [mirror fingers 2 ratio 2] mirror x1 x2
} -result {D B A B B A B D}

test mirror-dummies {two dummies at each end} -body {
    unit_order [mirror fingers 1 dummies 2] mirror x1 x2
} -result {D D A B D D}

test mirror-nfet {the nfet mirror has its rail on vss and no n-well} -body {
    set cell [mirror device sky130_fd_pr__nfet_01v8_lvt l 6 bias_l 4]
    set shapes [nanotagcells::shapes $cell]
    list [port_order $cell] [dict exists $shapes nwell] [dict exists $shapes nmoslvt]
} -result {{ref out casc vss} 0 1}

# parameter checks

test mirror-device-unknown {a device the kit does not have} -body {
    mirror device nokit
} -returnCodes error -match glob -result {*parameter device: unknown device 'nokit'*}

test mirror-device-other {a kit device the mirror does not draw} -body {
    mirror device sky130_fd_pr__nfet_03v3_nvt
} -returnCodes error -match glob -result {*parameter device: unknown device*}

test mirror-extra {an unknown parameter} -body {
    mirror units 4
} -returnCodes error -result {mirror: unknown parameter units}

test mirror-name {a name with a dash} -body {
    mirror name mirror-1
} -returnCodes error -match glob -result {*parameter name must be a name*}

test mirror-name-again {a name that is drawn already} -body {
    set cell [mirror fingers 1]
    mirror name $cell
} -returnCodes error -match glob -result {*parameter name: cell mirror_test* exists already}

# limits of each length: {below minimum} {above maximum}
set lengths {
    w         {0.545 20.005}
    l         {0.345 20.005}
    cascode_w {1.245 20.005}
    cascode_l {0.345 20.005}
    bias_w    {0.415 20.005}
    bias_l    {0.345 20.005}
}
foreach {key limits} $lengths {
    lassign $limits below above
    test mirror-$key-below "$key just under its minimum" -body {
        mirror $key $below
    } -returnCodes error -match glob -result "*parameter $key = $below um is below the minimum*"

    test mirror-$key-above "$key just over its maximum" -body {
        mirror $key $above
    } -returnCodes error -match glob -result "*parameter $key = $above um is above the maximum*"

    test mirror-$key-grid "$key off the 5 nm grid" -body {
        mirror $key 3.002
    } -returnCodes error -match glob -result "*parameter $key = 3.002 um is off the 0.005 um grid"

    test mirror-$key-type "$key that is not a number" -body {
        mirror $key wide
    } -returnCodes error -match glob -result "*parameter $key must be a length in um, got 'wide'"

    test mirror-$key-missing "$key left out" -body {
        nanotagcells::mirror [dict remove [dict merge {name mirror_missing} $::standard] $key]
    } -returnCodes error -result "mirror: missing parameter $key"
}

test mirror-nfet-l-below {an nfet may be shorter than a pfet, down to 0.15 um} -body {
    mirror device sky130_fd_pr__nfet_01v8_lvt cascode_l 0.145
} -returnCodes error -match glob -result {*parameter cascode_l = 0.145 um is below the minimum of 0.15 um}

# limits of each count: {below} {above}
set counts {
    fingers {0 17}
    ratio   {0 9}
    dummies {0 5}
}
foreach {key limits} $counts {
    lassign $limits below above
    test mirror-$key-below "$key under its minimum" -body {
        mirror $key $below
    } -returnCodes error -match glob -result "*parameter $key = $below is below the minimum*"

    test mirror-$key-above "$key over its maximum" -body {
        mirror $key $above
    } -returnCodes error -match glob -result "*parameter $key = $above is above the maximum*"

    test mirror-$key-type "$key that is not a whole number" -body {
        mirror $key 1.5
    } -returnCodes error -match glob -result "*parameter $key must be a whole number, got '1.5'"

    test mirror-$key-missing "$key left out" -body {
        nanotagcells::mirror [dict remove [dict merge {name mirror_missing} $::standard] $key]
    } -returnCodes error -result "mirror: missing parameter $key"
}

foreach key {name device} {
    test mirror-$key-missing "$key left out" -body {
        nanotagcells::mirror [dict remove [dict merge {name mirror_missing} $::standard] $key]
    } -returnCodes error -result "mirror: missing parameter $key"
}

# order helper

test order-even {even counts are mirrored about the middle} -body {
    nanotagcells::mirror_order 4 4
} -result {A B A B B A B A}

test order-odd {odd counts are spread evenly} -body {
    nanotagcells::mirror_order 1 3
} -result {B A B B}

cleanupTests
