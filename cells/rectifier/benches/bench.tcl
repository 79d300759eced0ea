# Short bench of the rectifier (architecture, "Benches"): a free run under
# the 100 MOhm load from a stored operating point less a concave deficit,
# which prints as vout the mean vout of the first window of the first pair
# of windows in which every pump and storage node rises by more than the
# noise floor, or 0 V if no pair does. It also prints the input admittance
# from the fundamental of the current into rf.
#
#   tclsh cells/rectifier/benches/bench.tcl CELL [OPERATING_POINT]
#
# The operating point is cells/rectifier/op/CELL_CORNER_MHZ.op unless one is
# named (the bench tests name their own).
# run by signoff as a command bench (signoff/rectifier.toml), with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_FREQ set.

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]

    variable load 100e6

    # amplitude of each cell, V
    variable amplitude {rect8 0.375 rect16 0.3 rect8_nvt 0.375}

    # Counts of the run, in RF cycles and steps a cycle. The output is
    # interpolated onto steps_per_cycle points a cycle, so every mean and
    # the fundamental use points at fixed phases of the RF period.
    variable steps_per_cycle 40
    variable skip 50
    variable window 170
    variable windows 3
    # reltol of the free start by cell. rect16 takes 1e-4 since issue 11 (a
    # third less CPU than 1e-5); rect8 keeps 1e-5, because at 1e-4 its run
    # at a four times finer step moved the window means by 260 uV, over its
    # floor (make floor; doc/rectifier.md, "Noise floor and time step")
    variable reltol {rect8 1e-5 rect16 1e-4 rect8_nvt 1e-5}

    # Counts of a cell at one corner (or "sample") that differ from the
    # above. Where the margin is volts the runs are short: rect8 at tt and
    # ff_hot one pair of 130-cycle windows after 30 cycles (290 cycles),
    # rect16 there and both cells' samples one pair of 60-cycle windows
    # after 10 (130 cycles), with the larger deficits below
    # (doc/rectifier.md, "Counts").
    variable counts {
        rect8 {tt {skip 30 window 130 windows 2} ff_hot {skip 30 window 130 windows 2}
            sample {skip 10 window 60 windows 2}}
        rect16 {tt {skip 10 window 60 windows 2} ff_hot {skip 10 window 60 windows 2}
            sample {skip 10 window 60 windows 2}}
    }

    # A node counts as rising when its window mean rises by more than this,
    # V, by cell. It is at least the largest change of any window mean of
    # the free start between its own step and reltol and a four times finer
    # step or a ten times tighter reltol (make floor: 34 uV for rect8 at
    # ss_cold on the stacked tile, 108 uV for rect16 at ss_cold on the tile
    # before it, 67 uV for rect16 at tt; doc/rectifier.md).
    variable floor {rect8 100e-6 rect16 120e-6 rect8_nvt 100e-6}

    # Height of the start deficit at vout, V, by cell and corner; mismatch
    # samples start from the tt point with the height "sample". Where the
    # margin is volts the height is large, so that every node rises by the
    # floor within a short run; at ss_cold it is the held proof's, which
    # comes off the printed bound. rect8_nvt settles within a few thousand
    # cycles at every corner, so it takes the free start and the default
    # counts everywhere.
    variable deficit {
        rect8 {tt 0.2 ss_cold 0.05 ff_hot 0.1 sample 1.0}
        rect16 {tt 1.5 ss_cold 0.02 ff_hot 0.2 sample 2.8}
        rect8_nvt {tt 0.2 ss_cold 0.2 ff_hot 0.2}
    }

    # The held proof (architecture, "Benches"), which these cells take at
    # ss_cold in place of the free start: every storage node and vout held
    # through held_resistor from a source at the stored held state less the
    # deficit above, no load, held_steps_per_cycle steps a cycle. Storage
    # nodes start at their source plus their stored hold drop, pump nodes
    # pump_below under their stored level less their deficit.
    variable held_cells {rect8 rect16}
    variable held_resistor 100e3
    variable held_steps_per_cycle 80
    variable held_reltol 1e-5
    variable pump_below 0.2e-3
    variable held_counts {
        rect8 {skip 0 window 125 windows 12}
        rect16 {skip 0 window 125 windows 42}
    }
    # A held state made for other sizes can prove nothing, so such a run
    # (the lvt fault) prints 0 V from a run of two windows, long enough for
    # the figures at the rf port and the proof's diagnostics.
    variable stale_counts {skip 0 window 125 windows 2}
    # and a free start from a point made for other sizes prints 0 V from
    # a run of 90 cycles
    variable stale_free_counts {skip 10 window 40 windows 2}
    # Floors of the held proof by cell: current (nA), the largest change of
    # a hold current's window mean, and voltage (V), the largest change of a
    # pump mean's rise between consecutive windows, between the bench's own
    # run and one at 320 steps a cycle with reltol 1e-6 (make floor,
    # doc/rectifier.md)
    variable held_floor {
        rect8 {current 0.0006 voltage 2e-9}
        rect16 {current 0.002 voltage 2e-6}
    }
}

