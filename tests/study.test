package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier study hold.tcl]
source [file join $root cells rectifier study study.tcl]
set cases [file join $root tests cases study]
testConstraint ngspice [expr {![catch {exec which ngspice}]}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# settling rule: floor 0.1 nA, delivered current within 1 % between windows
test study-settle-1.1 {a settled run gives no reason} -body {
    hold::settled {0.05 -0.05 18.0} {0.06 -0.04 18.17}
} -result {}

test study-settle-1.2 {delivered current just past 1 % does not count} -body {
    llength [hold::settled {0.05 -0.05 18.0} {0.05 -0.05 18.19}]
} -result 1

test study-settle-1.3 {delivered current falling just past 1 % does not count either} -body {
    llength [hold::settled {0.05 -0.05 18.19} {0.05 -0.05 18.0}]
} -result 1

test study-settle-1.4 {an inner hold just below the floor counts} -body {
    hold::settled {0.099 0.0 18.0} {0.099 0.0 18.0}
} -result {}

test study-settle-1.5 {an inner hold at the floor does not count} -body {
    hold::settled {0.1 0.0 18.0} {0.1 0.0 18.0}
} -match glob -result {{inner hold 1 carries 0.100 nA}}

test study-settle-1.6 {an inner hold that moves by the floor does not count} -body {
    hold::settled {-0.05 0.0 18.0} {0.05 0.0 18.0}
} -match glob -result {{inner hold 1 moved 0.100 nA}}

test study-settle-1.7 {no delivered current does not count} -body {
    llength [hold::settled {0.0 0.0 -0.5} {0.0 0.0 -0.5}]
} -result 1

test study-settle-1.8 {windows of unequal length fail} -body {
    hold::settled {0.0 18.0} {0.0 0.0 18.0}
} -returnCodes error -match glob -result {*unequal*}

# pump trend of long held runs: floor 10 uV a window
test study-pump-1.9 {pumps still rising just past the floor make a lower bound} -body {
    set trend [hold::pump_trend {0.5 0.7 0.9} {0.500005 0.7000101 0.9}]
    list [dict get $trend rise_node] [dict get $trend reasons]
} -result {2 {{pump 2 still rises 10.1 uV a window}}}

test study-pump-1.10 {a pump falling just past the floor is named} -body {
    set trend [hold::pump_trend {0.5 0.7 0.9} {0.5 0.7 0.8999899}]
    list [dict get $trend fall_node] [dict get $trend reasons]
} -result {3 {{pump 3 falls 10.1 uV a window}}}

test study-pump-1.11 {pumps just inside the floor either way count} -body {
    dict get [hold::pump_trend {0.5 0.7 0.9} {0.5000099 0.7 0.8999901}] reasons
} -result {}

test study-pump-1.12 {the largest rise is found in either order of unequal rises} -body {
    list [dict get [hold::pump_trend {0 0 0} {2e-5 5e-5 0}] rise_node] \
        [dict get [hold::pump_trend {0 0 0} {5e-5 2e-5 0}] rise_node]
} -result {2 1}

test study-pump-1.13 {windows of unequal length fail} -body {
    hold::pump_trend {0 0} {0 0 0}
} -returnCodes error -match glob -result {*unequal*}

# reading of a long run: windows of hold currents (h) and pump means (p)
proc long_values {holds pumps} {
    set values [dict create]
    set w 0
    foreach window_holds $holds window_pumps $pumps {
        set n 0
        foreach h $window_holds p $window_pumps {
            incr n
            dict set values h_w${w}_n$n $h
            dict set values p_w${w}_n$n $p
        }
        incr w
    }
    return $values
}

test study-reading-1.14 {pumps that stop rising give a settled reading at the first quiet pair} -body {
    set values [long_values {{0.02 12.0} {0.02 12.4} {0.03 12.5} {0.03 12.5}} \
        {{0.5 1.0} {0.5003 1.0002} {0.500305 1.000205} {0.50031 1.00021}}]
    set reading [hold::reading $values 2 4 1]
    list [dict get $reading state] [dict get $reading window] [lindex [dict get $reading holds] end]
} -result {settled 2 12.5}

test study-reading-1.15 {pumps still rising at the last pair give a lower bound} -body {
    set values [long_values {{0.02 12.0} {0.02 12.3} {0.02 12.4}} {{0.5 1.0} {0.5003 1.0002} {0.50045 1.0003}}]
    set reading [hold::reading $values 2 3 1]
    list [dict get $reading state] [dict get $reading window]
} -result {lower_bound 2}

test study-reading-1.16 {a pump that falls voids the reading} -body {
    set values [long_values {{0.02 12.5} {0.02 12.5}} {{0.5 1.0} {0.5 0.9998}}]
    dict get [hold::reading $values 2 2 1] state
} -result unsettled

test study-reading-1.17 {quiet pumps with an inner hold over the floor do not settle} -body {
    set values [long_values {{0.15 12.5} {0.15 12.5}} {{0.5 1.0} {0.5 1.0}}]
    dict get [hold::reading $values 2 2 1] state
} -result unsettled

test study-reading-1.18 {a pair before the first judged window is never read} -body {
    set values [long_values {{0.02 12.0} {0.02 12.5} {0.02 12.6}} {{0.5 1.0} {0.5 1.0} {0.50002 1.0}}]
    set reading [hold::reading $values 2 3 2]
    list [dict get $reading state] [dict get $reading window]
} -result {lower_bound 2}

test study-reading-1.19 {no pair to judge fails} -body {
    hold::reading [long_values {{0.0 12.0}} {{0.5 1.0}}] 2 1 1
} -returnCodes error -match glob -result {*no window pair*}

test study-reading-1.20 {a missing window value fails} -body {
    hold::reading [dict remove [long_values {{0.0 12.0} {0.0 12.0}} {{0.5 1.0} {0.5 1.0}}] p_w1_n2] 2 2 1
} -returnCodes error -match glob -result {*p_w1_n2*}

# deck output
test study-parse-2.1 {a settled run parses and settles} -body {
    set values [hold::parse [case settled.txt] 8]
    set before [hold::window_values $values h 1 8]
    set after [hold::window_values $values h 2 8]
    list [format %.3f [lindex $after end]] [hold::settled $before $after]
} -result {9.387 {}}

test study-parse-2.2 {vin and vout currents agree while inner nodes drift: not settled} -body {
    set values [hold::parse [case drifting.txt] 8]
    set before [hold::window_values $values h 1 8]
    set after [hold::window_values $values h 2 8]
    set currents [hold::stage_currents $after]
    list [expr {abs([lindex $currents 0] - [lindex $after end]) < 0.02}] \
        [llength [hold::settled $before $after]]
} -result {1 2}

test study-parse-2.3 {a garbled current line fails} -body {
    hold::parse [case garbled.txt] 8
} -returnCodes error -match glob -result {*h_w2_n4 is not a number*}

test study-parse-2.4 {a run that did not finish fails} -body {
    hold::parse [case unfinished.txt] 8
} -returnCodes error -match glob -result {*did not finish*}

test study-parse-2.5 {a missing window value fails} -body {
    hold::parse [case settled.txt] 9
} -returnCodes error -match glob -result {*no value for h_w0_n9*}

test study-parse-2.6 {nan fails} -body {
    hold::parse [string map {{h_w1_n2 = } {h_w1_n2 = nan ;}} [case settled.txt]] 8
} -returnCodes error -match glob -result {*h_w1_n2*}

# runs that can't give a figure
test study-run-3.1 {a missing netlist fails the measurement} -body {
    set folder [makeDirectory study_missing]
    dict get [hold::measure rect8 0.375 860e6 [hold::linear_profile 8 1.2] [hold::midpoints [hold::linear_profile 8 1.2]] \
        "" [file join $cases settled.txt] [file join $folder no_such_netlist.spice] $folder -40 1] status
} -result failed

test study-run-3.2 {a crashed ngspice run fails the measurement} -constraints ngspice -body {
    set folder [makeDirectory study_crash]
    set header [makeFile "* empty header" header.spice $folder]
    set result [hold::measure rect8 0.375 860e6 [hold::linear_profile 8 1.2] [hold::midpoints [hold::linear_profile 8 1.2]] \
        "" $header [file join $cases broken.spice] $folder -40 1]
    dict get $result status
} -result failed

test study-run-3.9 {a missing netlist fails the long held measurement} -body {
    set folder [makeDirectory study_long_missing]
    set profile [hold::linear_profile 8 1.2]
    dict get [hold::measure_long rect8 0.375 860e6 $profile [hold::midpoints $profile] \
        [file join $cases settled.txt] [file join $folder no_such_netlist.spice] $folder -40 1] status
} -result failed

test study-run-3.10 {a crashed ngspice run fails the long held measurement} -constraints ngspice -body {
    set folder [makeDirectory study_long_crash]
    set header [makeFile "* empty header" header.spice $folder]
    set profile [hold::linear_profile 8 1.2]
    dict get [hold::measure_long rect8 0.375 860e6 $profile [hold::midpoints $profile] \
        $header [file join $cases broken.spice] $folder -40 1] status
} -result failed

test study-run-3.11 {a start point for the other cell fails the steps} -body {
    set folder [makeDirectory study_start_cell]
    hold::steps rect16 0.3 {860e6/1.2/1} [file join $cases settled.txt] [file join $cases broken.spice] \
        $folder -40 $folder ss_cold [file join $root cells rectifier op rect8_ss_cold_860.op]
} -returnCodes error -match glob -result {*for rect8, not rect16*}

test study-run-3.5 {a step with a bad held level fails} -body {
    hold::parse_step 860e6/high/4
} -returnCodes error -match glob -result {*vout*}

# Rp and Cp from the fundamental, on a plain R parallel C at the tile's own
# Q (about 200 to 700), driven as the deck drives rf
proc admittance {r c freq} {
    set folder [makeDirectory study_rc]
    set steps $hold::steps_per_cycle
    set lines [list "r parallel c" "vrf rf 0 sin(0 0.3 $freq)" "rp rf 0 $r" "cp rf 0 $c" \
        ".options reltol=1e-5" ".control" "let period = 1/$freq" "let step = period/$steps" \
        "let stop = 300*period" "tran \$&step \$&stop 0 \$&step" "linearize" \
        {*}[hold::fundamental [expr {100 * $steps}] [expr {200 * $steps}]] \
        "let finished = 1" "print finished" ".endc" ".end"]
    set deck [makeFile [join $lines \n] rc.sp $folder]
    set text [hold::run_ngspice $deck $folder/rc.log]
    regexp {rf_in_phase = (\S+)} $text -> in_phase
    regexp {rf_quadrature = (\S+)} $text -> quadrature
    set omega [expr {2 * acos(-1) * $freq}]
    list [expr {0.3 / $in_phase / $r}] [expr {$quadrature / (0.3 * $omega) / $c}]
}

test study-fundamental-3.6 {Rp and Cp of 2 MOhm parallel 61 fF at 860 MHz (Q 660) within 1 %} -constraints ngspice -body {
    lassign [admittance 2e6 61e-15 860e6] rp cp
    list [expr {abs($rp - 1) < 0.01}] [expr {abs($cp - 1) < 0.01}]
} -result {1 1}

test study-fundamental-3.7 {the same at 960 MHz with 450 kOhm parallel 0.9 pF (Q 2400), Cp sign right} -constraints ngspice -body {
    lassign [admittance 450e3 0.9e-12 960e6] rp cp
    list [expr {abs($rp - 1) < 0.01}] [expr {abs($cp - 1) < 0.01}]
} -result {1 1}

test study-fundamental-3.8 {Cp alone of 450 kOhm parallel 0.9 pF at 960 MHz within 1 %} -constraints ngspice -body {
    lassign [admittance 450e3 0.9e-12 960e6] rp cp
    expr {abs($cp - 1) < 0.01}
} -result 1

# profile correction
test study-correct-4.1 {equal stage currents leave the profile alone} -body {
    set profile {0.3 0.6 0.9 1.2}
    set result [hold::correct $profile {0 0 0 10.0} 0.06]
    expr {[tcl::mathop::+ {*}[lmap a $result b $profile {expr {abs($a - $b)}}]] < 1e-12}
} -result 1

test study-correct-4.2 {a stage that carries more gets a larger step, vout stays} -body {
    # stage 1 carries 12 nA, the others 10 nA: node 1 takes 2 nA
    set result [hold::correct {0.3 0.6 0.9 1.2} {2.0 0 0 10.0} 0.06]
    list [expr {[lindex $result 0] > 0.3}] [expr {[lindex $result 1] > 0.6}] [lindex $result end]
} -result {1 1 1.2}

test study-correct-4.3 {one round of an exponential chain lands on its steady state} -body {
    # stages with I = I0 exp(-step/slope), equal I0: the answer is a linear profile
    set slope 0.06
    set profile {0.25 0.6 0.9 1.2}
    set steps {0.25 0.35 0.3 0.3}
    set currents [lmap step $steps {expr {100.0 * exp(-$step / $slope)}}]
    set holds {}
    for {set k 0} {$k < 3} {incr k} {
        lappend holds [expr {[lindex $currents $k] - [lindex $currents $k+1]}]
    }
    lappend holds [lindex $currents end]
    set result [hold::correct $profile $holds $slope]
    expr {max(abs([lindex $result 0] - 0.3), abs([lindex $result 1] - 0.6), abs([lindex $result 2] - 0.9)) < 1e-9}
} -result 1

test study-correct-4.4 {loaded correction finds vout where the common current meets the load} -body {
    # four equal stages, I = I0 exp(-step/slope); the steady state satisfies
    # I0 exp(-v/(4 slope)) = v/R, solved here by bisection for the check
    set slope 0.06
    set load 100e6
    set i0 [expr {100e-9 * exp(0.3 / $slope)}]
    set profile {0.3 0.6 0.9 1.2}
    set current [expr {1e9 * $i0 * exp(-0.3 / $slope)}]
    set result [hold::correct_loaded $profile [list 0 0 0 $current] $slope $load]
    set low 0.1; set high 5.0
    for {set i 0} {$i < 200} {incr i} {
        set v [expr {($low + $high) / 2}]
        if {$i0 * exp(-$v / (4 * $slope)) > $v / $load} {set low $v} else {set high $v}
    }
    near [lindex $result end] $v 1e-6
} -result 1

test study-correct-4.6 {vout moves by at most half its level up in one round} -body {
    lindex [hold::limit_vout {0.6 1.2} {3.0 6.0}] end
} -result 1.7999999999999998

test study-correct-4.7 {and by at most a third down} -body {
    lindex [hold::limit_vout {0.6 1.2} {0.1 0.2}] end
} -result 0.7999999999999999

test study-correct-4.8 {a move inside the limits is kept} -body {
    hold::limit_vout {0.6 1.2} {0.7 1.4}
} -result {0.7 1.4}

test study-secant-4.11 {one loaded round gives no secant yet} -body {
    hold::secant_vout {{4.0 0.5}}
} -result {}

test study-secant-4.12 {two rounds on a straight log excess land on its root} -body {
    # excess = 2 - 0.4 v, root at 5 V
    near [hold::secant_vout {{4.0 0.4} {4.5 0.2}}] 5.0 1e-12
} -result 1

test study-secant-4.13 {a secant that leaves the bracket is replaced by its middle} -body {
    # the last two rounds point to 6.003 V, past the lowest vout above the steady state (5.9 V)
    hold::secant_vout {{4.0 0.4} {6.0 -0.01} {5.9 -0.3}}
} -result 4.95

test study-secant-4.14 {the bracket takes the highest vout below and the lowest above, in either order} -body {
    list [hold::secant_vout {{4.0 0.4} {4.5 0.3} {6.0 -0.01} {5.9 -0.3}}] \
        [hold::secant_vout {{4.5 0.3} {4.0 0.4} {6.0 -0.01} {5.9 -0.3}}]
} -result {5.2 5.2}

test study-correct-4.5 {no forward current fails} -body {
    hold::correct {0.3 0.6} {0.0 -1.0} 0.06
} -returnCodes error -match glob -result {*no stage*}

test study-extrapolate-4.9 {a geometric run of means is carried to its end} -body {
    near [hold::extrapolate {1.0 1.5 1.75}] 2.0 1e-12
} -result 1

test study-extrapolate-4.10 {a run that turns back is not extrapolated} -body {
    hold::extrapolate {1.0 1.5 1.25}
} -result 1.25

# candidates
test study-candidates-5.1 {a listed candidate reads} -body {
    dict get [lindex [study::read_candidates "# name ...\nbase 3 8 0.35 15 16 top 0 0\n"] 0] plate
} -result top

test study-candidates-5.2 {a short line fails} -body {
    study::read_candidates "base 3 8 0.35 15 16 top 0\n"
} -returnCodes error -match glob -result {*line 1*}

test study-candidates-5.3 {a bad plate fails} -body {
    study::read_candidates "base 3 8 0.35 15 16 middle 0 0\n"
} -returnCodes error -match glob -result {*plate*}

test study-candidates-5.4 {a name listed twice fails} -body {
    study::read_candidates "base 3 8 0.35 15 16 top 0 0\nbase 3 12 0.35 15 16 top 1 0\n"
} -returnCodes error -match glob -result {*twice*}

test study-candidates-5.7 {a stack other than 0 or 1 fails} -body {
    study::read_candidates "base 3 8 0.35 15 16 top 2 0\n"
} -returnCodes error -match glob -result {*stack*}

test study-netlist-5.8 {a stacked candidate's netlist has an m3_2 with its top plate on vss over every storage node} -body {
    set sizes [study::sizes [lindex [study::read_candidates "base 3 14 0.35 26 30 bottom 1 0\n"] 0]]
    regexp -all -inline -line {^XCT\d+ .*$} [study::netlist $sizes]
} -result {{XCT1 vss s1 sky130_fd_pr__cap_mim_m3_2 W=30 L=30} {XCT2 vss s2 sky130_fd_pr__cap_mim_m3_2 W=30 L=30} {XCT3 vss s3 sky130_fd_pr__cap_mim_m3_2 W=30 L=30} {XCT4 vss s4 sky130_fd_pr__cap_mim_m3_2 W=30 L=30} {XCT5 vss s5 sky130_fd_pr__cap_mim_m3_2 W=30 L=30} {XCT6 vss s6 sky130_fd_pr__cap_mim_m3_2 W=30 L=30} {XCT7 vss s7 sky130_fd_pr__cap_mim_m3_2 W=30 L=30} {XCT8 vss vout sky130_fd_pr__cap_mim_m3_2 W=30 L=30}}

test study-candidates-5.9 {a pump stack other than 0 or 1 fails} -body {
    study::read_candidates "base 3 8 0.35 15 16 top 1 yes\n"
} -returnCodes error -match glob -result {*pstack*}

test study-netlist-5.10 {a stacked pump has an m3_2 with its top plate on rf, for either plate on rf} -body {
    set lines {}
    foreach plate {bottom top} {
        set sizes [study::sizes [lindex [study::read_candidates "base 3 14 0.35 22 30 $plate 1 1\n"] 0]]
        lappend lines [regexp -inline -line {^XC[PQ]1 .*$} [study::netlist $sizes]] \
            [regexp -inline -line {^XCQ1 .*$} [study::netlist $sizes]]
    }
    set lines
} -result {{{XCP1 p1 rf sky130_fd_pr__cap_mim_m3_1 W=22 L=22}} {{XCQ1 rf p1 sky130_fd_pr__cap_mim_m3_2 W=22 L=22}} {{XCP1 rf p1 sky130_fd_pr__cap_mim_m3_1 W=22 L=22}} {{XCQ1 p1 rf sky130_fd_pr__cap_mim_m3_2 W=22 L=22}}}

test study-candidates-5.5 {an empty list fails} -body {
    study::read_candidates "# nothing\n"
} -returnCodes error -match glob -result {*none*}

test study-netlist-5.6 {the netlist writer gives the committed rect8.spice for the committed sizing} -body {
    source [file join $root cells rectifier sizing.tcl]
    set written [study::netlist [sizing::cell rect8]]
    set handle [open [file join $root cells rectifier rect8.spice]]
    set committed [read $handle]
    close $handle
    set strip {apply {{text} {
        lmap line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set line
        }
    }}}
    expr {[{*}$strip $written] eq [{*}$strip $committed]}
} -result 1

