# run inside Magic: CELL=rect8 [SIZING=file.tcl] [OUT=folder] magic -dnull -noconsole -rcfile ... cells/rectifier/build.tcl
set root [file normalize [file join [file dirname [info script]] .. ..]]

# SIZING and OUT are taken relative to the caller's folder
set sizing [file join $root cells rectifier sizing.tcl]
if {[info exists env(SIZING)] && $env(SIZING) ne ""} {
    set sizing [file normalize $env(SIZING)]
}
set out build
if {[info exists env(OUT)] && $env(OUT) ne ""} {
    set out [file normalize $env(OUT)]
}

cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
source $sizing
source [file join $root cells rectifier rectifier.tcl]
set nanotagcells::magdir [file join $out mag]

set cell $env(CELL)
if {[catch {
    set sizes [sizing::cell $cell]
    if {[dict exists $sizes tile]} {
        set tile [dict get $sizes tile]
        rectifier::chain $cell $tile [sizing::cell $tile] [dict get $sizes tiles]
    } else {
        rectifier::tile $cell $sizes
    }

    puts [format "area_um2 = %.1f" [nanotagcells::write_gds $cell $out]]
} message]} {
    puts stderr "build: $cell: $message"
    exit 1
}
quit -noprompt
