# Guard ring closure check: tclsh lib/checks/rings.tcl [-dir FOLDER] CELL|LAYOUT...
#
# A name is read from build/gds/NAME.gds; a path ending in .gds or .mag is
# read as it is. Prints each cell's verdict and then "open = N". Exits 1 when
# a layout is missing or can't be read or holds no devices, 2 on a bad call.

namespace eval rings {
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

    # devices: transistors, varactors, MiM plates, resistors and diodes
    variable device_layers {^(nmos|pmos|nnmos|mvnmos|mvpmos|mvnnmos|nmoslvt|pmoslvt|pmosmvt|pmoshvt|varactor|mvvaractor|varactorhvt|mimcap|mimcap2|npolyres|ppolyres|xpolyres|ndiffres|pdiffres|mvndiffres|mvpdiffres|pdiode|ndiode|nndiode|mvpdiode|mvndiode|pdiodelvt|pdiodehvt|ndiodelvt)$}

    # what a ring is made of, by plane
    variable tap_layers {^(mv)?[pn]subdiff(cont)?$}
    variable li_layers {^(locali|viali|(mv)?[pn]subdiffcont)$}
    variable metal_layers {^(metal1|rmetal1|viali|via1)$}
    variable tap_contacts {^(mv)?[pn]subdiffcont$}
    variable metal_contacts {^viali$}

    # bin size for finding neighbours, internal units
    variable bin 2000
}

# rectangles of a flat .mag file, by layer
proc rings::read_mag {path} {
    if {![file readable $path]} {
        error "no layout file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![string match "magic*" $text]} {
        error "$path is not a Magic layout"
    }
    set shapes [dict create]
    set layer {}
    foreach line [split $text \n] {
        switch -glob -- $line {
            "rect *" {
                if {[scan $line "rect %d %d %d %d%s" x1 y1 x2 y2 rest] != 4} {
                    error "$path: unreadable line '$line'"
                }
                if {$layer ne "checkpaint"} {
                    dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
                }
            }
            "<< * >>" {
                set layer [string range $line 3 end-3]
            }
            "use *" {
                error "$path is not flat"
            }
        }
    }
    return $shapes
}

proc rings::layers {shapes pattern} {
    set rects {}
    dict for {layer list} $shapes {
        if {[regexp $pattern $layer]} {
            lappend rects {*}$list
        }
    }
    return $rects
}

proc rings::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rings::binned {rects} {
    variable bin
    set bins [dict create]
    set k 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set j [expr {$y1 / $bin}]} {$j <= $y2 / $bin} {incr j} {
            for {set i [expr {$x1 / $bin}]} {$i <= $x2 / $bin} {incr i} {
                dict lappend bins $i,$j $k
            }
        }
        incr k
    }
    return $bins
}

# indices of the binned rectangles that may touch rect
proc rings::near {bins rect} {
    variable bin
    lassign $rect x1 y1 x2 y2
    set found {}
    for {set j [expr {$y1 / $bin}]} {$j <= $y2 / $bin} {incr j} {
        for {set i [expr {$x1 / $bin}]} {$i <= $x2 / $bin} {incr i} {
            if {[dict exists $bins $i,$j]} {
                lappend found {*}[dict get $bins $i,$j]
            }
        }
    }
    return [lsort -integer -unique $found]
}

# Joins rectangles that continue each other across a shared edge, first
# along x and then along y. Magic stores a layer in strips cut at every
# contact, and joined pieces make the intersections far smaller.
proc rings::merged {rects} {
    foreach axis {x y} {
        set lines [dict create]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$axis eq "x"} {
                dict lappend lines "$y1 $y2" [list $x1 $x2]
            } else {
                dict lappend lines "$x1 $x2" [list $y1 $y2]
            }
        }
        set rects {}
        dict for {key spans} $lines {
            lassign $key low high
            set spans [lsort -integer -index 0 $spans]
            lassign [lindex $spans 0] start end
            foreach span [lrange $spans 1 end] {
                lassign $span a b
                if {$a <= $end} {
                    set end [expr {max($end, $b)}]
                    continue
                }
                lappend rects [expr {$axis eq "x" ? [list $start $low $end $high] : [list $low $start $high $end]}]
                set start $a
                set end $b
            }
            lappend rects [expr {$axis eq "x" ? [list $start $low $end $high] : [list $low $start $high $end]}]
        }
    }
    return $rects
}

