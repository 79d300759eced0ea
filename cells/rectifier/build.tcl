# run inside Magic: CELL=rect8 magic -dnull -noconsole -rcfile ... cells/rectifier/build.tcl
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
source [file join $root cells rectifier sizing.tcl]
source [file join $root cells rectifier rectifier.tcl]

set cell $env(CELL)
if {[catch {
    rectifier::tile $cell [sizing::cell $cell]
    file mkdir build/gds
    load $cell
    gds write build/gds/$cell.gds
} message]} {
    puts stderr "build: $cell: $message"
    exit 1
}
quit -noprompt
