# Start-up of the rectifier from a discharged state, outside CI: `make settle`.
#
#   tclsh cells/rectifier/study/settle.tcl all [-jobs N] [-only CELL_CORNER_MHZ]...
#   tclsh cells/rectifier/study/settle.tcl drive CELL CORNER FREQ CYCLES [-check] [-steps N] [-reltol X]
#   tclsh cells/rectifier/study/settle.tcl run CELL FREQ CYCLES RESULT [-check] [-steps N] [-reltol X]
#   tclsh cells/rectifier/study/settle.tcl compare FREQ CYCLES OWN_TRACE FINE_TRACE
#
# "run" is the command bench that signoff sim starts (SIGNOFF_* set). With
# -check it runs the same stretch again at eight times the steps a cycle
# and a ten times tighter reltol and compares the two vout traces.

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval settle {
    variable cells {rect8 rect16 rect8_nvt}

    # Half the free bench's steps a cycle. Over the first 3,000 cycles of
    # rect8 and rect16 at tt vout moved by at most 1.1 mV against 40 steps,
    # at half the CPU.
    variable steps_per_cycle 20
    variable reltol 1e-4
    variable check_steps 8
    variable check_tighter 10

    # vout is written once a cycle, at phase 0 of the rf source
    variable points_per_cycle 1

    variable fraction 0.9
    variable row 200e-6

    # Where there is no stored point for the sizing, the run's own end is
    # the final value when the geometric tail from its last three windows
    # is below tail_most of it.
    variable window 2000
    variable tail_most 1e-3
    variable ratio_most 0.995

    # Default runs (cell corner freq cycles), in the order they start. At
    # 860 MHz 215,000 cycles are 250 us and 172,000 are 200 us. rect16
    # stops at the 200 us of the row, because 250 us of it cost about 3
    # CPU-hours at 20 steps a cycle.
    variable runs {
        {rect8 tt 860e6 215000}
        {rect16 tt 860e6 172000}
        {rect16 ss_cold 860e6 172000}
        {rect8 ss_cold 860e6 172000}
        {rect8_nvt tt 860e6 172000}
        {rect8_nvt ss_cold 860e6 172000}
    }
}

proc settle::check_cell {cell} {
    variable cells
    if {$cell ni $cells} {
        error "unknown cell \"$cell\", expected one of: [join $cells {, }]"
    }
}

proc settle::chain {cell} {
    check_cell $cell
    return [bench::chain $cell]
}

proc settle::amplitude {cell} {
    check_cell $cell
    return [dict get $bench::amplitude $cell]
}

# Deck of one start-up run: every pump and storage node at 0 V, the load
# on vout, vout written to vout.txt once a cycle and every storage node's
# last level printed as e_nK.
proc settle::deck {cell header netlist amp freq cycles steps reltol} {
    variable points_per_cycle
    set storage [dict get [chain $cell] storage]
    set zeros [lrepeat [llength $storage] 0]
    set lines [runs::free_deck "$cell start-up from 0 V under load at $amp V, $freq Hz" $cell $header $netlist \
        $amp $freq $zeros $zeros $reltol]
    lappend lines "set numdgt=12" {*}[bench::timing $freq $steps $cycles $points_per_cycle] "wrdata vout.txt v(vout)"
    set last [expr {$cycles * $points_per_cycle}]
    set n 0
    foreach node $storage {
        incr n
        lappend lines "let e_n$n = v($node)\[$last\]" "print e_n$n"
    }
    lappend lines "let finished = 1" "print finished" ".endc" ".end"
    return [join $lines \n]\n
}

