# Run folders, background jobs and their logs, shared by the study scripts

source [file join [file dirname [file dirname [file normalize [info script]]]] benches bench.tcl]

namespace eval runs {}

# names
proc runs::mhz {freq} {
    return [expr {round($freq / 1e6)}]
}

proc runs::name {cell corner freq} {
    return [format "%s_%s_%d" $cell $corner [mhz $freq]]
}

# files
proc runs::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc runs::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the first of the paths that can't be read, or ""
proc runs::unreadable {paths} {
    foreach path $paths {
        if {![file readable $path]} {
            return $path
        }
    }
    return ""
}

# A signoff sim configuration with one command bench. A candidate's own
# layouts and netlists are given as its folder and cells; without them the
# committed library is used.
proc runs::config {generator name bench cell command minutes {cells {}} {folder {}}} {
    set text [bench::sim_config $generator $name $bench $cell $command $minutes]
    if {$folder eq {}} {
        return $text
    }
    set quoted [join [lmap each $cells {string cat \" $each \"}] ", "]
    return [string map [list \
        "cells = \[\"rect8\", \"rect16\", \"rect8_nvt\"\]" "cells = \[$quoted\]" \
        "layout = \"build/gds/{cell}.gds\"" "layout = \"$folder/gds/{cell}.gds\"" \
        "schematic = \"cells/rectifier/{cell}.spice\"" "schematic = \"$folder/{cell}.spice\""] $text]
}

# A candidate's netlist in the form of the committed ones. The command
# prefix devices is called for each stage with a dict of the sizes, the
# stage's number k, its nodes up, pump and down, the plates of its pump
# capacitor and the total W, and returns the stage's instance lines.
proc runs::netlist {cell generator sizes devices} {
    set stages [dict get $sizes stages]
    set total [total_width [dict get $sizes w] [dict get $sizes nf]]
    set lines [list "* $cell written by $generator" ".subckt $cell rf vin vout vss"]
    for {set k 1} {$k <= $stages} {incr k} {
        set up [expr {$k == 1 ? "vin" : "s[expr {$k - 1}]"}]
        set down [expr {$k == $stages ? "vout" : "s$k"}]
        set plates [expr {[dict get $sizes pump_plate] eq "top" ? "rf p$k" : "p$k rf"}]
        set stage [dict merge $sizes [dict create k $k up $up pump p$k down $down plates $plates total $total]]
        lappend lines "" {*}[{*}$devices $stage]
    }
    lappend lines "" ".ends $cell"
    return [join $lines \n]\n
}

proc runs::total_width {w nf} {
    set total [expr {$w * $nf}]
    if {$total == round($total)} {
        set total [expr {int(round($total))}]
    }
    return $total
}

# command line
proc runs::environment {program names {empty_ok 1}} {
    foreach name $names {
        if {![info exists ::env($name)] || (!$empty_ok && $::env($name) eq "")} {
            puts stderr "$program: $name is not set"
            exit 2
        }
    }
}

# Evaluates script in the caller; an error is printed under the program's
# name and ends the program with status 1
proc runs::attempt {program script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "$program: $message"
        exit 1
    }
    return $message
}

# signoff sim in the foreground
proc runs::simulate {config bench corner} {
    exec signoff sim $config $bench --corner $corner --samples 0 >@ stdout 2>@ stderr
}

# Starts command in the background, its output in base.out and its exit
# status in base.rc. Returns the pid of the shell.
proc runs::start {base command} {
    file delete -force $base.rc
    return [exec sh -c "$command > $base.out 2>&1; echo \$? > $base.rc" &]
}

# Exit status of a run started by runs::start, or {} while it has none.
# A missing or empty base.rc means the run has not ended, so it never counts
# as a pass; anything but 0 in it is a failure to the callers.
proc runs::status {base} {
    if {![file exists $base.rc] || [file size $base.rc] == 0} {
        return {}
    }
    return [string trim [read_file $base.rc]]
}

# whether a run left by an earlier invocation still runs: no exit status,
# and the shell named in base.pid is alive
proc runs::alive {base} {
    if {[status $base] ne {} || ![file readable $base.pid]} {
        return 0
    }
    set pid [string trim [read_file $base.pid]]
    return [expr {[string is integer -strict $pid] && [file exists /proc/$pid]}]
}

proc runs::wait {base {pause 5000}} {
    while {[set code [status $base]] eq {}} {
        after $pause
    }
    return $code
}

# Runs the queue of jobs, at most jobs at once. The command prefix start is
# called with a job and returns a list of running entries (none when it
# starts nothing), each a list whose first element is the base of the run.
# The command prefix finish is called with an entry and its exit status and
# returns {passed ?entries? ?jobs?}: 1 or 0, entries that go on running and
# jobs put at the end of the queue. Returns a dict of the entries done and
# failed, in the order they ended.
proc runs::schedule {queue jobs start finish {pause 5000}} {
    set running {}
    set done {}
    set failed {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set queue [lassign $queue job]
            lappend running {*}[{*}$start $job]
        }
        after $pause
        set still {}
        foreach entry $running {
            set code [status [lindex $entry 0]]
            if {$code eq {}} {
                lappend still $entry
                continue
            }
            lassign [{*}$finish $entry $code] passed more queued
            if {$passed} {
                lappend done $entry
            } else {
                lappend failed $entry
            }
            lappend still {*}$more
            lappend queue {*}$queued
        }
        set running $still
        flush stdout
    }
    return [dict create done $done failed $failed]
}

# Figures a bench printed as "name = value" lines. A missing figure, or one
# that is not a finite number, is an error naming source.
proc runs::figures {text names source} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (.*)$} $line -> key value] && $key in $names} {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "$source: $key is not a number: \"$value\""
            }
            dict set figures $key $value
        }
    }
    foreach key $names {
        if {![dict exists $figures $key]} {
            error "$source has no $key"
        }
    }
    return $figures
}