# Storage and pump nodes of a cell, upstream first. The last storage node is vout.
proc bench::chain {cell} {
    set storage {}
    set pump {}
    switch -- $cell {
        rect8 - rect8_nvt {
            for {set k 1} {$k <= 8} {incr k} {
                lappend pump xdut.p$k
                lappend storage [expr {$k < 8 ? "xdut.s$k" : "vout"}]
            }
        }
        rect16 {
            foreach tile {x1 x2} {
                for {set k 1} {$k <= 8} {incr k} {
                    lappend pump xdut.${tile}_p$k
                    if {$k < 8} {
                        lappend storage xdut.${tile}_s$k
                    } else {
                        lappend storage [expr {$tile eq "x1" ? "xdut.mid" : "vout"}]
                    }
                }
            }
        }
        default {
            error "chain: unknown cell \"$cell\", expected rect8, rect16 or rect8_nvt"
        }
    }
    return [dict create storage $storage pump $pump]
}

# Deficit of every node, pump k then storage k, upstream first: a parabola
# of height D at vout with zero slope there and zero at vin, so the
# deficit is concave along the chain and largest at vout (R11).
proc bench::deficits {stages height} {
    set count [expr {2 * $stages}]
    set pump {}
    set storage {}
    for {set i 1} {$i <= $count} {incr i} {
        set x [expr {double($i) / $count}]
        set d [expr {$height * (1.0 - (1.0 - $x) ** 2)}]
        if {$i % 2} {
            lappend pump $d
        } else {
            lappend storage $d
        }
    }
    return [dict create pump $pump storage $storage]
}

# The sizing entry of a cell's tile as one canonical line, which an
# operating point names so that a point made for other sizes is refused.
# rect16 is two rect8 tiles, so the line is the same for both cells.
proc bench::sizing_line {cell {sizing_file {}}} {
    chain $cell
    variable root
    if {$sizing_file eq {}} {
        set sizing_file [file join $root cells rectifier sizing.tcl]
    }
    set interp [interp create -safe]
    try {
        interp invokehidden $interp source $sizing_file
        set entry [interp eval $interp [list sizing::cell [expr {$cell eq "rect8_nvt" ? "rect8_nvt" : "rect8"}]]]
    } finally {
        interp delete $interp
    }
    return "[join [lmap {key value} $entry {list $key $value}]]"
}

# Reads an operating-point file. Lines starting with # are comments; the
# rest is a Tcl dict with cell, corner, freq, amp, sizing, storage and pump.
proc bench::read_op {path} {
    if {![file readable $path]} {
        error "no operating point $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set body {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trim $line]]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        error "operating point $path is not a dict"
    }
    foreach key {cell corner freq amp sizing storage pump} {
        if {![dict exists $body $key]} {
            error "operating point $path has no $key"
        }
    }
    set stages [llength [dict get [chain [dict get $body cell]] storage]]
    foreach key {storage pump} {
        set levels [dict get $body $key]
        if {[llength $levels] != $stages} {
            error "operating point $path: $key has [llength $levels] levels, $stages expected"
        }
        foreach level $levels {
            if {![string is double -strict $level] || $level != $level || abs($level) == Inf} {
                error "operating point $path: $key level \"$level\" is not a number"
            }
        }
    }
    return $body
}

proc bench::op_path {cell corner freq} {
    variable root
    return [file join $root cells rectifier op [format "%s_%s_%d.op" $cell $corner [expr {round($freq / 1e6)}]]]
}

