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

# R parallel C deck with the bench's source, step and fundamental lines
proc rc_deck {r c amp freq} {
    set steps $bench::steps_per_cycle
    set first [expr {100 * $steps}]
    set count [expr {200 * $steps}]
    set lines [list "R parallel C" "vrf rf 0 sin(0 $amp $freq)" "r1 rf 0 $r" "c1 rf 0 $c" \
        ".options reltol=$bench::reltol interp" ".control" {*}[bench::timing $freq $steps 300] \
        {*}[bench::fundamental $first $count] "let finished = 1" "print finished" ".endc" ".end"]
    return [join $lines \n]\n
}

proc rc_run {name r c amp freq} {
    set deck [file join $::work $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle [rc_deck $r $c $amp $freq]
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
    bench::measure rect16 ss_cold ss_cold 960e6 $dummy $dummy $work [file join $cases other_freq.op]
} -returnCodes error -match glob -result {*is for cell rect8, not rect16}

test bench-op-4.7 {a point made for another frequency fails} -body {
    set dummy [file join $cases other_freq.op]
    bench::measure rect8 ss_cold ss_cold 860e6 $dummy $dummy $work [file join $cases other_freq.op]
} -returnCodes error -match glob -result {*is for freq 960e6, not 860e6}

test bench-op-4.8 {a missing netlist fails} -body {
    bench::measure rect8 ss_cold ss_cold 860e6 [file join $cases other_freq.op] [file join $work none.spice] $work
} -returnCodes error -match glob -result {missing file *none.spice}

test bench-counts-4.10 {rect8's counts at ss_cold are put back after a run that fails} -body {
    catch {bench::measure rect8 ss_cold ss_cold 860e6 [file join $cases other_freq.op] [file join $work none.spice] $work}
    list $bench::skip $bench::window $bench::windows
} -result {50 170 3}

test bench-counts-4.11 {every cell and corner with counts of its own runs the same cycles as the others} -body {
    set problems {}
    dict for {cell corners} $bench::counts {
        dict for {corner counts} $corners {
            set run [dict merge [dict create skip $bench::skip window $bench::window windows $bench::windows] $counts]
            dict with run {}
            if {$skip + $window * $windows != $bench::skip + $bench::window * $bench::windows || $windows < 2} {
                lappend problems $cell/$corner
            }
        }
    }
    set problems
} -result {}

test bench-op-4.9 {every committed operating point reads, names today's sizing and its own file} -body {
    set problems {}
    set files [glob -nocomplain [file join $root cells rectifier op *.op]]
    if {[llength $files] != 12} {lappend problems "[llength $files] files, 12 expected"}
    foreach path $files {
        set op [bench::read_op $path]
        if {[dict get $op sizing] ne [bench::sizing_line rect8]} {lappend problems "[file tail $path]: sizing"}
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
} -returnCodes error -result {chain: unknown cell "rect32", expected rect8 or rect16}

test bench-run-6.3 {the chain of rect16 runs through mid to vout} -body {
    set storage [dict get [bench::chain rect16] storage]
    list [llength $storage] [lindex $storage 7] [lindex $storage end]
} -result {16 xdut.mid vout}

cleanupTests
