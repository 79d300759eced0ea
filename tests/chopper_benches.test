# figures of the chopper's amp and powerup benches
# (cells/chopper/benches/amp.tcl and powerup.tcl), on synthetic waveforms,
# the tables of tests/cases/chopper/ and stand-in cells

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source cells/chopper/benches/powerup.tcl
source cells/chopper/benches/study.tcl
source cells/chopper/benches/known.tcl
source cells/rectifier/benches/bench.tcl

set cases tests/cases/chopper
set folder build/test_chopper_benches
file delete -force $folder
file mkdir $folder

set period 20e-6

# Rows {time vdiff idd} of a level that is constant in each period, from
# levels (one a period), plus a triangle of the given amplitude and zero
# mean over each period, plus a tone {amplitude frequency start phase}.
# Forty points a period hold the triangle's corners, and a point 0.1 fs
# before each period's end holds the old level.
proc wave {levels ripple {idd 4e-6} {tone {0 25e3 0 0}}} {
    lassign $tone amplitude frequency start phase
    set omega [expr {2 * acos(-1) * $frequency}]
    set rows {}
    set count [llength $levels]
    for {set index 0} {$index <= $count * 40} {incr index} {
        set t [expr {$index * $::period / 40}]
        set phase_in [expr {($index % 40) / 40.0}]
        set level [lindex $levels [expr {min($index / 40, $count - 1)}]]
        if {$index == $count * 40} {
            set phase_in 0.0
        }
        set y [expr {$level + $ripple * (1 - 4 * abs($phase_in - 0.5))}]
        if {$t >= $start} {
            set y [expr {$y + $amplitude * sin($omega * ($t - $start) + $phase)}]
        }
        lappend rows [list $t $y $idd]
        if {$index % 40 == 39} {
            set end [expr {($index + 1) * $::period / 40 - 1e-16}]
            set y [expr {$level - $ripple}]
            if {$end >= $start} {
                set y [expr {$y + $amplitude * sin($omega * ($end - $start) + $phase)}]
            }
            lappend rows [list $end $y $idd]
        }
    }
    return $rows
}

# Levels of the synthetic deck's 17 periods: rst and settling (5), the two
# offset groups (2 each), the tone's settling and measurement (one 25 kHz
# period, two clock periods, each), the step's settling (2) and the gain
# group (2).
proc levels {first second gain_level} {
    return [list 0.2 0.1 0.05 0.02 0.01 $first $first $second $second \
        $second $second $second $second 0.3 0.2 $gain_level $gain_level]
}

# a tone from the start of period 9, 1 mV at the output
set tone {1e-3 25e3 180e-6 0}

proc params {} {
    return [amp::read_params $::cases/deck_counts.sp]
}

proc rounded {values {digits 6}} {
    set out {}
    dict for {name value} $values {
        lappend out $name [format %.${digits}g $value]
    }
    return $out
}

proc pick {values names {digits 6}} {
    set out {}
    foreach name $names {
        lappend out $name [format %.${digits}g [dict get $values $name]]
    }
    return $out
}

# Runs a bench deck on a stand-in cell: the deck's title, the supply, the
# stand-in, then the rest of the deck. Returns the run folder.
proc stub_run {deck stub name} {
    set run $::folder/$name
    file mkdir $run
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set text [lindex $lines 0]\n
    append text ".param vdd=1.2\n"
    append text ".include [file normalize $::cases/$stub]\n"
    append text [join [lrange $lines 1 end] \n]
    set handle [open $run/run.sp w]
    puts $handle $text
    close $handle
    bench::run_ngspice $run/run.sp $run/run.log
    return $run
}

proc script {path arguments {environment {}}} {
    set saved [array get ::env]
    array set ::env $environment
    foreach name [dict keys $environment] {
        if {[dict get $environment $name] eq ""} {
            unset ::env($name)
        }
    }
    set failed [catch {exec tclsh $path {*}$arguments 2>@1} output]
    array unset ::env
    array set ::env $saved
    set status 0
    if {$failed} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $::errorCode}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# means over whole periods

