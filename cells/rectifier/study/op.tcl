# Operating points of the rectifier tiles for the short bench (architecture,
# "Benches"), outside CI: `make op`.
#
#   tclsh cells/rectifier/study/op.tcl [-jobs N] [-only NAME]...
#       draws nothing; runs `signoff sim` on study configurations written
#       into build/op/, one job for each cell, corner and band edge, and
#       writes cells/rectifier/op/NAME.op from each job that settles
#   tclsh cells/rectifier/study/op.tcl search CELL FREQ START RESULT
#       one search, as a signoff command bench (SIGNOFF_* set)
#   tclsh cells/rectifier/study/op.tcl held CELL FREQ START RESULT
#       one held search at ss_cold (below), as a signoff command bench
#
# A search runs the tile free under its 100 MOhm load in rounds. Each round
# skips `skip` cycles and takes the means of every pump and storage node
# over three windows of `window` cycles. The two differences of the means
# give one common ratio r by least squares, and the next round starts from
# the last means plus the remaining geometric tail d2 r/(1-r) (a
# one-mode extrapolation of the slowest decay). A round settles when
# every node's move between its last two windows, scaled to the bench's
# window of 200 cycles, is less than `floor`, the bench's noise floor, so
# that the bench would count no pair of it as rising; the point written is
# that round's last window means, which is a free run meeting the rule.
# Each round's extrapolation is kept in RESULT.next, from which a search
# that was stopped goes on.

# Held states (architecture, "Benches", the held proof): for rect8 and
# rect16 at ss_cold, every storage node and vout is held through 100 kOhm
# from a source, with no load, in rounds of held_windows windows of
# held_window cycles at the held proof's 80 steps a cycle. A round is
# accepted when, over its last window, every inner hold current is within
# held_floor, vout's hold carries the current of the 100 MOhm load at
# vout's mean level within held_floor, and no pump node's mean moves by
# more than held_pump_floor between the last two windows. Otherwise the
# hold sources are corrected (hold::correct_loaded, vout to where the
# chain's current meets the load) and the next round goes on from the end
# pump levels moved with their neighbours. The file written
# (CELL_ss_cold_MHZ.held) holds the source of every hold, the mean level
# and hold drop of every storage node and the mean level of every pump
# node over that last window.

# the linear start; hold.tcl sources runs.tcl and the bench
source [file join [file dirname [file normalize [info script]]] hold.tcl]

namespace eval op {
    variable skip 300
    variable window 2000
    variable windows 3
    variable rounds 12
    # the noise floor of rect8's short bench, the smaller of the two (bench::floor), V
    variable floor 100e-6
    variable ratio_most 0.995

    # held searches: windows, rounds and floors (nA, V a window)
    variable held_window 250
    variable held_windows 18
    variable held_rounds 8
    variable held_floor 0.002
    variable held_pump_floor 3e-6

    variable frequencies {860e6 960e6}
    variable corners {tt ss_cold ff_hot}

    # first vout of a search, V, where no point of the cell exists yet
    # (from the rounds of earlier searches that were stopped)
    variable guess {
        rect8 {tt 3.55 ss_cold 1.589 ff_hot 3.54}
        rect16 {tt 4.90 ss_cold 1.226 ff_hot 5.27}
        rect8_nvt {tt 3.3 ss_cold 3.0 ff_hot 2.15}
    }
}

# One common ratio of the decay from the node means of three windows:
# r = sum(d1 d2) / sum(d1 d1), kept in [0, ratio_most].
proc op::ratio {m0 m1 m2} {
    variable ratio_most
    set top 0.0
    set bottom 0.0
    foreach a $m0 b $m1 c $m2 {
        set d1 [expr {$b - $a}]
        set d2 [expr {$c - $b}]
        set top [expr {$top + $d1 * $d2}]
        set bottom [expr {$bottom + $d1 * $d1}]
    }
    if {$bottom <= 0} {
        return 0.0
    }
    return [expr {min(max($top / $bottom, 0.0), $ratio_most)}]
}

proc op::extrapolate {m1 m2 r} {
    return [lmap b $m1 c $m2 {expr {$c + ($c - $b) * $r / (1.0 - $r)}}]
}

# The file's text: a first line naming the generator and the sizing, then
# a Tcl dict that bench::read_op reads
proc op::text {cell corner freq amp storage pump notes} {
    set sizing [bench::sizing_line $cell]
    set lines [list "# written by cells/rectifier/study/op.tcl (make op) for the sizing: $sizing" \
        "# steady state of every storage and pump node (window means, V), upstream first; $notes" \
        [list cell $cell] [list corner $corner] [list freq $freq] [list amp $amp] [list sizing $sizing] \
        [list storage [lmap x $storage {format %.6f $x}]] [list pump [lmap x $pump {format %.6f $x}]]]
    return [join $lines \n]\n
}

