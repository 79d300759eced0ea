package require tcltest 2
namespace import ::tcltest::*

# Tests of the start-up runs (cells/rectifier/study/settle.tcl), without simulation

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier study settle.tcl]
set cases [file join $root tests cases settle]
set work [file join $root build test settle]
file mkdir $work

proc canned {name {stop 4e-9}} {
    settle::read_trace [file join $::cases $name] $stop 1e-9
}

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# samples a cycle apart that close on final geometrically by ratio each sample
proc geometric {final start ratio count} {
    set trace {}
    set level $start
    for {set k 0} {$k < $count} {incr k} {
        lappend trace [expr {$k * 1e-9}] $level
        set level [expr {$final - ($final - $level) * $ratio}]
    }
    return $trace
}

# 90 % crossing
test settle-crossing-1.1 {the crossing of a canned start-up lies between its samples} -body {
    set cross [settle::crossing [canned rising.txt 10e-9] 0.9]
    list [dict get $cross reached] [format %.4f [expr {1e9 * [dict get $cross time]}]]
} -result {1 9.2316}

test settle-crossing-1.2 {a sample just under the level puts the crossing just after it} -body {
    set cross [settle::crossing [canned just_after.txt] 0.9]
    set time [dict get $cross time]
    list [dict get $cross reached] [expr {$time > 2e-9 && $time < 2.00001e-9}]
} -result {1 1}

test settle-crossing-1.3 {a sample just over the level puts the crossing just before it} -body {
    set cross [settle::crossing [canned just_before.txt] 0.9]
    set time [dict get $cross time]
    list [dict get $cross reached] [expr {$time < 2e-9 && $time > 1.99999e-9}]
} -result {1 1}

test settle-crossing-1.4 {a sample exactly at the level is the crossing} -body {
    dict get [settle::crossing {0 0.0 1e-9 0.5 2e-9 0.9 3e-9 1.0} 0.9] time
} -result 2e-9

test settle-crossing-1.5 {a trace that never reaches the level says so, with its end and highest level} -body {
    set cross [settle::crossing [canned never.txt] 0.9]
    list [dict get $cross reached] [dict get $cross time] [dict get $cross end] [dict get $cross highest]
} -result {0 -1 8.998000000000e-01 0.8999}

test settle-crossing-1.6 {the first crossing counts when the trace falls back and rises again} -body {
    format %.4f [expr {1e9 * [dict get [settle::crossing [canned twice.txt] 0.9] time]}]
} -result 0.9474

test settle-crossing-1.7 {a trace at the level from its first sample crosses there} -body {
    dict get [settle::crossing {0 0.95 1e-9 1.0} 0.9] time
} -result 0

# the trace that wrdata writes
test settle-trace-2.1 {a canned trace reads as time and level pairs} -body {
    lrange [canned just_after.txt] 0 3
} -result {0.000000000000e+00 0.000000000000e+00 1.000000000000e-09 5.000000000000e-01}

test settle-trace-2.2 {a missing trace fails} -body {
    canned none.txt
} -returnCodes error -match glob -result {no vout trace */none.txt}

test settle-trace-2.3 {a garbled level fails with its line} -body {
    canned garbled.txt
} -returnCodes error -result {vout trace garbled.txt, line 3: "8.99999O000000e-01" is not a number}

test settle-trace-2.4 {a trace cut short of the stop (a crashed run) fails} -body {
    canned short.txt
} -returnCodes error -result {vout trace short.txt ends at 2.000000000000e-09 s, short of the stop at 4e-9 s}

test settle-trace-2.5 {a trace that ends one step short of the stop is still short} -body {
    canned short.txt 3.002e-9
} -returnCodes error -match glob -result {*short of the stop*}

test settle-trace-2.6 {a line with three columns fails} -body {
    set path [file join $work three.txt]
    set handle [open $path w]
    puts $handle " 0.0 0.0\n 1e-9 0.5 0.6"
    close $handle
    settle::read_trace $path 1e-9 1e-9
} -returnCodes error -result {vout trace three.txt, line 2: " 1e-9 0.5 0.6" is not a time and a level}

