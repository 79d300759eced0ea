# parameter checks shared by the generators

proc nanotagcells::known {who params names} {
    foreach key [dict keys $params] {
        if {$key ni $names} {
            error "$who: unknown parameter $key"
        }
    }
}

proc nanotagcells::required {who params name} {
    if {![dict exists $params $name]} {
        error "$who: missing parameter $name"
    }
    return [dict get $params $name]
}

# a length in um, on the grid, within the kit's range
proc nanotagcells::length {who params name minimum {maximum {}}} {
    variable grid
    set value [required $who $params $name]
    if {![string is double -strict $value]} {
        error "$who: parameter $name must be a length in um, got '$value'"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$who: parameter $name = $value um is off the $grid um grid"
    }
    if {$value < $minimum - 1e-9} {
        error "$who: parameter $name = $value um is below the minimum of $minimum um"
    }
    if {$maximum ne {} && $value > $maximum + 1e-9} {
        error "$who: parameter $name = $value um is above the maximum of $maximum um"
    }
    return $value
}

proc nanotagcells::count {who params name minimum {maximum {}}} {
    set value [required $who $params $name]
    if {![string is integer -strict $value]} {
        error "$who: parameter $name must be a whole number, got '$value'"
    }
    if {$value < $minimum} {
        error "$who: parameter $name = $value is below the minimum of $minimum"
    }
    if {$maximum ne {} && $value > $maximum} {
        error "$who: parameter $name = $value is above the maximum of $maximum"
    }
    return $value
}

proc nanotagcells::choice {who params name choices} {
    set value [required $who $params $name]
    if {$value ni $choices} {
        error "$who: parameter $name must be one of [join $choices {, }], got '$value'"
    }
    return $value
}

proc nanotagcells::word {who params name} {
    set value [required $who $params $name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$who: parameter $name must be a name of letters, digits and underscores, got '$value'"
    }
    return $value
}

# box {x1 y1 x2 y2} in um, on the grid, with x1 < x2 and y1 < y2
proc nanotagcells::area {who params name} {
    set value [required $who $params $name]
    if {[catch {llength $value} size] || $size != 4} {
        error "$who: parameter $name must be four lengths x1 y1 x2 y2 in um, got '$value'"
    }
    set corners {}
    foreach coordinate $value {
        lappend corners [length $who [dict create $name $coordinate] $name -1e9]
    }
    lassign $corners x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$who: parameter $name must have x1 < x2 and y1 < y2, got '$value'"
    }
    return $corners
}

# um to internal units
proc nanotagcells::units {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc nanotagcells::paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a label on metal; with index, the cell's port of that number
proc nanotagcells::port_label {text layer rect {index {}}} {
    box values {*}$rect
    label $text c $layer
    if {$index ne {}} {
        port make $index
        port class inout
    }
}

# Writes cell name to magdir, puts Magic's units back where units is given
# and reopens the cell that was open before. Returns the name.
proc nanotagcells::finish {name parent {units {}}} {
    variable magdir
    cellname filepath $name $magdir
    writeall force $name
    if {$units ne {}} {
        magic::units $units
    }
    if {$parent ne "" && $parent ne "(UNNAMED)" && $parent ne $name} {
        load $parent
    }
    return $name
}

# Writes cell as folder/gds/CELL.gds. Returns its bounding box's area in um^2.
proc nanotagcells::write_gds {cell folder} {
    variable grid
    file mkdir [file join $folder gds]
    load $cell
    gds write [file join $folder gds $cell.gds]
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [expr {($x2 - $x1) * $grid * ($y2 - $y1) * $grid}]
}