proc op::split_means {means stages} {
    set pump {}
    set storage {}
    foreach {p s} $means {
        lappend pump $p
        lappend storage $s
    }
    return [dict create pump $pump storage $storage]
}

# One search. start is a vout in V (linear profile) or an operating-point file.
proc op::search {cell freq start result} {
    variable skip
    variable window
    variable windows
    variable rounds
    variable floor
    set corner $::env(SIGNOFF_CORNER)
    set amp [dict get $bench::amplitude $cell]
    set stages [llength [dict get [bench::chain $cell] storage]]
    if {[string is double -strict $start]} {
        # linear profile up to vout, pumps halfway between their neighbours
        set storage [hold::linear_profile $stages $start]
        set state [dict create storage $storage pump [hold::midpoints $storage]]
    } else {
        set state [bench::read_op $start]
    }
    set bench_window $bench::window
    set bench::skip $skip
    set bench::window $window
    set bench::windows $windows
    set log [open $result.log w]
    set cpu 0.0
    for {set round 1} {$round <= $rounds} {incr round} {
        set base [file join $::env(SIGNOFF_DIR) [format "%s_%d_r%d" $cell [runs::mhz $freq] $round]]
        runs::write_file $base.sp [bench::deck $cell $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
            $amp $freq [dict get $state storage] [dict get $state pump]]
        set started [clock milliseconds]
        set values [bench::parse [bench::run_ngspice $base.sp $base.log] $stages]
        set m0 [bench::window_means $values 0 $stages]
        set m1 [bench::window_means $values 1 $stages]
        set m2 [bench::window_means $values 2 $stages]
        set moved 0.0
        foreach b $m1 c $m2 {
            set moved [expr {max($moved, abs($c - $b))}]
        }
        set r [ratio $m0 $m1 $m2]
        set next [extrapolate $m1 $m2 $r]
        puts $log [format "round %d: start vout %.6f, window vout %.6f %.6f %.6f, largest move %.2e V, ratio %.4f, next vout %.6f, %.0f s" \
            $round [lindex [dict get $state storage] end] [lindex $m0 end] [lindex $m1 end] [lindex $m2 end] \
            $moved $r [lindex $next end] [expr {([clock milliseconds] - $started) / 1000.0}]]
        flush $log
        # the move over the bench's own window, which is what its floor is for
        set moved [expr {$moved * $bench_window / double($window)}]
        if {$moved < $floor} {
            set last [split_means $m2 $stages]
            runs::write_file $result [text $cell $corner $freq $amp [dict get $last storage] [dict get $last pump] \
                "the last window of round $round of a free run under 100 MOhm, every node moving less than [format %.0e $floor] V in $bench_window cycles between its last two windows of $window cycles"]
            close $log
            puts [format "vout = %.6f" [lindex $m2 end]]
            puts "rounds = $round"
            return
        }
        set state [split_means $next $stages]
        # the start of the next round, so that a search stopped here goes on from it
        runs::write_file $result.next [text $cell $corner $freq $amp [dict get $state storage] [dict get $state pump] \
            "not settled: the extrapolation after round $round, the start of round [expr {$round + 1}]"]
    }
    close $log
    error "no settled point in $rounds rounds"
}

# The text of a held state: a first line naming the generator and the
# sizing, then a Tcl dict that bench::read_held reads
proc op::held_text {cell corner freq amp state notes} {
    set sizing [bench::sizing_line $cell]
    set lines [list "# written by cells/rectifier/study/op.tcl (make op) for the sizing: $sizing" \
        "# held state at $corner: hold sources, storage levels, hold drops and pump levels (V, window means), upstream first; $notes" \
        [list cell $cell] [list corner $corner] [list freq $freq] [list amp $amp] [list sizing $sizing]]
    foreach key {source storage drop pump} {
        lappend lines [list $key [lmap x [dict get $state $key] {format %.7f $x}]]
    }
    lappend lines [list current_na [lmap x [dict get $state current_na] {format %.5f $x}]]
    return [join $lines \n]\n
}