test settle-trace-2.7 {times that do not rise fail} -body {
    set path [file join $work back.txt]
    set handle [open $path w]
    puts $handle " 0.0 0.0\n 2e-9 0.5\n 1e-9 0.6"
    close $handle
    settle::read_trace $path 2e-9 1e-9
} -returnCodes error -result {vout trace back.txt, line 3: time 1e-9 does not rise}

test settle-trace-2.8 {an empty trace fails} -body {
    set path [file join $work empty.txt]
    close [open $path w]
    settle::read_trace $path 1e-9 1e-9
} -returnCodes error -result {vout trace empty.txt is empty}

# ngspice output
test settle-parse-3.1 {a finished run gives every storage node's last level} -body {
    settle::parse [case finished.txt] 3
} -result {4.160000000000e-01 8.300000000000e-01 1.240000000000e+00}

test settle-parse-3.2 {a crashed run with no final marker fails} -body {
    settle::parse [case crashed.txt] 3
} -returnCodes error -result {parse: the run did not finish}

test settle-parse-3.3 {a garbled level fails} -body {
    settle::parse [case garbled_output.txt] 3
} -returnCodes error -result {parse: value of e_n2 is not a number: "nan"}

test settle-parse-3.4 {a missing level fails} -body {
    settle::parse [case finished.txt] 4
} -returnCodes error -result {parse: no value for e_n4}

# final value
test settle-final-4.1 {the stored point of today's sizing gives the final value} -body {
    set final [settle::final rect8 tt 860e6 {0 0.0} 2000]
    list [dict get $final source] [expr {[dict get $final value] == [lindex [dict get [bench::read_op [bench::op_path rect8 tt 860e6]] storage] end]}]
} -result {rect8_tt_860.op 1}

