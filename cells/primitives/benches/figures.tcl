# Figures of the primitive benches from the tables their decks write; run by
# signoff as each bench's post script: figures.tcl BENCH [FOLDER]

namespace eval figures {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]
    variable sizes [file join $root cells primitives sizes.tcl]
}

proc figures::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# rows of a wrdata table, each of columns finite numbers
proc figures::read_table {path columns} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set text [read_file $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "$path line $number: [llength $row] columns, not $columns"
        }
        foreach value $row {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "$path line $number: \"$value\" is not a finite number"
            }
        }
        lappend rows $row
    }
    if {$rows eq {}} {
        error "$path holds no rows"
    }
    return $rows
}

# the one row of a table of one operating point or frequency
proc figures::only_row {rows what} {
    if {[llength $rows] != 1} {
        error "$what: [llength $rows] rows, not one"
    }
    return [lindex $rows 0]
}

# tgate: rows {scale level scale current scale drop}. The source that holds
# b above a carries a negative current while the gate conducts.
proc figures::tgate {rows} {
    set worst -1
    foreach row $rows {
        lassign $row - level - current - drop
        if {$drop <= 0} {
            error "tgate: drop of [format %.4g $drop] V at level [format %.4g $level] V; b must be above a"
        }
        if {$current >= 0} {
            error "tgate: current [format %.4g $current] A at level [format %.4g $level] V flows against the drop"
        }
        set ron [expr {$drop / -$current / 1e3}]
        if {$ron > $worst} {
            set worst $ron
            set at $level
        }
    }
    return [dict create ron_kohm $worst level_v $at]
}

# pair: one row {scale v(g1) scale v(g2) scale ihalf}
proc figures::pair {rows} {
    lassign [only_row $rows pair] - g1 - g2 - ihalf
    if {$ihalf <= 0} {
        error "pair: design current [format %.4g $ihalf] A"
    }
    set offset [expr {($g1 - $g2) * 1e3}]
    return [dict create offset_mv [expr {abs($offset)}] offset_signed_mv $offset \
        g1_v $g1 g2_v $g2]
}

# mirror: one row {scale iout scale iref scale v(ref)}
proc figures::mirror {rows} {
    lassign [only_row $rows mirror] - iout - iref - ref
    if {$iref <= 0} {
        error "mirror: reference current [format %.4g $iref] A"
    }
    if {$iout <= 0} {
        error "mirror: output current [format %.4g $iout] A flows into the mirror"
    }
    set error [expr {($iout - $iref) / $iref * 100}]
    return [dict create error_pct [expr {abs($error)}] error_signed_pct $error \
        iout_ua [expr {$iout * 1e6}] ref_v $ref]
}

# capacitance seen by an AC source from the imaginary part of its current
proc figures::capacitance {im freq amp} {
    return [expr {-$im / (2 * acos(-1) * $freq * $amp)}]
}

# mim: one row {freq re_a im_a freq re_b im_b} from each AC run, a driven
# in the first and b in the second
proc figures::mim {rows_a rows_b units_a units_b {amp 1e-3}} {
    lassign [only_row $rows_a "mim, a driven"] freq_a - im_aa - - im_ab
    lassign [only_row $rows_b "mim, b driven"] freq_b - - - - im_bb
    if {$freq_a <= 0 || $freq_a != $freq_b} {
        error "mim: frequencies $freq_a and $freq_b Hz"
    }
    if {$units_a < 1 || $units_b < 1} {
        error "mim: unit counts $units_a and $units_b"
    }
    set c_a [capacitance $im_aa $freq_a $amp]
    set c_b [capacitance $im_bb $freq_b $amp]
    # the current that the driven a sends into b's source leaves b's plate
    set c_ab [expr {-[capacitance $im_ab $freq_a $amp]}]
    if {$c_a <= 0 || $c_b <= 0} {
        error "mim: capacitances [format %.4g $c_a] and [format %.4g $c_b] F; a current lags its voltage"
    }
    set error [expr {(($c_a / $c_b) / (double($units_a) / $units_b) - 1) * 100}]
    return [dict create ratio_error_pct [expr {abs($error)}] ratio_signed_pct $error \
        c_a_ff [expr {$c_a * 1e15}] c_b_ff [expr {$c_b * 1e15}] c_ab_ff [expr {$c_ab * 1e15}]]
}

# generator parameters of a primitive cell, from sizes.tcl
proc figures::params {cell} {
    variable sizes
    if {[info commands ::primitives::cell] eq {}} {
        namespace eval :: [list source $sizes]
    }
    return [dict get [::primitives::cell $cell] params]
}

# unit counts {A B} of a MiM array cell
proc figures::mim_units {cell} {
    set text [join [dict get [params $cell] assignment] ""]
    return [list [regexp -all {A} $text] [regexp -all {B} $text]]
}

# figures of one run folder
proc figures::measure {bench folder} {
    switch -- $bench {
        tgate {
            return [tgate [read_table [file join $folder tgate.dat] 6]]
        }
        pair {
            return [pair [read_table [file join $folder pair.dat] 6]]
        }
        mirror {
            return [mirror [read_table [file join $folder mirror.dat] 6]]
        }
        mim {
            lassign [mim_units mim_array] units_a units_b
            return [mim [read_table [file join $folder mim_a.dat] 6] \
                [read_table [file join $folder mim_b.dat] 6] $units_a $units_b]
        }
        default {
            error "no bench named '$bench'"
        }
    }
}

proc figures::main {arguments} {
    if {[llength $arguments] ni {1 2}} {
        puts stderr "usage: figures.tcl BENCH \[FOLDER\]"
        exit 2
    }
    lassign $arguments bench folder
    if {$folder eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            puts stderr "figures: SIGNOFF_DIR is not set"
            exit 2
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {[catch {measure $bench $folder} values]} {
        puts stderr "figures: $values"
        exit 1
    }
    dict for {name value} $values {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    figures::main $::argv
}