# the rectangles of rects that overlap any of others, binned here unless
# their bins are given
proc rings::overlapping {rects others {bins {}}} {
    if {$bins eq {}} {
        set bins [binned $others]
    }
    set result {}
    foreach rect $rects {
        foreach k [near $bins $rect] {
            if {[overlap $rect [lindex $others $k]] ne {}} {
                lappend result $rect
                break
            }
        }
    }
    return $result
}

proc rings::intersect {first second} {
    set bins [binned $second]
    set result {}
    foreach a $first {
        foreach k [near $bins $a] {
            set piece [overlap $a [lindex $second $k]]
            if {$piece ne {}} {
                lappend result $piece
            }
        }
    }
    return $result
}

# groups of rectangles that overlap or share a stretch of edge
proc rings::groups {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set bins [binned $rects]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        foreach j [near $bins [lindex $rects $i]] {
            if {$j <= $i} {
                continue
            }
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} {
                continue
            }
            # a corner alone does not join two pieces
            if {($ax1 == $bx2 || $bx1 == $ax2) && ($ay1 == $by2 || $by1 == $ay2)} {
                continue
            }
            set root_i $i
            while {[lindex $parent $root_i] != $root_i} {set root_i [lindex $parent $root_i]}
            set root_j $j
            while {[lindex $parent $root_j] != $root_j} {set root_j [lindex $parent $root_j]}
            if {$root_i != $root_j} {
                lset parent $root_j $root_i
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} {set root [lindex $parent $root]}
        lset parent $i $root
        dict lappend groups $root [lindex $rects $i]
    }
    return [dict values $groups]
}

# Ring material: tap under li under metal1, in groups that carry both a tap
# contact and a metal contact, so an untied ring does not count. Returns
# the groups.
proc rings::material {shapes} {
    variable tap_layers
    variable li_layers
    variable metal_layers
    variable tap_contacts
    variable metal_contacts

    set tap [merged [layers $shapes $tap_layers]]
    set li [merged [overlapping [layers $shapes $li_layers] $tap]]
    set metal [merged [overlapping [layers $shapes $metal_layers] $tap]]
    set pieces [merged [intersect [merged [intersect $tap $li]] $metal]]
    set tap_cuts [layers $shapes $tap_contacts]
    set metal_cuts [layers $shapes $metal_contacts]
    set tap_bins [binned $tap_cuts]
    set metal_bins [binned $metal_cuts]
    set result {}
    foreach group [groups $pieces] {
        if {[llength [overlapping $group $tap_cuts $tap_bins]] && [llength [overlapping $group $metal_cuts $metal_bins]]} {
            lappend result $group
        }
    }
    return $result
}

proc rings::index {sorted value} {
    return [lsearch -sorted -integer -exact $sorted $value]
}

