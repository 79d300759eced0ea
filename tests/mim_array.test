# magic
# mim_array: parameter checks, and the group counts read back from an extraction

# Magic's own command line is no business of tcltest
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
source [file join $root cells primitives sizes.tcl]
set nanotagcells::magdir build/test_mim_array/mag
file delete -force build/test_mim_array
drc off

set array_count 0
proc grid_array {args} {
    incr ::array_count
    nanotagcells::mim_array [dict merge [dict create name array$::array_count \
        w 4 l 4 rows 2 columns 2 dummies 1 track 1 assignment {AB BA}] $args]
}

# top plate net of every cap_mim_m3_1 in a flat extraction of cell, with its bottom plate
proc extracted_plates {cell} {
    set folder build/test_mim_array/ext
    file mkdir $folder
    load $cell
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -p $folder -o [file join $folder $cell.spice]
    set handle [open [file join $folder $cell.spice]]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {
            dict incr found "$top $bottom"
        }
    }
    return $found
}

proc letters {rows letter} {
    set count 0
    foreach row $rows {
        incr count [llength [lsearch -all [split $row {}] $letter]]
    }
    return $count
}

# standard cell

test array-valid {the standard size draws its cell and guard ring} -body {
    set params [dict replace [dict get [primitives::cell mim_array] params] name standard]
    set cell [nanotagcells::mim_array $params]
    list $cell [file exists build/test_mim_array/mag/standard.mag] \
        [file exists build/test_mim_array/mag/standard_ring.mag]
} -result {standard 1 1}

test array-groups {extracted units on a and b match the assignment, dummies apart on vss} -body {
    set params [dict get [primitives::cell mim_array] params]
    set rows [dict get $params assignment]
    set grid [expr {([dict get $params rows] + 2 * [dict get $params dummies]) \
        * ([dict get $params columns] + 2 * [dict get $params dummies])}]
    set found [extracted_plates standard]
    set expected [dict create "a bot" [letters $rows A] "b bot" [letters $rows B] \
        "vss vss" [expr {$grid - [letters $rows A] - [letters $rows B]}]]
    list [lsort -stride 2 $found] [lsort -stride 2 $expected]
} -match exact -result [list \
    {{a bot} 100 {b bot} 1 {vss vss} 52} {{a bot} 100 {b bot} 1 {vss vss} 52}]

test array-small {the 2 x 2 cross has two units on each group} -body {
    set found [extracted_plates [grid_array name cross]]
    lsort -stride 2 $found
} -result {{a bot} 2 {b bot} 2 {vss vss} 12}

# parameters

test array-w-below {W just under the kit's 2 um} -body {
    grid_array w 1.995
} -returnCodes error -match glob -result {mim_array: parameter w = 1.995 um is below*}

test array-w-above {W just over the kit's 30 um} -body {
    grid_array w 30.005
} -returnCodes error -match glob -result {mim_array: parameter w = 30.005 um is above*}

test array-w-off-grid {W off the grid} -body {
    grid_array w 4.001
} -returnCodes error -match glob -result {mim_array: parameter w = 4.001 um is off the*grid}

test array-w-type {W that is not a number} -body {
    grid_array w wide
} -returnCodes error -match glob -result {mim_array: parameter w must be a length*}

test array-w-missing {a missing W} -body {
    nanotagcells::mim_array {name lonely l 4 rows 2 columns 2 dummies 1 track 1 assignment {AB BA}}
} -returnCodes error -result {mim_array: missing parameter w}

test array-l-below {L just under the kit's 2 um} -body {
    grid_array l 1.995
} -returnCodes error -match glob -result {mim_array: parameter l = 1.995 um is below*}

test array-l-above {L just over the kit's 30 um} -body {
    grid_array l 30.005
} -returnCodes error -match glob -result {mim_array: parameter l = 30.005 um is above*}

test array-l-off-grid {L off the grid} -body {
    grid_array l 4.002
} -returnCodes error -match glob -result {mim_array: parameter l = 4.002 um is off the*grid}

test array-l-type {L that is not a number} -body {
    grid_array l {}
} -returnCodes error -match glob -result {mim_array: parameter l must be a length*}

test array-l-missing {a missing L} -body {
    nanotagcells::mim_array {name lonely w 4 rows 2 columns 2 dummies 1 track 1 assignment {AB BA}}
} -returnCodes error -result {mim_array: missing parameter l}

test array-track-below {a track just under metal4's 0.3 um} -body {
    grid_array track 0.295
} -returnCodes error -match glob -result {mim_array: parameter track = 0.295 um is below*}

test array-track-above {a track just over 10 um} -body {
    grid_array track 10.005
} -returnCodes error -match glob -result {mim_array: parameter track = 10.005 um is above*}

test array-track-off-grid {a track off the grid} -body {
    grid_array track 1.003
} -returnCodes error -match glob -result {mim_array: parameter track = 1.003 um is off the*grid}