# The vout trace that wrdata wrote, as a flat list of time and level. Every
# line must hold two finite numbers, times must rise, and the trace must
# reach the run's stop time within one output step.
proc settle::read_trace {path stop step} {
    if {![file readable $path]} {
        error "no vout trace $path"
    }
    set text [runs::read_file $path]
    set trace {}
    set previous -Inf
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "vout trace [file tail $path], line $number: \"$line\" is not a time and a level"
        }
        foreach value $fields {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "vout trace [file tail $path], line $number: \"$value\" is not a number"
            }
        }
        lassign $fields time level
        if {$time <= $previous} {
            error "vout trace [file tail $path], line $number: time $time does not rise"
        }
        set previous $time
        lappend trace $time $level
    }
    if {[llength $trace] == 0} {
        error "vout trace [file tail $path] is empty"
    }
    if {$previous < $stop - $step * 1.001} {
        error "vout trace [file tail $path] ends at $previous s, short of the stop at $stop s"
    }
    return $trace
}

# First time the trace reaches level, linear between the samples around
# it. Returns a dict: reached (0 or 1), time (s, -1 if not reached),
# highest (the highest level of the trace) and end (its last level).
proc settle::crossing {trace level} {
    set before {}
    set highest -Inf
    foreach {time value} $trace {
        set highest [expr {max($highest, $value)}]
    }
    set end [lindex $trace end]
    foreach {time value} $trace {
        if {$value >= $level} {
            if {$before eq {}} {
                set at $time
            } else {
                lassign $before t0 v0
                set at [expr {$t0 + ($level - $v0) / ($value - $v0) * ($time - $t0)}]
            }
            return [dict create reached 1 time $at highest $highest end $end]
        }
        set before [list $time $value]
    }
    return [dict create reached 0 time -1 highest $highest end $end]
}

# Means of the trace over windows of count samples, from its end backwards
proc settle::window_means {trace count windows} {
    set levels [lmap {time value} $trace {set value}]
    if {[llength $levels] < $count * $windows} {
        error "window_means: [llength $levels] samples, fewer than $windows windows of $count"
    }
    set means {}
    for {set w $windows} {$w > 0} {incr w -1} {
        set last [expr {[llength $levels] - ($w - 1) * $count - 1}]
        set sum 0.0
        foreach value [lrange $levels [expr {$last - $count + 1}] $last] {
            set sum [expr {$sum + $value}]
        }
        lappend means [expr {$sum / $count}]
    }
    return $means
}

# The run's own end as the final value: the means of its last three
# windows give a common ratio r of the decay, and the end counts when the
# rest of that geometric tail, d r / (1 - r), is below tail_most of the
# last mean. Means that turn back take the last step d as the tail.
# Returns a dict: settled, value (the last mean) and tail.
proc settle::end_value {trace count} {
    variable tail_most
    variable ratio_most
    lassign [window_means $trace $count 3] m0 m1 m2
    set d1 [expr {$m1 - $m0}]
    set d2 [expr {$m2 - $m1}]
    set ratio $ratio_most
    if {$d1 != 0} {
        set ratio [expr {min(max($d2 / $d1, 0.0), $ratio_most)}]
    }
    set tail [expr {abs($d2) * $ratio / (1.0 - $ratio)}]
    if {$d2 != 0 && $ratio == 0} {
        set tail [expr {abs($d2)}]
    }
    return [dict create settled [expr {$tail < $tail_most * abs($m2)}] value $m2 tail $tail]
}

# Final value of a run: the stored operating point of the cell, corner and
# band edge when it was made for today's sizing, else the run's own end
# when that has settled. Returns a dict: value and source.
proc settle::final {cell corner freq trace steps_of_window {op_file {}}} {
    if {$op_file eq {}} {
        set op_file [bench::op_path $cell $corner $freq]
    }
    if {[file exists $op_file]} {
        set op [bench::read_op $op_file]
        if {[dict get $op cell] ne $cell} {
            error "operating point [file tail $op_file] is for [dict get $op cell], not $cell"
        }
        if {[dict get $op sizing] eq [bench::sizing_line $cell]} {
            return [dict create value [lindex [dict get $op storage] end] source [file tail $op_file]]
        }
    }
    set end [end_value $trace $steps_of_window]
    if {![dict get $end settled]} {
        error [format "no final value: no stored point for the sizing, and the run's end (%.6f V) still has a tail of %.2e V" \
            [dict get $end value] [dict get $end tail]]
    }
    return [dict create value [dict get $end value] source "the run's end"]
}