test chopbench-1.1 {a level with its triangle ripple averages to the level over two periods} -body {
    format %.9f [amp::window_mean [wave {0.25 0.25 0.25} 0.1] 1 0 2 $period]
} -result 0.250000000

test chopbench-1.2 {one period off the start averages to its own level} -body {
    format %.9f [amp::window_mean [wave {0.25 -0.125 0.25} 0.1] 1 $period 1 $period]
} -result -0.125000000

test chopbench-1.3 {the triangle alone averages to zero, the ripple's mean drops out} -body {
    expr {abs([amp::window_mean [wave {0 0 0 0} 0.3] 1 [expr {2 * $period}] 2 $period]) < 1e-12}
} -result 1

test chopbench-1.4 {a window of two and a half periods is refused} -body {
    amp::window_mean [wave {0 0 0 0} 0.1] 1 0 2.5 $period
} -returnCodes error -result {a window of 2.5 periods is not a whole number of periods}

test chopbench-1.5 {a window of no periods is refused} -body {
    amp::window_mean [wave {0 0} 0.1] 1 0 0 $period
} -returnCodes error -match glob -result {a window of 0 periods*}

test chopbench-1.6 {a window past the end of the run is refused} -body {
    amp::window_mean [wave {0 0} 0.1] 1 $period 2 $period
} -returnCodes error -match glob -result {time * s is outside the run}

# offset, gain and the settling rule

test chopbench-2.1 {equal groups: the offset is the second group over the gain} -body {
    set values [amp::figures [wave [levels 0.5e-3 0.5e-3 100.5e-3] 0.05 4e-6 $tone] [params]]
    list {*}[pick $values {offset_uv offset_signed_uv gain}] \
        [expr {[dict get $values drift_uv] < 1e-6}] [expr {[dict get $values gain_error_pct] < 1e-6}]
} -result {offset_uv 5 offset_signed_uv 5 gain 100 1 1}

test chopbench-2.2 {a negative offset prints its magnitude and keeps its sign} -body {
    pick [amp::figures [wave [levels -0.5e-3 -0.5e-3 99.5e-3] 0.05 4e-6 $tone] [params]] {offset_uv offset_signed_uv gain}
} -result {offset_uv 5 offset_signed_uv -5 gain 100}

test chopbench-2.3 {groups 0.98 uV apart at the input, the first lower: the offset stands} -body {
    pick [amp::figures [wave [levels 0.402e-3 0.5e-3 100.5e-3] 0.05 4e-6 $tone] [params]] {offset_uv drift_uv} 4
} -result {offset_uv 5 drift_uv 0.98}

test chopbench-2.4 {groups 1.02 uV apart, the first lower: vdd over the gain stands in} -body {
    pick [amp::figures [wave [levels 0.398e-3 0.5e-3 100.5e-3] 0.05 4e-6 $tone] [params]] {offset_uv drift_uv} 5
} -result {offset_uv 12000 drift_uv 1.02}

test chopbench-2.5 {groups 0.98 uV apart, the first higher: the offset stands} -body {
    pick [amp::figures [wave [levels 0.598e-3 0.5e-3 100.5e-3] 0.05 4e-6 $tone] [params]] {offset_uv drift_uv} 4
} -result {offset_uv 5 drift_uv 0.98}

test chopbench-2.6 {groups 1.02 uV apart, the first higher: vdd over the gain stands in} -body {
    pick [amp::figures [wave [levels 0.602e-3 0.5e-3 100.5e-3] 0.05 4e-6 $tone] [params]] {offset_uv drift_uv} 5
} -result {offset_uv 12000 drift_uv 1.02}

