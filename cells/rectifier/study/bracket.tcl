# Long free runs of a rectifier tile under its 100 MOhm load, one started
# below and one above a stored operating point (architecture, "Benches";
# design review R4). Outside CI: `make bracket`.
#
#   tclsh cells/rectifier/study/bracket.tcl run CELL FREQ SIDE FACTOR CYCLES RESULT [OP_FILE]
#
# run by signoff sim as a command bench (study/bracket.toml written by
# `make bracket`), so the netlist is signoff's extraction at the corner.
# SIDE is below or above; every node of the stored point is scaled by
# FACTOR (below 1 for below, above 1 for above). Prints and writes the mean
# of every storage node over each window of `window` cycles.

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval bracket {
    variable window 2000
    # output points a cycle (interpolated); the solver's step is the bench's
    variable points_per_cycle 8
}

proc bracket::deck {cell header netlist amp freq storage_start pump_start cycles} {
    variable window
    variable points_per_cycle
    if {$cycles % $window} {
        error "deck: $cycles cycles is not a whole number of windows of $window"
    }
    set lines [runs::free_deck "$cell long free run under load at $amp V, $freq Hz" $cell $header $netlist \
        $amp $freq $storage_start $pump_start [dict get $bench::reltol $cell]]
    lappend lines {*}[bench::timing $freq $bench::steps_per_cycle $cycles $points_per_cycle]
    set count [expr {$window * $points_per_cycle}]
    for {set w 0} {$w < $cycles / $window} {incr w} {
        set first [expr {$w * $count}]
        set last [expr {$first + $count - 1}]
        set n 0
        foreach node [dict get [bench::chain $cell] storage] {
            incr n
            lappend lines "let s_w${w}_n$n = mean(v($node)\[$first,$last\])" "print s_w${w}_n$n"
        }
    }
    lappend lines "let finished = 1" "print finished" ".endc" ".end"
    return [join $lines \n]\n
}

proc bracket::parse {text stages windows} {
    set values [bench::values $text {^(s_w\d+_n\d+|finished)$}]
    set means {}
    for {set w 0} {$w < $windows} {incr w} {
        set row {}
        for {set n 1} {$n <= $stages} {incr n} {
            if {![dict exists $values s_w${w}_n$n]} {
                error "parse: no value for s_w${w}_n$n"
            }
            lappend row [dict get $values s_w${w}_n$n]
        }
        lappend means $row
    }
    return $means
}

proc bracket::run {cell freq side factor cycles result {op_file {}}} {
    variable window
    if {$side eq "below" && $factor >= 1 || $side eq "above" && $factor <= 1 || $side ni {below above}} {
        error "run: side $side does not fit factor $factor"
    }
    set corner $::env(SIGNOFF_CORNER)
    if {$op_file eq {}} {
        set op_file [bench::op_path $cell $corner $freq]
    }
    set op [bench::read_op $op_file]
    if {[dict get $op sizing] ne [bench::sizing_line $cell]} {
        error "run: the operating point was made for other sizes"
    }
    set amp [dict get $bench::amplitude $cell]
    set storage [lmap level [dict get $op storage] {expr {$level * $factor}}]
    set pump [lmap level [dict get $op pump] {expr {$level * $factor}}]
    set base [file join $::env(SIGNOFF_DIR) "${cell}_$side"]
    runs::write_file $base.sp [deck $cell $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $amp $freq $storage $pump $cycles]
    set started [clock seconds]
    set text [bench::run_ngspice $base.sp $base.log]
    set stages [llength $storage]
    set means [parse $text $stages [expr {$cycles / $window}]]
    runs::write_file $result [list cell $cell corner $corner freq $freq side $side factor $factor cycles $cycles \
        window $window op_file $op_file op_vout [lindex [dict get $op storage] end] start_vout [lindex $storage end] \
        means $means wall_s [expr {[clock seconds] - $started}]]\n
    set last [lindex $means end]
    puts [format "end_vout = %.6f" [lindex $last end]]
    puts [format "last_change = %.3e" [expr {[lindex $last end] - [lindex $means end-1 end]}]]
}

# `make bracket`: the two runs of one cell, corner and band edge, each
# through signoff sim in its own run folder, both at once
proc bracket::drive {cell corner freq cycles} {
    set started {}
    foreach {side factor} {below 0.95 above 1.05} {
        set name "bracket-$cell-$corner-[runs::mhz $freq]-$side"
        set result build/bracket/[runs::name $cell $corner $freq]_$side.tcl
        runs::write_file build/bracket/$name.toml [runs::config cells/rectifier/study/bracket.tcl $name bracket $cell \
            "tclsh cells/rectifier/study/bracket.tcl run $cell $freq $side $factor $cycles $result" 900]\n
        lappend started [open "|/usr/bin/time -v signoff sim build/bracket/$name.toml bracket --corner $corner --samples 0 2>@1" r]
    }
    foreach channel $started {
        puts [read $channel]
        close $channel
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $argv 0] eq "drive" && [llength $argv] == 5} {
        bracket::drive {*}[lrange $argv 1 end]
        exit 0
    }
    if {[llength $argv] ni {7 8} || [lindex $argv 0] ne "run"} {
        puts stderr "usage: bracket.tcl run CELL FREQ SIDE FACTOR CYCLES RESULT \[OP_FILE\]\n       bracket.tcl drive CELL CORNER FREQ CYCLES"
        exit 2
    }
    runs::environment bracket {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
    runs::attempt bracket {bracket::run {*}[lrange $argv 1 end]}
}
