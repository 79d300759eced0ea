# Figures of the amp bench from its waveform; run by signoff as the bench's
# post script: amp.tcl [FOLDER]

namespace eval amp {
    # both offset groups must agree within this at the input, V
    variable settled 1e-6
    variable nominal_gain 100
}

# rows {time vdiff idd} of the run's wrdata table {time vdiff time idd}
proc amp::read_table {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    set last -Inf
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 4} {
            error "$path line $number: [llength $row] columns, not 4"
        }
        foreach value $row {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "$path line $number: \"$value\" is not a finite number"
            }
        }
        lassign $row time vdiff time2 idd
        if {$time2 != $time} {
            error "$path line $number: the two time columns differ"
        }
        if {$time < $last} {
            error "$path line $number: time runs backwards"
        }
        set last $time
        lappend rows [list $time $vdiff $idd]
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

# The values that a run's deck sets with .param, for the names asked; each
# of counts must be a whole count of periods.
proc amp::deck_params {path names counts} {
    if {![file readable $path]} {
        error "no deck $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach {- body} [regexp -all -inline -line {^\.param (.*)$} $text] {
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^\s{}]+)(?=\s|$)} $body] {
            dict set params [string tolower $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path sets no $name"
        }
        dict set params $name [number [dict get $params $name]]
    }
    foreach name $counts {
        set value [dict get $params $name]
        if {$value != round($value) || $value < 1} {
            error "$path: $name = $value is not a count of periods"
        }
    }
    return [dict filter $params key {*}$names]
}

proc amp::read_params {path} {
    return [deck_params $path {vdd period nrst nsettle ngroup nstep step fripple ripple nsettle_ripple nripple} \
        {nrst nsettle ngroup nstep nsettle_ripple nripple}]
}

# a SPICE number with its scale suffix
proc amp::number {text} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?$} $text -> value suffix]} {
        error "not a number: \"$text\""
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# column (1 vdiff, 2 idd) at time t, linear between the simulator's points
proc amp::at {rows column t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $low 0] || $t > [lindex $rows $high 0]} {
        error "time $t s is outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rows $low] t0
    lassign [lindex $rows $high] t1
    set y0 [lindex $rows $low $column]
    set y1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean of a column over count whole periods from start, by the trapezoid
# rule on the simulator's points.
proc amp::window_mean {rows column start count period} {
    if {$count < 1 || $count != round($count)} {
        error "a window of $count periods is not a whole number of periods"
    }
    set stop [expr {$start + $count * $period}]
    set area 0.0
    set time $start
    set value [at $rows $column $start]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set y [lindex $row $column]
        set area [expr {$area + ($t - $time) * ($value + $y) / 2}]
        set time $t
        set value $y
    }
    set y [at $rows $column $stop]
    set area [expr {$area + ($stop - $time) * ($value + $y) / 2}]
    return [expr {$area / ($stop - $start)}]
}

# Amplitude of the component at frequency of a column, over count whole
# periods of it from start, by the trapezoid rule on the products. The
# window must also hold whole clock periods, so the chopper's ripple drops out.
proc amp::tone {rows column start count frequency clock} {
    if {$count < 1 || $count != round($count)} {
        error "a window of $count tone periods is not a whole number of periods"
    }
    set length [expr {$count / $frequency}]
    set clocks [expr {$length / $clock}]
    if {abs($clocks - round($clocks)) > 1e-6 * $clocks} {
        error "a window of $clocks clock periods is not a whole number of clock periods"
    }
    set stop [expr {$start + $length}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set time $start
    set value [at $rows $column $start]
    set samples {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t > $start && $t < $stop} {
            lappend samples $t [lindex $row $column]
        }
    }
    lappend samples $stop [at $rows $column $stop]
    foreach {t y} $samples {
        set step [expr {$t - $time}]
        set in_phase [expr {$in_phase + $step * ($value * cos($omega * $time) + $y * cos($omega * $t)) / 2}]
        set quadrature [expr {$quadrature + $step * ($value * sin($omega * $time) + $y * sin($omega * $t)) / 2}]
        set time $t
        set value $y
    }
    return [expr {2 / $length * hypot($in_phase, $quadrature)}]
}

# Figures from the waveform and the deck's counts. An offset that moved by
# more than amp::settled between its two groups is not printed: the largest
# offset the output can show, vdd over the gain, stands in its place.
proc amp::figures {rows params} {
    variable settled
    variable nominal_gain
    dict with params {}
    set first [expr {($nrst + $nsettle) * $period}]
    set second [expr {$first + $ngroup * $period}]
    set ripple_start [expr {$second + $ngroup * $period + $nsettle_ripple / $fripple}]
    set ripple_clocks [expr {($nsettle_ripple + $nripple) / $fripple / $period}]
    if {abs($ripple_clocks - round($ripple_clocks)) > 1e-6 * $ripple_clocks} {
        error "the ripple's $ripple_clocks clock periods are not a whole number"
    }
    set last [expr {$second + ($ngroup + round($ripple_clocks) + $nstep) * $period}]
    set mean1 [window_mean $rows 1 $first $ngroup $period]
    set mean2 [window_mean $rows 1 $second $ngroup $period]
    set mean3 [window_mean $rows 1 $last $ngroup $period]
    set gain [expr {($mean3 - $mean2) / $step}]
    set bound [expr {max($gain, 1.0)}]
    set drift [expr {abs($mean2 - $mean1) / $bound}]
    set offset [expr {$mean2 / $bound}]
    if {$drift <= $settled} {
        set printed [expr {abs($offset) * 1e6}]
    } else {
        set printed [expr {$vdd / $bound * 1e6}]
    }
    set idd [expr {([window_mean $rows 2 $first $ngroup $period] + [window_mean $rows 2 $second $ngroup $period]) / 2}]

    # supply rejection: the tone at the input against the ripple's amplitude
    set output [tone $rows 1 $ripple_start $nripple $fripple $period]
    if {$output <= 0} {
        error "no component at $fripple Hz in the output"
    }
    set psrr [expr {20 * log10($ripple / ($output / $bound))}]
    return [dict create offset_uv $printed offset_signed_uv [expr {$offset * 1e6}] \
        drift_uv [expr {$drift * 1e6}] gain $gain \
        gain_error_pct [expr {abs($gain / $nominal_gain - 1) * 100}] idd_ua [expr {$idd * 1e6}] \
        psrr_db $psrr tone_uv [expr {$output / $bound * 1e6}]]
}

proc amp::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: amp.tcl \[FOLDER\]"
        exit 2
    }
    set folder [lindex $arguments 0]
    if {$folder eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            puts stderr "amp: SIGNOFF_DIR is not set"
            exit 2
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {[catch {
        figures [read_table [file join $folder amp.dat]] [read_params [file join $folder run.sp]]
    } values]} {
        puts stderr "amp: $values"
        exit 1
    }
    dict for {name value} $values {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    amp::main $::argv
}