# the held state of a cell at a corner (make op writes ss_cold's)
proc bench::held_path {cell freq {corner ss_cold}} {
    variable root
    return [file join $root cells rectifier op [format "%s_%s_%d.held" $cell $corner [expr {round($freq / 1e6)}]]]
}

# Reads a held state (make op): the op keys and source, drop and
# current_na, every list one level a stage, all finite numbers. A corner
# other than {} refuses a state made for another one.
proc bench::read_held {path corner} {
    set body [read_op $path]
    set stages [llength [dict get [chain [dict get $body cell]] storage]]
    foreach key {source drop current_na} {
        if {![dict exists $body $key]} {
            error "held state $path has no $key"
        }
        set levels [dict get $body $key]
        if {[llength $levels] != $stages} {
            error "held state $path: $key has [llength $levels] levels, $stages expected"
        }
        foreach level $levels {
            if {![string is double -strict $level] || $level != $level || abs($level) == Inf} {
                error "held state $path: $key level \"$level\" is not a number"
            }
        }
    }
    if {$corner ne {} && [dict get $body corner] ne $corner} {
        error "held state $path is for [dict get $body corner], not $corner"
    }
    return $body
}

# ngspice deck of one held run: every storage node and vout through the
# hold resistor to its source, no load. Prints for each window the mean
# current into every hold (h_wW_nK, nA), the mean of every pump node
# (p_wW_nK) and of vout (v_wW), and the fundamental of the current into rf
# over the last window.
proc bench::held_deck {cell header netlist amp freq sources storage_start pump_start counts} {
    variable held_resistor
    variable held_steps_per_cycle
    variable held_reltol
    dict with counts {}
    set nodes [chain $cell]
    set storage [dict get $nodes storage]
    set pump [dict get $nodes pump]
    set stages [llength $storage]
    foreach list [list $sources $storage_start $pump_start] {
        if {[llength $list] != $stages} {
            error "held_deck: $cell has $stages stages, got levels [llength $sources] [llength $storage_start] [llength $pump_start]"
        }
    }
    set cycles [expr {$skip + $window * $windows}]
    set lines [list "$cell held proof at $amp V, $freq Hz" \
        ".include $header" ".include $netlist" "" \
        "vrf rf 0 sin(0 $amp $freq)" "xdut rf 0 vout 0 $cell"]
    set ics {}
    set saves {i(vrf)}
    for {set k 0} {$k < $stages} {incr k} {
        set n [expr {$k + 1}]
        set node [lindex $storage $k]
        lappend lines "rhold$n $node hold$n $held_resistor" "vhold$n hold$n 0 [lindex $sources $k]"
        lappend ics "v($node)=[lindex $storage_start $k]" "v([lindex $pump $k])=[lindex $pump_start $k]"
        lappend saves v($node) v(hold$n) v([lindex $pump $k])
    }
    # numdgt 12: means to far below a microvolt
    lappend lines "" ".ic [join $ics]" ".options reltol=$held_reltol interp" ".save [join $saves]" "" \
        ".control" "set numdgt=12" {*}[timing $freq $held_steps_per_cycle $cycles]
    for {set w 0} {$w < $windows} {incr w} {
        set first [expr {($skip + $w * $window) * $held_steps_per_cycle}]
        set last [expr {$first + $window * $held_steps_per_cycle - 1}]
        for {set k 0} {$k < $stages} {incr k} {
            set n [expr {$k + 1}]
            set node [lindex $storage $k]
            lappend lines \
                "let h_w${w}_n$n = 1e9*mean(v($node)\[$first,$last\] - v(hold$n)\[$first,$last\])/$held_resistor" \
                "print h_w${w}_n$n" \
                "let p_w${w}_n$n = mean(v([lindex $pump $k])\[$first,$last\])" "print p_w${w}_n$n"
        }
        lappend lines "let v_w$w = mean(v(vout)\[$first,$last\])" "print v_w$w"
    }
    set first [expr {($skip + ($windows - 1) * $window) * $held_steps_per_cycle}]
    lappend lines {*}[fundamental $first [expr {$window * $held_steps_per_cycle}]] \
        "let finished = 1" "print finished" ".endc" ".end"
    return [join $lines \n]\n
}

