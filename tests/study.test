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
    dict get [lindex [study::read_candidates "# name ...\nbase 3 8 0.35 15 16 top\n"] 0] plate
} -result top

test study-candidates-5.2 {a short line fails} -body {
    study::read_candidates "base 3 8 0.35 15 16\n"
} -returnCodes error -match glob -result {*line 1*}

test study-candidates-5.3 {a bad plate fails} -body {
    study::read_candidates "base 3 8 0.35 15 16 middle\n"
} -returnCodes error -match glob -result {*plate*}

test study-candidates-5.4 {a name listed twice fails} -body {
    study::read_candidates "base 3 8 0.35 15 16 top\nbase 3 12 0.35 15 16 top\n"
} -returnCodes error -match glob -result {*twice*}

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

test study-extent-7.3 {overlapping rectangles count once} -body {
    study::layer_extent {{0 0 2 2} {1 1 3 3}}
} -result {7.0 12.0}

# runs at another time step than the study's
proc stale_case {steps} {
    set folder [makeDirectory study_stale_$steps]
    set saved $study::folder
    set study::folder $folder
    set candidate [lindex [study::read_candidates "c1 3 14 0.35 28 30 bottom"] 0]
    file mkdir $folder/c1/results
    set run [dict create status settled delivered_na 12.9 cp_pf 0.98 vout 1.2]
    if {$steps ne ""} {
        dict set run steps_per_cycle $steps
    }
    set handle [open $folder/c1/results/rect16_ss_cold_860_1.2.tcl w]
    puts $handle $run
    close $handle
    set summary [study::summary $candidate 20000]
    set done [study::job_done $candidate [dict create id rect16_ss_cold cell rect16 corner ss_cold steps {860e6/1.2/8}]]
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

cleanupTests
