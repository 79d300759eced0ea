package require tcltest 2
namespace import ::tcltest::*

# Tests of the rectifier's short bench (cells/rectifier/benches/bench.tcl)
# without the tile: the start deficit, the proof over window pairs, the
# admittance from the fundamental (run by ngspice on a plain resistor in
# parallel with a capacitor at the tile's Q), the operating-point reader,
# the output parser and a crashed run. The runs of the bench on the
# extracted tile are in tests/bench_sim.test.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier benches bench.tcl]
set cases [file join $root tests cases bench]
set held_cases [file join $root tests cases held]

# the counts and deficits of doc/rectifier.md ("Counts"); a change to the
# bench's must come with new figures there
set expected_counts {
        rect8 {tt {skip 30 window 130 windows 2} ff_hot {skip 30 window 130 windows 2}
            sample {skip 10 window 60 windows 2}}
        rect16 {tt {skip 10 window 60 windows 2} ff_hot {skip 10 window 60 windows 2}
            sample {skip 10 window 60 windows 2}}
    }
set expected_deficit {
        rect8 {tt 0.2 ss_cold 0.05 ff_hot 0.1 sample 1.0}
        rect16 {tt 1.5 ss_cold 0.02 ff_hot 0.2 sample 2.8}
        rect8_nvt {tt 0.2 ss_cold 0.2 ff_hot 0.2}
    }
set expected_held_counts {
        rect8 {skip 0 window 125 windows 12}
        rect16 {skip 0 window 125 windows 42}
    }
set work [file join $root build test bench]
file mkdir $work

# values of a run with 4 windows of 2 stages from node means given as
# {window {p1 s1 p2 s2}}
proc run_values {rows} {
    set values [dict create]
    set w 0
    foreach row $rows {
        lassign $row p1 s1 p2 s2
        dict set values p_w${w}_n1 $p1
        dict set values s_w${w}_n1 $s1
        dict set values p_w${w}_n2 $p2
        dict set values s_w${w}_n2 $s2
        incr w
    }
    return $values
}

test bench-deficit-1.1 {the deficit is largest at vout, zero slope there and concave} -body {
    set d [bench::deficits 8 0.1]
    set nodes {}
    foreach p [dict get $d pump] s [dict get $d storage] {
        lappend nodes $p $s
    }
    set problems {}
    if {abs([lindex $nodes end] - 0.1) > 1e-12} {lappend problems "vout [lindex $nodes end]"}
    for {set i 1} {$i < [llength $nodes] - 1} {incr i} {
        set second [expr {[lindex $nodes $i+1] - 2 * [lindex $nodes $i] + [lindex $nodes $i-1]}]
        if {$second >= 0} {lappend problems "not concave at $i"}
        if {[lindex $nodes $i] >= [lindex $nodes end]} {lappend problems "node $i not below vout"}
    }
    # zero slope at vout: the last step is the smallest
    set last [expr {[lindex $nodes end] - [lindex $nodes end-1]}]
    if {$last >= [expr {[lindex $nodes end-1] - [lindex $nodes end-2]}]} {lappend problems "slope"}
    set problems
} -result {}

test bench-prove-2.1 {a pair in which every node rises past the floor counts} -body {
    set values [run_values {{0.5 1.0 1.5 2.0} {0.5001 1.0001 1.5001 2.0001} {0.5002 1.0002 1.5002 2.0002} {0.5003 1.0003 1.5003 2.0003}}]
    set proof [bench::prove $values 2 50e-6]
    dict with proof {}
    list $pair $vout
} -result {0 2.0}

test bench-prove-2.2 {a rise just below the floor does not count} -body {
    set values [run_values {{0.5 1.0 1.5 2.0} {0.50004 1.0001 1.5001 2.0001} {0.50008 1.0002 1.5002 2.0002} {0.50012 1.0003 1.5003 2.0003}}]
    set proof [bench::prove $values 2 50e-6]
    dict with proof {}
    list $pair $vout
} -result {-1 0.0}

test bench-prove-2.3 {one falling node voids the pair, and the first later pair that rises gives vout} -body {
    set values [run_values {{0.5 1.0 1.5 2.0} {0.5001 1.0001 1.4999 2.0001} {0.5002 1.0002 1.5 2.0002} {0.5003 1.0003 1.5001 2.0003}}]
    set proof [bench::prove $values 2 50e-6]
    dict with proof {}
    list $pair $vout [lindex $node 0]
} -result {1 2.0001 3}