# Values of a held run's output; any missing or garbled value or a run that
# did not finish is an error.
proc bench::held_parse {text stages windows} {
    set values [values $text {^[hp]_w\d+_n\d+$|^v_w\d+$|^(grid|rf_in_phase|rf_quadrature|finished)$}]
    set needed {grid rf_in_phase rf_quadrature}
    for {set w 0} {$w < $windows} {incr w} {
        lappend needed v_w$w
        for {set n 1} {$n <= $stages} {incr n} {
            lappend needed h_w${w}_n$n p_w${w}_n$n
        }
    }
    return [needed $values $needed]
}

# The held proof over window pairs. A pair (w, w+1) counts when no pump
# mean falls by more than the voltage floor, no hold current falls by more
# than the current floor, every inner hold of window w takes more than the
# current floor from the chain, and vout's hold in window w takes at least
# the load's current at vout's mean level plus that floor. Returns a dict:
# pair (first window of the first pair that counts, or -1), vout (mean
# vout of that window, or 0), and for every pair the least inner hold
# current with its node, vout's excess over its load, the largest pump
# fall and the largest hold fall with their nodes.
proc bench::held_prove {values stages windows current_floor voltage_floor} {
    variable load
    set pair -1
    set vout 0.0
    set least {}
    set least_node {}
    set excess {}
    set pump_fall {}
    set pump_node {}
    set hold_fall {}
    set hold_node {}
    for {set w 0} {$w + 1 < $windows} {incr w} {
        set next [expr {$w + 1}]
        set fall -Inf
        set fall_at 0
        set hfall -Inf
        set hfall_at 0
        set smallest Inf
        set smallest_at 0
        for {set n 1} {$n <= $stages} {incr n} {
            set drop [expr {[dict get $values p_w${w}_n$n] - [dict get $values p_w${next}_n$n]}]
            if {$drop > $fall} {
                set fall $drop
                set fall_at $n
            }
            set now [dict get $values h_w${w}_n$n]
            set drop [expr {$now - [dict get $values h_w${next}_n$n]}]
            if {$drop > $hfall} {
                set hfall $drop
                set hfall_at $n
            }
            if {$n < $stages && $now < $smallest} {
                set smallest $now
                set smallest_at $n
            }
        }
        set level [dict get $values v_w$w]
        set over [expr {[dict get $values h_w${w}_n$stages] - 1e9 * $level / $load}]
        lappend least $smallest
        lappend least_node $smallest_at
        lappend excess $over
        lappend pump_fall $fall
        lappend pump_node $fall_at
        lappend hold_fall $hfall
        lappend hold_node $hfall_at
        if {$pair < 0 && $fall <= $voltage_floor && $hfall <= $current_floor \
                && $smallest > $current_floor && $over >= $current_floor} {
            set pair $w
            set vout $level
        }
    }
    return [dict create pair $pair vout $vout least $least least_node $least_node excess $excess \
        pump_fall $pump_fall pump_node $pump_node hold_fall $hold_fall hold_node $hold_node]
}

# ngspice deck of one free run from the given start. Prints the mean of
# every storage node (s_wW_nK) and pump node (p_wW_nK) in each window and
# the fundamental of the current into rf over the last window.
proc bench::deck {cell header netlist amp freq storage_start pump_start} {
    variable load
    variable steps_per_cycle
    variable skip
    variable window
    variable windows
    variable reltol
    set nodes [chain $cell]
    set storage [dict get $nodes storage]
    set pump [dict get $nodes pump]
    set stages [llength $storage]
    if {[llength $storage_start] != $stages || [llength $pump_start] != $stages} {
        error "deck: $cell has $stages stages, got [llength $storage_start] storage and [llength $pump_start] pump levels"
    }
    set cycles [expr {$skip + $window * $windows}]
    set ics {}
    set saves {i(vrf)}
    foreach node $storage level $storage_start pnode $pump plevel $pump_start {
        lappend ics "v($node)=$level" "v($pnode)=$plevel"
        lappend saves v($node) v($pnode)
    }
    set lines [list "$cell free run under load at $amp V, $freq Hz" \
        ".include $header" ".include $netlist" "" \
        "vrf rf 0 sin(0 $amp $freq)" "xdut rf 0 vout 0 $cell" "rload vout 0 $load" "" \
        ".ic [join $ics]" ".options reltol=[dict get $reltol $cell] interp" ".save [join $saves]" "" \
        ".control" {*}[timing $freq $steps_per_cycle $cycles]]
    # with interp, point j is at time j*step
    for {set w 0} {$w < $windows} {incr w} {
        set first [expr {($skip + $w * $window) * $steps_per_cycle}]
        set last [expr {$first + $window * $steps_per_cycle - 1}]
        for {set k 0} {$k < $stages} {incr k} {
            set n [expr {$k + 1}]
            lappend lines \
                "let s_w${w}_n$n = mean(v([lindex $storage $k])\[$first,$last\])" "print s_w${w}_n$n" \
                "let p_w${w}_n$n = mean(v([lindex $pump $k])\[$first,$last\])" "print p_w${w}_n$n"
        }
    }
    set first [expr {($skip + ($windows - 1) * $window) * $steps_per_cycle}]
    lappend lines {*}[fundamental $first [expr {$window * $steps_per_cycle}]] \
        "let finished = 1" "print finished" ".endc" ".end"
    return [join $lines \n]\n
}