# ranking
proc summary {name r16 r8 cp16 area {problems {}}} {
    dict create name $name area_um2 $area problems $problems \
        current [dict create rect16 [dict create 1.2 $r16] rect8 [dict create 1.2 $r8]] \
        worst_cp [dict create rect16 $cp16]
}

test study-rank-6.1 {rect16 current ranks ahead of rect8 current, in both orders} -body {
    set a [summary a 13.0 12.5 0.9 20000]
    set b [summary b 11.0 25.0 0.7 15000]
    list [lmap s [study::rank [list $a $b]] {dict get $s name}] \
        [lmap s [study::rank [list $b $a]] {dict get $s name}]
} -result {{a b} {a b}}

test study-rank-6.2 {cp16 just over its limit ranks behind, even with more current, in both orders} -body {
    set a [summary a 14.0 14.0 1.001 20000]
    set b [summary b 9.0 13.0 1.0 20000]
    list [lmap s [study::rank [list $a $b]] {dict get $s name}] \
        [lmap s [study::rank [list $b $a]] {dict get $s name}]
} -result {{b a} {b a}}

test study-rank-6.3 {an unsettled candidate never ranks ahead of a settled one} -body {
    set a [summary a 30.0 30.0 0.5 10000 {{rect16_ss_cold_860_1.2: unsettled}}]
    set b [summary b 5.0 5.0 0.9 20000]
    list [lmap s [study::rank [list $a $b]] {dict get $s name}] \
        [lmap s [study::rank [list $b $a]] {dict get $s name}]
} -result {{b a} {b a}}