test bench-prove-2.4 {the least rise is found whichever node carries it (first node)} -body {
    set values [run_values {{0.5 1.0 1.5 2.0} {0.50006 1.0002 1.5003 2.0004} {0.5002 1.0004 1.5006 2.0008} {0.5003 1.0006 1.5009 2.0012}}]
    dict get [bench::prove $values 2 50e-6] node
} -result {1 1}

test bench-prove-2.5 {the same rises in the other order (last node)} -body {
    set values [run_values {{0.5 1.0 1.5 2.0} {0.5004 1.0003 1.5002 2.00006} {0.5008 1.0006 1.5004 2.0002} {0.5012 1.0009 1.5006 2.0003}}]
    dict get [bench::prove $values 2 50e-6] node
} -result {4 4}

test bench-prove-2.6 {the first window's vout is printed, not a later one} -body {
    set values [run_values {{0.5 1.0 1.5 2.0} {0.5001 1.0001 1.5001 2.0001} {0.5002 1.0002 1.5002 2.0002} {0.5003 1.0003 1.5003 2.0003}}]
    dict get [bench::prove $values 2 50e-6] vout
} -result 2.0

test bench-prove-2.7 {falling everywhere prints 0 V} -body {
    set values [run_values {{0.5 1.0 1.5 2.0} {0.4999 0.9999 1.4999 1.9999} {0.4998 0.9998 1.4998 1.9998} {0.4997 0.9997 1.4997 1.9997}}]
    dict get [bench::prove $values 2 50e-6] vout
} -result 0.0

# R parallel C deck with the bench's source, step and fundamental lines, at
# rect8's reltol unless another is named
proc rc_deck {r c amp freq {reltol {}}} {
    if {$reltol eq {}} {
        set reltol [dict get $bench::reltol rect8]
    }
    set steps $bench::steps_per_cycle
    set first [expr {100 * $steps}]
    set count [expr {200 * $steps}]
    set lines [list "R parallel C" "vrf rf 0 sin(0 $amp $freq)" "r1 rf 0 $r" "c1 rf 0 $c" \
        ".options reltol=$reltol interp" ".control" {*}[bench::timing $freq $steps 300] \
        {*}[bench::fundamental $first $count] "let finished = 1" "print finished" ".endc" ".end"]
    return [join $lines \n]\n
}

proc rc_run {name r c amp freq {reltol {}}} {
    set deck [file join $::work $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle [rc_deck $r $c $amp $freq $reltol]
    close $handle
    set text [bench::run_ngspice $deck [file join $::work $name.log]]
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(rf_in_phase|rf_quadrature|grid) = (\S+)} $line -> key value]} {
            dict set values $key $value
        }
    }
    return [bench::admittance $amp $freq [dict get $values rf_in_phase] [dict get $values rf_quadrature]]
}

# The tile's Q runs from about 6 at ff_hot (Rp 2.5 kOhm, Cp 0.48 pF at
# 860 MHz) to about 1,100 at ss_cold (Rp 0.44 MOhm); 1,300 is tested as
# the hardest case, and 6 as the easiest.
test bench-admittance-3.1 {Rp and Cp of R parallel C at the tile's Q at ss_cold, within 1 %} -body {
    set y [rc_run rc1300 500e3 0.476e-12 0.375 860e6]
    list [expr {abs([dict get $y rp_ohm] / 500e3 - 1) < 0.01}] \
        [expr {abs([dict get $y cp_f] / 0.476e-12 - 1) < 0.01}] \
        [expr {abs([dict get $y q] / (2 * acos(-1) * 860e6 * 500e3 * 0.476e-12) - 1) < 0.02}]
} -result {1 1 1}

test bench-admittance-3.2 {the same at 960 MHz and the Q of rect16 (0.3 V, 1 pF)} -body {
    set y [rc_run rc16 200e3 1.0e-12 0.3 960e6]
    list [expr {abs([dict get $y rp_ohm] / 200e3 - 1) < 0.01}] \
        [expr {abs([dict get $y cp_f] / 1.0e-12 - 1) < 0.01}]
} -result {1 1}

test bench-admittance-3.6 {the same at the Q of ff_hot} -body {
    set y [rc_run rc6 2.5e3 0.48e-12 0.375 860e6]
    list [expr {abs([dict get $y rp_ohm] / 2.5e3 - 1) < 0.01}] \
        [expr {abs([dict get $y cp_f] / 0.48e-12 - 1) < 0.01}]
} -result {1 1}