# Control lines that set period and step and run the transient. The step
# and stop time are written with 15 digits: through "$&step" ngspice would
# take them with 6, and the output grid would drift by a picosecond from
# whole cycles over a run.
proc bench::timing {freq steps cycles {points {}}} {
    set period [expr {1.0 / $freq}]
    set step [expr {$period / $steps}]
    set out [expr {$points eq {} ? $step : $period / $points}]
    return [list [format "let period = %.15g" $period] [format "let step = %.15g" $out] \
        [format "tran %.15g %.15g 0 %.15g" $out [expr {$cycles * $period}] $step]]
}

# Control lines for the fundamental of the current into the source vrf
# (a sine, so in phase is sine) over count output points from index
# first. The points are those of `.options interp`, at multiples of the
# vector step, which must divide the period; grid prints how far the first
# and last points are from their places on that grid.
proc bench::fundamental {first count} {
    set last [expr {$first + $count - 1}]
    return [list \
        "let grid = abs(time\[$first\] - $first*step) + abs(time\[$last\] - $last*step)" "print grid" \
        "let phase = 2*pi*time\[$first,$last\]/period" \
        "let current = -i(vrf)\[$first,$last\]" \
        "let rf_in_phase = 2*mean(current*sin(phase))" \
        "let rf_quadrature = 2*mean(current*cos(phase))" \
        "print rf_in_phase" "print rf_quadrature"]
}

# The values that a run printed as "name = value", for the names that
# pattern matches. A value that is not a finite number, or a run that did
# not print finished, is an error.
proc bench::values {text pattern} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_0-9]+) = (.*)$} $line -> name value]} {
            continue
        }
        if {![regexp $pattern $name]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "parse: value of $name is not a number: \"$value\""
        }
        dict set values $name $value
    }
    if {![dict exists $values finished]} {
        error "parse: the run did not finish"
    }
    return $values
}

# The values of names, which must all be there
proc bench::needed {values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "parse: no value for $name"
        }
    }
    return $values
}

# Values of a run's output. Any printed value that is not a finite number,
# a missing value or a run that did not finish is an error.
proc bench::parse {text stages} {
    variable windows
    set values [values $text {^[sp]_w\d+_n\d+$|^(grid|rf_in_phase|rf_quadrature|finished)$}]
    set needed {grid rf_in_phase rf_quadrature}
    for {set w 0} {$w < $windows} {incr w} {
        for {set n 1} {$n <= $stages} {incr n} {
            lappend needed s_w${w}_n$n p_w${w}_n$n
        }
    }
    return [needed $values $needed]
}

# Node means of window w: pump 1, storage 1, pump 2, ... upstream first
proc bench::window_means {values w stages} {
    set means {}
    for {set n 1} {$n <= $stages} {incr n} {
        lappend means [dict get $values p_w${w}_n$n] [dict get $values s_w${w}_n$n]
    }
    return $means
}

# The proof: the first pair of consecutive windows in which every node
# rises by more than floor. Returns a dict: pair (index of its first
# window, or -1), vout (mean vout of that window, or 0), least (the least
# rise of every pair) and node (the node of that least rise, 1-based
# along the chain).
proc bench::prove {values stages floor} {
    variable windows
    set least {}
    set nodes {}
    set pair -1
    set vout 0.0
    for {set w 0} {$w + 1 < $windows} {incr w} {
        set before [window_means $values $w $stages]
        set after [window_means $values [expr {$w + 1}] $stages]
        set smallest Inf
        set where 0
        set i 0
        foreach a $before b $after {
            incr i
            if {$b - $a < $smallest} {
                set smallest [expr {$b - $a}]
                set where $i
            }
        }
        lappend least $smallest
        lappend nodes $where
        if {$pair < 0 && $smallest > $floor} {
            set pair $w
            set vout [dict get $values s_w${w}_n$stages]
        }
    }
    return [dict create pair $pair vout $vout least $least node $nodes]
}