# Largest difference between two traces on the same grid, and the first
# time each reaches half of the first trace's end level
proc settle::compare {own fine} {
    if {[llength $own] != [llength $fine]} {
        error "compare: the traces have [expr {[llength $own] / 2}] and [expr {[llength $fine] / 2}] samples"
    }
    set largest 0.0
    set where 0.0
    foreach {time a} $own {other b} $fine {
        if {abs($time - $other) > 1e-15} {
            error "compare: the traces are not on one grid ($time s against $other s)"
        }
        if {abs($a - $b) > $largest} {
            set largest [expr {abs($a - $b)}]
            set where $time
        }
    }
    set half [expr {[lindex $own end] / 2.0}]
    return [dict create largest $largest at $where end_own [lindex $own end] end_fine [lindex $fine end] \
        half_own [dict get [crossing $own $half] time] half_fine [dict get [crossing $fine $half] time]]
}

# Last level of every storage node from a run's output; a run that did
# not print finished, or a missing or garbled level, is an error
proc settle::parse {text stages} {
    set values [bench::values $text {^(e_n\d+|finished)$}]
    set names {}
    for {set n 1} {$n <= $stages} {incr n} {
        lappend names e_n$n
    }
    bench::needed $values $names
    return [lmap name $names {dict get $values $name}]
}

# One ngspice run in folder. Returns a dict of its trace, end levels and cost.
proc settle::simulate {cell freq cycles steps reltol folder} {
    variable points_per_cycle
    set stages [llength [dict get [chain $cell] storage]]
    set missing [runs::unreadable [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]]
    if {$missing ne ""} {
        error "missing file $missing"
    }
    # bench::run_ngspice records CPU and memory only through /usr/bin/time
    if {![file executable /usr/bin/time]} {
        error "no /usr/bin/time, so the run's CPU time and peak memory can't be recorded"
    }
    file mkdir $folder
    set base [file join $folder [runs::name $cell $::env(SIGNOFF_CORNER) $freq]]
    runs::write_file $base.sp [deck $cell $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [amplitude $cell] \
        $freq $cycles $steps $reltol]
    file delete -force [file join $folder vout.txt]
    set started [clock seconds]
    set ends [parse [bench::run_ngspice $base.sp $base.log] $stages]
    set period [expr {1.0 / $freq}]
    set trace [read_trace [file join $folder vout.txt] [expr {$cycles * $period}] [expr {$period / $points_per_cycle}]]
    set cpu [runs::cpu_seconds $base.log -1]
    set peak [runs::peak_kb $base.log -1]
    if {$cpu < 0 || $peak < 0} {
        error "no CPU time or peak memory in $base.log.time"
    }
    return [dict create trace $trace ends $ends cpu_s $cpu peak_kb $peak wall_s [expr {[clock seconds] - $started}]]
}

# Figures of one run against its final value
proc settle::judge {cell corner freq run} {
    variable fraction
    variable window
    variable points_per_cycle
    set trace [dict get $run trace]
    set final [final $cell $corner $freq $trace [expr {$window * $points_per_cycle}]]
    set level [expr {$fraction * [dict get $final value]}]
    set cross [crossing $trace $level]
    set figures [dict merge $final [dict create level $level reached [dict get $cross reached] \
        t90_s [dict get $cross time] end [dict get $cross end] highest [dict get $cross highest]]]
    # the run's own tail, to hold the stored point against
    if {[llength $trace] >= 6 * $window * $points_per_cycle} {
        set tail [end_value $trace [expr {$window * $points_per_cycle}]]
        dict set figures end_mean [dict get $tail value]
        dict set figures end_tail [dict get $tail tail]
    }
    return $figures
}