test array-track-type {a track that is not a number} -body {
    grid_array track thin
} -returnCodes error -match glob -result {mim_array: parameter track must be a length*}

test array-track-missing {a missing track} -body {
    nanotagcells::mim_array {name lonely w 4 l 4 rows 2 columns 2 dummies 1 assignment {AB BA}}
} -returnCodes error -result {mim_array: missing parameter track}

test array-rows-below {no rows} -body {
    grid_array rows 0 assignment {}
} -returnCodes error -match glob -result {mim_array: parameter rows = 0 is below*}

test array-rows-above {one row past 32} -body {
    grid_array rows 33
} -returnCodes error -match glob -result {mim_array: parameter rows = 33 is above*}

test array-rows-type {a fractional row count} -body {
    grid_array rows 2.5
} -returnCodes error -match glob -result {mim_array: parameter rows must be a whole number*}

test array-rows-missing {a missing row count} -body {
    nanotagcells::mim_array {name lonely w 4 l 4 columns 2 dummies 1 track 1 assignment {AB BA}}
} -returnCodes error -result {mim_array: missing parameter rows}

test array-columns-below {no columns} -body {
    grid_array columns 0
} -returnCodes error -match glob -result {mim_array: parameter columns = 0 is below*}

test array-columns-above {one column past 32} -body {
    grid_array columns 33
} -returnCodes error -match glob -result {mim_array: parameter columns = 33 is above*}

test array-columns-type {a column count that is not a number} -body {
    grid_array columns two
} -returnCodes error -match glob -result {mim_array: parameter columns must be a whole number*}

test array-columns-missing {a missing column count} -body {
    nanotagcells::mim_array {name lonely w 4 l 4 rows 2 dummies 1 track 1 assignment {AB BA}}
} -returnCodes error -result {mim_array: missing parameter columns}

test array-dummies-below {no dummy ring} -body {
    grid_array dummies 0
} -returnCodes error -match glob -result {mim_array: parameter dummies = 0 is below*}

test array-dummies-above {one ring past 4} -body {
    grid_array dummies 5
} -returnCodes error -match glob -result {mim_array: parameter dummies = 5 is above*}

test array-dummies-type {a fractional ring count} -body {
    grid_array dummies 1.5
} -returnCodes error -match glob -result {mim_array: parameter dummies must be a whole number*}

test array-dummies-missing {a missing ring count} -body {
    nanotagcells::mim_array {name lonely w 4 l 4 rows 2 columns 2 track 1 assignment {AB BA}}
} -returnCodes error -result {mim_array: missing parameter dummies}

test array-assignment-rows {one row fewer than rows} -body {
    grid_array assignment {AB}
} -returnCodes error -match glob -result {mim_array: parameter assignment must be 2 rows*}

test array-assignment-length {a row one letter short} -body {
    grid_array assignment {AB B}
} -returnCodes error -match glob -result {mim_array: parameter assignment: row 'B' must be 2 letters*}

test array-assignment-letter {a letter other than A, B and D} -body {
    grid_array assignment {AB BC}
} -returnCodes error -match glob -result {mim_array: parameter assignment: row 'BC' must be*}

test array-assignment-centroid {B off the centre} -body {
    grid_array assignment {AB AB}
} -returnCodes error -result {mim_array: parameter assignment: group A is not centred on the array}

test array-assignment-group {no unit of B} -body {
    grid_array assignment {AA AA}
} -returnCodes error -result {mim_array: parameter assignment has no unit of group B}

test array-assignment-enclosed {a D with active units on both sides} -body {
    grid_array rows 1 columns 5 assignment {ABDBA}
} -returnCodes error -match glob -result {mim_array: parameter assignment: row 'ABDBA' has a D between*}

test array-assignment-missing {a missing assignment} -body {
    nanotagcells::mim_array {name lonely w 4 l 4 rows 2 columns 2 dummies 1 track 1}
} -returnCodes error -result {mim_array: missing parameter assignment}

test array-centred-b {a minority group in the centre passes the check} -body {
    string match array* [grid_array rows 3 columns 3 assignment {AAA ABA AAA}]
} -result 1

test array-name {a name that is not a word} -body {
    grid_array name {two words}
} -returnCodes error -match glob -result {mim_array: parameter name must be a name*}

test array-name-missing {a missing name} -body {
    nanotagcells::mim_array {w 4 l 4 rows 2 columns 2 dummies 1 track 1 assignment {AB BA}}
} -returnCodes error -result {mim_array: missing parameter name}

test array-exists {a second array of the same name} -body {
    grid_array name twice
    grid_array name twice
} -returnCodes error -result {mim_array: parameter name: cell twice exists already}

test array-device {a device the generator does not draw} -body {
    grid_array device nokit
} -returnCodes error -result {mim_array: parameter device: unknown device 'nokit'}

test array-extra {an unknown parameter} -body {
    grid_array pitch 12
} -returnCodes error -result {mim_array: unknown parameter pitch}

cleanupTests
