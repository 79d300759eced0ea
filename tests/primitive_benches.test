# figures and second checks of the primitive benches
# (cells/primitives/benches/figures.tcl and checks.tcl), on the hand-written
# tables and stand-in cells of tests/cases/primitives/

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source cells/primitives/benches/checks.tcl
source cells/rectifier/benches/bench.tcl

set cases tests/cases/primitives
set folder build/test_primitive_benches
file delete -force $folder
file mkdir $folder

proc table {name columns} {
    return [figures::read_table $::cases/$name $columns]
}

proc rounded {values {digits 6}} {
    set out {}
    dict for {name value} $values {
        lappend out $name [format %.${digits}g $value]
    }
    return $out
}

# Runs a bench deck on a stand-in cell without the kit: the deck's title,
# the supply and params, the stand-in, then the rest of the deck. Returns
# the run folder.
proc stub_run {deck stub name {params {}}} {
    set run $::folder/$name
    file mkdir $run
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set text [lindex $lines 0]\n
    append text ".param vdd=1.2 $params\n"
    append text ".include [file normalize $::cases/$stub]\n"
    append text [join [lrange $lines 1 end] \n]
    set handle [open $run/run.sp w]
    puts $handle $text
    close $handle
    bench::run_ngspice $run/run.sp $run/run.log
    return $run
}

# Runs figures.tcl or checks.tcl as signoff does, and returns its exit status and output
proc script {path arguments} {
    set failed [catch {exec tclsh $path {*}$arguments 2>@1} output]
    set status 0
    if {$failed} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $::errorCode}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# tgate

test primbench-1.1 {a resistance just over 100 kOhm at one level is the figure} -body {
    rounded [figures::tgate [table tgate_over.dat 6]]
} -result {ron_kohm 100.1 level_v 0.6}

test primbench-1.2 {a resistance just under 100 kOhm at one level is the figure} -body {
    rounded [figures::tgate [table tgate_under.dat 6]]
} -result {ron_kohm 99.9 level_v 0.6}

test primbench-1.3 {the larger of unequal resistances, the larger first} -body {
    rounded [figures::tgate [table tgate_larger_first.dat 6]]
} -result {ron_kohm 90 level_v 0.24}

test primbench-1.4 {the larger of unequal resistances, the larger last} -body {
    rounded [figures::tgate [table tgate_larger_last.dat 6]]
} -result {ron_kohm 90 level_v 0.84}

test primbench-1.5 {a current against the drop fails} -body {
    figures::tgate [table tgate_against.dat 6]
} -returnCodes error -match glob -result {tgate: current 2e-08 A at level 0.6 V flows against the drop}

# pair

test primbench-2.1 {a positive offset: g1 above g2} -body {
    rounded [figures::pair [table pair_positive.dat 6]]
} -result {offset_mv 1.5 offset_signed_mv 1.5 g1_v 0.3915 g2_v 0.39}

test primbench-2.2 {a negative offset gives the same magnitude} -body {
    rounded [figures::pair [table pair_negative.dat 6]]
} -result {offset_mv 1.5 offset_signed_mv -1.5 g1_v 0.39 g2_v 0.3915}

# mirror

test primbench-3.1 {an output current above the reference} -body {
    rounded [figures::mirror [table mirror_high.dat 6]]
} -result {error_pct 1.2 error_signed_pct 1.2 iout_ua 1.012 ref_v 0.57}

test primbench-3.2 {an output current below the reference gives the same magnitude} -body {
    rounded [figures::mirror [table mirror_low.dat 6]]
} -result {error_pct 1.2 error_signed_pct -1.2 iout_ua 0.988 ref_v 0.57}

test primbench-3.3 {an output current into the mirror fails} -body {
    figures::mirror [table mirror_reversed.dat 6]
} -returnCodes error -result {mirror: output current -1e-06 A flows into the mirror}

# mim

test primbench-4.1 {a ratio just inside 0.5 %} -body {
    rounded [figures::mim [table mim_a.dat 6] [table mim_b.dat 6] 100 1] 5
} -result {ratio_error_pct 0.49751 ratio_signed_pct -0.49751 c_a_ff 2000 c_b_ff 20.1 c_ab_ff 2}

test primbench-4.2 {a ratio just past 0.5 %} -body {
    rounded [figures::mim [table mim_over_a.dat 6] [table mim_over_b.dat 6] 100 1] 5
} -result {ratio_error_pct 0.50251 ratio_signed_pct 0.50251 c_a_ff 2000 c_b_ff 19.9 c_ab_ff 2}