# CPU seconds of the bench's note "ngspice N CPU-s"
proc runs::noted_cpu {text source} {
    if {![regexp {ngspice ([0-9.]+) CPU-s} $text -> cpu]} {
        error "$source has no note with the CPU seconds"
    }
    return $cpu
}

# CPU seconds and peak memory (kB) that /usr/bin/time wrote beside an
# ngspice log. Without otherwise a missing file or line is an error;
# with it, otherwise is returned instead.
proc runs::cpu_seconds {log_path {otherwise {}}} {
    if {![file readable $log_path.time]} {
        return [unknown $otherwise "no timing file $log_path.time"]
    }
    if {![regexp {cpu_seconds ([0-9.]+) ([0-9.]+)} [read_file $log_path.time] -> user system]} {
        return [unknown $otherwise "$log_path.time has no CPU seconds"]
    }
    return [expr {$user + $system}]
}

proc runs::peak_kb {log_path {otherwise {}}} {
    if {![file readable $log_path.time]} {
        return [unknown $otherwise "no timing file $log_path.time"]
    }
    if {![regexp {rss_kb ([0-9]+)} [read_file $log_path.time] -> kb]} {
        return [unknown $otherwise "$log_path.time has no peak memory"]
    }
    return $kb
}

proc runs::unknown {otherwise message} {
    if {$otherwise eq {}} {
        error $message
    }
    return $otherwise
}

# CPU seconds of every timed ngspice run under a folder, or -1 where none was
proc runs::folder_cpu {folder} {
    set total 0.0
    set found 0
    foreach path [glob -nocomplain -directory $folder -type f *.log.time] {
        set seconds [cpu_seconds [file rootname $path] -1]
        if {$seconds >= 0} {
            set total [expr {$total + $seconds}]
            incr found
        }
    }
    foreach sub [glob -nocomplain -directory $folder -type d *] {
        set seconds [folder_cpu $sub]
        if {$seconds >= 0} {
            set total [expr {$total + $seconds}]
            incr found
        }
    }
    return [expr {$found ? $total : -1}]
}

# Opening lines of a free run under the load, up to .control: every storage
# and pump node starts at its level, and the storage nodes are saved.
proc runs::free_deck {title cell header netlist amp freq storage pump reltol} {
    set nodes [bench::chain $cell]
    set ics {}
    set saves {}
    foreach node [dict get $nodes storage] level $storage pump_node [dict get $nodes pump] pump_level $pump {
        lappend ics "v($node)=$level" "v($pump_node)=$pump_level"
        lappend saves v($node)
    }
    return [list $title ".include $header" ".include $netlist" "" \
        "vrf rf 0 sin(0 $amp $freq)" "xdut rf 0 vout 0 $cell" "rload vout 0 $bench::load" "" \
        ".ic [join $ics]" ".options reltol=$reltol interp" ".save [join $saves]" "" ".control"]
}