# Input admittance from the fundamental of the current into rf (in phase
# and quadrature with the source's sine), equations 10 to 12 of the power
# management paper: Rp = 1/Re(Y), Cp = Im(Y)/(2 pi f), Q = 2 pi f Cp Rp.
# Input power Va^2/(2 Rp).
proc bench::admittance {amp freq in_phase quadrature} {
    if {$in_phase <= 0} {
        error "admittance: the rf port takes no real power (in-phase current $in_phase A)"
    }
    set omega [expr {2 * acos(-1) * $freq}]
    set g [expr {$in_phase / $amp}]
    set b [expr {$quadrature / $amp}]
    set rp [expr {1.0 / $g}]
    set cp [expr {$b / $omega}]
    set power [expr {$amp * $amp / (2.0 * $rp)}]
    return [dict create rp_ohm $rp cp_f $cp q [expr {$omega * $cp * $rp}] \
        pin_w $power pin_dbm [expr {10.0 * log10($power / 1e-3)}]]
}

# A signoff sim configuration that runs one command bench on the extracted
# rect8, rect16 and rect8_nvt, for the study scripts that drive this bench outside CI
# (make op, bracket, floor); generator is the script that writes it
proc bench::sim_config {generator name bench cell command minutes} {
    return "# written by $generator
include = \"signoff/rectifier.limits.toml\"
name = \"$name\"

\[library\]
cells = \[\"rect8\", \"rect16\", \"rect8_nvt\"\]
layout = \"build/gds/{cell}.gds\"
schematic = \"cells/rectifier/{cell}.spice\"

\[\[bench\]\]
name = \"$bench\"
cell = \"$cell\"
command = \"$command\"
minutes = $minutes
"
}

# Runs ngspice in the deck's folder, with a .spiceinit there that keeps it
# to one thread (the kit's spinit would start two)
proc bench::run_ngspice {deck_path log_path} {
    set folder [file dirname [file normalize $deck_path]]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set here [pwd]
    set log [file normalize [file join $here $log_path]]
    set command [list ngspice -b [file tail $deck_path]]
    file delete -force $log.time
    if {[file executable /usr/bin/time]} {
        set command [list /usr/bin/time -f "cpu_seconds %U %S rss_kb %M" -o $log.time {*}$command]
    }
    cd $folder
    set failed [catch {exec {*}$command >& $log} message]
    set code [expr {$failed ? $::errorCode : {}}]
    cd $here
    if {$failed} {
        if {[lindex $code 0] in {CHILDSTATUS CHILDKILLED}} {
            error "ngspice failed on $deck_path: [lindex $code 0] [lrange $code 1 end]"
        }
        error "ngspice could not run: $message"
    }
    set handle [open $log_path]
    set text [read $handle]
    close $handle
    return $text
}

# CPU seconds of the ngspice run that wrote log_path, or -1 where unknown
proc bench::cpu_seconds {log_path} {
    if {![file readable $log_path.time]} {
        return -1
    }
    set handle [open $log_path.time]
    set text [read $handle]
    close $handle
    if {[regexp {cpu_seconds ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        return [expr {$user + $system}]
    }
    return -1
}

# One bench run. kind is the corner name, or "sample" for a mismatch sample
# (which starts from the tt point). Returns a dict of figures and notes.
proc bench::measure {cell corner kind freq header netlist folder {op_file {}} {sizing_file {}}} {
    variable counts
    variable held_cells
    if {$kind eq "ss_cold" && $cell in $held_cells} {
        return [measure_held $cell $corner $freq $header $netlist $folder $op_file $sizing_file]
    }
    set saved [dict create skip $bench::skip window $bench::window windows $bench::windows]
    if {[dict exists $counts $cell $kind]} {
        dict for {name value} [dict get $counts $cell $kind] {
            set bench::$name $value
        }
    }
    try {
        return [measure_run $cell $corner $kind $freq $header $netlist $folder $op_file $sizing_file]
    } finally {
        dict for {name value} $saved {
            set bench::$name $value
        }
    }
}

proc bench::measure_run {cell corner kind freq header netlist folder op_file sizing_file} {
    variable deficit
    variable amplitude
    set amp [dict get $amplitude $cell]
    set stages [llength [dict get [chain $cell] storage]]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "missing file $path"
        }
    }
    if {$op_file eq {}} {
        set op_file [op_path $cell [expr {$kind eq "sample" ? "tt" : $corner}] $freq]
    }
    set op [read_op $op_file]
    foreach {key value} [list cell $cell freq $freq amp $amp] {
        if {[dict get $op $key] ne $value && !([string is double -strict $value] && [dict get $op $key] == $value)} {
            error "operating point [file tail $op_file] is for $key [dict get $op $key], not $value"
        }
    }
    set stale [expr {[dict get $op sizing] ne [sizing_line $cell $sizing_file]}]
    set height [dict get $deficit $cell $kind]
    set d [deficits $stages $height]
    set storage_start [lmap level [dict get $op storage] delta [dict get $d storage] {expr {$level - $delta}}]
    set pump_start [lmap level [dict get $op pump] delta [dict get $d pump] {expr {$level - $delta}}]

    set base [file join $folder [format "%s_%d" $cell [expr {round($freq / 1e6)}]]]
    # bench::measure, the one caller, restores the counts after the run
    if {$stale} {
        dict for {name value} $bench::stale_free_counts {
            set bench::$name $value
        }
    }
    set handle [open $base.sp w]
    puts -nonewline $handle [deck $cell $header $netlist $amp $freq $storage_start $pump_start]
    close $handle
    set values [parse [run_ngspice $base.sp $base.log] $stages]
    set cpu [cpu_seconds $base.log]
    if {[dict get $values grid] > 1e-15} {
        error "the output points are not on the grid of the RF period ([dict get $values grid] s off)"
    }
    set proof [prove $values $stages [dict get $bench::floor $cell]]
    # A point made for other sizes proves nothing about these: the run is
    # kept for its figures and its note, and vout is 0 V.
    dict set proof stale $stale
    if {$stale} {
        dict set proof proven_vout [dict get $proof vout]
        dict set proof vout 0.0
    }
    set y [admittance $amp $freq [dict get $values rf_in_phase] [dict get $values rf_quadrature]]
    return [dict merge $proof $y [dict create amp $amp stages $stages deficit $height \
        start_vout [lindex $storage_start end] op_vout [lindex [dict get $op storage] end] cpu_s $cpu \
        values $values]]
}

# One held proof from the stored held state of the corner (make op), or
# from held_file where one is named (the tests name their own). The deficit's
# height is ss_cold's at every corner.
proc bench::measure_held {cell corner freq header netlist folder {held_file {}} {sizing_file {}}} {
    variable deficit
    variable amplitude
    variable held_counts
    variable held_floor
    variable pump_below
    variable stale_counts
    set amp [dict get $amplitude $cell]
    set stages [llength [dict get [chain $cell] storage]]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "missing file $path"
        }
    }
    if {$held_file eq {}} {
        set held_file [held_path $cell $freq $corner]
    }
    set held [read_held $held_file {}]
    foreach {key value} [list cell $cell freq $freq amp $amp] {
        if {[dict get $held $key] ne $value && !([string is double -strict $value] && [dict get $held $key] == $value)} {
            error "held state [file tail $held_file] is for $key [dict get $held $key], not $value"
        }
    }

    # a state made for other sizes or another corner proves nothing here
    set why {}
    if {[dict get $held sizing] ne [sizing_line $cell $sizing_file]} {
        set why "the held state was made for other sizes"
    } elseif {[dict get $held corner] ne $corner} {
        set why "the held state was made for [dict get $held corner], not $corner"
    }
    set stale [expr {$why ne {}}]
    set height [dict get $deficit $cell ss_cold]
    set d [deficits $stages $height]
    set sources [lmap level [dict get $held source] delta [dict get $d storage] {expr {$level - $delta}}]
    set storage_start [lmap level $sources drop [dict get $held drop] {expr {$level + $drop}}]
    set pump_start [lmap level [dict get $held pump] delta [dict get $d pump] {expr {$level - $delta - $pump_below}}]
    set counts [dict get $held_counts $cell]
    if {$stale} {
        set counts $stale_counts
    }
    set windows [dict get $counts windows]

    set base [file join $folder [format "%s_%d_held" $cell [expr {round($freq / 1e6)}]]]
    set handle [open $base.sp w]
    puts -nonewline $handle [held_deck $cell $header $netlist $amp $freq $sources $storage_start $pump_start $counts]
    close $handle
    set values [held_parse [run_ngspice $base.sp $base.log] $stages $windows]
    set cpu [cpu_seconds $base.log]
    if {[dict get $values grid] > 1e-15} {
        error "the output points are not on the grid of the RF period ([dict get $values grid] s off)"
    }
    set floors [dict get $held_floor $cell]
    set proof [held_prove $values $stages $windows [dict get $floors current] [dict get $floors voltage]]
    dict set proof stale $stale
    dict set proof stale_why $why
    if {$stale} {
        dict set proof proven_vout [dict get $proof vout]
        dict set proof vout 0.0
    }
    set y [admittance $amp $freq [dict get $values rf_in_phase] [dict get $values rf_quadrature]]
    return [dict merge $proof $y [dict create amp $amp stages $stages deficit $height method held \
        start_vout [lindex $sources end] op_vout [lindex [dict get $held storage] end] cpu_s $cpu \
        floors $floors values $values]]
}

