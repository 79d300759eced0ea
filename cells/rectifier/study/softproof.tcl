# The soft-hold proof (architecture, "Benches"), the second way of the
# short bench, measured against the free start outside CI: `make softproof`.
#
#   tclsh cells/rectifier/study/softproof.tcl CELL FREQ DEFICIT RESULT
#
# run by signoff sim as a command bench. Every storage node and vout is
# held through 100 kOhm on the stored operating point less a concave
# deficit of height DEFICIT at vout, with the pumps started on the point
# less the same deficit. If every storage node pushes current into its
# hold and vout pushes more than its 100 MOhm load would take, the node
# means are a start from which every node rises once released, and vout
# is the mean vout of the last window. If not, the hold of every node that
# draws current is lowered by twice what its resistor drops (one correction,
# the hold sources changed and the run repeated) and the test is made again.

set here [file dirname [file normalize [info script]]]
# hold.tcl sources the bench
source [file join $here hold.tcl]

namespace eval softproof {
    variable load 100e6
}

# Reasons why a held run is no proof: a storage node that draws current
# from its hold, or vout giving less than its load would take. holds in nA,
# vout in V.
proc softproof::refusals {holds vout {floor 0.0}} {
    variable load
    set reasons {}
    set last [expr {[llength $holds] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $holds $k] <= $floor} {
            lappend reasons [format "node %d takes %.3f nA from its hold" [expr {$k + 1}] [expr {-[lindex $holds $k]}]]
        }
    }
    set needed [expr {1e9 * $vout / $load + $floor}]
    if {[lindex $holds end] <= $needed} {
        lappend reasons [format "vout gives %.3f nA, its load takes %.3f nA" [lindex $holds end] [expr {1e9 * $vout / $load}]]
    }
    return $reasons
}

proc softproof::run {cell freq height result} {
    set corner $::env(SIGNOFF_CORNER)
    set op [bench::read_op [bench::op_path $cell $corner $freq]]
    if {[dict get $op sizing] ne [bench::sizing_line $cell]} {
        error "the operating point was made for other sizes"
    }
    set amp [dict get $bench::amplitude $cell]
    set stages [llength [dict get $op storage]]
    set d [bench::deficits $stages $height]
    set profile [lmap level [dict get $op storage] delta [dict get $d storage] {expr {$level - $delta}}]
    set pumps [lmap level [dict get $op pump] delta [dict get $d pump] {expr {$level - $delta}}]
    set attempts {}
    set cpu 0.0
    set vout 0.0
    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        set base [file join $::env(SIGNOFF_DIR) "${cell}_try$attempt"]
        set handle [open $base.sp w]
        puts -nonewline $handle [hold::deck $cell $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $amp $freq $profile $pumps]
        close $handle
        set text [bench::run_ngspice $base.sp $base.log]
        set cpu [expr {$cpu + [bench::cpu_seconds $base.log]}]
        set values [hold::parse $text $stages]
        set holds [hold::window_values $values h [expr {$hold::windows - 1}] $stages]
        set mean_vout [expr {[lindex $profile end] + 1e-9 * [lindex $holds end] * $hold::resistor}]
        set reasons [refusals $holds $mean_vout]
        lappend attempts [list attempt $attempt held_vout [lindex $profile end] holds $holds reasons $reasons]
        if {![llength $reasons]} {
            set vout $mean_vout
            break
        }
        # one correction: lower each node that draws current
        set profile [lmap level $profile current $holds {
            expr {$current < 0 ? $level + 2e-9 * $current * $hold::resistor : $level}
        }]
    }
    set handle [open $result w]
    puts $handle [list cell $cell corner $corner freq $freq deficit $height op_vout [lindex [dict get $op storage] end] \
        vout $vout cpu_s $cpu attempts $attempts]
    close $handle
    puts [format "vout = %.5f" $vout]
    puts [format "cpu_s = %.1f" $cpu]
}

# `make softproof`: one run of a cell at a corner and band edge through
# signoff sim, in its own run folder
proc softproof::drive {cell corner freq height} {
    set mhz [expr {round($freq / 1e6)}]
    set tag [expr {round($height * 1000)}]
    set name "softproof-$cell-$corner-$mhz-${tag}mv"
    file mkdir build/softproof
    set result build/softproof/${cell}_${corner}_${mhz}_${tag}mv.tcl
    set handle [open build/softproof/$name.toml w]
    puts $handle [bench::sim_config cells/rectifier/study/softproof.tcl $name softproof $cell \
        "tclsh cells/rectifier/study/softproof.tcl $cell $freq $height $result" 60]
    close $handle
    exec signoff sim build/softproof/$name.toml softproof --corner $corner --samples 0 >@ stdout 2>@ stderr
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $argv 0] eq "drive" && [llength $argv] == 5} {
        softproof::drive {*}[lrange $argv 1 end]
        exit 0
    }
    if {[llength $argv] != 4} {
        puts stderr "usage: softproof.tcl CELL FREQ DEFICIT RESULT\n       softproof.tcl drive CELL CORNER FREQ DEFICIT"
        exit 2
    }
    if {[catch {softproof::run {*}$argv} message]} {
        puts stderr "softproof: $message"
        exit 1
    }
}