test chopbench-2.7 {a gain of 0.5 is bounded at 1, so the offset reads the whole output} -body {
    pick [amp::figures [wave [levels 0.5e-3 0.5e-3 1e-3] 0 4e-6 $tone] [params]] {offset_uv gain}
} -result {offset_uv 500 gain 0.5}

test chopbench-2.8 {a gain of 2 is used as it is} -body {
    pick [amp::figures [wave [levels 0.5e-3 0.5e-3 2.5e-3] 0 4e-6 $tone] [params]] {offset_uv gain}
} -result {offset_uv 250 gain 2}

test chopbench-2.9 {a gain of 99 and a gain of 101 are both 1 % off} -body {
    list [pick [amp::figures [wave [levels 0 0 99e-3] 0 4e-6 $tone] [params]] gain_error_pct] \
        [pick [amp::figures [wave [levels 0 0 101e-3] 0 4e-6 $tone] [params]] gain_error_pct]
} -result {{gain_error_pct 1} {gain_error_pct 1}}

test chopbench-2.10 {the supply current is its mean over the offset groups} -body {
    pick [amp::figures [wave [levels 0 0 100e-3] 0 7.25e-6 $tone] [params]] idd_ua
} -result {idd_ua 7.25}

# the tone and the supply rejection

test chopbench-2.11 {a sine of 1 mV, the triangle and a level beside it read 1 mV} -body {
    format %.6f [expr {1e3 * [amp::tone [wave [levels 0 0 0.1] 0.05 4e-6 $tone] 1 220e-6 1 25e3 $period]}]
} -result 1.000000

test chopbench-2.12 {a cosine of 1 mV reads 1 mV as well} -body {
    set cosine [list 1e-3 25e3 180e-6 [expr {acos(-1) / 2}]]
    format %.6f [expr {1e3 * [amp::tone [wave [levels 0 0 0.1] 0.05 4e-6 $cosine] 1 220e-6 1 25e3 $period]}]
} -result 1.000000

test chopbench-2.13 {a tone window of one and a half periods is refused} -body {
    amp::tone [wave [levels 0 0 0.1] 0 4e-6 $tone] 1 220e-6 1.5 25e3 $period
} -returnCodes error -result {a window of 1.5 tone periods is not a whole number of periods}

test chopbench-2.14 {a tone whose period is not a whole number of clock periods is refused} -body {
    amp::tone [wave [levels 0 0 0.1] 0 4e-6 $tone] 1 220e-6 1 30e3 $period
} -returnCodes error -match glob -result {a window of 1.666* clock periods is not a whole number of clock periods}

test chopbench-2.15 {1 mV at the output with a gain of 100 is 10 uV at the input, 60 dB under 10 mV} -body {
    pick [amp::figures [wave [levels 0 0 100e-3] 0.05 4e-6 $tone] [params]] {psrr_db tone_uv}
} -result {psrr_db 60 tone_uv 10}

test chopbench-2.16 {half the tone is 6 dB more rejection, twice the gain 6 dB more too} -body {
    list [pick [amp::figures [wave [levels 0 0 100e-3] 0.05 4e-6 {0.5e-3 25e3 180e-6 0}] [params]] psrr_db 5] \
        [pick [amp::figures [wave [levels 0 0 200e-3] 0.05 4e-6 $tone] [params]] psrr_db 5]
} -result {{psrr_db 66.021} {psrr_db 66.021}}

test chopbench-2.17 {an output of exact zeros in the tone's window fails} -body {
    set rows [wave [levels 0 0 100e-3] 0]
    set flat [lmap row $rows {expr {[lindex $row 0] >= 219.99e-6 && [lindex $row 0] <= 260.01e-6 ? [list [lindex $row 0] 0.0 4e-6] : $row}}]
    amp::figures $flat [params]
} -returnCodes error -match glob -result {no component at 25000* Hz in the output}

# tables and decks that must fail

