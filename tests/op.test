package require tcltest 2
namespace import ::tcltest::*

# Tests of the operating-point search (cells/rectifier/study/op.tcl), the
# long bracket runs (bracket.tcl) and the floor runs (floor.tcl),
# without simulation: the extrapolation, the file the search writes, the
# parsers and the proof's refusals.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier study op.tcl]
source [file join $root cells rectifier study bracket.tcl]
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

# cases that kill the survivors of the mutation draw of issue 11 (item 8)
test op-main-8.1 {a wrong argument exits with status 2 and the usage} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study op.tcl] -bogus} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*usage: op.tcl*" $message]
} -result {1 2 1}

test op-main-8.2 {a search with its five words gets past the usage to the environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set code [catch {exec tclsh [file join $root cells rectifier study op.tcl] search rect8 860e6 1.0 none.op} message options]
    array set ::env $saved
    list $code [lindex [dict get $options -errorcode] 2] $message
} -result {1 2 {op: SIGNOFF_HEADER is not set}}

test op-main-8.3 {a search with four words is refused with the usage} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study op.tcl] search rect8 860e6 1.0} message options]
    list $code [lindex [dict get $options -errorcode] 2] $message
} -result {1 2 {usage: op.tcl search CELL FREQ START RESULT}}

test op-freq-8.4 {the points are made at the band edges of the locked rows} -body {
    set handle [open [file join $root signoff rectifier.limits.toml]]
    set text [read $handle]
    close $handle
    regexp {name = "vout16"[^\[]*at = \{freq = \["([0-9e.]+)", "([0-9e.]+)"\]\}} $text -> low high
    expr {$op::frequencies == [list $low $high]}
} -result 1

test op-path-8.5 {a search's result and its resume file are named for the band edge in MHz} -body {
    list [op::result_path rect16 ss_cold 860e6 search] [op::result_path rect8 ss_cold 960e6 held]
} -result {build/op/results/ss_cold/rect16-860.op build/op/results/ss_cold/rect8-960.held}

test op-floor-8.6 {the search settles to the smaller of the two bench floors} -body {
    expr {$op::floor == min([dict get $bench::floor rect8], [dict get $bench::floor rect16])}
} -result 1

test op-window-8.7 {the search's counts are those that made the committed points (doc/rectifier.md)} -body {
    list $op::skip $op::window $op::windows $op::held_window $op::held_windows
} -result {300 2000 3 250 18}

# the held search's acceptance
test op-held-9.1 {a held round inside every floor is accepted} -body {
    op::held_reasons {0.001 -0.001 16.0005} 1.6 {0.5 1.0 1.5} {0.5000025 1.0 1.4999975} 0.002 3e-6
} -result {}

test op-held-9.2 {an inner hold just past the floor is refused (first node)} -body {
    op::held_reasons {0.0021 -0.001 16.0} 1.6 {0.5 1.0 1.5} {0.5 1.0 1.5} 0.002 3e-6
} -result {{inner hold 1 carries 0.0021 nA}}

test op-held-9.3 {the same on the other inner node, with a negative current} -body {
    op::held_reasons {0.001 -0.0021 16.0} 1.6 {0.5 1.0 1.5} {0.5 1.0 1.5} 0.002 3e-6
} -result {{inner hold 2 carries -0.0021 nA}}

test op-held-9.4 {vout's hold just past its load's current is refused} -body {
    op::held_reasons {0.0 0.0 16.0021} 1.6 {0.5 1.0 1.5} {0.5 1.0 1.5} 0.002 3e-6
} -result {{vout's hold carries 16.0021 nA against 16.0000 nA of the load}}

test op-held-9.5 {a pump falling just past its floor is refused} -body {
    op::held_reasons {0.0 0.0 16.0} 1.6 {0.5 1.0 1.5} {0.5 0.9999969 1.5} 0.002 3e-6
} -result {{pump 2 moves -3.10 uV a window}}

test op-held-9.6 {a held state is written with its sizing and read back by the bench} -body {
    set path [file join $work rect8_ss_cold_860.held]
    set handle [open $path w]
    set levels {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6}
    puts -nonewline $handle [op::held_text rect8 ss_cold 860e6 0.375 [dict create source $levels storage $levels \
        drop {0 0 0 0 0 0 0 0.0016} pump {0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5} current_na {0 0 0 0 0 0 0 16}] "a test"]
    close $handle
    set held [bench::read_held $path ss_cold]
    list [expr {[dict get $held sizing] eq [bench::sizing_line rect8]}] [lindex [dict get $held drop] end]
} -result {1 0.0016000}


# ratio limit
test op-ratio-10.1 {a ratio of 0.994, just under the limit, is kept} -body {
    format %.4f [op::ratio {0.0 1.0} {1.0 2.0} {1.994 2.994}]
} -result 0.9940

test op-ratio-10.2 {a ratio of 0.996, just past it, is held at 0.995} -body {
    format %.4f [op::ratio {0.0 1.0} {1.0 2.0} {1.996 2.996}]
} -result 0.9950

test op-ratio-10.3 {a held ratio bounds the tail at 199 times the last difference} -body {
    set r [op::ratio {0.0} {1.0} {1.996}]
    format %.3f [lindex [op::extrapolate {1.0} {1.996} $r] 0]
} -result 200.200

# held state after one round
proc held_output {inner} {
    set lines {}
    for {set w 0} {$w < $op::held_windows} {incr w} {
        for {set n 1} {$n <= 8} {incr n} {
            lappend lines "h_w${w}_n$n = [expr {$n < 8 ? $inner : 16.016}]" "p_w${w}_n$n = [expr {0.2 * $n - 0.1}]"
        }
    }
    lappend lines "rf_in_phase = 1e-6" "rf_quadrature = 1e-3" "rf_dc_na = 16.0" "finished = 1"
    return [join $lines \n]
}

# One round of the held search from tests/cases/held/today.held, with a
# canned run in place of ngspice whose inner holds carry inner nA and whose
# vout hold meets the load. Returns the held state the round wrote, the
# result if it was accepted, else the start of the next round.
proc held_round {inner} {
    set result [file join $::work round.held]
    file delete -force $result $result.next
    set saved_env [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER header.spice SIGNOFF_NETLIST rect8.spice SIGNOFF_DIR $::work SIGNOFF_TEMP -40 SIGNOFF_CORNER ss_cold]
    set saved_rounds $op::held_rounds
    set op::held_rounds 1
    rename bench::run_ngspice saved_run_ngspice
    proc bench::run_ngspice {deck log} [list held_output $inner]
    try {
        catch {op::held rect8 860e6 [file join $::root tests cases held today.held] $result}
    } finally {
        rename bench::run_ngspice {}
        rename saved_run_ngspice bench::run_ngspice
        set op::held_rounds $saved_rounds
        foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
        array set ::env $saved_env
    }
    foreach path [list $result $result.next] {
        if {[file exists $path]} {
            return [list [file extension $path] [bench::read_held $path ss_cold]]
        }
    }
    error "held_round: the round wrote no held state"
}

test op-held-10.4 {a round with inner holds just inside the floor writes its own currents} -body {
    lassign [held_round 0.0019] kind held
    list $kind [dict get $held current_na]
} -output "vout = 1.601602\nrounds = 1\n" -result {.held {0.00190 0.00190 0.00190 0.00190 0.00190 0.00190 0.00190 16.01600}}

test op-held-10.5 {a round with an inner hold just past the floor starts the next from zero currents} -body {
    lassign [held_round 0.0021] kind held
    list $kind [dict get $held current_na]
} -result {.next {0.00000 0.00000 0.00000 0.00000 0.00000 0.00000 0.00000 0.00000}}

cleanupTests