# Cells of one group's own grid that the outside reaches: the flood starts
# beyond the group's bounds and passes every gap, corners included. Returns
# the grid's coordinates and the reached and blocked flags.
proc rings::flood {group} {
    set xs {}
    set ys {}
    foreach rect $group {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set blocked [lrepeat [expr {$columns * $rows}] 0]
    foreach rect $group {
        lassign $rect x1 y1 x2 y2
        set i2 [index $xs $x2]
        set j2 [index $ys $y2]
        for {set j [index $ys $y1]} {$j < $j2} {incr j} {
            for {set i [index $xs $x1]} {$i < $i2} {incr i} {
                lset blocked [expr {$j * $columns + $i}] 1
            }
        }
    }

    set reached [lrepeat [expr {$columns * $rows}] 0]
    lset reached 0 1
    set stack {0}
    while {[llength $stack] > 0} {
        set cell [lindex $stack end]
        set stack [lreplace $stack end end]
        set i [expr {$cell % $columns}]
        set j [expr {$cell / $columns}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            set next [expr {$nj * $columns + $ni}]
            if {[lindex $reached $next] || [lindex $blocked $next]} {
                continue
            }
            lset reached $next 1
            lappend stack $next
        }
    }
    return [list $xs $ys $reached $blocked]
}

# whether rect lies wholly in cells of the grid that are neither reached nor ring
proc rings::enclosed {grid rect} {
    lassign $grid xs ys reached blocked
    lassign $rect x1 y1 x2 y2
    if {$x1 <= [lindex $xs 0] || $y1 <= [lindex $ys 0] || $x2 >= [lindex $xs end] || $y2 >= [lindex $ys end]} {
        return 0
    }
    set columns [expr {[llength $xs] - 1}]
    set i1 [lsearch -sorted -integer -bisect $xs $x1]
    set j1 [lsearch -sorted -integer -bisect $ys $y1]
    for {set j $j1} {[lindex $ys $j] < $y2} {incr j} {
        for {set i $i1} {[lindex $xs $i] < $x2} {incr i} {
            set cell [expr {$j * $columns + $i}]
            if {[lindex $reached $cell] || [lindex $blocked $cell]} {
                return 0
            }
        }
    }
    return 1
}

# Pieces wholly inside another piece of the group (contact cuts in a
# segment) change nothing, and dropping them keeps the grid small.
proc rings::outline {group} {
    set bins [binned $group]
    set kept {}
    set k 0
    foreach rect $group {
        lassign $rect x1 y1 x2 y2
        set inside 0
        foreach other [near $bins $rect] {
            if {$other == $k} {
                continue
            }
            lassign [lindex $group $other] ox1 oy1 ox2 oy2
            if {$ox1 <= $x1 && $oy1 <= $y1 && $ox2 >= $x2 && $oy2 >= $y2
                    && ($ox1 != $x1 || $oy1 != $y1 || $ox2 != $x2 || $oy2 != $y2 || $other < $k)} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            lappend kept $rect
        }
        incr k
    }
    return $kept
}

# Devices that no closed ring surrounds: a device is surrounded when some
# group of ring material, flooded from outside its own bounds, leaves it in
# a hole. Returns the count of device shapes that are not.
proc rings::outside {material devices} {
    if {[llength $devices] == 0} {
        error "no devices"
    }
    set grids {}
    foreach group $material {
        set group [outline $group]
        set bounds [bounds $group]
        lappend grids [list $bounds [flood $group]]
    }
    set open 0
    foreach rect $devices {
        lassign $rect x1 y1 x2 y2
        set hit 1
        foreach entry $grids {
            lassign $entry bounds grid
            lassign $bounds bx1 by1 bx2 by2
            if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} {
                continue
            }
            if {[enclosed $grid $rect]} {
                set hit 0
                break
            }
        }
        incr open $hit
    }
    return $open
}

proc rings::bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Devices of a flat layout outside every closed ring. Returns the count of
# device shapes, of those outside, and of devices (joined shapes of one layer).
proc rings::judge {path} {
    variable device_layers
    set shapes [read_mag $path]
    set devices [layers $shapes $device_layers]
    if {[llength $devices] == 0} {
        error "no devices in $path"
    }
    set count 0
    dict for {layer rects} $shapes {
        if {[regexp $device_layers $layer]} {
            incr count [llength [groups $rects]]
        }
    }
    return [list [llength $devices] [outside [material $shapes] $devices] $count]
}

# Devices of each subcircuit of an extracted netlist, by cell
proc rings::netlist_devices {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set counts [dict create]
    set cell {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            dict set counts $cell 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell {}
        } elseif {$cell ne {} && [regexp -nocase {^[xm]} $line]} {
            dict incr counts $cell
        }
    }
    if {[dict size $counts] == 0} {
        error "no subcircuit in netlist $path"
    }
    return $counts
}