# rect16's free start runs at reltol 1e-4, where Rp at the tiles' Q is not
# within 1 % (listed in tests/misses); Cp is
test bench-admittance-3.7 {Rp and Cp at the tile's Q at ss_cold, within 1 %, at rect16's reltol} -body {
    set y [rc_run rc1300_16 500e3 0.476e-12 0.375 860e6 [dict get $bench::reltol rect16]]
    list [expr {abs([dict get $y rp_ohm] / 500e3 - 1) < 0.01}] [expr {abs([dict get $y cp_f] / 0.476e-12 - 1) < 0.01}]
} -result {1 1}

test bench-admittance-3.8 {the same at 960 MHz and the Q of rect16 (0.3 V, 1 pF), at rect16's reltol} -body {
    set y [rc_run rc16_16 200e3 1.0e-12 0.3 960e6 [dict get $bench::reltol rect16]]
    list [expr {abs([dict get $y rp_ohm] / 200e3 - 1) < 0.01}] [expr {abs([dict get $y cp_f] / 1.0e-12 - 1) < 0.01}]
} -result {1 1}

test bench-admittance-3.9 {Cp alone at rect16's reltol and the tile's Q, within 1 %} -body {
    set y [rc_run rc16_16cp 200e3 1.0e-12 0.3 960e6 [dict get $bench::reltol rect16]]
    expr {abs([dict get $y cp_f] / 1.0e-12 - 1) < 0.01}
} -result 1

test bench-admittance-3.3 {an inductor in place of the capacitor gives a negative Cp} -body {
    set deck [file join $work rl.sp]
    set handle [open $deck w]
    puts -nonewline $handle [string map {"c1 rf 0 0.476e-12" "l1 rf 0 71.9n"} [rc_deck 500e3 0.476e-12 0.375 860e6]]
    close $handle
    set text [bench::run_ngspice $deck [file join $work rl.log]]
    regexp {rf_in_phase = (\S+)} $text -> in_phase
    regexp {rf_quadrature = (\S+)} $text -> quadrature
    expr {[dict get [bench::admittance 0.375 860e6 $in_phase $quadrature] cp_f] < 0}
} -result 1

test bench-admittance-3.4 {a port that takes no real power fails} -body {
    bench::admittance 0.375 860e6 -1e-9 1e-3
} -returnCodes error -match glob -result {admittance: the rf port takes no real power*}

test bench-admittance-3.5 {the input power in dBm follows from Rp} -body {
    format %.3f [dict get [bench::admittance 0.375 860e6 [expr {0.375 / 500e3}] 1e-3] pin_dbm]
} -result -38.519

test bench-op-4.1 {a missing operating point fails} -body {
    bench::read_op [file join $cases nothing.op]
} -returnCodes error -match glob -result {no operating point *nothing.op}

test bench-op-4.2 {a garbled level fails} -body {
    bench::read_op [file join $cases garbled.op]
} -returnCodes error -match glob -result {*storage level "1.O" is not a number}

test bench-op-4.3 {a point with too few levels fails} -body {
    bench::read_op [file join $cases short.op]
} -returnCodes error -match glob -result {*storage has 7 levels, 8 expected}

test bench-op-4.4 {a point without pump levels fails} -body {
    bench::read_op [file join $cases no_pump.op]
} -returnCodes error -match glob -result {*has no pump}

test bench-op-4.5 {a file that is no dict fails} -body {
    bench::read_op [file join $cases not_dict.op]
} -returnCodes error -match glob -result {*is not a dict}

# The bench's run of rect8 from a point made for other sizes is in
# tests/bench_sim.test (bench-sim-1.3); here its refusal of other cells,
# frequencies and amplitudes, which fail before any run.
test bench-op-4.6 {a point made for another cell fails before any run} -body {
    set dummy [file join $cases other_freq.op]
    bench::measure rect16 tt tt 960e6 $dummy $dummy $work [file join $cases other_freq.op]
} -returnCodes error -match glob -result {*is for cell rect8, not rect16}

test bench-op-4.7 {a point made for another frequency fails} -body {
    set dummy [file join $cases other_freq.op]
    bench::measure rect8 tt tt 860e6 $dummy $dummy $work [file join $cases other_freq.op]
} -returnCodes error -match glob -result {*is for freq 960e6, not 860e6}

test bench-held-7.26 {a held state made for another cell fails before any run} -body {
    set dummy [file join $held_cases today.held]
    bench::measure rect16 ss_cold ss_cold 860e6 $dummy $dummy $work $dummy
} -returnCodes error -match glob -result {*is for cell rect8, not rect16}

test bench-held-7.27 {a held state made for another frequency fails before any run} -body {
    set dummy [file join $held_cases today.held]
    bench::measure rect8 ss_cold ss_cold 960e6 $dummy $dummy $work $dummy
} -returnCodes error -match glob -result {*is for freq 860e6, not 960e6}