test study-rank-6.4 {among candidates that miss, the higher worse current ranks first, in both orders} -body {
    set a [summary a 9.0 15.0 0.9 20000]
    set b [summary b 10.0 14.0 0.9 20000]
    list [lmap s [study::rank [list $a $b]] {dict get $s name}] \
        [lmap s [study::rank [list $b $a]] {dict get $s name}]
} -result {{b a} {b a}}

test study-rank-6.6 {the margin met ranks ahead of more current with cp16 just over 0.97 pF, in both orders} -body {
    set a [summary a 15.0 40.0 0.9701 20000]
    set b [summary b 13.2 30.0 0.97 20000]
    list [lmap s [study::rank [list $a $b]] {dict get $s name}] \
        [lmap s [study::rank [list $b $a]] {dict get $s name}]
} -result {{b a} {b a}}

test study-rank-6.7 {rect16 just under 13.2 nA misses the margin, in both orders} -body {
    set a [summary a 13.19 40.0 0.90 20000]
    set b [summary b 13.2 13.0 0.97 20000]
    list [lmap s [study::rank [list $a $b]] {dict get $s name}] \
        [lmap s [study::rank [list $b $a]] {dict get $s name}]
} -result {{b a} {b a}}

test study-rank-6.8 {with the margin missed, cp16 within 0.97 pF ranks ahead of 13.2 nA, in both orders} -body {
    set a [summary a 13.5 40.0 0.98 20000]
    set b [summary b 12.5 30.0 0.96 20000]
    list [lmap s [study::rank [list $a $b]] {dict get $s name}] \
        [lmap s [study::rank [list $b $a]] {dict get $s name}]
} -result {{b a} {b a}}

