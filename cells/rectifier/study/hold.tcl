# Soft-hold measurement of the current a rectifier tile delivers at a held output

# runs.tcl sources the bench, whose chain of nodes is shared
source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval hold {
    # hold resistor, ohm
    variable resistor 100e3

    # run length in RF cycles. 80 steps a cycle agreed with 160 and with
    # 320 at reltol 1e-6 within 0.001 nA, and 40 read 0.22 nA low
    # (doc/sizing-study.md, "Second simulations")
    variable steps_per_cycle 80
    variable skip 100
    variable window 200
    variable windows 3
    variable iterations 8

    # inner hold currents below this count as zero, nA
    variable floor 0.1

    # delivered current may change by this fraction between the last two windows
    variable settle_fraction 0.01

    variable reltol 1e-5

    # Held runs at ss_cold (make sizing-study): pump nodes start this far
    # below their levels, and a run of long_windows windows of long_window
    # cycles is read at the first window pair from judged_from on in which
    # no pump node's mean moves by more than pump_floor (V a window).
    variable long_window 250
    variable long_windows 18
    variable judged_from 16
    variable long_rounds 3
    variable pump_floor 10e-6
    variable pump_below 0.3e-3
}

# linear profile up to vout, pumps halfway between their neighbours
proc hold::linear_profile {stages vout} {
    set profile {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend profile [expr {$vout * $k / double($stages)}]
    }
    return $profile
}

proc hold::midpoints {profile} {
    set below 0.0
    set pumps {}
    foreach level $profile {
        lappend pumps [expr {($below + $level) / 2.0}]
        set below $level
    }
    return $pumps
}

