# Writes the operating points of the bench tests that run the tile
# (tests/bench_sim.test) from the stored tt point of rect8 at 860 MHz (the
# free start runs at tt, ff_hot and for the samples; ss_cold takes the
# held proof):
#   above_rect8_tt_860.op   the bench starts 3 % above the stored point at every node
#   middle_rect8_tt_860.op  the bench starts below the stored point by a half-sine
#                           that is largest in the middle of the chain (R11)
#   other_sizing_rect8_tt_860.op  the stored point itself, named for 10 fingers
#                           in place of 12
# and from the stored held state of rect8 at ss_cold and 860 MHz:
#   pump_above_rect8_860.held  the held state with every pump level 1 mV
#                           higher, so the held proof starts its pumps 0.7 mV
#                           above their stored level less the deficit
# The bench subtracts its own deficit, so each point adds it back first.
#   tclsh tests/cases/bench/make_cases.tcl   (from the repository root)

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root cells rectifier benches bench.tcl]

set source_path [bench::op_path rect8 tt 860e6]
set op [bench::read_op $source_path]
set stages [llength [dict get $op storage]]
set height [dict get $bench::deficit rect8 tt]
set deficit [bench::deficits $stages $height]

proc write_case {name op storage pump note} {
    set path [file join [file dirname [info script]] $name]
    set handle [open $path w]
    puts $handle "# written by tests/cases/bench/make_cases.tcl from cells/rectifier/op/rect8_tt_860.op: $note"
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
write_case above_rect8_tt_860.op $op $storage $pump \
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
write_case middle_rect8_tt_860.op $op $storage $pump \
    "the bench starts below the stored point by a half-sine of $height V, largest in the middle of the chain"

# other sizes: the stored levels, named for 10 fingers
set other [dict replace $op sizing [string map {"nf 12" "nf 10"} [dict get $op sizing]]]
if {[dict get $other sizing] eq [dict get $op sizing]} {
    error "the stored point does not name 12 fingers"
}
write_case other_sizing_rect8_tt_860.op $other [dict get $op storage] [dict get $op pump] \
    "the stored point, named for 10 fingers in place of 12"

# the held state with its pumps 1 mV high
set held_path [bench::held_path rect8 860e6]
set held [bench::read_held $held_path ss_cold]
set handle [open [file join [file dirname [info script]] pump_above_rect8_860.held] w]
puts $handle "# written by tests/cases/bench/make_cases.tcl from cells/rectifier/op/rect8_ss_cold_860.held: every pump level 1 mV higher"
dict for {key value} $held {
    if {$key eq "pump"} {
        set value [lmap x $value {format %.7f [expr {$x + 1e-3}]}]
    }
    puts $handle [list $key $value]
}
close $handle