test primbench-4.3 {the groups swapped give an error of nearly 100 %} -body {
    rounded [figures::mim [table mim_swapped_a.dat 6] [table mim_swapped_b.dat 6] 100 1] 5
} -result {ratio_error_pct 99.99 ratio_signed_pct -99.99 c_a_ff 20.1 c_b_ff 2000 c_ab_ff 2}

test primbench-4.4 {the two runs' tables swapped read as negative capacitances and fail} -body {
    figures::mim [table mim_b.dat 6] [table mim_a.dat 6] 100 1
} -returnCodes error -result {mim: capacitances -2e-15 and -2e-15 F; a current lags its voltage}

test primbench-4.5 {the unit counts of the standard array come from sizes.tcl} -body {
    figures::mim_units mim_array
} -result {100 1}

test primbench-4.6 {an array with no B unit fails} -body {
    figures::mim [table mim_a.dat 6] [table mim_b.dat 6] 100 0
} -returnCodes error -result {mim: unit counts 100 and 0}

# missing, crashed and garbled runs

test primbench-5.1 {a missing table fails} -body {
    figures::read_table $cases/no_such.dat 6
} -returnCodes error -match glob -result {no table */no_such.dat}

test primbench-5.2 {an empty table fails} -body {
    figures::read_table $cases/empty.dat 6
} -returnCodes error -match glob -result {*empty.dat holds no rows}

test primbench-5.3 {a table cut off mid-row, as a crashed run leaves it, fails} -body {
    figures::read_table $cases/tgate_truncated.dat 6
} -returnCodes error -match glob -result {*tgate_truncated.dat line 2: 4 columns, not 6}

test primbench-5.4 {a row with too few columns fails} -body {
    figures::read_table $cases/garbled_columns.dat 6
} -returnCodes error -match glob -result {*line 1: 3 columns, not 6}

test primbench-5.5 {a nan fails} -body {
    figures::read_table $cases/garbled_nan.dat 6
} -returnCodes error -match glob -result {*line 1: "nan" is not a finite number}

test primbench-5.6 {a word in place of a number fails} -body {
    figures::read_table $cases/garbled_word.dat 6
} -returnCodes error -match glob -result {*line 1: "error" is not a finite number}

test primbench-5.7 {the post script exits 1 on a run folder without its table} -body {
    file mkdir $folder/empty_run
    script cells/primitives/benches/figures.tcl [list tgate $folder/empty_run]
} -match glob -result {1 {figures: no table */empty_run/tgate.dat*}}

test primbench-5.8 {the post script exits 1 on a garbled table} -body {
    file mkdir $folder/garbled_run
    file copy -force $cases/garbled_word.dat $folder/garbled_run/mirror.dat
    script cells/primitives/benches/figures.tcl [list mirror $folder/garbled_run]
} -match glob -result {1 {figures: *"error" is not a finite number*}}

test primbench-5.9 {the post script prints the figures of a good table} -body {
    file mkdir $folder/good_run
    file copy -force $cases/mirror_high.dat $folder/good_run/mirror.dat
    script cells/primitives/benches/figures.tcl [list mirror $folder/good_run]
} -result {0 {error_pct = 1.2
error_signed_pct = 1.2
iout_ua = 1.012
ref_v = 0.57}}

test primbench-5.10 {the post script exits 2 without a run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    try {
        script cells/primitives/benches/figures.tcl tgate
    } finally {
        array set ::env $saved
    }
} -result {2 {figures: SIGNOFF_DIR is not set}}

test primbench-5.11 {an unknown bench fails} -body {
    script cells/primitives/benches/figures.tcl [list nokit $folder/good_run]
} -result {1 {figures: no bench named 'nokit'}}

# the decks on stand-in cells, through ngspice without the kit

test primbench-6.1 {tgate deck: a 100.1 kOhm stand-in reads 100.1 kOhm} -body {
    rounded [figures::measure tgate [stub_run cells/primitives/benches/tgate.sp stub_tgate.spice tgate]] 5
} -result {ron_kohm 100.1 level_v 0.6}

test primbench-6.2 {pair deck: a stand-in with g1 1 mV high reads +1 mV} -body {
    set values [figures::measure pair [stub_run cells/primitives/benches/pair.sp stub_pair_positive.spice pair_positive]]
    format %.5f [dict get $values offset_signed_mv]
} -result {1.00000}