foreach {number file message} {
    1 missing.dat {no table *missing.dat}
    2 empty.dat {*holds fewer than two rows}
    3 one_row.dat {*holds fewer than two rows}
    4 garbled_nan.dat {*line 2: "nan" is not a finite number}
    5 garbled_word.dat {*line 2: "volts" is not a finite number}
    6 garbled_columns.dat {*line 2: 3 columns, not 4}
    7 backwards.dat {*line 3: time runs backwards}
    8 times_differ.dat {*line 2: the two time columns differ}
} {
    test chopbench-3.$number "the table $file fails" -body {
        amp::read_table $cases/$file
    } -returnCodes error -match glob -result $message
}

test chopbench-3.9 {a deck that sets no step fails} -body {
    amp::read_params $cases/deck_no_step.sp
} -returnCodes error -match glob -result {*sets no step}

test chopbench-3.10 {a group of 2.5 periods in the deck fails} -body {
    amp::read_params $cases/deck_half_count.sp
} -returnCodes error -match glob -result {*ngroup = 2.5 is not a count of periods}

test chopbench-3.11 {a missing deck fails} -body {
    amp::read_params $cases/no_such_deck.sp
} -returnCodes error -match glob -result {no deck *}

test chopbench-3.12 {a run cut off before its gain group fails} -body {
    amp::figures [wave [lrange [levels 0 0 0.1] 0 14] 0 4e-6 $tone] [params]
} -returnCodes error -match glob -result {time * s is outside the run}

test chopbench-3.13 {the numbers of a deck, with and without a scale} -body {
    lmap text {20u 1.5meg 3 .5m 2e-3k} {format %.6g [amp::number $text]}
} -result {2e-05 1.5e+06 3 0.0005 2}

test chopbench-3.14 {a number with a stray unit fails} -body {
    amp::number 20us
} -returnCodes error -result {not a number: "20us"}

# the post scripts as signoff runs them

test chopbench-4.1 {amp.tcl in a folder without a table exits 1} -body {
    file mkdir $folder/bare
    script cells/chopper/benches/amp.tcl [list $folder/bare]
} -match glob -result {1 {amp: no table *}}

test chopbench-4.2 {amp.tcl with neither a folder nor SIGNOFF_DIR exits 2} -body {
    script cells/chopper/benches/amp.tcl {} {SIGNOFF_DIR {}}
} -result {2 {amp: SIGNOFF_DIR is not set}}

test chopbench-4.3 {powerup.tcl in a folder without a table exits 1} -body {
    script cells/chopper/benches/powerup.tcl [list $folder/bare]
} -match glob -result {1 {powerup: no table *}}

# the decks on stand-in cells

test chopbench-5.1 {amp.sp on a stand-in of gain 100, +5 uV and 2 mV a volt of supply reads all three, and its 3 uA} -body {
    set run [stub_run cells/chopper/benches/amp.sp stub_amp.spice amp]
    lassign [script cells/chopper/benches/amp.tcl [list $run]] status output
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set values $name $value
    }
    list $status [pick $values {offset_uv offset_signed_uv gain idd_ua psrr_db} 4]
} -result {0 {offset_uv 5 offset_signed_uv 5 gain 100 idd_ua 3 psrr_db 93.98}}

test chopbench-5.2 {amp.sp on a stand-in of reversed sense reads a negative gain and no small offset} -body {
    set run [stub_run cells/chopper/benches/amp.sp stub_amp_reversed.spice amp_reversed]
    set values [amp::figures [amp::read_table $run/amp.dat] [amp::read_params $run/run.sp]]
    list [format %.4g [dict get $values gain]] [expr {[dict get $values offset_uv] > 10}]
} -result {-100 1}

