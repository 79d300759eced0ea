# Noise floor and time step of the short bench (issue 7, item 3; design
# review R3) and the floors of the held proof (issue 11, item 3), outside
# CI: `make floor`.
#
#   tclsh cells/rectifier/study/floor.tcl CELL FREQ RESULT [OP_FILE]
#       run by signoff sim as a command bench at the corner it is given.
#       Runs the free start from its stored point with its own step and
#       reltol, with a step four times finer, with a reltol ten times
#       tighter and with both, and writes the largest change of any window
#       mean (every pump and storage node, every window) from the bench's
#       own run, with the bench's figures of each run.
#   tclsh cells/rectifier/study/floor.tcl held CELL FREQ RESULT
#       run at ss_cold. Runs the held proof from the stored held state with
#       its own step and reltol and at 320 steps a cycle with reltol 1e-6,
#       and writes the current floor (the largest change of any hold
#       current's window mean, and of its change between consecutive
#       windows, nA) and the voltage floor (the largest change of any pump
#       mean's change between consecutive windows, V).

source [file join [file dirname [file normalize [info script]]] runs.tcl]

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
        dict set bench::reltol $cell [expr {[dict get $reltol $cell] / $tighter}]
        set folder [file join $::env(SIGNOFF_DIR) $name]
        file mkdir $folder
        set r [bench::measure $cell $corner $corner $freq $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $folder $op_file]
        dict set runs $name [dict create steps $bench::steps_per_cycle reltol [dict get $bench::reltol $cell] \
            vout [dict get $r vout] least [dict get $r least] cp_f [dict get $r cp_f] rp_ohm [dict get $r rp_ohm] \
            cpu_s [dict get $r cpu_s] values [dict get $r values]]
    }
    set bench::steps_per_cycle $steps
    set bench::reltol $reltol
    set changes {}
    foreach name {fine tight fine_tight} {
        dict set changes $name [largest_change [dict get $runs own values] [dict get $runs $name values]]
    }
    runs::write_file $result [list cell $cell corner $corner freq $freq op_file $op_file floor [dict get $bench::floor $cell] changes $changes runs $runs]\n
    foreach name {fine tight fine_tight} {
        lassign [dict get $changes $name] change where
        puts [format "change_%s = %.3e" $name $change]
        puts "note: $name changes $where most"
    }
}

# Floors of the held proof from two runs' values (the bench's own and the
# finer one) of stages nodes over windows windows: a dict of current
# (nA) and voltage (V) with the names where each is largest.
proc floor::held_floors {own fine stages windows} {
    set current 0.0
    set current_at {}
    set voltage 0.0
    set voltage_at {}
    for {set w 0} {$w < $windows} {incr w} {
        for {set n 1} {$n <= $stages} {incr n} {
            foreach run [list $own $fine] {
                foreach name [list h_w${w}_n$n p_w${w}_n$n] {
                    if {![dict exists $run $name]} {
                        error "held_floors: no value for $name"
                    }
                }
            }
            set change [expr {abs([dict get $own h_w${w}_n$n] - [dict get $fine h_w${w}_n$n])}]
            if {$change > $current || $current_at eq {}} {
                set current $change
                set current_at h_w${w}_n$n
            }
            if {$w == 0} {
                continue
            }
            set before [expr {$w - 1}]
            set change [expr {abs(([dict get $own h_w${w}_n$n] - [dict get $own h_w${before}_n$n]) \
                - ([dict get $fine h_w${w}_n$n] - [dict get $fine h_w${before}_n$n]))}]
            if {$change > $current} {
                set current $change
                set current_at "h_w${w}_n$n - h_w${before}_n$n"
            }
            set change [expr {abs(([dict get $own p_w${w}_n$n] - [dict get $own p_w${before}_n$n]) \
                - ([dict get $fine p_w${w}_n$n] - [dict get $fine p_w${before}_n$n]))}]
            if {$change > $voltage || $voltage_at eq {}} {
                set voltage $change
                set voltage_at "p_w${w}_n$n - p_w${before}_n$n"
            }
        }
    }
    if {$voltage_at eq {}} {
        error "held_floors: fewer than two windows"
    }
    return [dict create current $current current_at $current_at voltage $voltage voltage_at $voltage_at]
}

proc floor::held_run {cell freq result} {
    set steps $bench::held_steps_per_cycle
    set reltol $bench::held_reltol
    set runs {}
    foreach {name factor tighter} {own 1 1 fine 4 10} {
        set bench::held_steps_per_cycle [expr {$steps * $factor}]
        set bench::held_reltol [expr {$reltol / $tighter}]
        set folder [file join $::env(SIGNOFF_DIR) $name]
        file mkdir $folder
        set r [bench::measure_held $cell ss_cold $freq $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $folder]
        dict set runs $name [dict remove $r values]
        dict set runs $name steps $bench::held_steps_per_cycle
        dict set runs $name reltol $bench::held_reltol
        dict set values $name [dict get $r values]
    }
    set bench::held_steps_per_cycle $steps
    set bench::held_reltol $reltol
    set stages [llength [dict get [bench::chain $cell] storage]]
    set floors [held_floors [dict get $values own] [dict get $values fine] $stages \
        [dict get $bench::held_counts $cell windows]]
    runs::write_file $result [list cell $cell freq $freq floors $floors runs $runs values $values]\n
    puts [format "current_floor_na = %.5f" [dict get $floors current]]
    puts [format "voltage_floor_v = %.3e" [dict get $floors voltage]]
    foreach name {own fine} {
        puts [format "vout_%s = %.5f" $name [dict get $runs $name vout]]
        puts [format "pair_%s = %d" $name [dict get $runs $name pair]]
        puts [format "cpu_%s = %.1f" $name [dict get $runs $name cpu_s]]
    }
    puts "note: current largest at [dict get $floors current_at], voltage at [dict get $floors voltage_at]"
}

# `make floor`: one cell at a corner and one band edge through signoff sim;
# mode held runs the held proof's floors at ss_cold
proc floor::drive {cell freq {op_file {}} {corner ss_cold} {mode free}} {
    set mhz [runs::mhz $freq]
    set name "floor-$mode-$cell-$corner-$mhz"
    set command [expr {$mode eq "held" ? "tclsh cells/rectifier/study/floor.tcl held $cell $freq build/floor/${cell}_held_$mhz.tcl" \
        : "tclsh cells/rectifier/study/floor.tcl $cell $freq build/floor/${cell}_${corner}_$mhz.tcl $op_file"}]
    runs::write_file build/floor/$name.toml [runs::config cells/rectifier/study/floor.tcl $name floor $cell $command 240]\n
    runs::simulate build/floor/$name.toml floor $corner
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $argv 0] eq "drive" && [llength $argv] == 4} {
        lassign $argv - cell corner freq
        floor::drive $cell $freq {} $corner free
        exit 0
    }
    if {[lindex $argv 0] eq "drive-held" && [llength $argv] == 3} {
        floor::drive [lindex $argv 1] [lindex $argv 2] {} ss_cold held
        exit 0
    }
    if {[lindex $argv 0] eq "held" && [llength $argv] == 4} {
        runs::attempt floor {floor::held_run {*}[lrange $argv 1 end]}
        exit 0
    }
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: floor.tcl CELL FREQ RESULT \[OP_FILE\]\n       floor.tcl held CELL FREQ RESULT\n       floor.tcl drive CELL CORNER FREQ\n       floor.tcl drive-held CELL FREQ"
        exit 2
    }
    runs::attempt floor {floor::run {*}$argv}
}
