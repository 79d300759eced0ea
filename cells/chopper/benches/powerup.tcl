# Settling figures of the powerup bench; run by signoff as its post script:
# powerup.tcl [FOLDER]

source [file join [file dirname [file normalize [info script]]] amp.tcl]

namespace eval powerup {
    # the offset row, and the settling rule of the amp bench, at the input
    variable row 10e-6
    variable fine 1e-6
    variable last_periods 4
}

proc powerup::read_params {path} {
    return [amp::deck_params $path {period nrst nrun vin} {nrst nrun}]
}

# Start of the first period from which every period's mean stays within
# limit (at the input) of the final level, in s from the first of the means.
proc powerup::settled_at {means final limit gain period} {
    set time [expr {[llength $means] * $period}]
    for {set index [expr {[llength $means] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $means $index] - $final) / $gain > $limit} {
            break
        }
        set time [expr {$index * $period}]
    }
    if {$time >= [llength $means] * $period} {
        error "the last period is not within [format %g [expr {$limit * 1e6}]] uV of the final level"
    }
    return $time
}

proc powerup::figures {rows params} {
    variable row
    variable fine
    variable last_periods
    dict with params {}
    set count [expr {int(round($nrst + $nrun))}]
    if {$nrun < 2 * $last_periods} {
        error "a run of $nrun periods after rst is too short"
    }
    set means {}
    for {set index [expr {int(round($nrst))}]} {$index < $count} {incr index} {
        lappend means [amp::window_mean $rows 1 [expr {$index * $period}] 1 $period]
    }
    set final [amp::window_mean $rows 1 [expr {($count - $last_periods) * $period}] $last_periods $period]
    set gain [expr {$final / $vin}]
    if {$gain < 1.0} {
        error "the output settled at a gain of $gain"
    }
    set release [expr {$nrst * $period}]
    set tail $means
    set row_time [expr {$release + [settled_at $tail $final $row $gain $period]}]
    set fine_time [expr {$release + [settled_at $tail $final $fine $gain $period]}]
    return [dict create settle_row_us [expr {$row_time * 1e6}] settle_1uv_us [expr {$fine_time * 1e6}] \
        periods_after_rst [expr {round(($fine_time - $release) / $period)}] gain $gain]
}

proc powerup::main {arguments} {
    set folder [lindex $arguments 0]
    if {$folder eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            puts stderr "powerup: SIGNOFF_DIR is not set"
            exit 2
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {[catch {
        figures [amp::read_table [file join $folder powerup.dat]] [read_params [file join $folder run.sp]]
    } values]} {
        puts stderr "powerup: $values"
        exit 1
    }
    dict for {name value} $values {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    powerup::main $::argv
}