# With a 40 us time constant and 20 us periods, period k after rst falls
# lies 0.787 exp(-k/2) of the step under the final level: within 1 % (the
# 10 uV row at 1 mV in) from k = 9 and within 0.1 % (1 uV) from k = 14.
test chopbench-5.3 {powerup.sp on a stand-in that settles with 40 us} -body {
    set run [stub_run cells/chopper/benches/powerup.sp stub_powerup.spice powerup]
    pick [powerup::figures [amp::read_table $run/powerup.dat] [powerup::read_params $run/run.sp]] \
        {settle_row_us settle_1uv_us periods_after_rst gain} 4
} -result {settle_row_us 280 settle_1uv_us 380 periods_after_rst 14 gain 100}

test chopbench-5.4 {the settling rule on means that never settle fails} -body {
    powerup::settled_at {0 2e-3 0 2e-3} 0 10e-6 100 $period
} -returnCodes error -match glob -result {the last period is not within 10 uV*}

test chopbench-5.5 {the settling rule on means that fall and on means that rise} -body {
    lmap means {{5e-3 2e-3 1.5e-3 0.5e-3 0} {-5e-3 -2e-3 -1.5e-3 -0.5e-3 0}} {
        format %.6g [powerup::settled_at $means 0 10e-6 100 $period]
    }
} -result {6e-05 6e-05}

# the design runs' reader

test chopbench-6.1 {the figures of a run's log, numbers only, negative ones kept} -body {
    study::printed $cases/headroom_run.txt
} -result {vgn 0.424 vgb 6.45e-01 bias_feed_margin -0.004}

test chopbench-6.2 {a missing log fails} -body {
    study::printed $cases/no_such_run.txt
} -returnCodes error -match glob -result {no log *}

# the known-input checks' deck copies, on the stand-in of gain 100 and +5 uV

set known::folder $folder/known
set stub_source [file dirname [stub_run cells/chopper/benches/amp.sp stub_amp.spice known_source]/run.sp]
close [open $stub_source/cells.spice w]

test chopbench-7.1 {20 uV at the bridge moves the offset by +20 uV, its ends swapped by -20 uV} -body {
    lmap {name params} {base {} plus {vdc 20u} swapped {vdc -20u}} {
        format %.3f [dict get [known::variant $stub_source $name $params] offset_signed_uv]
    }
} -result {5.000 25.000 -15.000}

test chopbench-7.2 {10 uV at 1 kHz with no ripple reads 60 dB} -body {
    format %.2f [dict get [known::variant $stub_source tone {rippleon 0 vsig 10u}] psrr_db]
} -result 60.00

test chopbench-7.3 {the finer copy runs a quarter of the step at reltol 1e-4 and reads the same} -body {
    set values [known::variant $stub_source finer {} 1]
    set handle [open $known::folder/finer/run.sp]
    set text [read $handle]
    close $handle
    list [regexp -line {^\.tran \{period/800\} \{tstop\}$} $text] [regexp -line {^\.options reltol=1e-4$} $text] \
        [format %.3f [dict get $values offset_signed_uv]]
} -result {1 1 5.000}

test chopbench-7.4 {a deck without the bench's .tran line can't be refined} -setup {
    file mkdir $folder/no_tran
    close [open $folder/no_tran/cells.spice w]
    set handle [open $folder/no_tran/run.sp w]
    puts $handle "title\n.tran 1u 1m\n.end"
    close $handle
} -body {
    known::variant $folder/no_tran finer {} 1
} -returnCodes error -match glob -result {no .tran line to refine in *}

test chopbench-7.5 {a deck without .end fails} -setup {
    file mkdir $folder/no_end
    close [open $folder/no_end/cells.spice w]
    set handle [open $folder/no_end/run.sp w]
    puts $handle "title\n.tran {period/200} {tstop}"
    close $handle
} -body {
    known::variant $folder/no_end base {}
} -returnCodes error -match glob -result {no .end in *}

test chopbench-7.6 {the agreement check just inside and just outside its tolerance, on either side} -body {
    lmap value {20.99 21.01 19.01 18.99} {known::check test $value 20 1 uV}
} -output {*} -match glob -result {0 1 0 1}

cleanupTests
