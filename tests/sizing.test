package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier sizing.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# equations (1) to (3)
test sizing-1.1 {eq. (1), N 8 at 375 mV is 6.0 V, hand calculation 2 * 8 * 0.375} -body {
    near [sizing::vout_ideal 8 0.375] 6.0 1e-9
} -result 1

test sizing-1.2 {eq. (1) past rect8, N 16 at 300 mV is 9.6 V} -body {
    near [sizing::vout_ideal 16 0.300] 9.6 1e-9
} -result 1

test sizing-1.3 {eq. (2), N 8, Va 0.375 V, Vd 0.30 V is 1.2 V} -body {
    near [sizing::vout_estimate 8 0.375 0.30] 1.2 1e-9
} -result 1

test sizing-1.4 {eq. (3), 1.2 V out of N 8 at 375 mV is 20 %} -body {
    near [sizing::efficiency 1.2 8 0.375] 20.0 1e-9
} -result 1

# bad arguments
test sizing-2.1 {N 0 fails} -body {
    sizing::vout_ideal 0 0.375
} -returnCodes error -match glob -result {*stages*}

test sizing-2.2 {N -1 fails} -body {
    sizing::vout_estimate -1 0.375 0.3
} -returnCodes error -match glob -result {*stages*}

test sizing-2.3 {N 2.5 fails} -body {
    sizing::efficiency 1.2 2.5 0.375
} -returnCodes error -match glob -result {*stages*}

test sizing-2.4 {negative amplitude fails} -body {
    sizing::vout_ideal 8 -0.375
} -returnCodes error -match glob -result {*amplitude*}

test sizing-2.5 {non-numeric amplitude fails} -body {
    sizing::vout_estimate 8 high 0.3
} -returnCodes error -match glob -result {*amplitude*}

test sizing-2.6 {missing Vd fails} -body {
    sizing::vout_estimate 8 0.375
} -returnCodes error -match glob -result {*vd*}

test sizing-2.7 {empty Vd fails} -body {
    sizing::vout_estimate 8 0.375 {}
} -returnCodes error -match glob -result {*vd*}

test sizing-2.8 {non-numeric output fails} -body {
    sizing::efficiency {} 8 0.375
} -returnCodes error -match glob -result {*vout*}

test sizing-2.9 {unknown cell fails} -body {
    sizing::cell nokit
} -returnCodes error -match glob -result {*nokit*}

# cell sizes
test sizing-3.1 {rect8 length at least 0.35 um} -body {
    expr {[dict get [sizing::cell rect8] l] >= 0.35}
} -result 1

test sizing-3.2 {rect8 values are numbers, nf an integer} -body {
    set size [sizing::cell rect8]
    set bad {}
    foreach key {stages w nf l pump_w pump_l store_w store_l} {
        if {![string is double -strict [dict get $size $key]]} {
            lappend bad $key
        }
    }
    if {![string is integer -strict [dict get $size nf]] || [dict get $size nf] < 1} {
        lappend bad nf
    }
    set bad
} -result {}

test sizing-3.3 {rect8_nvt has the same keys} -body {
    expr {[lsort [dict keys [sizing::cell rect8_nvt]]] eq [lsort [dict keys [sizing::cell rect8]]]}
} -result 1

test sizing-3.4 {rect16 is two rect8 tiles} -body {
    set size [sizing::cell rect16]
    list [dict get $size tile] [dict get $size tiles] [dict exists $sizing::cells [dict get $size tile]]
} -result {rect8 2 1}

test sizing-3.5 {every tile puts the top or the bottom pump plate on rf} -body {
    set bad {}
    dict for {name size} $sizing::cells {
        if {![dict exists $size tile] && [dict get $size pump_plate] ni {top bottom}} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test sizing-3.6 {every tile says whether its storage capacitors are stacked} -body {
    set bad {}
    dict for {name size} $sizing::cells {
        if {![dict exists $size tile] && (![dict exists $size store_stack] || [dict get $size store_stack] ni {0 1})} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test sizing-3.7 {every tile says whether its pump capacitors are stacked} -body {
    set bad {}
    dict for {name size} $sizing::cells {
        if {![dict exists $size tile] && (![dict exists $size pump_stack] || [dict get $size pump_stack] ni {0 1})} {
            lappend bad $name
        }
    }
    set bad
} -result {}

# capacitance
test sizing-4.1 {10 x 10 um MiM is 200 + 7.6 fF, hand calculation} -body {
    near [sizing::mim_cap 10 10] 207.6 0.1
} -result 1

test sizing-4.2 {MiM side below the kit minimum fails} -body {
    sizing::mim_cap 1.9 10
} -returnCodes error -match glob -result {w *}

test sizing-4.3 {input Cp budget is 0.5 pF per tile} -body {
    near [dict get [sizing::cp_budget] tile_pf] 0.5 1e-12
} -result 1

# fault patches must still apply after a change of sizes
test sizing-5.1 {the lvt fault patch applies to the committed sizing and netlist} -body {
    exec patch --dry-run --batch -p1 -d $root -i [file join $root tests faults lvt_retyped.patch]
} -match glob -result {checking file cells/rectifier/rect8.spice*checking file cells/rectifier/sizing.tcl}

cleanupTests