# What keeps a held round from being accepted: inner holds (nA) beyond the
# floor, vout's hold current against the load at vout's level, and pump
# means moving by more than the pump floor between the last two windows.
proc op::held_reasons {holds vout_level pumps_before pumps_after floor pump_floor} {
    set reasons {}
    set stages [llength $holds]
    for {set k 0} {$k < $stages - 1} {incr k} {
        if {abs([lindex $holds $k]) > $floor} {
            lappend reasons [format "inner hold %d carries %.4f nA" [expr {$k + 1}] [lindex $holds $k]]
        }
    }
    set load [expr {1e9 * $vout_level / $bench::load}]
    set excess [expr {[lindex $holds end] - $load}]
    if {abs($excess) > $floor} {
        lappend reasons [format "vout's hold carries %.4f nA against %.4f nA of the load" [lindex $holds end] $load]
    }
    set node 0
    foreach a $pumps_before b $pumps_after {
        incr node
        if {abs($b - $a) > $pump_floor} {
            lappend reasons [format "pump %d moves %.2f uV a window" $node [expr {1e6 * ($b - $a)}]]
        }
    }
    return $reasons
}

# One held search at ss_cold. start is an operating-point file (the free
# steady state, whose levels are the first hold sources) or a held state
# of an earlier search to go on from.
proc op::held {cell freq start result} {
    variable held_window
    variable held_windows
    variable held_rounds
    variable held_floor
    variable held_pump_floor
    set amp [dict get $bench::amplitude $cell]
    set stages [llength [dict get [bench::chain $cell] storage]]
    set resistor $hold::resistor
    set point [bench::read_op $start]
    if {[dict exists $point source]} {
        set source [dict get $point source]
        set drop [dict get $point drop]
    } else {
        # the node levels of the free point; vout's source sits below by
        # what the load's current drops across its hold
        set source [dict get $point storage]
        set vout [lindex $source end]
        set drop [lrepeat [expr {$stages - 1}] 0.0]
        lappend drop [expr {$vout * $resistor / $bench::load}]
        lset source end [expr {$vout - [lindex $drop end]}]
    }
    set pumps [dict get $point pump]
    set counts [dict create skip 0 window $held_window windows $held_windows]
    set last [expr {$held_windows - 1}]
    set slope [hold::slope $::env(SIGNOFF_TEMP)]
    set log [open $result.log w]
    for {set round 1} {$round <= $held_rounds} {incr round} {
        set base [file join $::env(SIGNOFF_DIR) [format "%s_%d_held%d" $cell [runs::mhz $freq] $round]]
        runs::write_file $base.sp [hold::deck $cell $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
            $amp $freq $source $pumps $drop $counts]
        set values [hold::parse [bench::run_ngspice $base.sp $base.log] $stages $held_windows]
        set holds [hold::window_values $values h $last $stages]
        set before [hold::window_values $values p [expr {$last - 1}] $stages]
        set after [hold::window_values $values p $last $stages]
        set levels [lmap s $source h $holds {expr {$s + 1e-9 * $h * $resistor}}]
        set reasons [held_reasons $holds [lindex $levels end] $before $after $held_floor $held_pump_floor]
        set series {}
        for {set w 0} {$w < $held_windows} {incr w} {
            lappend series [format %.4f [dict get $values h_w${w}_n$stages]]
        }
        puts $log [format "round %d: vout source %.6f, vout %.6f, holds %s nA, vout hold by window %s, pump moves %s uV, %.0f CPU-s: %s" \
            $round [lindex $source end] [lindex $levels end] [lmap h $holds {format %.4f $h}] $series \
            [lmap a $before b $after {format %.2f [expr {1e6 * ($b - $a)}]}] [runs::cpu_seconds $base.log -1] \
            [expr {[llength $reasons] ? [join $reasons {; }] : "accepted"}]]
        flush $log
        set state [dict create source $source storage $levels \
            drop [lmap h $holds {expr {1e-9 * $h * $resistor}}] pump $after current_na $holds]
        if {[llength $reasons] == 0} {
            runs::write_file $result [held_text $cell $::env(SIGNOFF_CORNER) $freq $amp $state \
                "the last window of round $round, a held run of [expr {$held_window * $held_windows}] cycles at $hold::steps_per_cycle steps a cycle; every inner hold within [format %.0e $held_floor] nA, vout's hold within it of the load's current, pumps moving less than [format %.0e $held_pump_floor] V a window of $held_window cycles"]
            close $log
            puts [format "vout = %.6f" [lindex $levels end]]
            puts "rounds = $round"
            return
        }
        # next round: node levels corrected with vout against the load, the
        # sources below them by the drops the corrected currents give
        set next [hold::correct_loaded $levels $holds $slope $bench::load]
        set vout [lindex $next end]
        set new_pumps {}
        set below_shift 0.0
        foreach level $after held $levels moved $next {
            set shift [expr {$moved - $held}]
            lappend new_pumps [expr {$level + ($below_shift + $shift) / 2.0}]
            set below_shift $shift
        }
        set drop [lrepeat [expr {$stages - 1}] 0.0]
        lappend drop [expr {$vout * $resistor / $bench::load}]
        set source [lmap level $next d $drop {expr {$level - $d}}]
        set pumps $new_pumps
        runs::write_file $result.next [held_text $cell $::env(SIGNOFF_CORNER) $freq $amp \
            [dict create source $source storage $next drop $drop pump $pumps current_na [lmap h $holds {expr {0.0}}]] \
            "not accepted: the start of round [expr {$round + 1}]"]
    }
    close $log
    error "no accepted held state in $held_rounds rounds"
}