test settle-final-4.2 {a point of other sizes gives way to a settled end} -body {
    set final [settle::final rect8 tt 860e6 [geometric 2.0 0.0 0.5 30] 2 \
        [file join $root tests cases bench other_sizing_rect8_tt_860.op]]
    list [dict get $final source] [format %.6f [dict get $final value]]
} -result {{the run's end} 2.000000}

test settle-final-4.3 {a point of other sizes and an end still rising fail} -body {
    settle::final rect8 tt 860e6 [geometric 2.0 0.0 0.999 30] 2 \
        [file join $root tests cases bench other_sizing_rect8_tt_860.op]
} -returnCodes error -match glob -result {no final value: no stored point for the sizing, *}

test settle-final-4.4 {a point of another cell fails} -body {
    settle::final rect16 tt 860e6 {0 0.0} 2000 [bench::op_path rect8 tt 860e6]
} -returnCodes error -result {operating point rect8_tt_860.op is for rect8, not rect16}

test settle-final-4.5 {rect8_nvt takes the stored point of its own sizing} -body {
    dict get [settle::final rect8_nvt tt 860e6 {0 0.0} 2000] source
} -result rect8_nvt_tt_860.op

test settle-final-4.6 {rect8_nvt refuses rect8's point} -body {
    settle::final rect8_nvt tt 860e6 {0 0.0} 2000 [bench::op_path rect8 tt 860e6]
} -returnCodes error -result {operating point rect8_tt_860.op is for rect8, not rect8_nvt}

# the run's own end
test settle-end-5.1 {an end whose tail is just under 0.1 % counts} -body {
    # windows of one sample: d2 r/(1-r) with r 0.5 is d2
    dict get [settle::end_value {0 0.996 1e-9 0.998 2e-9 0.9989995} 1] settled
} -result 1

test settle-end-5.2 {an end whose tail is just over 0.1 % does not} -body {
    dict get [settle::end_value {0 0.996 1e-9 0.998 2e-9 0.999} 1] settled
} -result 0

test settle-end-5.3 {a trace shorter than three windows fails} -body {
    settle::end_value {0 1.0 1e-9 1.0} 1
} -returnCodes error -result {window_means: 2 samples, fewer than 3 windows of 1}

test settle-end-5.4 {a flat end counts} -body {
    dict get [settle::end_value {0 1.0 1e-9 1.0 2e-9 1.0} 1] settled
} -result 1

# second simulation
test settle-compare-6.1 {the largest difference is found (late sample)} -body {
    set c [settle::compare {0 0.0 1e-9 0.5 2e-9 0.8} {0 0.0 1e-9 0.5001 2e-9 0.803}]
    list [format %.4f [dict get $c largest]] [dict get $c at]
} -result {0.0030 2e-9}

test settle-compare-6.2 {the same with the traces in the other order} -body {
    set c [settle::compare {0 0.0 1e-9 0.5001 2e-9 0.803} {0 0.0 1e-9 0.5 2e-9 0.8}]
    list [format %.4f [dict get $c largest]] [dict get $c at]
} -result {0.0030 2e-9}

test settle-compare-6.3 {traces of unequal length fail} -body {
    settle::compare {0 0.0 1e-9 0.5} {0 0.0}
} -returnCodes error -result {compare: the traces have 2 and 1 samples}

test settle-compare-6.4 {traces on different grids fail} -body {
    settle::compare {0 0.0 1e-9 0.5} {0 0.0 1.5e-9 0.5}
} -returnCodes error -match glob -result {compare: the traces are not on one grid*}

# deck
test settle-deck-7.1 {every pump and storage node starts at 0 V, and only vout and the storage nodes are saved} -body {
    set deck [settle::deck rect8 h.spice n.spice 0.375 860e6 100 40 1e-4]
    regexp -line {^\.ic (.*)$} $deck -> ics
    regexp -line {^\.save (.*)$} $deck -> saves
    list [llength $ics] [llength [lsearch -all -inline -glob $ics *=0]] [llength $saves] [lindex $saves end]
} -result {16 16 8 v(vout)}

test settle-deck-7.2 {the stop is a count of cycles with one output point a cycle} -body {
    set deck [settle::deck rect16 h.spice n.spice 0.3 860e6 2000 40 1e-4]
    list [regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $deck -> out stop most] \
        [format %.6f [expr {$stop * 860e6}]] [format %.3f [expr {$out / $most}]] \
        [regexp -line {^\.options reltol=1e-4 interp$} $deck] [regexp -line {^let e_n16 = v\(vout\)\[2000\]$} $deck]
} -result {1 2000.000000 40.000 1 1}

test settle-deck-7.3 {the deck ends with the final marker after the trace} -body {
    set lines [split [string trim [settle::deck rect8 h n 0.375 860e6 10 40 1e-4]] \n]
    list [lindex $lines end-3] [lindex $lines end-2] [lindex $lines end] \
        [expr {[lsearch $lines "wrdata vout.txt v(vout)"] < [lsearch $lines "print finished"]}]
} -result {{let finished = 1} {print finished} .end 1}

# cells
test settle-cell-8.1 {rect8_nvt is accepted with the nodes of rect8 and 375 mV} -body {
    list [dict get [settle::chain rect8_nvt] storage] [settle::amplitude rect8_nvt]
} -result [list [dict get [bench::chain rect8] storage] 0.375]

test settle-cell-8.2 {rect8_nvt's configuration lists it among the cells} -body {
    regexp -line {^cells = \["rect8", "rect16", "rect8_nvt"\]$} [settle::config_text rect8_nvt tt 860e6 1000 [settle::options {}]]
} -result 1

test settle-cell-8.3 {a cell that does not exist is refused} -body {
    settle::chain nokit
} -returnCodes error -result {unknown cell "nokit", expected one of: rect8, rect16, rect8_nvt}

test settle-cell-8.4 {a cell with no layout is refused before anything starts} -body {
    file mkdir [file join $work layouts]
    settle::start rect8_nvt tt 860e6 1000 [settle::options {}] [file join $work layouts]
} -returnCodes error -match glob -result {rect8_nvt has no layout (*layouts/rect8_nvt.gds)}

test settle-cell-8.5 {the bench's amplitudes are used for the drawn cells} -body {
    list [settle::amplitude rect8] [settle::amplitude rect16]
} -result {0.375 0.3}

# report
test settle-report-9.1 {a crossing over the 200 us row is reported as over} -body {
    set text [settle::report_text rect16 tt 215000 \
        {value 5.0 source x.op level 4.5 reached 1 t90_s 201e-6 end 4.9 highest 4.9} {cpu_s 10.0 peak_kb 102400}]
    list [string match "*t90_us = 201.000*" $text] [string match "*at 201.00 us, over the 200 us row*" $text] \
        [string match "*peak_mb = 100.0*" $text]
} -result {1 1 1}

test settle-report-9.2 {a run that never reaches 90 % says so with the level reached} -body {
    set text [settle::report_text rect16 ss_cold 60000 \
        {value 1.2 source x.op level 1.08 reached 0 t90_s -1 end 0.6 highest 0.6} {cpu_s 10.0 peak_kb 1024}]
    list [string match "*t90_us*" $text] \
        [string match "*never reached 90 % of 1.2000 V (x.op) in 60000 cycles; it ended at 0.6000 V, 50.00 % of it*" $text]
} -result {0 1}

test settle-report-9.3 {the run's own tail is noted where the run is long enough for it} -body {
    set text [settle::report_text rect8 tt 215000 \
        {value 3.77 source x.op level 3.393 reached 1 t90_s 95e-6 end 3.71 highest 3.71 end_mean 3.713 end_tail 0.095} \
        {cpu_s 10.0 peak_kb 1024}]
    string match "*averages 3.7130 V with a geometric tail of 9.50e-02 V*" $text
} -result 1

test settle-judge-9.4 {a run of three windows or more carries its tail, a shorter one does not} -body {
    set long [settle::judge rect8 tt 860e6 [dict create trace [geometric 3.77 0.0 0.999 6000]]]
    set short [settle::judge rect8 tt 860e6 [dict create trace [geometric 3.77 0.0 0.999 5999]]]
    list [dict exists $long end_tail] [dict exists $short end_tail] [dict get $long reached]
} -result {1 0 1}

# command line
test settle-main-10.1 {a wrong argument exits with status 2 and the usage} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study settle.tcl] -bogus} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*usage: settle.tcl*" $message]
} -result {1 2 1}