test bench-held-7.28 {a held state with a missing netlist fails} -body {
    set dummy [file join $held_cases today.held]
    bench::measure rect8 ss_cold ss_cold 860e6 $dummy [file join $work none.spice] $work $dummy
} -returnCodes error -match glob -result {missing file *none.spice}

test bench-op-4.8 {a missing netlist fails} -body {
    bench::measure rect8 tt tt 860e6 [file join $cases other_freq.op] [file join $work none.spice] $work
} -returnCodes error -match glob -result {missing file *none.spice}

test bench-counts-4.10 {the counts are put back after a run with counts of its own that fails} -body {
    catch {bench::measure rect16 tt tt 860e6 [file join $cases other_freq.op] [file join $work none.spice] $work}
    list $bench::skip $bench::window $bench::windows
} -result {50 170 3}

test bench-counts-4.11 {every cell and corner with counts of its own has at least one pair of windows and no unknown count} -body {
    set problems {}
    dict for {cell corners} $bench::counts {
        dict for {corner counts} $corners {
            if {$corner ni {tt ss_cold ff_hot sample}} {lappend problems "$cell/$corner: corner"}
            dict for {name value} $counts {
                if {$name ni {skip window windows} || ![string is integer -strict $value]} {lappend problems "$cell/$corner: $name"}
            }
            if {[dict exists $counts windows] && [dict get $counts windows] < 2} {lappend problems "$cell/$corner: windows"}
        }
    }
    set problems
} -result {}

test bench-counts-4.12 {the counts and deficits are those that made the figures of doc/rectifier.md} -body {
    set norm {x {string trim [regsub -all {\s+} $x " "]}}
    list $bench::skip $bench::window $bench::windows $bench::steps_per_cycle [expr {$bench::pump_below * 1e6}] $bench::held_steps_per_cycle \
        [expr {[apply $norm $bench::counts] eq [apply $norm $::expected_counts]}] \
        [expr {[apply $norm $bench::deficit] eq [apply $norm $::expected_deficit]}] \
        [expr {[apply $norm $bench::held_counts] eq [apply $norm $::expected_held_counts]}]
} -result {50 170 3 40 200.0 80 1 1 1}

test bench-op-4.13 {a point made for rect8 names other sizes than rect8_nvt's, and rect16 the same as rect8's} -body {
    list [expr {[bench::sizing_line rect8] eq [bench::sizing_line rect8_nvt]}] \
        [expr {[bench::sizing_line rect8] eq [bench::sizing_line rect16]}] \
        [string match "*nfet_03v3_nvt*" [bench::sizing_line rect8_nvt]]
} -result {0 1 1}

test bench-op-4.9 {every committed operating point reads, names today's sizing and its own file} -body {
    set problems {}
    set files [glob -nocomplain [file join $root cells rectifier op *.op]]
    if {[llength $files] != 18} {lappend problems "[llength $files] files, 18 expected"}
    foreach path $files {
        set op [bench::read_op $path]
        if {[dict get $op sizing] ne [bench::sizing_line [dict get $op cell]]} {lappend problems "[file tail $path]: sizing"}
        if {[bench::op_path [dict get $op cell] [dict get $op corner] [dict get $op freq]] ne [file normalize $path]} {
            lappend problems "[file tail $path]: named for another point"
        }
        set handle [open $path]
        set first [gets $handle]
        close $handle
        if {![string match "# written by cells/rectifier/study/op.tcl*" $first]} {lappend problems "[file tail $path]: first line"}
    }
    set problems
} -result {}

# parser
proc output {{skip {}}} {
    set lines {}
    for {set w 0} {$w < $bench::windows} {incr w} {
        foreach n {1 2} {
            foreach k {s p} {
                if {"${k}_w${w}_n$n" ne $skip} {
                    lappend lines "${k}_w${w}_n$n = 0.5"
                }
            }
        }
    }
    lappend lines "grid = 0" "rf_in_phase = 1e-6" "rf_quadrature = 1e-3" "finished = 1"
    return [join $lines \n]
}

test bench-parse-5.1 {a complete output parses} -body {
    dict size [bench::parse [output] 2]
} -result [expr {4 * $bench::windows + 4}]

test bench-parse-5.2 {a missing window mean fails} -body {
    bench::parse [output s_w2_n1] 2
} -returnCodes error -result {parse: no value for s_w2_n1}

test bench-parse-5.3 {a garbled value fails} -body {
    bench::parse [string map {"p_w1_n2 = 0.5" "p_w1_n2 = 0.5.1"} [output]] 2
} -returnCodes error -result {parse: value of p_w1_n2 is not a number: "0.5.1"}