test primbench-6.3 {pair deck: a stand-in with g2 1 mV high reads -1 mV} -body {
    set values [figures::measure pair [stub_run cells/primitives/benches/pair.sp stub_pair_negative.spice pair_negative]]
    list [format %.5f [dict get $values offset_signed_mv]] [format %.5f [dict get $values offset_mv]]
} -result {-1.00000 1.00000}

test primbench-6.4 {mirror deck: a stand-in of 1.01 uA reads +1 %} -body {
    set values [figures::measure mirror [stub_run cells/primitives/benches/mirror.sp stub_mirror_high.spice mirror_high]]
    format %.4f [dict get $values error_signed_pct]
} -result {1.0000}

test primbench-6.5 {mirror deck: a stand-in 0.1 V from its reference reads -0.1 %} -body {
    set values [figures::measure mirror [stub_run cells/primitives/benches/mirror.sp stub_mirror.spice mirror]]
    list [format %.4f [dict get $values error_signed_pct]] [format %.3f [dict get $values ref_v]]
} -result {-0.1000 0.500}

test primbench-6.6 {mim deck: a stand-in of 2000 fF and 20.1 fF reads -0.4975 % and its coupling} -body {
    set values [figures::measure mim [stub_run cells/primitives/benches/mim.sp stub_mim.spice mim]]
    rounded $values 5
} -result {ratio_error_pct 0.49751 ratio_signed_pct -0.49751 c_a_ff 2000 c_b_ff 20.1 c_ab_ff 2}

test primbench-6.7 {mim deck: the stand-in with its groups swapped reads nearly 100 %} -body {
    set values [figures::measure mim [stub_run cells/primitives/benches/mim.sp stub_mim_swapped.spice mim_swapped]]
    format %.2f [dict get $values ratio_error_pct]
} -result {99.99}

# second checks: figures

test primcheck-1.1 {tgate_ac: 1 mV over |i| of 10 nA is 100 kOhm} -body {
    rounded [checks::tgate_z [table tgate_ac_100k.dat 3]]
} -result {z_kohm 100}

test primcheck-1.2 {tgate_ac: no current fails} -body {
    checks::tgate_z [table tgate_ac_open.dat 3]
} -returnCodes error -result {tgate_ac: no current through the gate}

test primcheck-1.3 {tgate_ac deck: the stand-in at its 100.1 kOhm level reads 100.1 kOhm} -body {
    rounded [checks::measure tgate_ac [stub_run cells/primitives/benches/tgate_ac.sp stub_tgate.spice tgate_ac level=0.6]] 5
} -result {z_kohm 100.1}

test primcheck-2.1 {pair_gm: 10 nA at no input over 12.5 uS is -0.8 mV} -body {
    rounded [checks::pair_gm [table pair_gm_0.dat 4] [table pair_gm_p.dat 4] [table pair_gm_n.dat 4]] 5
} -result {offset_gm_mv -0.8 gm_us 12.5 isum_ua 1 gm_over_id 25}

test primcheck-2.2 {pair_gm: a gm of the wrong sense fails} -body {
    checks::pair_gm [table pair_gm_0.dat 4] [table pair_gm_reversed_p.dat 4] [table pair_gm_reversed_n.dat 4]
} -returnCodes error -result {pair_gm: gm of -1.25e-05 S; a higher g1 must raise I1}

test primcheck-2.3 {pair_gm deck and pair deck agree on a stand-in with g1 1 mV high} -body {
    set gm [checks::measure pair_gm [stub_run cells/primitives/benches/pair_gm.sp stub_pair_positive.spice pair_gm_positive]]
    list [format %.5f [dict get $gm offset_gm_mv]] [format %.4f [dict get $gm gm_us]]
} -result {1.00000 12.5000}

test primcheck-2.4 {pair_gm deck on a stand-in with g2 1 mV high reads -1 mV} -body {
    set gm [checks::measure pair_gm [stub_run cells/primitives/benches/pair_gm.sp stub_pair_negative.spice pair_gm_negative]]
    format %.5f [dict get $gm offset_gm_mv]
} -result {-1.00000}

test primcheck-3.1 {mirror_gout: 10 nS over 0.27 V below vdd/2 predicts -0.27 %} -body {
    rounded [checks::mirror_gout [table mirror_gout.dat 8]] 5
} -result {gout_ns 10 vref_v 0.27 vout_v 0.54 predicted_pct -0.27}

test primcheck-3.2 {mirror_gout: a sweep that does not move out fails} -body {
    checks::mirror_gout [table mirror_flat.dat 8]
} -returnCodes error -result {mirror_gout: the sweep does not move out}