proc bench::report {result} {
    set stages [dict get $result stages]
    set vout [dict get $result vout]
    puts [format "vout = %.5f" $vout]
    puts [format "cp = %.5f" [expr {1e12 * [dict get $result cp_f]}]]
    puts [format "rp = %.3f" [expr {1e-3 * [dict get $result rp_ohm]}]]
    puts [format "q = %.3f" [dict get $result q]]
    puts [format "efficiency_pct = %.3f" [expr {100.0 * $vout / (2.0 * $stages * [dict get $result amp])}]]
    puts [format "pin_dbm = %.4f" [dict get $result pin_dbm]]
    if {[dict get $result stale]} {
        set why "the operating point was made for other sizes"
        if {[dict exists $result stale_why]} {
            set why [dict get $result stale_why]
        }
        puts "note: $why, so vout is 0 V; from its start the pairs gave [format %.5f [dict get $result proven_vout]] V"
    }
    if {[dict exists $result method] && [dict get $result method] eq "held"} {
        puts "note: held proof: vout's source [format %.5f [dict get $result start_vout]] V (held state [format %.5f [dict get $result op_vout]] V less [dict get $result deficit] V); first pair that counts [dict get $result pair]; floors [dict get $result floors]; least inner hold per pair [lmap x [dict get $result least] {format %.4f $x}] nA at nodes [dict get $result least_node]; vout's hold over its load per pair [lmap x [dict get $result excess] {format %.4f $x}] nA; largest pump fall per pair [lmap x [dict get $result pump_fall] {format %.2e $x}] V at nodes [dict get $result pump_node]; largest hold fall per pair [lmap x [dict get $result hold_fall] {format %.4f $x}] nA at nodes [dict get $result hold_node]; ngspice [format %.1f [dict get $result cpu_s]] CPU-s"
        return
    }
    puts "note: start [format %.5f [dict get $result start_vout]] V at vout (operating point [format %.5f [dict get $result op_vout]] V less [dict get $result deficit] V); first rising pair [dict get $result pair]; least rise per pair [lmap x [dict get $result least] {format %.2e $x}] V at nodes [dict get $result node]; ngspice [format %.1f [dict get $result cpu_s]] CPU-s"
}

proc bench::main {arguments} {
    if {[llength $arguments] ni {1 2}} {
        puts stderr "usage: bench.tcl CELL \[OPERATING_POINT\]"
        exit 2
    }
    lassign $arguments cell op_file
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_FREQ} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "bench: $name is not set"
            exit 2
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
    set kind [expr {$sample ? "sample" : $corner}]
    if {[catch {
        set result [measure $cell $corner $kind $::env(SIGNOFF_FREQ) $::env(SIGNOFF_HEADER) \
            $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR) $op_file]
    } message]} {
        puts stderr "bench: $message"
        exit 1
    }
    report $result
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    bench::main $::argv
}