# One Magic run reads every layout and writes each one flattened into
# folder/CELL/CELL.mag. Returns a dict of cell to {ok FILE} or {failed WHY}.
proc rings::flatten {layouts folder} {
    variable magicrc
    set folder [file normalize $folder]
    set script [file join $folder read.tcl]
    set channel [open $script w]
    set results [dict create]
    foreach layout $layouts {
        set cell [file rootname [file tail $layout]]
        set work [file join $folder $cell]
        file delete -force $work
        file mkdir $work
        if {![file readable $layout]} {
            dict set results $cell [list failed "no layout file $layout"]
            continue
        }
        dict set results $cell [list ok [file join $work $cell.mag]]
        set layout [file normalize $layout]
        if {[file extension $layout] eq ".gds"} {
            set read [list gds read $layout]
        } else {
            set read "[list addpath [file dirname $layout]]; [list load [file rootname $layout]]"
        }
        puts $channel [list if "\[catch {$read}\] || \[cellname list exists $cell\] eq {0}" \
            [list puts "rings-unread $cell"] else \
            "[list load $cell]; [list flatten flat_$cell]; [list load flat_$cell]; [list save [file join $work $cell.mag]]"]
    }
    puts $channel {quit -noprompt}
    close $channel

    set log [file join $folder read.log]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc read.tcl </dev/null >& $log}]
    cd $here
    set text [read [set channel [open $log]]]
    close $channel
    dict for {cell result} $results {
        lassign $result state path
        if {$state ne "ok"} {
            continue
        }
        if {$status || [regexp "rings-unread $cell\\M" $text] || ![file exists $path]} {
            dict set results $cell [list failed "can't be read (log $log)"]
        }
    }
    return $results
}

proc rings::main {arguments} {
    set folder build/rings
    set layouts {}
    for {set k 0} {$k < [llength $arguments]} {incr k} {
        set word [lindex $arguments $k]
        if {$word eq "-dir"} {
            incr k
            set folder [lindex $arguments $k]
        } elseif {[string match -* $word] || $word eq ""} {
            puts stderr "usage: tclsh lib/checks/rings.tcl \[-dir FOLDER\] CELL|LAYOUT..."
            return 2
        } elseif {[file extension $word] in {.gds .mag}} {
            lappend layouts $word
        } else {
            lappend layouts [file join build gds $word.gds]
        }
    }
    if {[llength $layouts] == 0} {
        puts stderr "usage: tclsh lib/checks/rings.tcl \[-dir FOLDER\] CELL|LAYOUT..."
        return 2
    }
    set names [lmap layout $layouts {file rootname [file tail $layout]}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        puts stderr "rings: a cell is named twice in [join $names { }]"
        return 2
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $folder eq "build/rings"} {
        set folder $::env(SIGNOFF_DIR)
    }
    file mkdir $folder

    # signoff's netlist of the bench's cell, against which the count of
    # devices found in that cell's layout is checked
    set extracted [dict create]
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        if {[catch {netlist_devices $::env(SIGNOFF_NETLIST)} extracted]} {
            puts "rings: $extracted"
            return 1
        }
        if {[llength [lmap cell [dict keys $extracted] {expr {$cell in $names ? $cell : [continue]}}]] == 0} {
            puts "rings: the netlist holds none of the cells judged"
            return 1
        }
    }

    set open 0
    set failed 0
    set flat [flatten $layouts $folder]
    foreach layout $layouts {
        set cell [file rootname [file tail $layout]]
        lassign [dict get $flat $cell] state path
        if {$state ne "ok" || [catch {judge $path} result]} {
            if {$state ne "ok"} {
                set result $path
            }
            puts "$cell: $result"
            incr failed
            continue
        }
        lassign $result count outside devices
        if {[dict exists $extracted $cell] && [dict get $extracted $cell] != $devices} {
            puts "$cell: $devices devices found in the layout against [dict get $extracted $cell] in the extracted netlist"
            incr failed
            continue
        }
        if {$outside > 0} {
            puts "$cell: open, $outside of $count device shapes outside every closed ring"
            incr open
        } else {
            puts "$cell: closed, $devices devices"
        }
    }
    if {$failed > 0} {
        puts "rings: $failed layouts not judged"
        return 1
    }
    puts "open = $open"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rings::main $argv]
}