test settle-main-10.7 {no mode exits with status 2 and starts nothing} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study settle.tcl]} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "usage: settle.tcl all*" $message]
} -result {1 2 1}

test settle-main-10.8 {all with a stray word exits with status 2} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study settle.tcl] all -jobs} message options]
    list $code [lindex [dict get $options -errorcode] 2]
} -result {1 2}

test settle-main-10.2 {a run without signoff's environment exits with status 2} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set code [catch {exec tclsh [file join $root cells rectifier study settle.tcl] run rect8 860e6 100 none.result} message options]
    array set ::env $saved
    list $code [lindex [dict get $options -errorcode] 2] $message
} -result {1 2 {settle: SIGNOFF_HEADER is not set}}

test settle-main-10.3 {the default runs stop at counts of cycles, at tt no earlier than the 200 us row} -body {
    lmap entry $settle::runs {
        lassign $entry cell corner freq cycles
        expr {[string is integer -strict $cycles] && ($corner ne "tt" || $cycles / $freq >= $settle::row)}
    }
} -result {1 1 1 1 1 1}

test settle-options-10.4 {options are read, and a setting off the default names the run} -body {
    set options [settle::options {-steps 80 -reltol 1e-5 -check}]
    list [dict get $options steps] [dict get $options reltol] [dict get $options check] \
        [settle::run_name rect8 tt 860e6 $options] [settle::run_name rect16 ss_cold 960e6 [settle::options {}]]
} -result {80 1e-5 1 rect8_tt_860_s80_r1e-5_check rect16_ss_cold_960}

test settle-options-10.5 {a step count that is not a whole number fails} -body {
    settle::options {-steps 20.5}
} -returnCodes error -result {options: -steps needs a positive number, got "20.5"}

test settle-options-10.6 {an unknown option fails} -body {
    settle::options {-fast}
} -returnCodes error -result {options: unknown option "-fast"}

cleanupTests
