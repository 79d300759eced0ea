# run inside Magic: CELL=tgate [OUT=folder] magic -dnull -noconsole -rcfile ... cells/primitives/build.tcl
set root [file normalize [file join [file dirname [info script]] .. ..]]

# OUT is taken relative to the caller's folder
set out build
if {[info exists env(OUT)] && $env(OUT) ne ""} {
    set out [file normalize $env(OUT)]
}

cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
source [file join $root cells primitives sizes.tcl]
set nanotagcells::magdir [file join $out mag]

set cell $env(CELL)
if {[catch {
    set entry [primitives::cell $cell]
    set params [dict replace [dict get $entry params] name $cell]
    nanotagcells::[dict get $entry generator] $params

    puts [format "area_um2 = %.1f" [nanotagcells::write_gds $cell $out]]
} message]} {
    puts stderr "build: $cell: $message"
    exit 1
}
quit -noprompt