# ngspice deck of one held run. Every saved vector is interpolated onto a grid
# of steps_per_cycle points a cycle, so window means and the fundamental use
# points at fixed phases of the RF period.
# Each storage node starts at its held level plus what its hold current of
# the round before drops across the resistor (offsets, V). Started at the
# held level alone, a node with a large hold current charges through the
# resistor for several hold time constants (160 cycles with 1.9 pF).
proc hold::deck {cell header netlist amp freq profile pumps {offsets {}} {counts {}}} {
    variable resistor
    variable steps_per_cycle
    variable skip
    variable window
    variable windows
    variable reltol
    if {$counts ne {}} {
        dict with counts {}
    }

    set nodes [bench::chain $cell]
    set storage [dict get $nodes storage]
    set pump [dict get $nodes pump]
    set stages [llength $storage]
    if {[llength $profile] != $stages || [llength $pumps] != $stages} {
        error "deck: $cell has $stages stages, got [llength $profile] held levels and [llength $pumps] pump levels"
    }
    set cycles [expr {$skip + $window * $windows}]

    set lines [list "$cell soft hold at $amp V, $freq Hz" \
        ".include $header" ".include $netlist" "" \
        "vrf rf 0 sin(0 $amp $freq)" \
        "xdut rf 0 vout 0 $cell" ""]
    set saves [list v(rf) i(vrf)]
    set ics {}
    for {set k 0} {$k < $stages} {incr k} {
        set node [lindex $storage $k]
        set n [expr {$k + 1}]
        lappend lines "rhold$n $node hold$n $resistor" "vhold$n hold$n 0 [lindex $profile $k]"
        lappend saves v($node) v(hold$n) v([lindex $pump $k])
        set offset [expr {[llength $offsets] ? [lindex $offsets $k] : 0.0}]
        lappend ics "v($node)=[expr {[lindex $profile $k] + $offset}]" "v([lindex $pump $k])=[lindex $pumps $k]"
    }
    # numdgt 12: pump means to far below a microvolt
    lappend lines "" ".ic [join $ics]" ".options reltol=$reltol interp" ".save [join $saves]" "" \
        ".control" "set numdgt=12" {*}[bench::timing $freq $steps_per_cycle $cycles]

    # window means, nA into each hold and V at each pump node
    for {set w 0} {$w < $windows} {incr w} {
        set first [expr {($skip + $w * $window) * $steps_per_cycle}]
        set last [expr {$first + $window * $steps_per_cycle - 1}]
        for {set k 0} {$k < $stages} {incr k} {
            set n [expr {$k + 1}]
            set node [lindex $storage $k]
            lappend lines \
                "let h_w${w}_n$n = 1e9*mean(v($node)\[$first,$last\] - v(hold$n)\[$first,$last\])/$resistor" \
                "print h_w${w}_n$n" \
                "let p_w${w}_n$n = mean(v([lindex $pump $k])\[$first,$last\])" \
                "print p_w${w}_n$n"
        }
    }

    # fundamental of the current into rf over the last window
    set first [expr {($skip + ($windows - 1) * $window) * $steps_per_cycle}]
    lappend lines {*}[fundamental $first [expr {$window * $steps_per_cycle}]] \
        "let finished = 1" "print finished" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Control lines for the fundamental of the current into the source vrf
# (sin, so in phase is sine) over count points of the linearized grid from
# index first, which must span whole cycles.
proc hold::fundamental {first count} {
    set last [expr {$first + $count - 1}]
    return [list \
        "let phase = 2*pi*time\[$first,$last\]/period" \
        "let current = -i(vrf)\[$first,$last\]" \
        "let rf_in_phase = 2*mean(current*sin(phase))" \
        "let rf_quadrature = 2*mean(current*cos(phase))" \
        "let rf_dc_na = 1e9*mean(current)" \
        "print rf_in_phase" "print rf_quadrature" "print rf_dc_na"]
}

# Values printed by the deck (bench::values): a value that is not a
# finite number, a missing value or a run that did not finish is an error.
proc hold::parse {text stages {windows {}}} {
    if {$windows eq {}} {
        set windows $hold::windows
    }
    set values [bench::values $text {^(h|p)_w\d+_n\d+$|^(rf_in_phase|rf_quadrature|rf_dc_na|finished)$}]
    set needed {rf_in_phase rf_quadrature rf_dc_na}
    for {set w 0} {$w < $windows} {incr w} {
        for {set n 1} {$n <= $stages} {incr n} {
            lappend needed h_w${w}_n$n p_w${w}_n$n
        }
    }
    return [bench::needed $values $needed]
}

# hold currents (nA) and pump means (V) of window w, upstream first
proc hold::window_values {values prefix w stages} {
    set result {}
    for {set n 1} {$n <= $stages} {incr n} {
        lappend result [dict get $values ${prefix}_w${w}_n$n]
    }
    return $result
}

# A held run has settled when the delivered current (into the last hold)
# changes by less than settle_fraction between the last two windows, and
# every inner hold current is below the floor and moves by less than it.
proc hold::settled {before after {floor {}} {fraction {}}} {
    if {$floor eq {}} {set floor $hold::floor}
    if {$fraction eq {}} {set fraction $hold::settle_fraction}
    if {[llength $before] != [llength $after] || [llength $after] < 1} {
        error "settled: windows of unequal or no length"
    }
    set reasons {}
    set delivered [lindex $after end]
    set change [expr {abs($delivered - [lindex $before end])}]
    if {$delivered <= 0} {
        lappend reasons "no current delivered ([format %.3f $delivered] nA)"
    } elseif {$change >= $fraction * abs($delivered)} {
        lappend reasons [format "delivered current moved %.3f nA of %.3f nA" $change $delivered]
    }
    for {set k 0} {$k < [llength $after] - 1} {incr k} {
        set now [lindex $after $k]
        set drift [expr {abs($now - [lindex $before $k])}]
        if {abs($now) >= $floor} {
            lappend reasons [format "inner hold %d carries %.3f nA" [expr {$k + 1}] $now]
        } elseif {$drift >= $floor} {
            lappend reasons [format "inner hold %d moved %.3f nA" [expr {$k + 1}] $drift]
        }
    }
    return $reasons
}

# Pump trend between two windows of one run (V, upstream first): the
# largest rise and the largest fall with their nodes (1-based), and what
# keeps the pair from counting as settled. A pump still rising by more than
# floor means the reading is a lower bound; one falling by more than floor
# means it started above its level, so the reading bounds nothing.
proc hold::pump_trend {before after {floor {}}} {
    if {$floor eq {}} {set floor $hold::pump_floor}
    if {[llength $before] != [llength $after] || [llength $after] < 1} {
        error "pump_trend: windows of unequal or no length"
    }
    set rise -Inf
    set rise_node 0
    set fall -Inf
    set fall_node 0
    set node 0
    foreach a $before b $after {
        incr node
        if {$b - $a > $rise} {
            set rise [expr {$b - $a}]
            set rise_node $node
        }
        if {$a - $b > $fall} {
            set fall [expr {$a - $b}]
            set fall_node $node
        }
    }
    set reasons {}
    if {$rise > $floor} {
        lappend reasons [format "pump %d still rises %.1f uV a window" $rise_node [expr {1e6 * $rise}]]
    }
    if {$fall > $floor} {
        lappend reasons [format "pump %d falls %.1f uV a window" $fall_node [expr {1e6 * $fall}]]
    }
    return [dict create rise $rise rise_node $rise_node fall $fall fall_node $fall_node reasons $reasons]
}

# Reading of a long held run: the first window pair from judged_from on
# whose pumps neither rise nor fall by more than the floor, else the last
# pair. Returns a dict: window (index of the pair's second window), state
# settled, lower_bound (pumps still rise, holds settled), or unsettled,
# reasons, holds of that window and the pump trend.
proc hold::reading {values stages windows {first {}}} {
    if {$first eq {}} {set first $hold::judged_from}
    if {$first < 1 || $first >= $windows} {
        error "reading: no window pair from $first in $windows windows"
    }
    for {set w $first} {$w < $windows} {incr w} {
        set trend [pump_trend [window_values $values p [expr {$w - 1}] $stages] \
            [window_values $values p $w $stages]]
        if {[llength [dict get $trend reasons]] == 0} {
            break
        }
    }
    if {$w == $windows} {
        incr w -1
    }
    set before [window_values $values h [expr {$w - 1}] $stages]
    set after [window_values $values h $w $stages]
    set hold_reasons [settled $before $after]
    set rising [expr {[dict get $trend rise] > $hold::pump_floor}]
    set falling [expr {[dict get $trend fall] > $hold::pump_floor}]
    if {$falling || [llength $hold_reasons]} {
        set state unsettled
    } elseif {$rising} {
        set state lower_bound
    } else {
        set state settled
    }
    return [dict create window $w state $state holds $after \
        reasons [concat $hold_reasons [dict get $trend reasons]] trend $trend \
        pumps [window_values $values p $w $stages]]
}

# Stage currents from the hold currents: stage k feeds storage node k, and
# node k passes on what its hold does not take.
proc hold::stage_currents {holds} {
    set currents {}
    set through 0.0
    for {set k [expr {[llength $holds] - 1}]} {$k >= 0} {incr k -1} {
        set through [expr {$through + [lindex $holds $k]}]
        set currents [linsert $currents 0 $through]
    }
    return $currents
}

# Logs of the stage currents times scale, each taken no lower than 5 % of
# the largest
proc hold::current_logs {holds scale} {
    set currents [stage_currents $holds]
    set largest [tcl::mathfunc::max {*}$currents]
    if {$largest <= 0} {
        error "correct: no stage carries current forward"
    }
    set floor [expr {0.05 * $largest}]
    return [lmap current $currents {expr {log(max($current, $floor) * $scale)}}]
}

# New held levels. Each stage's current falls by e for every slope volts
# added to its step, so the steps are moved until every stage carries the
# geometric mean of the present currents, with the total (vout) kept.
proc hold::correct {profile holds slope} {
    set logs [current_logs $holds 1.0]
    set mean [expr {[tcl::mathop::+ {*}$logs] / [llength $logs]}]

    set result {}
    set below 0.0
    set level 0.0
    foreach held $profile log $logs {
        set step [expr {$held - $below + $slope * ($log - $mean)}]
        set below $held
        set level [expr {$level + $step}]
        lappend result $level
    }
    # the last level is vout, held where it was
    lset result end [lindex $profile end]
    return $result
}

# The same with vout free against a load (ohm): the common current is
# also vout over the load, which fixes vout.
proc hold::correct_loaded {profile holds slope load} {
    set logs [current_logs $holds 1e-9]
    set stages [llength $profile]
    set total [expr {[lindex $profile end] + $slope * [tcl::mathop::+ {*}$logs]}]

    # vout + stages*slope*ln(vout/load) = total, increasing in vout
    set low 1e-3
    set high [expr {10.0 * max([lindex $profile end], 0.1)}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle + $stages * $slope * log($middle / $load) > $total} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set vout [expr {($low + $high) / 2.0}]
    set target [expr {log($vout / $load)}]

    set result {}
    set below 0.0
    set level 0.0
    foreach held $profile log $logs {
        set level [expr {$level + $held - $below + $slope * ($log - $target)}]
        set below $held
        lappend result $level
    }
    lset result end $vout
    return $result
}

# Above threshold (tt, ff_hot) the stages are less steep than slope
# assumes, and one round can overshoot vout by volts. vout moves by at
# most half its level upward and a third downward in one round, and the
# inner levels are scaled with it.
proc hold::limit_vout {profile next} {
    set vout [lindex $profile end]
    set wanted [lindex $next end]
    set limited [expr {min(max($wanted, $vout * 2.0 / 3.0), $vout * 1.5)}]
    if {$limited == $wanted} {
        return $next
    }
    return [scale $next [expr {$limited / $wanted}]]
}

# Next vout of a loaded run from {vout excess} pairs, where excess is the
# log of delivered current over vout/load (positive below the steady
# state). Returns "" until two rounds are known. Between a point below and
# a point above the steady state the secant is kept inside that bracket.
proc hold::secant_vout {tried} {
    if {[llength $tried] < 2} {
        return ""
    }
    lassign [lindex $tried end-1] v1 e1
    lassign [lindex $tried end] v2 e2
    set below {}
    set above {}
    foreach pair $tried {
        lassign $pair v e
        if {$e > 0 && ($below eq "" || $v > $below)} {set below $v}
        if {$e <= 0 && ($above eq "" || $v < $above)} {set above $v}
    }
    if {$e1 == $e2} {
        return ""
    }
    set next [expr {$v2 - $e2 * ($v2 - $v1) / ($e2 - $e1)}]
    if {$below ne "" && $above ne ""} {
        if {$next <= $below || $next >= $above} {
            set next [expr {($below + $above) / 2.0}]
        }
    } elseif {$below ne ""} {
        set next [expr {min(max($next, $below), 1.5 * $v2)}]
    } else {
        set next [expr {max(min($next, $above), $v2 / 1.5)}]
    }
    return $next
}

# Aitken's estimate of where a geometric run of window means ends
proc hold::extrapolate {means} {
    if {[llength $means] < 3} {
        return [lindex $means end]
    }
    lassign [lrange $means end-2 end] a b c
    set first [expr {$b - $a}]
    set second [expr {$c - $b}]
    if {$first == 0 || $first * $second <= 0 || abs($second) >= abs($first)} {
        return $c
    }
    set ratio [expr {min($second / $first, 0.9)}]
    return [expr {$c + $second * $ratio / (1 - $ratio)}]
}

# slope of one stage at temperature temp (C): two diodes, n = 1.5
proc hold::slope {temp} {
    return [expr {2 * 1.5 * 8.617333e-5 * ($temp + 273.15)}]
}

proc hold::run_ngspice {deck_path log_path} {
    set command [list ngspice -b $deck_path]
    if {[file executable /usr/bin/time]} {
        set command [list /usr/bin/time -f "cpu_seconds %U %S" -a -o $log_path.time {*}$command]
    }
    file delete -force $log_path.time
    if {[catch {exec {*}$command >& $log_path} message]} {
        set code [lindex $::errorCode 0]
        if {$code eq "CHILDSTATUS" || $code eq "CHILDKILLED"} {
            error "ngspice failed on $deck_path: $code [lrange $::errorCode 1 end]"
        }
        error "ngspice could not run: $message"
    }
    return [runs::read_file $log_path]
}

# Stages and stage slope of a measurement. A header or netlist that can't
# be read returns from the calling measurement at once, as failed.
proc hold::setup {cell header netlist temp} {
    set missing [runs::unreadable [list $header $netlist]]
    if {$missing ne ""} {
        return -level 2 [dict create status failed reason "missing file $missing"]
    }
    return [list [llength [dict get [bench::chain $cell] storage]] [slope $temp]]
}

# One held round: its deck written to base.sp, run, and its values parsed
proc hold::round_values {base deck stages windows} {
    runs::write_file $base.sp $deck
    return [parse [run_ngspice $base.sp $base.log] $stages $windows]
}

# Cp, Rp and the DC current at the rf port from a round's values, with the
# step and reltol the round ran at
proc hold::rf_figures {values amp freq} {
    variable steps_per_cycle
    variable reltol
    set omega [expr {2 * acos(-1) * $freq}]
    set in_phase [dict get $values rf_in_phase]
    return [dict create cp_pf [expr {1e12 * [dict get $values rf_quadrature] / ($amp * $omega)}] \
        rp_kohm [expr {$in_phase == 0 ? "Inf" : 1e-3 * $amp / $in_phase}] \
        rf_dc_na [dict get $values rf_dc_na] steps_per_cycle $steps_per_cycle reltol $reltol]
}

# One measurement: iterate held runs until settled or out of rounds. With
# load "" vout is held at the last level of the profile; with a load in ohm
# vout is moved each round toward the point where the delivered current
# equals vout over the load. Returns a dict with status settled, unsettled
# or failed.
proc hold::measure {cell amp freq profile pumps load header netlist folder temp rounds {offsets {}}} {
    variable windows
    variable floor
    variable resistor
    lassign [setup $cell $header $netlist $temp] stages slope
    set cpu 0.0
    set result [dict create status unsettled]
    set tag [expr {$load eq "" ? [lindex $profile end] : "load"}]
    set tried {}

    for {set round 1} {$round <= $rounds} {incr round} {
        set base [file join $folder [format "%s_%s_%s_%d" $cell [runs::mhz $freq] $tag $round]]
        set deck [deck $cell $header $netlist $amp $freq $profile $pumps $offsets]
        if {[catch {round_values $base $deck $stages $windows} values]} {
            return [dict create status failed reason $values rounds $round cpu_s $cpu]
        }
        set cpu [expr {$cpu + [runs::cpu_seconds $base.log 0.0]}]

        set last [expr {$windows - 1}]
        set before [window_values $values h [expr {$last - 1}] $stages]
        set after [window_values $values h $last $stages]
        set reasons [settled $before $after]
        set vout [lindex $profile end]
        if {$load ne ""} {
            set excess [expr {[lindex $after end] - 1e9 * $vout / $load}]
            if {abs($excess) >= $floor} {
                lappend reasons [format "vout takes %.3f nA more than the load" $excess]
            }
        }
        set result [dict merge [dict create status [expr {[llength $reasons] ? "unsettled" : "settled"}] \
            reasons $reasons rounds $round cpu_s $cpu vout $vout \
            delivered_na [lindex $after end] holds $after profile $profile pumps $pumps] \
            [rf_figures $values $amp $freq]]
        if {[llength $reasons] == 0} {
            break
        }

        # next round: pumps where their means are heading, storage corrected
        if {$load eq ""} {
            set next [correct $profile $after $slope]
        } else {
            # vout by the secant of the log excess once there are two rounds,
            # kept inside the bracket of the rounds so far
            set excess [expr {[lindex $after end] > 0 ? log([lindex $after end] * 1e-9 * $load / $vout) : -1.0}]
            lappend tried [list $vout $excess]
            if {[tcl::mathfunc::max {*}[stage_currents $after]] <= 0} {
                set next [scale $profile [expr {2.0 / 3.0}]]
            } else {
                set next [limit_vout $profile [correct_loaded $profile $after $slope $load]]
            }
            set wanted [secant_vout $tried]
            if {$wanted ne ""} {
                set next [scale $next [expr {$wanted / [lindex $next end]}]]
            }
        }
        set new_pumps {}
        set below_shift 0.0
        for {set n 1} {$n <= $stages} {incr n} {
            set series {}
            for {set w 0} {$w < $windows} {incr w} {
                lappend series [dict get $values p_w${w}_n$n]
            }
            set shift [expr {[lindex $next $n-1] - [lindex $profile $n-1]}]
            lappend new_pumps [expr {[extrapolate $series] + ($below_shift + $shift) / 2.0}]
            set below_shift $shift
        }
        set profile $next
        set pumps $new_pumps
        set offsets [lmap current $after {expr {1e-9 * $current * $resistor}}]
    }
    if {[dict exists $result holds]} {
        set offsets [lmap current [dict get $result holds] {expr {1e-9 * $current * $resistor}}]
    }
    dict set result next_profile $profile
    dict set result next_pumps $pumps
    dict set result next_offsets $offsets
    return $result
}

# Held measurement at ss_cold: rounds of one long run each. The first
# round starts every pump pump_below under its given level, so the pumps
# rise as they settle and a reading taken while they still rise is a lower
# bound. A round whose inner holds are not within the floor corrects the
# profile for the next; one whose pumps still rise goes on from its end.
proc hold::measure_long {cell amp freq profile pumps header netlist folder temp rounds {offsets {}}} {
    variable long_window
    variable long_windows
    variable resistor
    variable pump_below
    lassign [setup $cell $header $netlist $temp] stages slope
    set counts [dict create skip 0 window $long_window windows $long_windows]
    set last [expr {$long_windows - 1}]
    set pumps [lmap level $pumps {expr {$level - $pump_below}}]
    set cpu 0.0
    set result [dict create status unsettled]

    for {set round 1} {$round <= $rounds} {incr round} {
        set base [file join $folder [format "%s_%d_%.4g_long%d" $cell [runs::mhz $freq] [lindex $profile end] $round]]
        set deck [deck $cell $header $netlist $amp $freq $profile $pumps $offsets $counts]
        if {[catch {
            set values [round_values $base $deck $stages $long_windows]
            set reading [reading $values $stages $long_windows]
        } message]} {
            return [dict create status failed reason $message rounds $round cpu_s $cpu]
        }
        set cpu [expr {$cpu + [runs::cpu_seconds $base.log 0.0]}]

        set holds [dict get $reading holds]
        set trend [dict get $reading trend]
        set series {}
        for {set w 0} {$w < $long_windows} {incr w} {
            lappend series [format %.4f [dict get $values h_w${w}_n$stages]]
        }
        set result [dict create status [dict get $reading state] reasons [dict get $reading reasons] \
            rounds $round cpu_s $cpu vout [lindex $profile end] \
            delivered_na [lindex $holds end] holds $holds profile $profile pumps $pumps \
            window [dict get $reading window] cycles [expr {([dict get $reading window] + 1) * $long_window}] \
            pump_rise_uv [expr {1e6 * [dict get $trend rise]}] pump_rise_node [dict get $trend rise_node] \
            pump_fall_uv [expr {1e6 * [dict get $trend fall]}] pump_fall_node [dict get $trend fall_node] \
            delivered_series $series]
        set result [dict merge $result [rf_figures $values $amp $freq] {method long}]
        if {[dict get $reading state] eq "settled"} {
            break
        }

        # next round from the end of this one
        set end_holds [window_values $values h $last $stages]
        set end_pumps [window_values $values p $last $stages]
        if {[llength [settled [window_values $values h [expr {$last - 1}] $stages] $end_holds]]} {
            set next [correct $profile $end_holds $slope]
            set new_pumps {}
            set below_shift 0.0
            foreach level $end_pumps held $profile moved $next {
                set shift [expr {$moved - $held}]
                lappend new_pumps [expr {$level + ($below_shift + $shift) / 2.0 - $pump_below}]
                set below_shift $shift
            }
            set profile $next
            set pumps $new_pumps
        } else {
            set pumps $end_pumps
        }
        set offsets [lmap current $end_holds {expr {1e-9 * $current * $resistor}}]
    }
    dict set result next_profile $profile
    dict set result next_pumps [lmap level $pumps {expr {$level + $pump_below}}]
    dict set result next_offsets [lmap current [dict get $result holds] {expr {1e-9 * $current * $resistor}}]
    return $result
}

# A step is FREQUENCY/VOUT/ROUNDS, with VOUT a held level in V or "load"
# for vout free against 100 MOhm. Each step starts where the one before
# ended, scaled to its own held level.
proc hold::parse_step {step} {
    set parts [split $step /]
    if {[llength $parts] != 3} {
        error "step \"$step\" is not FREQUENCY/VOUT/ROUNDS"
    }
    lassign $parts freq vout rounds
    if {![string is double -strict $freq] || $freq <= 0} {
        error "step \"$step\": bad frequency"
    }
    if {$vout ne "load" && (![string is double -strict $vout] || $vout <= 0)} {
        error "step \"$step\": vout must be a positive level or load"
    }
    if {![string is integer -strict $rounds] || $rounds < 1} {
        error "step \"$step\": rounds must be a positive integer"
    }
    return [list $freq $vout $rounds]
}

proc hold::scale {levels factor} {
    return [lmap level $levels {expr {$level * $factor}}]
}

proc hold::steps {cell amp steps header netlist folder temp result_folder corner {start {}}} {
    set stages [llength [dict get [bench::chain $cell] storage]]
    set profile [linear_profile $stages 1.2]

    # a loaded first step starts near the tt steady state of the landed tile
    if {[lindex [parse_step [lindex $steps 0]] 1] eq "load"} {
        set profile [linear_profile $stages [expr {0.45 * 2 * $stages * $amp}]]
    }
    set pumps [midpoints $profile]

    # or from a stored operating point, scaled to the first held level
    if {$start ne {}} {
        set point [bench::read_op $start]
        if {[dict get $point cell] ne $cell} {
            error "start point $start is for [dict get $point cell], not $cell"
        }
        set profile [dict get $point storage]
        set pumps [dict get $point pump]
    }
    set offsets {}
    set failed 0
    foreach step $steps {
        lassign [parse_step $step] freq vout rounds
        set load ""
        if {$vout eq "load"} {
            set load 100e6
        } else {
            set factor [expr {$vout / [lindex $profile end]}]
            set profile [scale $profile $factor]
            set pumps [scale $pumps $factor]
        }
        if {$load eq ""} {
            set result [measure_long $cell $amp $freq $profile $pumps $header $netlist $folder $temp $rounds $offsets]
        } else {
            set result [measure $cell $amp $freq $profile $pumps $load $header $netlist $folder $temp $rounds $offsets]
        }
        dict set result cell $cell
        dict set result corner $corner
        dict set result amp $amp
        dict set result freq $freq
        dict set result mode [expr {$load eq "" ? "held" : "load"}]
        set name [runs::name $cell $corner $freq]_$vout
        runs::write_file [file join $result_folder $name.tcl] $result\n
        if {[dict get $result status] eq "failed"} {
            puts stderr "hold: $name: [dict get $result reason]"
            set failed 1
            continue
        }
        # signoff reads names of letters, digits and underscores
        set printed [regsub -all {[^a-z0-9_]} $name _]
        puts [format "%s_delivered_na = %.4f" $printed [dict get $result delivered_na]]
        puts [format "%s_cp_pf = %.5f" $printed [dict get $result cp_pf]]
        set profile [dict get $result next_profile]
        set pumps [dict get $result next_pumps]
        set offsets [dict get $result next_offsets]
    }
    return $failed
}

# Small-signal capacitance of the middle pump node to AC ground, at a DC
# profile with every storage node on a source and rf grounded. A kit MiM
# capacitor of the pump's size beside the cell gives the pump capacitance
# at the corner, so the rest is what loads the node.
proc hold::split_deck {cell header netlist freq profile pump_w pump_l {probe {}}} {
    set nodes [bench::chain $cell]
    set storage [dict get $nodes storage]
    set middle [lindex [dict get $nodes pump] [expr {[llength $storage] / 2 - 1}]]
    if {$probe ne {}} {
        set middle $probe
    }
    set lines [list "$cell pump node capacitance at $freq Hz" \
        ".include $header" ".include $netlist" "" \
        "vrf rf 0 0" "xdut rf 0 vout 0 $cell" \
        "iprobe 0 $middle dc 0 ac 1" \
        "vref reference 0 dc 0 ac 1" \
        "xreference reference 0 sky130_fd_pr__cap_mim_m3_1 w=$pump_w l=$pump_l" ""]
    set n 0
    foreach node $storage level $profile {
        incr n
        if {$node ne $middle} {
            lappend lines "vhold$n $node 0 $level"
        }
    }
    lappend lines "" ".control" \
        "ac lin 1 $freq $freq" \
        "let node_ff = 1e15*imag(1/v($middle))/(2*pi*$freq)" \
        "let pump_ff = 1e15*imag(-i(vref))/(2*pi*$freq)" \
        "print node_ff" "print pump_ff" \
        "let finished = 1" "print finished" \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc hold::split_values {text} {
    return [bench::needed [bench::values $text {^(node_ff|pump_ff|finished)$}] {node_ff pump_ff}]
}

proc hold::environment {} {
    runs::environment hold {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}
}

proc hold::main {arguments} {
    set usage "usage: hold.tcl steps CELL AMPLITUDE RESULT_FOLDER \[-start OPERATING_POINT\] STEP...\n       hold.tcl split CELL FREQUENCY VOUT PUMP_W PUMP_L RESULT \[NODE\]"
    set mode [lindex $arguments 0]
    if {$mode eq "split" && [llength $arguments] in {7 8}} {
        environment
        lassign [lrange $arguments 1 end] cell freq vout pump_w pump_l result_path probe
        set stages [llength [dict get [bench::chain $cell] storage]]
        set base [file join $::env(SIGNOFF_DIR) split]
        runs::write_file $base.sp [split_deck $cell $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
            $freq [linear_profile $stages $vout] $pump_w $pump_l $probe]
        if {[catch {split_values [run_ngspice $base.sp $base.log]} values]} {
            puts stderr "hold: $values"
            exit 1
        }
        file mkdir [file dirname $result_path]
        file copy -force $::env(SIGNOFF_NETLIST) [file rootname $result_path].spice
        runs::write_file $result_path "[dict remove $values finished]\n"
        puts [format "node_ff = %.3f" [dict get $values node_ff]]
        puts [format "pump_ff = %.3f" [dict get $values pump_ff]]
        return
    }
    if {$mode ne "steps" || [llength $arguments] < 5} {
        puts stderr $usage
        exit 2
    }
    environment
    lassign [lrange $arguments 1 3] cell amp result_folder
    set steps [lrange $arguments 4 end]
    set start {}
    if {[lindex $steps 0] eq "-start"} {
        set start [lindex $steps 1]
        set steps [lrange $steps 2 end]
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "none"}]
    if {[catch {steps $cell $amp $steps $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $::env(SIGNOFF_TEMP) \
            $result_folder $corner $start} failed]} {
        puts stderr "hold: $failed"
        exit 1
    }
    exit $failed
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    hold::main $::argv
}