# every tenth of the run, vout at that time: {time level ...}
proc settle::marks {trace} {
    set count [expr {[llength $trace] / 2}]
    set marks {}
    for {set k 1} {$k <= 10} {incr k} {
        set i [expr {min($count - 1, $k * ($count - 1) / 10)}]
        lappend marks [lindex $trace [expr {2 * $i}]] [lindex $trace [expr {2 * $i + 1}]]
    }
    return $marks
}

proc settle::report_text {cell corner cycles figures cost} {
    variable row
    variable fraction
    set percent [expr {round(100 * $fraction)}]
    set value [dict get $figures value]
    set end [dict get $figures end]
    set lines [list [format "final_v = %.6f" $value] [format "end_v = %.6f" $end] \
        [format "end_fraction = %.5f" [expr {$end / $value}]]]
    if {[dict get $figures reached]} {
        set t90 [expr {1e6 * [dict get $figures t90_s]}]
        lappend lines [format "t%d_us = %.3f" $percent $t90]
        if {$corner ne "ss_cold"} {
            lappend lines [format "note: %d %% of %.4f V (%s) at %.2f us, %s the %.0f us row" $percent $value \
                [dict get $figures source] $t90 [expr {[dict get $figures t90_s] <= $row ? "within" : "over"}] \
                [expr {1e6 * $row}]]
        }
    } else {
        lappend lines [format "note: vout never reached %d %% of %.4f V (%s) in %d cycles; it ended at %.4f V, %.2f %% of it (highest %.4f V)" \
            $percent $value [dict get $figures source] $cycles $end [expr {100.0 * $end / $value}] [dict get $figures highest]]
    }
    if {[dict exists $figures end_tail]} {
        lappend lines [format "note: the last window of the run averages %.4f V with a geometric tail of %.2e V beyond it" \
            [dict get $figures end_mean] [dict get $figures end_tail]]
    }
    lappend lines [format "cpu_s = %.1f" [dict get $cost cpu_s]] [format "peak_mb = %.1f" [expr {[dict get $cost peak_kb] / 1024.0}]]
    return [join $lines \n]
}

# Options of run and drive: -check, -steps N (steps a cycle) and -reltol X
proc settle::options {words} {
    variable steps_per_cycle
    variable reltol
    set options [dict create check 0 steps $steps_per_cycle reltol $reltol]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        switch -- $word {
            -check {
                dict set options check 1
            }
            -steps - -reltol {
                set value [lindex $words [incr i]]
                if {![string is double -strict $value] || $value <= 0
                        || ($word eq "-steps" && ![string is integer -strict $value])} {
                    error "options: $word needs a positive number, got \"$value\""
                }
                dict set options [string range $word 1 end] $value
            }
            default {
                error "options: unknown option \"$word\""
            }
        }
    }
    return $options
}

# The name of a run: cell, corner, band edge, and any setting that is not
# the default
proc settle::run_name {cell corner freq options} {
    variable steps_per_cycle
    variable reltol
    set name [runs::name $cell $corner $freq]
    if {[dict get $options steps] != $steps_per_cycle} {
        append name _s[dict get $options steps]
    }
    if {[dict get $options reltol] != $reltol} {
        append name _r[dict get $options reltol]
    }
    if {[dict get $options check]} {
        append name _check
    }
    return $name
}

proc settle::option_words {options} {
    set words [list -steps [dict get $options steps] -reltol [dict get $options reltol]]
    if {[dict get $options check]} {
        lappend words -check
    }
    return $words
}