proc op::result_path {cell corner freq mode} {
    return build/op/results/$corner/$cell-[runs::mhz $freq].[expr {$mode eq "search" ? "op" : "held"}]
}

# mode is search (the free point) or held (the held state)
proc op::config_text {cell corner freq start {mode search}} {
    set name "op-$cell-$corner-[runs::mhz $freq]-$mode"
    set result [result_path $cell \$SIGNOFF_CORNER $freq $mode]
    return [runs::config cells/rectifier/study/op.tcl $name op $cell \
        "sh -c 'mkdir -p build/op/results/\$SIGNOFF_CORNER && tclsh cells/rectifier/study/op.tcl $mode $cell $freq $start $result'" 900]
}

proc op::main {arguments} {
    variable corners
    variable frequencies
    variable guess
    set mode [lindex $arguments 0]
    if {$mode in {search held}} {
        if {[llength $arguments] != 5} {
            puts stderr "usage: op.tcl $mode CELL FREQ START RESULT"
            exit 2
        }
        runs::environment op {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP}
        runs::attempt op {$mode {*}[lrange $arguments 1 end]}
        return
    }
    set jobs 4
    set only {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        switch -- [lindex $arguments $i] {
            -jobs {set jobs [lindex $arguments [incr i]]}
            -only {lappend only [lindex $arguments [incr i]]}
            default {
                puts stderr "usage: op.tcl \[-jobs N\] \[-only CELL_CORNER_MHZ\[_held\]\]..."
                exit 2
            }
        }
    }
    file mkdir build/op/logs
    set queue {}
    foreach cell {rect16 rect8 rect8_nvt} {
        foreach corner $corners {
            foreach freq $frequencies {
                set name [runs::name $cell $corner $freq]
                if {[llength $only] && $name ni $only} {
                    continue
                }
                set start [dict get $guess $cell $corner]
                set stored [bench::op_path $cell $corner $freq]
                set next build/op/results/$corner/$cell-[runs::mhz $freq].op.next
                if {[file exists $stored]} {
                    set start $stored
                } elseif {[file exists $next]} {
                    set start $next
                }
                lappend queue [list $name $cell $corner $freq $start search]
            }
        }
    }
    # held states at ss_cold, from the free point or a held state made before
    foreach cell $bench::held_cells {
        foreach freq $frequencies {
            set name [format "%s_ss_cold_%d_held" $cell [runs::mhz $freq]]
            if {[llength $only] && $name ni $only} {
                continue
            }
            set stored [bench::held_path $cell $freq]
            set next [result_path $cell ss_cold $freq held].next
            if {[file exists $stored]} {
                set start $stored
            } elseif {[file exists $next]} {
                set start $next
            } else {
                set start [bench::op_path $cell ss_cold $freq]
            }
            lappend queue [list $name $cell ss_cold $freq $start held]
        }
    }
    set failed [dict get [runs::schedule $queue $jobs op::begin op::end] failed]
    if {[llength $failed]} {
        puts "op: no point for [join [lmap entry $failed {lindex $entry 1}] {, }]"
        exit 1
    }
}

proc op::begin {job} {
    lassign $job name cell corner freq start mode
    set config build/op/$name.toml
    runs::write_file $config [config_text $cell $corner $freq $start $mode]
    runs::start build/op/logs/$name "signoff sim $config op --corner $corner"
    return [list [list build/op/logs/$name $name {*}[lrange $job 1 end]]]
}

# a settled job's point or held state replaces the stored one
proc op::end {entry code} {
    lassign $entry - name cell corner freq start mode
    set result [result_path $cell $corner $freq $mode]
    if {$code eq "0" && [file exists $result]} {
        file copy -force $result [expr {$mode eq "search" ? [bench::op_path $cell $corner $freq] : [bench::held_path $cell $freq]}]
        puts "$name: settled"
        return 1
    }
    puts "$name: failed (exit $code), see build/op/logs/$name.out"
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    op::main $::argv
}