test study-rank-6.5 {area just past 30,000 um2 ranks behind} -body {
    set a [summary a 13.0 13.0 0.9 30000.1]
    set b [summary b 12.5 12.5 0.9 30000.0]
    lmap s [study::rank [list $a $b]] {dict get $s name}
} -result {b a}

# extraction helpers
test study-wiring-7.1 {capacitors to a node add up by net, in fF} -body {
    set text "Cw0 p4 vss 1e-15\nCw1 s3 p4 2.5e-15\nCw2 p4 vss 0.5e-15\nCw3 s3 s4 9e-15\n"
    set wiring [study::wiring $text p4]
    list [dict get $wiring vss] [dict get $wiring s3] [dict exists $wiring s4]
} -result {1.5 2.5 0}

test study-wiring-7.2 {a garbled capacitor value fails} -body {
    study::wiring "Cw0 p4 vss 1e-1x5\n" p4
} -returnCodes error -match glob -result {*bad capacitor*}

test study-split-7.4 {a stacked pump counts twice the reference capacitor, so the loading is the same either way} -body {
    set folder [makeDirectory study_split]
    set well [makeFile "magic\n<< nwell >>\nrect 0 0 200 200\n<< end >>" well.mag $folder]
    set extracted "C1 p4 rf 60e-15\nC2 p4 vss 10e-15\n"
    set single [study::pump_split {node_ff 1610.0 pump_ff 1500.0} $extracted $well {} bottom 0]
    set stacked [study::pump_split {node_ff 3110.0 pump_ff 1500.0} $extracted $well {} bottom 1]
    list [dict get $single total_ff] [dict get $stacked total_ff] [dict get $stacked pump_ff]
} -result {50.0 50.0 3000.0}