# `run`: one start-up, and with -check the same stretch at the finer setting
proc settle::run {cell freq cycles result args} {
    variable check_steps
    variable check_tighter
    check_cell $cell
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "run: cycles must be a positive integer, got \"$cycles\""
    }
    set options [options $args]
    set steps [dict get $options steps]
    set reltol [dict get $options reltol]
    set corner $::env(SIGNOFF_CORNER)
    set own [simulate $cell $freq $cycles $steps $reltol [file join $::env(SIGNOFF_DIR) own]]
    set figures [judge $cell $corner $freq $own]
    set record [dict create cell $cell corner $corner freq $freq cycles $cycles amp [amplitude $cell] \
        steps $steps reltol $reltol figures $figures ends [dict get $own ends] \
        marks [marks [dict get $own trace]] cpu_s [dict get $own cpu_s] peak_kb [dict get $own peak_kb] \
        wall_s [dict get $own wall_s]]
    if {[dict get $options check]} {
        set fine_steps [expr {$steps * $check_steps}]
        set fine_reltol [expr {$reltol / $check_tighter}]
        set fine [simulate $cell $freq $cycles $fine_steps $fine_reltol [file join $::env(SIGNOFF_DIR) fine]]
        set comparison [compare [dict get $own trace] [dict get $fine trace]]
        dict set record check [dict merge $comparison [dict create steps $fine_steps reltol $fine_reltol \
            cpu_s [dict get $fine cpu_s] peak_kb [dict get $fine peak_kb] wall_s [dict get $fine wall_s]]]
    }
    runs::write_file $result $record\n

    puts [report_text $cell $corner $cycles $figures $own]
    if {[dict get $options check]} {
        puts [check_text [dict get $record check]]
    }
}

proc settle::check_text {check} {
    return [join [list [format "check_largest_v = %.3e" [dict get $check largest]] \
        [format "check_end_v = %.6f" [dict get $check end_fine]] \
        [format "check_cpu_s = %.1f" [dict get $check cpu_s]] \
        [format "note: at %d steps a cycle and reltol %g vout differs by at most %.3e V (at %.3f us); half of the end level at %.4f us against %.4f us" \
            [dict get $check steps] [dict get $check reltol] [dict get $check largest] [expr {1e6 * [dict get $check at]}] \
            [expr {1e6 * [dict get $check half_fine]}] [expr {1e6 * [dict get $check half_own]}]]] \n]
}

proc settle::result_path {name} {
    return build/settle/$name.result
}

# The signoff configuration of one run
proc settle::config_text {cell corner freq cycles options} {
    set name [run_name $cell $corner $freq $options]
    set command "tclsh cells/rectifier/study/settle.tcl run $cell $freq $cycles [result_path $name] [option_words $options]"
    return [runs::config cells/rectifier/study/settle.tcl settle-[string map {_ -} $name] settle $cell $command 900]
}

# Starts one run through signoff sim in the background, its folder under
# build/settle/; returns the run's name
proc settle::start {cell corner freq cycles options {layouts build/gds}} {
    check_cell $cell
    if {![file exists [file join $layouts $cell.gds]]} {
        error "$cell has no layout ([file join $layouts $cell.gds])"
    }
    set name [run_name $cell $corner $freq $options]
    if {[file exists build/settle/$name.toml] && ![file exists build/settle/$name.rc]} {
        error "$name has no exit status yet, so it may still run; delete build/settle/$name.toml if it does not"
    }
    runs::write_file build/settle/$name.toml [config_text $cell $corner $freq $cycles $options]
    file delete -force [result_path $name]
    runs::start build/settle/$name "signoff sim build/settle/$name.toml settle --corner $corner --samples 0 --out build/settle/$name"
    return $name
}

# One line of the summary from a result file
proc settle::summary {path} {
    set record [runs::read_file $path]
    set figures [dict get $record figures]
    set t90 [expr {[dict get $figures reached] ? [format "%.2f us" [expr {1e6 * [dict get $figures t90_s]}]] : "not reached"}]
    return [format "%-20s %7d cycles  final %.4f V  end %.4f V (%.1f %%)  t90 %s  %.0f CPU-s  %.0f MB" \
        [file rootname [file tail $path]] [dict get $record cycles] [dict get $figures value] [dict get $figures end] \
        [expr {100.0 * [dict get $figures end] / [dict get $figures value]}] $t90 [dict get $record cpu_s] \
        [expr {[dict get $record peak_kb] / 1024.0}]]
}

