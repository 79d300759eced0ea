# Second simulations of the study's figure for one settled held run: the
# noise floor of the held runs (rect8 or rect16), and for rect8 also the
# vout node capacitance and a free run under load

source [file join [file dirname [file normalize [info script]]] hold.tcl]

namespace eval check {
    variable load 100e6

    # free run: window and count in RF cycles
    variable skip 50
    variable window 100
    variable windows 4
}

# largest change of any window hold current between two runs, nA
proc check::largest_change {values other stages} {
    set largest 0.0
    for {set w 0} {$w < $hold::windows} {incr w} {
        for {set n 1} {$n <= $stages} {incr n} {
            set change [expr {abs([dict get $values h_w${w}_n$n] - [dict get $other h_w${w}_n$n])}]
            set largest [expr {max($largest, $change)}]
        }
    }
    return $largest
}

# Free run from the settled point with vout on the load, every storage node
# started at its mean. Prints the mean of vout in each window.
proc check::free_deck {header netlist amp freq profile pumps} {
    variable load
    variable skip
    variable window
    variable windows
    set nodes [bench::chain rect8]
    set storage [dict get $nodes storage]
    set pump [dict get $nodes pump]
    set cycles [expr {$skip + $window * $windows}]
    set steps $hold::steps_per_cycle
    set ics {}
    foreach node $storage level $profile pump_node $pump pump_level $pumps {
        lappend ics "v($node)=$level" "v($pump_node)=$pump_level"
    }
    set lines [list "rect8 free run under load at $amp V, $freq Hz" \
        ".include $header" ".include $netlist" "" \
        "vrf rf 0 sin(0 $amp $freq)" "xdut rf 0 vout 0 rect8" "rload vout 0 $load" "" \
        ".ic [join $ics]" ".options reltol=$hold::reltol" ".save v(vout)" "" \
        ".control" "let period = 1/$freq" "let step = period/$steps" "let stop = $cycles*period" \
        "tran \$&step \$&stop 0 \$&step" "linearize"]
    for {set w 0} {$w < $windows} {incr w} {
        set first [expr {($skip + $w * $window) * $steps}]
        set last [expr {$first + $window * $steps - 1}]
        lappend lines "let vout_w$w = mean(v(vout)\[$first,$last\])" "print vout_w$w"
    }
    lappend lines "let finished = 1" "print finished" ".endc" ".end"
    return [join $lines \n]\n
}

proc check::values {text names} {
    set pattern "^([join $names |])\$"
    return [bench::needed [bench::values $text $pattern] $names]
}

proc check::main {arguments} {
    variable load
    variable window
    variable windows
    if {[llength $arguments] != 4} {
        puts stderr "usage: check.tcl SETTLED_RESULT PUMP_W PUMP_L REPORT"
        exit 2
    }
    lassign $arguments result_path pump_w pump_l report_path
    hold::environment
    set result [runs::read_file $result_path]
    if {![dict exists $result status] || [dict get $result status] ne "settled"
            || ![dict exists $result cell] || [dict get $result cell] ni {rect8 rect16}} {
        error "check: $result_path is not a settled rect8 or rect16 run"
    }
    set cell [dict get $result cell]
    if {![dict exists $result steps_per_cycle] || [dict get $result steps_per_cycle] != $hold::steps_per_cycle} {
        error "check: $result_path was not run at the study's $hold::steps_per_cycle steps a cycle"
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set folder $::env(SIGNOFF_DIR)
    set amp [dict get $result amp]
    set freq [dict get $result freq]
    set profile [dict get $result profile]
    set pumps [dict get $result pumps]
    set offsets [lmap current [dict get $result holds] {expr {1e-9 * $current * $hold::resistor}}]
    set stages [llength $profile]
    set report [dict create]

    # held runs: as measured (the study's step and reltol), 4x finer step
    # with the study's reltol and with a 10x tighter one, 4x coarser step,
    # and 10x tighter reltol alone
    set steps $hold::steps_per_cycle
    set reltol $hold::reltol
    set tighter [expr {$reltol / 10.0}]
    set variants [dict create base [list $steps $reltol] fine [list [expr {4 * $steps}] $reltol] \
        fine_tight [list [expr {4 * $steps}] $tighter] coarse [list [expr {$steps / 4}] $reltol] \
        tight [list $steps $tighter]]
    set runs [dict create]
    dict for {name setting} $variants {
        lassign $setting hold::steps_per_cycle hold::reltol
        runs::write_file $folder/check_$name.sp [hold::deck $cell $header $netlist $amp $freq $profile $pumps $offsets]
        set cpu_before [clock milliseconds]
        dict set runs $name [hold::parse [hold::run_ngspice $folder/check_$name.sp $folder/check_$name.log] $stages]
        dict set report cpu_s_$name [runs::cpu_seconds $folder/check_$name.log 0.0]
    }
    set hold::steps_per_cycle $steps
    set hold::reltol $reltol
    set base [dict get $runs base]
    foreach name {fine fine_tight coarse tight} {
        dict set report change_${name}_na [largest_change $base [dict get $runs $name] $stages]
    }
    set last [expr {$hold::windows - 1}]
    dict set report delivered_na [dict get $base h_w${last}_n$stages]
    foreach name {fine fine_tight coarse tight} {
        dict set report delivered_${name}_na [dict get [dict get $runs $name] h_w${last}_n$stages]
    }
    dict set report steps_per_cycle $steps
    dict set report reltol $reltol
    dict set report cell $cell
    if {$cell ne "rect8"} {
        runs::write_file $report_path "$report\n"
        print $report
        return
    }

    # vout node capacitance at 10 MHz, the other storage nodes on sources
    runs::write_file $folder/check_node.sp [hold::split_deck rect8 $header $netlist 10e6 $profile $pump_w $pump_l vout]
    set node [hold::split_values [hold::run_ngspice $folder/check_node.sp $folder/check_node.log]]
    dict set report vout_node_ff [dict get $node node_ff]

    # free run under load
    set start [lmap level $profile offset $offsets {expr {$level + $offset}}]
    runs::write_file $folder/check_free.sp [free_deck $header $netlist $amp $freq $start $pumps]
    set names [lmap w [lsearch -all [lrepeat $windows x] x] {string cat vout_w $w}]
    set free [values [hold::run_ngspice $folder/check_free.sp $folder/check_free.log] [concat $names finished]]
    set period [expr {1.0 / $freq}]
    set measured [expr {([dict get $free vout_w1] - [dict get $free vout_w0]) / ($window * $period)}]
    set vout [dict get $free vout_w0]
    set net [expr {1e-9 * [dict get $report delivered_na] - $vout / $load}]
    set predicted [expr {$net / (1e-15 * [dict get $node node_ff])}]
    dict set report vout_w0 $vout
    dict set report vout_windows [lmap name $names {dict get $free $name}]
    dict set report net_na [expr {1e9 * $net}]
    dict set report rate_measured_v_per_s $measured
    dict set report rate_predicted_v_per_s $predicted
    dict set report rate_ratio [expr {$predicted == 0 ? "Inf" : $measured / $predicted}]
    dict set report same_sense [expr {$measured * $predicted > 0}]
    runs::write_file $report_path "$report\n"
    print $report
}

proc check::print {report} {
    dict for {key value} $report {
        if {[string is double -strict $value]} {
            puts "$key = $value"
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {check::main $::argv} message]} {
        puts stderr [expr {[string match "check: *" $message] ? $message : "check: $message"}]
        exit 1
    }
}
