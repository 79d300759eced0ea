package require tcltest 2
namespace import ::tcltest::*

# Tests of the operating-point search (cells/rectifier/study/op.tcl), the
# long bracket runs (bracket.tcl) and the soft-hold proof (softproof.tcl),
# without simulation: the extrapolation, the file the search writes, the
# parsers and the proof's refusals.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier study op.tcl]
source [file join $root cells rectifier study bracket.tcl]
source [file join $root cells rectifier study softproof.tcl]
source [file join $root cells rectifier study floor.tcl]
set work [file join $root build test op]
file mkdir $work

test op-ratio-1.1 {a geometric decay gives its ratio} -body {
    format %.4f [op::ratio {1.0 2.0} {1.5 2.5} {1.75 2.75}]
} -result 0.5000

test op-ratio-1.2 {a growing difference is kept at the largest ratio} -body {
    op::ratio {1.0 2.0} {1.1 2.1} {1.3 2.3}
} -result $op::ratio_most

test op-ratio-1.3 {a reversal gives no extrapolation} -body {
    op::ratio {1.0 2.0} {1.1 2.1} {1.0 2.0}
} -result 0.0

test op-ratio-1.4 {no movement gives no extrapolation} -body {
    op::ratio {1.0 2.0} {1.0 2.0} {1.0 2.0}
} -result 0.0

test op-ratio-1.5 {the node that moves most weighs most (first node large)} -body {
    format %.3f [op::ratio {1.0 2.0} {1.4 2.001} {1.6 2.002}]
} -result 0.500

test op-ratio-1.6 {the same with the nodes in the other order} -body {
    format %.3f [op::ratio {2.0 1.0} {2.001 1.4} {2.002 1.6}]
} -result 0.500

test op-extrapolate-2.1 {the tail of a geometric decay is added} -body {
    lmap x [op::extrapolate {1.5 2.5} {1.75 2.75} 0.5] {format %.4f $x}
} -result {2.0000 3.0000}

test op-file-3.1 {the written point reads back with its sizing and first line} -body {
    set path [file join $work rect8_tt_860.op]
    set handle [open $path w]
    puts -nonewline $handle [op::text rect8 tt 860e6 0.375 {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6} \
        {0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5} "a test"]
    close $handle
    set op [bench::read_op $path]
    set handle [open $path]
    set first [gets $handle]
    close $handle
    list [string match "# written by cells/rectifier/study/op.tcl (make op) for the sizing: stages 8 *" $first] \
        [expr {[dict get $op sizing] eq [bench::sizing_line rect8]}] [lindex [dict get $op storage] end]
} -result {1 1 1.600000}

test op-linear-4.1 {the linear start puts pumps between storage levels} -body {
    hold::midpoints [hold::linear_profile 2 1.0]
} -result {0.25 0.75}

test bracket-parse-5.1 {window means are read in order} -body {
    bracket::parse "s_w0_n1 = 0.5\ns_w0_n2 = 1.0\ns_w1_n1 = 0.6\ns_w1_n2 = 1.1\nfinished = 1\n" 2 2
} -result {{0.5 1.0} {0.6 1.1}}

test bracket-parse-5.2 {a missing window fails} -body {
    bracket::parse "s_w0_n1 = 0.5\ns_w0_n2 = 1.0\ns_w1_n1 = 0.6\nfinished = 1\n" 2 2
} -returnCodes error -result {parse: no value for s_w1_n2}

test bracket-parse-5.3 {a garbled value fails} -body {
    bracket::parse "s_w0_n1 = 0.5\ns_w0_n2 = 1.O\nfinished = 1\n" 2 1
} -returnCodes error -result {parse: value of s_w0_n2 is not a number: "1.O"}

test bracket-parse-5.4 {a run that did not finish fails} -body {
    bracket::parse "s_w0_n1 = 0.5\ns_w0_n2 = 1.0\n" 2 1
} -returnCodes error -result {parse: the run did not finish}

test bracket-run-5.5 {a start on the wrong side of the point fails} -body {
    bracket::run rect8 860e6 below 1.05 2000 [file join $work none.tcl]
} -returnCodes error -result {run: side below does not fit factor 1.05}

test bracket-deck-5.6 {a run that is not whole windows fails} -body {
    bracket::deck rect8 h n 0.375 860e6 {1 2 3 4 5 6 7 8} {1 2 3 4 5 6 7 8} 2500
} -returnCodes error -result {deck: 2500 cycles is not a whole number of windows of 2000}

test softproof-refuse-6.1 {every node pushing into its hold and vout above its load is a proof} -body {
    softproof::refusals {0.01 0.02 12.01} 1.2
} -result {}

test softproof-refuse-6.2 {vout just short of its load is no proof} -body {
    softproof::refusals {0.01 0.02 11.99} 1.2
} -result {{vout gives 11.990 nA, its load takes 12.000 nA}}

test softproof-refuse-6.3 {an inner node that draws current is no proof (first node)} -body {
    softproof::refusals {-0.01 0.02 12.5} 1.2
} -result {{node 1 takes 0.010 nA from its hold}}

test softproof-refuse-6.4 {the same with the other node drawing} -body {
    softproof::refusals {0.02 -0.01 12.5} 1.2
} -result {{node 2 takes 0.010 nA from its hold}}

test floor-change-7.1 {the largest change is found (late window)} -body {
    floor::largest_change {s_w0_n1 1.0 p_w0_n1 0.5 s_w1_n1 1.1} {s_w0_n1 1.00001 p_w0_n1 0.5 s_w1_n1 1.1002}
} -result {0.00019999999999997797 s_w1_n1}

test floor-change-7.2 {the same with the runs in the other order} -body {
    lindex [floor::largest_change {s_w0_n1 1.00001 p_w0_n1 0.5 s_w1_n1 1.1002} {s_w0_n1 1.0 p_w0_n1 0.5 s_w1_n1 1.1}] 1
} -result s_w1_n1

test floor-change-7.3 {a window mean missing from the other run fails} -body {
    floor::largest_change {s_w0_n1 1.0 p_w0_n1 0.5} {s_w0_n1 1.0}
} -returnCodes error -result {largest_change: p_w0_n1 is missing from the other run}

test floor-change-7.4 {runs without window means fail} -body {
    floor::largest_change {vout 1.0} {vout 1.0}
} -returnCodes error -result {largest_change: no window means}

cleanupTests
