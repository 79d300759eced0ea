# Second simulation of the held proof's bound at ss_cold (design review R4
# and R19), outside CI: `make bound`.
#
#   tclsh cells/rectifier/study/bound.tcl CELL FREQ
#
# Two long held runs of the sizing study (hold::measure_long: 18 windows of
# 250 cycles at 80 steps a cycle, pumps started 0.3 mV low) from the
# stored held state scaled to vout's held level less the bench's deficit D
# (from below: the level the bench proves) and plus D (from above),
# through signoff sim at ss_cold. The current into vout's hold against
# the 100 MOhm load at each level tells on which side of it the steady
# state lies; results go to build/bound/.

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval bound {}

proc bound::levels {cell freq} {
    set held [bench::read_held [bench::held_path $cell $freq] ss_cold]
    set vout [lindex [dict get $held storage] end]
    set d [dict get $bench::deficit $cell ss_cold]
    return [list below [format %.4f [expr {$vout - $d}]] above [format %.4f [expr {$vout + $d}]]]
}

proc bound::drive {cell freq} {
    set amp [dict get $bench::amplitude $cell]
    set held [bench::held_path $cell $freq]
    foreach {side level} [levels $cell $freq] {
        set name "bound-$cell-[runs::mhz $freq]-$side"
        set command "tclsh cells/rectifier/study/hold.tcl steps $cell $amp build/bound/$name -start $held $freq/$level/1"
        runs::write_file build/bound/$name.toml [runs::config cells/rectifier/study/bound.tcl $name hold $cell $command 120]\n
        runs::simulate build/bound/$name.toml hold ss_cold
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: bound.tcl CELL FREQ"
        exit 2
    }
    runs::attempt bound {bound::drive {*}$argv}
}