test bench-parse-5.4 {a nan fails} -body {
    bench::parse [string map {"rf_in_phase = 1e-6" "rf_in_phase = nan"} [output]] 2
} -returnCodes error -match glob -result {parse: value of rf_in_phase is not a number*}

test bench-parse-5.5 {a run that did not finish fails} -body {
    bench::parse [string map {"finished = 1" ""} [output]] 2
} -returnCodes error -result {parse: the run did not finish}

test bench-run-6.1 {a crashed ngspice run fails} -body {
    set deck [file join $work crash.sp]
    set handle [open $deck w]
    puts $handle "crash\nvrf rf 0 sin(0 1 1e9)\nxdut rf 0 nosuchcell\n.control\ntran 1p 1n\nquit 3\n.endc\n.end"
    close $handle
    bench::run_ngspice $deck [file join $work crash.log]
} -returnCodes error -match glob -result {ngspice failed on *crash.sp*}

test bench-run-6.2 {an unknown cell fails} -body {
    bench::chain rect32
} -returnCodes error -result {chain: unknown cell "rect32", expected rect8, rect16 or rect8_nvt}

test bench-run-6.3 {the chain of rect16 runs through mid to vout} -body {
    set storage [dict get [bench::chain rect16] storage]
    list [llength $storage] [lindex $storage 7] [lindex $storage end]
} -result {16 xdut.mid vout}

