# Noise floor and time step of the short bench (issue 7, item 3; design
# review R3), outside CI: `make floor`.
#
#   tclsh cells/rectifier/study/floor.tcl CELL FREQ RESULT [OP_FILE]
#
# run by signoff sim as a command bench at ss_cold. Runs the bench from its
# stored point with its own step and reltol, with a step four times finer,
# with a reltol ten times tighter and with both, and writes the largest
# change of any window mean (every pump and storage node, every window)
# from the bench's own run, with the bench's figures of each run.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches bench.tcl]

namespace eval floor {}

# largest change of any window mean between two runs' values: {change name}
proc floor::largest_change {values other} {
    set largest 0.0
    set where {}
    dict for {name value} $values {
        if {![regexp {^[sp]_w\d+_n\d+$} $name]} {
            continue
        }
        if {![dict exists $other $name]} {
            error "largest_change: $name is missing from the other run"
        }
        set change [expr {abs($value - [dict get $other $name])}]
        if {$change > $largest || $where eq {}} {
            set largest $change
            set where $name
        }
    }
    if {$where eq {}} {
        error "largest_change: no window means"
    }
    return [list $largest $where]
}

proc floor::run {cell freq result {op_file {}}} {
    set corner $::env(SIGNOFF_CORNER)
    set steps $bench::steps_per_cycle
    set reltol $bench::reltol
    set runs {}
    foreach {name factor tighter} {own 1 1 fine 4 1 tight 1 10 fine_tight 4 10} {
        set bench::steps_per_cycle [expr {$steps * $factor}]
        set bench::reltol [expr {$reltol / $tighter}]
        set folder [file join $::env(SIGNOFF_DIR) $name]
        file mkdir $folder
        set r [bench::measure $cell $corner $corner $freq $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $folder $op_file]
        dict set runs $name [dict create steps $bench::steps_per_cycle reltol $bench::reltol \
            vout [dict get $r vout] least [dict get $r least] cp_f [dict get $r cp_f] rp_ohm [dict get $r rp_ohm] \
            cpu_s [dict get $r cpu_s] values [dict get $r values]]
    }
    set bench::steps_per_cycle $steps
    set bench::reltol $reltol
    set changes {}
    foreach name {fine tight fine_tight} {
        dict set changes $name [largest_change [dict get $runs own values] [dict get $runs $name values]]
    }
    set handle [open $result w]
    puts $handle [list cell $cell corner $corner freq $freq op_file $op_file floor [dict get $bench::floor $cell] changes $changes runs $runs]
    close $handle
    foreach name {fine tight fine_tight} {
        lassign [dict get $changes $name] change where
        puts [format "change_%s = %.3e" $name $change]
        puts "note: $name changes $where most"
    }
}

# `make floor`: one cell at ss_cold and one band edge through signoff sim
proc floor::drive {cell freq {op_file {}}} {
    set mhz [expr {round($freq / 1e6)}]
    set name "floor-$cell-$mhz"
    file mkdir build/floor
    set handle [open build/floor/$name.toml w]
    puts $handle [bench::sim_config cells/rectifier/study/floor.tcl $name floor $cell \
        "tclsh cells/rectifier/study/floor.tcl $cell $freq build/floor/${cell}_$mhz.tcl" 120]
    close $handle
    exec signoff sim build/floor/$name.toml floor --corner ss_cold --samples 0 >@ stdout 2>@ stderr
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $argv 0] eq "drive" && [llength $argv] in {3 4}} {
        floor::drive {*}[lrange $argv 1 end]
        exit 0
    }
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: floor.tcl CELL FREQ RESULT \[OP_FILE\]\n       floor.tcl drive CELL FREQ \[OP_FILE\]"
        exit 2
    }
    if {[catch {floor::run {*}$argv} message]} {
        puts stderr "floor: $message"
        exit 1
    }
}