test study-extent-7.3 {overlapping rectangles count once} -body {
    study::layer_extent {{0 0 2 2} {1 1 3 3}}
} -result {7.0 12.0}

# runs at another time step than the study's
proc stale_case {steps {method long}} {
    set folder [makeDirectory study_stale_$steps]
    set saved $study::folder
    set study::folder $folder
    set candidate [lindex [study::read_candidates "c1 3 14 0.35 28 30 bottom 0 0"] 0]
    file mkdir $folder/c1/results
    set run [dict create status settled delivered_na 12.9 cp_pf 0.98 vout 1.2]
    if {$steps ne ""} {
        dict set run steps_per_cycle $steps
    }
    if {$method ne ""} {
        dict set run method $method
    }
    set handle [open $folder/c1/results/rect16_ss_cold_860_1.2.tcl w]
    puts $handle $run
    close $handle
    set summary [study::summary $candidate 20000]
    set done [study::job_done $candidate [dict create id rect16_ss_cold_860 cell rect16 corner ss_cold steps {860e6/1.2/3}]]
    set study::folder $saved
    set status [dict get [dict get $summary runs] rect16_ss_cold_860_1.2 status]
    set problem [expr {[lsearch -glob [dict get $summary problems] "rect16_ss_cold_860_1.2: *"] >= 0}]
    list $status $problem $done
}

test study-stale-8.1 {a run at half the study's step count is stale and leaves the candidate incomplete} -body {
    stale_case [expr {$hold::steps_per_cycle / 2}]
} -result {stale 1 0}

test study-stale-8.2 {a run at twice the study's step count is stale as well} -body {
    stale_case [expr {$hold::steps_per_cycle * 2}]
} -result {stale 1 0}

test study-stale-8.3 {a run with no step count on record is stale} -body {
    stale_case ""
} -result {stale 1 0}

test study-stale-8.4 {a run at the study's step counts, and its job is done} -body {
    stale_case $hold::steps_per_cycle
} -result {settled 0 1}

test study-stale-8.5 {a held run read by the rule of 700-cycle runs is stale} -body {
    stale_case $hold::steps_per_cycle ""
} -result {stale 1 0}

test study-stale-8.6 {a free run at the short bench's step is not stale} -body {
    study::stale [dict create method free steps_per_cycle $bench::steps_per_cycle]
} -result 0

test study-stale-8.7 {a free run at the study's held step is} -body {
    study::stale [dict create method free steps_per_cycle [expr {2 * $bench::steps_per_cycle}]]
} -result 1

cleanupTests