# The held proof at ss_cold (bench-held-*): inputs in tests/cases/held/,
# written by make_cases.tcl there, as rect8's runs of 8 stages
# what a script prints on stdout
proc with_output {script} {
    set file [file join $::work output.txt]
    set handle [open $file w]
    rename ::puts ::original_puts
    proc ::puts {args} [format {
        if {[llength $args] == 1} {::original_puts %s [lindex $args 0]} else {::original_puts {*}$args}
    } $handle]
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::original_puts ::puts
        close $handle
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc held_case {name} {
    set handle [open [file join $::held_cases $name.txt]]
    set text [read $handle]
    close $handle
    set windows [dict get $bench::held_counts rect8 windows]
    set floors [dict get $bench::held_floor rect8]
    return [bench::held_prove [bench::held_parse $text 8 $windows] 8 $windows \
        [dict get $floors current] [dict get $floors voltage]]
}

test bench-held-7.1 {a run in which every pair counts proves from the first pair} -body {
    set proof [held_case proves]
    list [dict get $proof pair] [format %.4f [dict get $proof vout]]
} -result {0 1.6000}

test bench-held-7.2 {inner holds that rise past the floor prove from the first pair over it} -body {
    set proof [held_case late]
    list [dict get $proof pair] [format %.4f [dict get $proof vout]]
} -result {3 1.5993}

test bench-held-7.3 {a pump falling by just more than the voltage floor (a start above its level) prints 0 V} -body {
    set proof [held_case pump_falls_past]
    list [dict get $proof pair] [dict get $proof vout] [lindex [dict get $proof pump_node] 0]
} -result {-1 0.0 3}

test bench-held-7.4 {a pump falling by just less than the voltage floor does not void the pair} -body {
    dict get [held_case pump_falls_inside] pair
} -result 0

test bench-held-7.5 {a hold current falling by just more than the current floor voids the pair} -body {
    set proof [held_case hold_falls_past]
    list [dict get $proof pair] [dict get $proof vout] [lindex [dict get $proof hold_node] 0]
} -result {-1 0.0 4}

test bench-held-7.6 {a hold current falling by just less than the current floor does not void the pair} -body {
    dict get [held_case hold_falls_inside] pair
} -result 0

test bench-held-7.7 {vout's hold just below its load plus the floor prints 0 V} -body {
    set proof [held_case vout_under]
    list [dict get $proof pair] [dict get $proof vout]
} -result {-1 0.0}

test bench-held-7.8 {vout's hold just above its load plus the floor proves} -body {
    dict get [held_case vout_over] pair
} -result 0

test bench-held-7.9 {an inner hold just under the current floor voids} -body {
    set proof [held_case inner_under]
    list [dict get $proof pair] [lindex [dict get $proof least_node] 0]
} -result {-1 2}

test bench-held-7.10 {an inner hold just over the current floor proves} -body {
    dict get [held_case inner_over] pair
} -result 0

test bench-held-7.11 {the least inner hold is found (an early node)} -body {
    lindex [dict get [held_case least_first] least_node] 0
} -result 2

test bench-held-7.12 {the least inner hold is found (a late node)} -body {
    lindex [dict get [held_case least_last] least_node] 0
} -result 7

test bench-held-7.13 {the largest pump fall is found (the first node falling more)} -body {
    lindex [dict get [held_case fall_first] pump_node] 0
} -result 1

test bench-held-7.14 {the largest pump fall is found (the later node falling more)} -body {
    lindex [dict get [held_case fall_last] pump_node] 0
} -result 6

test bench-held-7.15 {the largest hold fall is found (the first node falling more)} -body {
    lindex [dict get [held_case hold_fall_first] hold_node] 0
} -result 1

test bench-held-7.16 {the largest hold fall is found (the later node falling more)} -body {
    lindex [dict get [held_case hold_fall_last] hold_node] 0
} -result 5

test bench-held-7.17 {a run missing a window mean fails} -body {
    held_case missing
} -returnCodes error -result {parse: no value for p_w2_n5}

test bench-held-7.18 {a garbled value fails} -body {
    held_case garbled
} -returnCodes error -result {parse: value of h_w1_n3 is not a number: "1.O2e-02"}

test bench-held-7.19 {a run that did not finish fails} -body {
    held_case unfinished
} -returnCodes error -result {parse: the run did not finish}

test bench-held-7.20 {a held state for another corner fails} -body {
    bench::read_held [file join $held_cases other_corner.held] ss_cold
} -returnCodes error -match glob -result {held state *other_corner.held is for tt, not ss_cold}

test bench-held-7.21 {a held state with a short list fails} -body {
    bench::read_held [file join $held_cases short.held] ss_cold
} -returnCodes error -match glob -result {*storage has 7 levels, 8 expected}

test bench-held-7.22 {a missing held state fails} -body {
    bench::read_held [file join $held_cases nothing.held] ss_cold
} -returnCodes error -match glob -result {no operating point *nothing.held}

# measure_held with ngspice replaced by a canned output (proves.txt)
proc held_measure {held_file} {
    rename bench::run_ngspice saved_run_ngspice
    proc bench::run_ngspice {deck log} {
        set handle [open [file join $::held_cases proves.txt]]
        set text [read $handle]
        close $handle
        return $text
    }
    try {
        set dummy [file join $::held_cases today.held]
        return [bench::measure rect8 ss_cold ss_cold 860e6 $dummy $dummy $::work $held_file]
    } finally {
        rename bench::run_ngspice {}
        rename saved_run_ngspice bench::run_ngspice
    }
}

test bench-held-7.23 {a held state for today's sizing proves with the run's figures} -body {
    set result [held_measure [file join $held_cases today.held]]
    list [dict get $result method] [format %.4f [dict get $result vout]] [dict get $result stale]
} -result {held 1.6000 0}

test bench-held-7.24 {a held state made for other sizes prints 0 V} -body {
    set result [held_measure [file join $held_cases other_sizing.held]]
    list [dict get $result vout] [dict get $result stale] [format %.4f [dict get $result proven_vout]]
} -result {0.0 1 1.6000}

test bench-held-7.30 {a held state made for another corner prints 0 V} -body {
    set result [held_measure [file join $held_cases other_corner.held]]
    list [dict get $result vout] [dict get $result stale] [dict get $result stale_why]
} -result {0.0 1 {the held state was made for tt, not ss_cold}}

test bench-held-7.31 {read_held with no corner takes a state of any corner} -body {
    dict get [bench::read_held [file join $held_cases other_corner.held] {}] corner
} -result tt

test bench-held-7.29 {a held state made for other sizes runs two windows, today's the bench's count} -body {
    set counts {}
    foreach name {other_sizing today} {
        held_measure [file join $held_cases $name.held]
        set handle [open [file join $work rect8_860_held.sp]]
        set deck [read $handle]
        close $handle
        lappend counts [regexp -all -line {^let v_w\d+ } $deck]
    }
    set counts
} -result [list 2 [dict get $bench::held_counts rect8 windows]]

test bench-held-7.25 {the held deck starts storage at source plus drop and pumps below their level less the deficit} -body {
    set d [bench::deficits 8 [dict get $bench::deficit rect8 ss_cold]]
    set held [bench::read_held [file join $held_cases today.held] ss_cold]
    rename bench::run_ngspice saved_run_ngspice
    proc bench::run_ngspice {deck log} {
        set handle [open [file join $::held_cases proves.txt]]
        set text [read $handle]
        close $handle
        return $text
    }
    try {
        set dummy [file join $held_cases today.held]
        bench::measure rect8 ss_cold ss_cold 860e6 $dummy $dummy $work [file join $held_cases today.held]
    } finally {
        rename bench::run_ngspice {}
        rename saved_run_ngspice bench::run_ngspice
    }
    set handle [open [file join $work rect8_860_held.sp]]
    set deck [read $handle]
    close $handle
    regexp {vhold8 hold8 0 (\S+)} $deck -> source
    regexp {v\(vout\)=(\S+)} $deck -> vout_start
    regexp {v\(xdut.p8\)=(\S+)} $deck -> pump_start
    regexp {v\(xdut.s3\)=(\S+)} $deck -> s3_start
    set height [dict get $bench::deficit rect8 ss_cold]
    list [format %.7f [expr {$source - (1.6 - $height)}]] [format %.7f [expr {$vout_start - $source}]] \
        [format %.7f [expr {$pump_start - ([lindex [dict get $held pump] end] - [lindex [dict get $d pump] end] - $bench::pump_below)}]] \
        [format %.7f [expr {$s3_start - (0.6 - [lindex [dict get $d storage] 2])}]]
} -result {0.0000000 0.0016000 0.0000000 0.0000000}

# the free start with ngspice replaced by a canned output in which every
# node rises by 1 mV a window, or by the rise named (cases that kill the
# survivors of the mutation draw of issue 11, item 8)
proc free_output {stages windows {rise 1e-3}} {
    set lines {}
    for {set w 0} {$w < $windows} {incr w} {
        for {set n 1} {$n <= $stages} {incr n} {
            lappend lines "s_w${w}_n$n = [expr {0.4 * $n + $rise * $w}]" "p_w${w}_n$n = [expr {0.4 * $n - 0.2 + $rise * $w}]"
        }
    }
    lappend lines "grid = 0" "rf_in_phase = 1e-6" "rf_quadrature = 1e-3" "finished = 1"
    return [join $lines \n]
}
proc free_measure {op_file {rise 1e-3}} {
    rename bench::run_ngspice saved_run_ngspice
    proc bench::run_ngspice {deck log} [format {
        return [free_output 8 $bench::windows %s]
    } $rise]
    try {
        set dummy [file join $::cases other_freq.op]
        return [bench::measure rect8 tt sample 860e6 $dummy $dummy $::work $op_file]
    } finally {
        rename bench::run_ngspice {}
        rename saved_run_ngspice bench::run_ngspice
    }
}

test bench-free-8.1 {a free start from today's point proves the first window's vout} -body {
    set result [free_measure [bench::op_path rect8 tt 860e6]]
    list [dict get $result stale] [dict get $result pair] [format %.4f [dict get $result vout]]
} -result {0 0 3.2000}

test bench-free-8.2 {a free start from a point made for other sizes prints 0 V} -body {
    set result [free_measure [file join $cases other_sizing_rect8_tt_860.op]]
    list [dict get $result stale] [dict get $result vout] [format %.4f [dict get $result proven_vout]]
} -result {1 0.0 3.2000}

test bench-free-8.6 {a free start from a point made for other sizes runs the short counts, today's the sample counts} -body {
    set windows {}
    foreach name {other_sizing_rect8_tt_860 middle_rect8_tt_860} {
        free_measure [file join $cases $name.op]
        set handle [open [file join $work rect8_860.sp]]
        set deck [read $handle]
        close $handle
        regexp -line {^let s_w0_n1 = mean\(v\(xdut.s1\)\[(\d+),(\d+)\]\)} $deck -> first last
        lappend windows [list [regexp -all -line {^let s_w\d+_n1 } $deck] $first [expr {$last + 1 - $first}]]
    }
    set counts [dict get $bench::counts rect8 sample]
    set spc $bench::steps_per_cycle
    list [expr {[lindex $windows 0] eq [list [dict get $bench::stale_free_counts windows] \
            [expr {[dict get $bench::stale_free_counts skip] * $spc}] [expr {[dict get $bench::stale_free_counts window] * $spc}]]}] \
        [expr {[lindex $windows 1] eq [list [dict get $counts windows] [expr {[dict get $counts skip] * $spc}] \
            [expr {[dict get $counts window] * $spc}]]}] [lindex $windows 0]
} -result {1 1 {2 400 1600}}

test bench-free-8.3 {the free start's storage and pump nodes start at the point less the deficit} -body {
    free_measure [bench::op_path rect8 tt 860e6]
    set handle [open [file join $work rect8_860.sp]]
    set deck [read $handle]
    close $handle
    set op [bench::read_op [bench::op_path rect8 tt 860e6]]
    set d [bench::deficits 8 [dict get $bench::deficit rect8 sample]]
    regexp {v\(xdut.s3\)=(\S+)} $deck -> s3
    regexp {v\(xdut.p5\)=(\S+)} $deck -> p5
    list [format %.9f [expr {$s3 - ([lindex [dict get $op storage] 2] - [lindex [dict get $d storage] 2])}]] \
        [format %.9f [expr {$p5 - ([lindex [dict get $op pump] 4] - [lindex [dict get $d pump] 4])}]]
} -result {0.000000000 0.000000000}

test bench-deficit-8.4 {the deficit has one level for every pump and every storage node} -body {
    set d [bench::deficits 8 0.1]
    list [llength [dict get $d pump]] [llength [dict get $d storage]] [llength [dict get [bench::deficits 16 0.1] storage]]
} -result {8 8 16}

test bench-report-8.5 {the report prints cp in pF, rp in kOhm and the efficiency of the bound} -body {
    set result [dict create stages 8 vout 1.5 cp_f 0.45e-12 rp_ohm 300e3 q 700.0 amp 0.375 pin_dbm -36.3 \
        stale 0 start_vout 1.4 deficit 0.1 op_vout 1.5 pair 0 least {2e-4} node {3} cpu_s 30.0]
    set lines [split [string trim [with_output {bench::report $result}]] \n]
    lrange $lines 0 4
} -result {{vout = 1.50000} {cp = 0.45000} {rp = 300.000} {q = 700.000} {efficiency_pct = 25.000}}


# deficit against hand values
test bench-deficit-9.1 {the deficit is D (1 - (1 - x)^2) with x = i / 2N (pump 1, storage 4, pump 8)} -body {
    set d [bench::deficits 8 0.1]
    lmap level [list [lindex [dict get $d pump] 0] [lindex [dict get $d storage] 3] [lindex [dict get $d pump] 7]] {
        format %.9f $level
    }
} -result {0.012109375 0.075000000 0.099609375}

test bench-deficit-9.2 {the same on rect16's chain of 32 nodes (pump 1, storage 8, storage 16)} -body {
    set d [bench::deficits 16 1.0]
    lmap level [list [lindex [dict get $d pump] 0] [lindex [dict get $d storage] 7] [lindex [dict get $d storage] 15]] {
        format %.9f $level
    }
} -result {0.061523438 0.750000000 1.000000000}

# held windows in the deck
proc held_windows {counts} {
    set levels {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6}
    set deck [bench::held_deck rect8 header.spice rect8.spice 0.375 860e6 $levels $levels $levels $counts]
    set spans {}
    foreach {line w first last} [regexp -all -inline -line {^let v_w(\d+) = mean\(v\(vout\)\[(\d+),(\d+)\]\)$} $deck] {
        lappend spans [list $first $last]
    }
    return $spans
}

# the held deck takes 80 steps a cycle
test bench-held-9.3 {each held window starts at skip plus w windows, in steps} -body {
    held_windows {skip 3 window 5 windows 3}
} -result {{240 639} {640 1039} {1040 1439}}

test bench-held-9.4 {the last of rect8's twelve held windows starts at cycle 1,375} -body {
    lindex [held_windows [dict get $bench::held_counts rect8]] end
} -result {110000 119999}

# rect8's rise floor
test bench-floor-9.5 {a free start of rect8 in which every node rises 102 uV a window proves} -body {
    set result [free_measure [bench::op_path rect8 tt 860e6] 102e-6]
    list [dict get $result pair] [format %.4f [dict get $result vout]]
} -result {0 3.2000}

test bench-floor-9.6 {a rise of 98 uV a window is under rect8's 100 uV floor and prints 0 V} -body {
    set result [free_measure [bench::op_path rect8 tt 860e6] 98e-6]
    list [dict get $result pair] [dict get $result vout]
} -result {-1 0.0}

# command line
proc bench_command {arguments} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    try {
        set code [catch {exec tclsh [file join $::root cells rectifier benches bench.tcl] {*}$arguments} message options]
    } finally {
        array set ::env $saved
    }
    return [list $code [lindex [dict get $options -errorcode] 2] $message]
}

test bench-main-9.7 {no arguments exit with status 2 and the usage} -body {
    bench_command {}
} -result {1 2 {usage: bench.tcl CELL [OPERATING_POINT]}}

test bench-main-9.8 {three arguments are one too many} -body {
    bench_command {rect8 a.op b.op}
} -result {1 2 {usage: bench.tcl CELL [OPERATING_POINT]}}

test bench-main-9.9 {two arguments get past the usage to the environment} -body {
    bench_command {rect8 a.op}
} -result {1 2 {bench: SIGNOFF_HEADER is not set}}

cleanupTests