# `drive`: one run in the foreground
proc settle::drive {cell corner freq cycles args} {
    set name [start $cell $corner $freq $cycles [options $args]]
    set code [runs::wait build/settle/$name]
    puts -nonewline [runs::read_file build/settle/$name.out]
    if {$code ne "0"} {
        error "$name failed (exit $code), see build/settle/$name.out"
    }
}

# `compare`: two vout traces of the same stretch, own setting first
proc settle::compare_traces {freq cycles own fine} {
    variable points_per_cycle
    set period [expr {1.0 / $freq}]
    set stop [expr {$cycles * $period}]
    set step [expr {$period / $points_per_cycle}]
    set comparison [compare [read_trace $own $stop $step] [read_trace $fine $stop $step]]
    return [format "largest_v = %.3e\nat_us = %.4f\nend_own_v = %.6f\nend_fine_v = %.6f\nhalf_own_us = %.4f\nhalf_fine_us = %.4f" \
        [dict get $comparison largest] [expr {1e6 * [dict get $comparison at]}] [dict get $comparison end_own] \
        [dict get $comparison end_fine] [expr {1e6 * [dict get $comparison half_own]}] \
        [expr {1e6 * [dict get $comparison half_fine]}]]
}

# `make settle`: the default runs, jobs at once
proc settle::all {jobs only} {
    variable runs
    set queue {}
    foreach entry $runs {
        lassign $entry cell corner freq cycles words
        if {[llength $only] && [runs::name $cell $corner $freq] ni $only} {
            continue
        }
        lappend queue $entry
    }
    if {[llength $queue] == 0} {
        error "no run matches [join $only {, }]"
    }
    set outcome [runs::schedule $queue $jobs settle::begin settle::end 10000]
    foreach entry [dict get $outcome done] {
        puts [summary [result_path [lindex $entry 1]]]
    }
    if {[llength [dict get $outcome failed]]} {
        error "no result for [join [lmap entry [dict get $outcome failed] {lindex $entry 1}] {, }]"
    }
}

proc settle::begin {entry} {
    lassign $entry cell corner freq cycles words
    set name [start $cell $corner $freq $cycles [options $words]]
    return [list [list build/settle/$name $name]]
}

proc settle::end {entry code} {
    set name [lindex $entry 1]
    if {$code eq "0" && [file exists [result_path $name]]} {
        puts "$name: done"
        return 1
    }
    puts "$name: failed (exit $code), see build/settle/$name.out"
    return 0
}

proc settle::main {arguments} {
    set usage "usage: settle.tcl all \[-jobs N\] \[-only CELL_CORNER_MHZ\]...
       settle.tcl drive CELL CORNER FREQ CYCLES \[-check\] \[-steps N\] \[-reltol X\]
       settle.tcl run CELL FREQ CYCLES RESULT \[-check\] \[-steps N\] \[-reltol X\]
       settle.tcl compare FREQ CYCLES OWN_TRACE FINE_TRACE"
    set words [lassign $arguments mode]
    switch -- $mode {
        run - drive {
            if {[llength $words] < 4} {
                puts stderr $usage
                exit 2
            }
            if {$mode eq "run"} {
                foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
                    if {![info exists ::env($name)] || $::env($name) eq ""} {
                        puts stderr "settle: $name is not set"
                        exit 2
                    }
                }
            }
            set command [list $mode {*}$words]
        }
        compare {
            if {[llength $words] != 4} {
                puts stderr $usage
                exit 2
            }
            set command [list compare_traces {*}$words]
        }
        all {
            set jobs 3
            set only {}
            foreach {word value} $words {
                if {$word eq "-jobs" && [string is integer -strict $value] && $value > 0} {
                    set jobs $value
                } elseif {$word eq "-only" && $value ne ""} {
                    lappend only $value
                } else {
                    puts stderr $usage
                    exit 2
                }
            }
            set command [list all $jobs $only]
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch {{*}$command} message]} {
        puts stderr "settle: $message"
        exit 1
    }
    if {$message ne ""} {
        puts $message
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    settle::main $::argv
}
