package require tcltest 2
namespace import ::tcltest::*

# Tests of the crossings outside CI (cells/rectifier/study/crossings.tcl), without simulation

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells rectifier study crossings.tcl]
set cases [file join $root tests cases crossings]
set work [file join $root build test crossings]
file delete -force $work
file mkdir $work

proc case {name} {
    file join $::cases $name
}

proc rows {} {
    crossings::limits [file join $::root signoff rectifier.limits.toml] {vout8 cp8 vout16 cp16}
}

# the corners
test crossings-corner-1.1 {the corners are the six that CI does not run} -body {
    lsort [dict keys $crossings::corners]
} -result {ff_cold fs_cold fs_hot sf_cold sf_hot ss_hot}

test crossings-corner-1.2 {each process at the temperature CI leaves out, and fs and sf at both} -body {
    lsort [lmap {name entry} $crossings::corners {list [dict get $entry process] [dict get $entry temp]}]
} -result {{ff -40} {fs -40} {fs 85} {sf -40} {sf 85} {ss 85}}

test crossings-corner-1.3 {cold corners take high passives and 1.08 V, hot ones low and 1.32 V} -body {
    set wrong {}
    dict for {name entry} $crossings::corners {
        set expected [expr {[dict get $entry temp] < 0 ? {high high 1.08} : {low low 1.32}}]
        if {[list [dict get $entry res] [dict get $entry cap] [dict get $entry vdd]] ne $expected} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test crossings-corner-1.4 {no corner of the limits file is run again} -body {
    set handle [open [file join $root signoff rectifier.limits.toml]]
    set text [read $handle]
    close $handle
    set clash {}
    foreach {match name} [regexp -all -inline {\[\[corner\]\]\s*name = "([^"]+)"} $text] {
        if {[dict exists $crossings::corners $name]} {
            lappend clash $name
        }
    }
    list [expr {[llength [regexp -all -inline {\[\[corner\]\]} $text]] == 3}] $clash
} -result {1 {}}

test crossings-corner-1.5 {the configuration carries every corner with its passives} -body {
    set text [crossings::config_text crossings-test rect8 true 1]
    lmap {match name process res} [regexp -all -inline {\[\[corner\]\]\nname = "(\w+)"\nprocess = "(\w+)"\nvdd = [0-9.]+\ntemp = -?\d+\nres = "(\w+)"} $text] {
        list $name $process $res
    }
} -result {{ss_hot ss low} {ff_cold ff high} {fs_cold fs high} {fs_hot fs low} {sf_cold sf high} {sf_hot sf low}}

test crossings-corner-1.6 {the band edges are those of the rows} -body {
    set crossings::frequencies
} -result {860e6 960e6}

# the proof of each crossing
test crossings-method-2.1 {the slow and cold pfet corner is proven held, the others free} -body {
    list [crossings::method rect8 sf_cold] [crossings::method rect16 sf_cold] \
        [crossings::method rect8 fs_cold] [crossings::method rect16 ss_hot]
} -result {held held free free}

test crossings-method-2.2 {rect8_nvt has no held proof} -body {
    crossings::method rect8_nvt sf_cold
} -result free

test crossings-method-2.3 {every free crossing has a deficit} -body {
    set missing {}
    foreach cell {rect8 rect16 rect8_nvt} {
        foreach corner [dict keys $crossings::corners] {
            if {[crossings::method $cell $corner] eq "free" && ![dict exists $crossings::deficit $cell $corner]} {
                lappend missing ${cell}_$corner
            }
        }
    }
    set missing
} -result {}

test crossings-path-2.4 {points and results are kept under build/crossings} -body {
    list [crossings::point_path rect8 sf_cold 860e6] [crossings::point_path rect16 ss_hot 960e6] \
        [crossings::result_path rect8 ff_cold 960e6]
} -result {build/crossings/points/sf_cold/rect8-860.held build/crossings/points/ss_hot/rect16-960.op build/crossings/results/rect8_ff_cold_960.log}

test crossings-start-2.5 {a new search starts from the stored point of the nearest CI corner} -setup {
    set saved $crossings::folder
    set crossings::folder [file join $work empty]
} -body {
    list [file tail [crossings::start_of rect8 fs_hot 860e6]] [file tail [crossings::start_of rect16 sf_cold 960e6]]
} -cleanup {
    set crossings::folder $saved
} -result {rect8_ff_hot_860.op rect16_ss_cold_960.held}

test crossings-start-2.6 {a search that was stopped goes on from its extrapolation} -setup {
    set saved $crossings::folder
    set crossings::folder $work
    file mkdir [file join $work points ss_hot]
    close [open [file join $work points ss_hot rect8-860.op.next] w]
} -body {
    crossings::start_of rect8 ss_hot 860e6
} -cleanup {
    set crossings::folder $saved
} -result [file join $work points ss_hot rect8-860.op.next]

test crossings-command-2.7 {the point is found by op.tcl and proven by this script} -body {
    list [string match "*tclsh cells/rectifier/study/op.tcl held rect8 860e6 *" [crossings::command held rect8 sf_cold 860e6]] \
        [crossings::command prove rect8 ff_cold 960e6]
} -result {1 {tclsh cells/rectifier/study/crossings.tcl prove rect8 960e6 build/crossings/points/ff_cold/rect8-960.op}}

test crossings-command-2.8 {an unknown step fails} -body {
    crossings::command settle rect8 ff_cold 960e6
} -returnCodes error -result {command: unknown step "settle"}

# held states
test crossings-held-3.1 {a held state written at sf_cold says so, and only sf_cold reads it} -body {
    set path [file join $work rect8-860.held]
    set handle [open $path w]
    set levels {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6}
    puts -nonewline $handle [op::held_text rect8 sf_cold 860e6 0.375 [dict create source $levels storage $levels \
        drop {0 0 0 0 0 0 0 0.0016} pump {0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5} current_na {0 0 0 0 0 0 0 16}] "a test"]
    close $handle
    set refused [catch {bench::read_held $path ss_cold}]
    set held [bench::read_held $path sf_cold]
    set handle [open $path]
    gets $handle
    set second [gets $handle]
    close $handle
    list $refused [dict get $held corner] [lindex [dict get $held source] end] [string match "# held state at sf_cold:*" $second]
} -result {1 sf_cold 1.6000000 1}

# run logs
test crossings-log-4.1 {a free proof's figures are read} -body {
    crossings::read_log [case free.txt]
} -result {vout 3.44120 cp 0.48000 method free cpu_s 81.4}

test crossings-log-4.2 {a held proof is named as one} -body {
    dict get [crossings::read_log [case held.txt]] method
} -result held

test crossings-log-4.3 {a missing run log fails} -body {
    crossings::read_log [case none.txt]
} -returnCodes error -match glob -result {no run log */none.txt}

test crossings-log-4.4 {an empty run log fails} -body {
    crossings::read_log [case empty.txt]
} -returnCodes error -match glob -result {run log */empty.txt has no vout}

test crossings-log-4.5 {a garbled vout fails} -body {
    crossings::read_log [case garbled.txt]
} -returnCodes error -match glob -result {run log */garbled.txt: vout is not a number: "1.2O000"}

test crossings-log-4.6 {a log without cp fails} -body {
    crossings::read_log [case no_cp.txt]
} -returnCodes error -match glob -result {run log */no_cp.txt has no cp}

test crossings-log-4.7 {a log without the bench's note fails} -body {
    crossings::read_log [case no_note.txt]
} -returnCodes error -match glob -result {run log */no_note.txt has no note with the CPU seconds}

# the rows
test crossings-rows-5.1 {the limits are read from the limits file} -body {
    rows
} -result {vout8 {min 1.2} vout16 {min 1.2} cp8 {max 1.0} cp16 {max 1.0}}

test crossings-rows-5.2 {a row missing from the limits file fails} -body {
    crossings::limits [file join $root signoff rectifier.limits.toml] {vout8 vout32}
} -returnCodes error -match glob -result {limits: no row vout32 in *}

test crossings-rows-5.3 {vout just under its row fails} -body {
    crossings::judge rect8 [crossings::read_log [case vout_past.txt]] [rows]
} -result {{vout8 (vout 1.19999 < 1.2)}}

test crossings-rows-5.4 {vout just over its row passes} -body {
    crossings::judge rect8 [crossings::read_log [case vout_inside.txt]] [rows]
} -result {}

test crossings-rows-5.5 {cp just over its row fails, on rect16's row for rect16} -body {
    crossings::judge rect16 [crossings::read_log [case cp_past.txt]] [rows]
} -result {{cp16 (cp 1.00001 > 1.0)}}

test crossings-rows-5.6 {cp just under its row passes} -body {
    crossings::judge rect8 [crossings::read_log [case cp_inside.txt]] [rows]
} -result {}

test crossings-rows-5.7 {a proof that found no rising pair prints 0 V and fails} -body {
    crossings::judge rect8 [crossings::read_log [case unproven.txt]] [rows]
} -result {{vout8 (vout 0.00000 < 1.2)}}

test crossings-rows-5.8 {both rows failing are both named} -body {
    crossings::judge rect8 {vout 1.1 cp 1.1} [rows]
} -result {{vout8 (vout 1.1 < 1.2)} {cp8 (cp 1.1 > 1.0)}}

# the table
test crossings-report-6.1 {the table counts a failing row, a garbled log and a crossing not run} -setup {
    set saved $crossings::folder
    set crossings::folder $work
    file mkdir [file join $work results]
    foreach corner [dict keys $crossings::corners] {
        foreach mhz {860 960} {
            file copy -force [case free.txt] [file join $work results rect8_${corner}_$mhz.log]
        }
    }
    foreach mhz {860 960} {
        file copy -force [case held.txt] [file join $work results rect8_sf_cold_$mhz.log]
    }
    file copy -force [case vout_past.txt] [file join $work results rect8_ss_hot_960.log]
    file copy -force [case garbled.txt] [file join $work results rect8_sf_hot_860.log]
    file delete [file join $work results rect8_ff_cold_860.log]
} -body {
    crossings::report rect8
} -cleanup {
    set crossings::folder $saved
} -match regexp -output {rect8 +ss_hot +960 .*FAIL: vout8 \(vout 1.19999 < 1.2\)\n.*rect8 +ff_cold +860 .*FAIL: not run\n.*rect8 +sf_hot +860 .*FAIL: run log .* is not a number} -result 3

test crossings-report-6.2 {a crossing inside both rows passes} -setup {
    set saved $crossings::folder
    set crossings::folder $work
    file copy -force [case vout_inside.txt] [file join $work results rect8_ss_hot_960.log]
} -body {
    crossings::report rect8
} -cleanup {
    set crossings::folder $saved
} -match regexp -output {rect8 +ss_hot +960 +free +1.20001 +0.48000 +- +81.4 +pass\n} -result 2

test crossings-report-6.3 {a free proof where a held one is due fails} -setup {
    set saved $crossings::folder
    set crossings::folder $work
    file copy -force [case free.txt] [file join $work results rect8_sf_cold_960.log]
} -body {
    crossings::report rect8
} -cleanup {
    set crossings::folder $saved
} -match regexp -output {rect8 +sf_cold +960 +free .*FAIL: a free proof where a held one is due\n} -result 3

# steps left running by an earlier invocation
proc step_files {label pid rc} {
    file mkdir [file join $::work logs]
    set handle [open [file join $::work logs $label.pid] w]
    puts $handle $pid
    close $handle
    file delete [file join $::work logs $label.rc]
    if {$rc ne {}} {
        set handle [open [file join $::work logs $label.rc] w]
        puts $handle $rc
        close $handle
    }
}

test crossings-step-7.1 {a step whose shell is alive and has no exit status is waited for} -setup {
    set saved $crossings::folder
    set crossings::folder $work
    step_files rect8_ss_hot_860-point [pid] {}
} -body {
    crossings::step_alive rect8_ss_hot_860-point
} -cleanup {
    set crossings::folder $saved
} -result 1

test crossings-step-7.2 {a step with an exit status is not} -setup {
    set saved $crossings::folder
    set crossings::folder $work
    step_files rect8_ss_hot_860-point [pid] 0
} -body {
    list [crossings::step_alive rect8_ss_hot_860-point] [crossings::step_status rect8_ss_hot_860-point]
} -cleanup {
    set crossings::folder $saved
} -result {0 0}

test crossings-step-7.3 {nor is one whose shell is gone or whose pid file is garbled} -setup {
    set saved $crossings::folder
    set crossings::folder $work
    step_files rect8_ss_hot_860-point 999999999 {}
    step_files rect8_ss_hot_960-point 12x4 {}
} -body {
    list [crossings::step_alive rect8_ss_hot_860-point] [crossings::step_alive rect8_ss_hot_960-point] \
        [crossings::step_alive rect8_ff_cold_860-point]
} -cleanup {
    set crossings::folder $saved
} -result {0 0 0}

# the command line
test crossings-main-8.1 {a wrong argument exits with status 2 and the usage} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study crossings.tcl] -bogus} message options]
    list $code [lindex [dict get $options -errorcode] 2] [string match "*usage: crossings.tcl*" $message]
} -result {1 2 1}

test crossings-main-8.2 {a proof outside signoff stops at the environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set code [catch {exec tclsh [file join $root cells rectifier study crossings.tcl] prove rect8 860e6 none.op} message options]
    array set ::env $saved
    list $code [lindex [dict get $options -errorcode] 2] $message
} -result {1 2 {crossings: SIGNOFF_HEADER is not set}}

test crossings-main-8.3 {a proof with a word missing is refused with the usage} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study crossings.tcl] prove rect8 860e6} message options]
    list $code [lindex [dict get $options -errorcode] 2] $message
} -result {1 2 {usage: crossings.tcl prove CELL FREQ POINT}}

test crossings-main-8.4 {a proof on a kit's header that does not exist fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $work nokit.spice] SIGNOFF_NETLIST [file join $work nokit.spice] \
        SIGNOFF_DIR $work SIGNOFF_CORNER ss_hot]
} -body {
    set code [catch {exec tclsh [file join $root cells rectifier study crossings.tcl] prove rect8 860e6 \
        [file join $root cells rectifier op rect8_tt_860.op]} message options]
    list $code [lindex [dict get $options -errorcode] 2] $message
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
} -match glob -result {1 1 {crossings: missing file */nokit.spice}}

cleanupTests