test primcheck-3.3 {mirror_gout deck on the stand-in predicts the bench's -0.1 %} -body {
    set values [checks::measure mirror_gout [stub_run cells/primitives/benches/mirror_gout.sp stub_mirror.spice mirror_gout level=0.5]]
    list [format %.4f [dict get $values predicted_pct]] [format %.3f [dict get $values gout_ns]]
} -result {-0.1000 10.000}

test primcheck-3.4 {headroom: the last point within 1 % of the current at vdd/2} -body {
    rounded [checks::headroom [table mirror_headroom.dat 8] 1.08] 5
} -result {vout_max_v 0.918 headroom_v 0.162}

test primcheck-3.5 {clock charge: 41 fF at 1.2 V is 49.2 fC} -body {
    rounded [checks::clock_charge [table clock_41ff.dat 3] 1.2] 5
} -result {c_ff 41 q_fc 49.2}

test primcheck-3.6 {clock charge: a negative capacitance fails} -body {
    checks::clock_charge [table clock_negative.dat 3] 1.2
} -returnCodes error -result {tgate_charge: capacitance -4.1e-14 F}

# second checks: sums and estimates

test primcheck-4.1 {mim_sum: units at ca (w + dw)(l + dw) and the wiring on each net} -body {
    set sum [checks::mim_sum [figures::read_file $cases/mim_netlist.spice] 2e-15 0.15]
    list [format %.4f [expr {[dict get $sum c_a] * 1e15}]] [format %.4f [expr {[dict get $sum c_b] * 1e15}]] \
        [dict get $sum units_a] [dict get $sum units_b]
} -result {422.5900 208.0450 2 1}

test primcheck-4.2 {mim_sum: a netlist without MiM devices fails} -body {
    checks::mim_sum [figures::read_file $cases/mim_netlist_none.spice] 2e-15 0.15
} -returnCodes error -result {mim_sum: no MiM device in the netlist}

test primcheck-4.3 {mim_params: ca and dw of the included parameter file at its corner factor} -body {
    lmap x [checks::mim_params [figures::read_file $cases/run_cap.sp]] {format %.4g $x}
} -result {2.1e-15 0.2}

test primcheck-4.4 {mim_params: a deck without capacitor parameters fails} -body {
    checks::mim_params [figures::read_file $cases/run_cap_none.sp]
} -returnCodes error -result {mim_params: the deck includes no capacitor parameters}

test primcheck-4.5 {value: scale suffixes} -body {
    lmap x {10f 1.5fF 2p 0.5 3meg 4m} {format %.4g [checks::value $x]}
} -result {1e-14 1.5e-15 2e-12 0.5 3e+06 0.004}

test primcheck-4.6 {value: a word fails} -body {
    checks::value abc
} -returnCodes error -result {not a number: "abc"}

test primcheck-5.1 {avt and the Pelgrom estimate of pair_n} -body {
    set avt [checks::avt [figures::read_file $cases/models_global_case.spice] nfet_01v8_lvt]
    list $avt [format %.4f [checks::pelgrom $avt 8 2 2]]
} -result {5.456e-03 1.3640}

test primcheck-5.2 {avt of a device the models do not hold fails} -body {
    checks::avt [figures::read_file $cases/models_global_case.spice] nokit_nfet
} -returnCodes error -result {avt: no sw_mm_vth0 for nokit_nfet}

test primcheck-5.3 {the 95 % band of a sigma over 30 samples} -body {
    lmap x [checks::sigma_band 30] {format %.3f $x}
} -result {0.744 1.256}

test primcheck-5.4 {sigma over n - 1 and the mean} -body {
    list [format %.6f [checks::sigma {1 2 3 4}]] [checks::mean {1 2 3 4}]
} -result {1.290994 2.5}

test primcheck-5.5 {sigma of one value fails} -body {
    checks::sigma {1}
} -returnCodes error -result {sigma: fewer than two values}

test primcheck-6.1 {agree: just inside and just outside the tolerance, each way} -body {
    list [checks::agree 1.049 1 5] [checks::agree 1.051 1 5] [checks::agree 0.951 1 5] [checks::agree 0.949 1 5]
} -result {1 0 1 0}

test primcheck-6.2 {agree: a swapped sign disagrees} -body {
    checks::agree -1 1 5
} -result 0

test primcheck-6.3 {the checks script refuses an unknown mode} -body {
    script cells/primitives/benches/checks.tcl nokit
} -result {2 {checks: no mode 'nokit'}}

cleanupTests
