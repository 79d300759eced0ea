# nanotagcells: layout generators for the tag's analog front end (Magic, sky130A)

namespace eval nanotagcells {
    variable libdir [file dirname [file normalize [info script]]]

    # manufacturing grid and Magic's internal unit, both 5 nm with magscale 1 2
    variable grid 0.005

    # where generated .mag files go
    variable magdir build/mag
}

foreach part {params devices mim_array guard_ring diff_pair mirror tgate} {
    source [file join $nanotagcells::libdir $part.tcl]
}

package provide nanotagcells 0.1
