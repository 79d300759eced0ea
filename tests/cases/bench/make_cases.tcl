# Writes the operating points of the bench tests that run the tile
# (tests/bench_sim.test) from the stored ss_cold point of rect8 at 860 MHz:
#   above_rect8_ss_cold_860.op   the bench starts 3 % above the stored point at every node
#   middle_rect8_ss_cold_860.op  the bench starts below the stored point by a half-sine
#                                that is largest in the middle of the chain (R11)
#   other_sizing_rect8_ss_cold_860.op  the stored point itself, named for 12 fingers
#                                in place of 14
# The bench subtracts its own deficit, so each file adds it back first.
#   tclsh tests/cases/bench/make_cases.tcl   (from the repository root)

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root cells rectifier benches bench.tcl]

set source_path [bench::op_path rect8 ss_cold 860e6]
set op [bench::read_op $source_path]
set stages [llength [dict get $op storage]]
set height [dict get $bench::deficit rect8 ss_cold]
set deficit [bench::deficits $stages $height]

proc write_case {name op storage pump note} {
    set path [file join [file dirname [info script]] $name]
    set handle [open $path w]
    puts $handle "# written by tests/cases/bench/make_cases.tcl from cells/rectifier/op/rect8_ss_cold_860.op: $note"
    foreach key {cell corner freq amp sizing} {
        puts $handle [list $key [dict get $op $key]]
    }
    puts $handle [list storage [lmap x $storage {format %.6f $x}]]
    puts $handle [list pump [lmap x $pump {format %.6f $x}]]
    close $handle
}

# above: the bench's start is 1.03 times the stored point
set storage [lmap level [dict get $op storage] d [dict get $deficit storage] {expr {1.03 * $level + $d}}]
set pump [lmap level [dict get $op pump] d [dict get $deficit pump] {expr {1.03 * $level + $d}}]
write_case above_rect8_ss_cold_860.op $op $storage $pump \
    "every node 3 % above the stored point once the bench has taken its deficit of $height V off"

# middle: the bench's start is the stored point less a half-sine of the
# bench's own height, zero at vin and vout and largest in the middle
set count [expr {2 * $stages}]
set storage {}
set pump {}
for {set i 1} {$i <= $count} {incr i} {
    set x [expr {double($i) / $count}]
    set bump [expr {$height * sin(acos(-1) * $x)}]
    set k [expr {($i - 1) / 2}]
    if {$i % 2} {
        lappend pump [expr {[lindex [dict get $op pump] $k] + [lindex [dict get $deficit pump] $k] - $bump}]
    } else {
        lappend storage [expr {[lindex [dict get $op storage] $k] + [lindex [dict get $deficit storage] $k] - $bump}]
    }
}
write_case middle_rect8_ss_cold_860.op $op $storage $pump \
    "the bench starts below the stored point by a half-sine of $height V, largest in the middle of the chain"

# other sizes: the stored levels, named for 12 fingers
set other [dict replace $op sizing [string map {"nf 14" "nf 12"} [dict get $op sizing]]]
write_case other_sizing_rect8_ss_cold_860.op $other [dict get $op storage] [dict get $op pump] \
    "the stored point, named for 12 fingers in place of 14"
