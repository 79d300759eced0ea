# Crossings of the rectifier rows at the corners CI does not run: `make crossings`.
#
#   tclsh cells/rectifier/study/crossings.tcl [-jobs N] [-only CELL_CORNER_MHZ]... [CELL...]
#   tclsh cells/rectifier/study/crossings.tcl report [CELL...]
#   tclsh cells/rectifier/study/crossings.tcl prove CELL FREQ POINT
#
# The first form finds each point (the search of op.tcl, or its held search
# where the proof is held), proves vout from it with the short bench, and
# prints the table that "report" prints. Steps already done are not run
# again, and steps that a stopped invocation left running are waited for.
# "prove" is the command bench that signoff sim starts (SIGNOFF_* set).

# op.tcl sources hold.tcl, which sources runs.tcl and the bench
source [file join [file dirname [file normalize [info script]]] op.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] corners.tcl]

namespace eval crossings {
    variable folder build/crossings
    variable cells {rect8 rect16 rect8_nvt}
    variable frequencies $op::frequencies

    # vdd is only carried, because the rectifier has no rail
    variable corners $::corners::crossings

    # The kit's sf corner has the slowest pfet_01v8_lvt (mean vth0 over the
    # bins -0.562 V, against -0.519 V at ss), so sf_cold is proven held, as
    # ss_cold is in CI. The native nfet of rect8_nvt has no held proof.
    variable held_corners {sf_cold}
    variable held_cells $bench::held_cells

    # the stored CI point or held state that each search starts from
    variable start {
        ss_hot tt ff_cold tt fs_cold tt fs_hot ff_hot sf_cold ss_cold sf_hot tt
    }

    # Free start: deficit at vout (V) and counts. The runs are longer than
    # CI's short ones at tt and ff_hot, because nothing at these corners
    # has been measured for the shorter counts. At ss_hot a deficit of 0.1 V
    # left rect8's vout rising by only 69 and 81 uV a window, under its
    # 100 uV floor, and at sf_hot 0.4 V left s6 rising by at most 40 uV, so
    # the deficits are larger here than in CI. cp grows as the start falls
    # under the point (rect16 at fs_hot read 1.073 pF at 1.5 V and 1.000 pF
    # at 0.2 V), so rect16 keeps 0.2 V where that proves a bound. At ss_hot
    # 0.2 V did not.
    variable deficit {
        rect8 {ss_hot 0.4 ff_cold 0.4 fs_cold 0.4 fs_hot 0.4 sf_hot 1.0}
        rect16 {ss_hot 1.5 ff_cold 1.0 fs_cold 1.0 fs_hot 0.2 sf_hot 3.0}
        rect8_nvt {ss_hot 0.2 ff_cold 0.2 fs_cold 0.2 fs_hot 0.2 sf_hot 0.2 sf_cold 0.2}
    }
    variable counts {skip 50 window 170 windows 3}

    # rows judged for each cell: vout at least its min, cp at most its max
    variable rows {
        rect8 {vout vout8 cp cp8}
        rect16 {vout vout16 cp cp16}
        rect8_nvt {vout vout8_nvt cp cp8_nvt}
    }

    # time-out of one signoff step, minutes
    variable minutes {search 900 held 900 prove 180}
}

proc crossings::method {cell corner} {
    variable held_corners
    variable held_cells
    if {$corner in $held_corners && $cell in $held_cells} {
        return held
    }
    return free
}

proc crossings::point_path {cell corner freq} {
    variable folder
    set extension [expr {[method $cell $corner] eq "held" ? "held" : "op"}]
    return [file join $folder points $corner $cell-[runs::mhz $freq].$extension]
}

proc crossings::result_path {cell corner freq} {
    variable folder
    return [file join $folder results [runs::name $cell $corner $freq].log]
}

proc crossings::config_text {name cell command minutes} {
    variable corners
    return "[runs::config cells/rectifier/study/crossings.tcl $name crossing $cell $command $minutes][::corners::config_text $corners]"
}

# The start of a point's search: a search stopped before goes on from its
# last extrapolation, otherwise the stored CI point of the nearest corner
proc crossings::start_of {cell corner freq} {
    variable start
    set point [point_path $cell $corner $freq]
    if {[file exists $point.next]} {
        return $point.next
    }
    set from [dict get $start $corner]
    if {[method $cell $corner] eq "held"} {
        return [bench::held_path $cell $freq]
    }
    return [bench::op_path $cell $from $freq]
}

# Command of one step, run by signoff sim in the project root
proc crossings::command {step cell corner freq} {
    set point [point_path $cell $corner $freq]
    switch -- $step {
        search - held {
            return "sh -c 'mkdir -p [file dirname $point] && tclsh cells/rectifier/study/op.tcl $step $cell $freq [start_of $cell $corner $freq] $point'"
        }
        prove {
            return "tclsh cells/rectifier/study/crossings.tcl prove $cell $freq $point"
        }
    }
    error "command: unknown step \"$step\""
}

# One proof from a point under build/crossings (signoff command bench)
proc crossings::prove {cell freq point} {
    variable deficit
    variable counts
    set corner $::env(SIGNOFF_CORNER)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set folder $::env(SIGNOFF_DIR)
    if {[method $cell $corner] eq "held"} {
        set result [bench::measure_held $cell $corner $freq $header $netlist $folder $point]
    } else {
        dict set bench::deficit $cell $corner [dict get $deficit $cell $corner]
        dict for {key value} $counts {
            set bench::$key $value
        }
        set result [bench::measure_run $cell $corner $corner $freq $header $netlist $folder $point {}]
    }
    bench::report $result
}

# Lower and upper limits of the named rows of a limits file
proc crossings::limits {path names} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set text [runs::read_file $path]
    set limits {}
    foreach block [split [string map {"\[\[spec\]\]" \x01} $text] \x01] {
        if {![regexp -line {^name = "([^"]+)"$} $block -> row] || $row ni $names} {
            continue
        }
        foreach key {min max} {
            if {[regexp -line "^$key = (\\S+)\$" $block -> value]} {
                dict set limits $row $key $value
            }
        }
    }
    foreach row $names {
        if {![dict exists $limits $row]} {
            error "limits: no row $row in $path"
        }
    }
    return $limits
}

# The figures of one proof's run log (the bench's output): vout and cp, the
# method and the CPU seconds of its ngspice run. A missing log, a missing
# figure or one that is not a number is an error.
proc crossings::read_log {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set text [runs::read_file $path]
    set figures [runs::figures $text {vout cp} "run log $path"]
    set cpu [runs::noted_cpu $text "run log $path"]
    dict set figures method [expr {[string match "*note: held proof*" $text] ? "held" : "free"}]
    dict set figures cpu_s $cpu
    return $figures
}

# The rows that a crossing fails, each as "row (figure against limit)"
proc crossings::judge {cell figures limits} {
    variable rows
    set failed {}
    dict for {figure row} [dict get $rows $cell] {
        set value [dict get $figures $figure]
        set limit [dict get $limits $row]
        if {[dict exists $limit min] && $value < [dict get $limit min]} {
            lappend failed "$row ($figure $value < [dict get $limit min])"
        }
        if {[dict exists $limit max] && $value > [dict get $limit max]} {
            lappend failed "$row ($figure $value > [dict get $limit max])"
        }
    }
    return $failed
}

# A point that is a search's extrapolation, not a settled round, says so
# in its second line; the proof from it is still a bound, because it rests
# on every node rising from the start and not on where the start came from.
proc crossings::unsettled {path} {
    if {![file readable $path]} {
        return 0
    }
    return [string match "*not settled*" [lindex [split [runs::read_file $path] \n] 1]]
}

# The table of every crossing of the cells. Returns the number of crossings
# that fail a row or have no proof.
proc crossings::report {cells} {
    variable corners
    variable frequencies
    variable rows
    variable folder
    set names {}
    foreach cell $cells {
        lappend names {*}[dict values [dict get $rows $cell]]
    }
    set limits [limits [file join $bench::root signoff rectifier.limits.toml] $names]
    puts [format "%-10s %-8s %4s  %-6s %9s %8s %9s %9s  %s" cell corner MHz method vout_V cp_pF point_s proof_s result]
    set bad 0
    foreach cell $cells {
        foreach corner [dict keys $corners] {
            foreach freq $frequencies {
                set name [runs::name $cell $corner $freq]
                set point_cpu [runs::folder_cpu [file join $folder runs $name-point]]
                set point_text [expr {$point_cpu < 0 ? "-" : [format %.0f $point_cpu]}]
                if {[catch {read_log [result_path $cell $corner $freq]} figures]} {
                    incr bad
                    set why [expr {[file exists [result_path $cell $corner $freq]] ? $figures : "not run"}]
                    puts [format "%-10s %-8s %4d  %-6s %9s %8s %9s %9s  FAIL: %s" $cell $corner [runs::mhz $freq] \
                        [method $cell $corner] - - $point_text - $why]
                    continue
                }
                set failed [judge $cell $figures $limits]
                if {[dict get $figures method] ne [method $cell $corner]} {
                    lappend failed "a [dict get $figures method] proof where a [method $cell $corner] one is due"
                }
                if {[llength $failed]} {
                    incr bad
                }
                set verdict [expr {[llength $failed] ? "FAIL: [join $failed {, }]" : "pass"}]
                if {[unsettled [point_path $cell $corner $freq]]} {
                    append verdict " (from an unsettled point)"
                }
                puts [format "%-10s %-8s %4d  %-6s %9.5f %8.5f %9s %9.1f  %s" $cell $corner [runs::mhz $freq] \
                    [dict get $figures method] [dict get $figures vout] [dict get $figures cp] $point_text \
                    [dict get $figures cpu_s] $verdict]
            }
        }
    }
    return $bad
}

# Starts one step of a job in the background; its exit status lands in a file
proc crossings::start_step {job step} {
    variable folder
    variable minutes
    lassign $job cell corner freq
    set name [runs::name $cell $corner $freq]
    set label $name-[expr {$step eq "prove" ? "prove" : "point"}]
    set config [file join $folder configs crossings-$label.toml]
    runs::write_file $config [config_text crossings-$label $cell [command $step $cell $corner $freq] [dict get $minutes $step]]
    set out [file join $folder runs $label]
    file delete -force $out
    set base [file join $folder logs $label]
    runs::write_file $base.pid [runs::start $base "signoff sim $config crossing --corner $corner --samples 0 --out $out"]\n
    puts "$name: $step started"
    flush stdout
    return $label
}

# Whether a step started by an earlier invocation still runs: it has no
# exit status yet and its shell is alive
proc crossings::step_alive {label} {
    variable folder
    return [runs::alive [file join $folder logs $label]]
}

# Exit status of a finished step, or {} while it runs
proc crossings::step_status {label} {
    variable folder
    return [runs::status [file join $folder logs $label]]
}

# A step as runs::schedule keeps it while it runs
proc crossings::entry {job label} {
    variable folder
    return [list [file join $folder logs $label] $job $label]
}

# The first step of a job not proven before: its point, or its proof where
# the point is there. A step that a stopped invocation left running is
# waited for.
proc crossings::begin {job} {
    lassign $job cell corner freq
    set name [runs::name $cell $corner $freq]
    if {[file exists [result_path $cell $corner $freq]]} {
        puts "$name: proven before"
        return {}
    }
    if {[file exists [point_path $cell $corner $freq]]} {
        set label $name-prove
        set step prove
    } else {
        set label $name-point
        set step [expr {[method $cell $corner] eq "held" ? "held" : "search"}]
    }
    if {[step_alive $label]} {
        puts "$name: $step still running"
    } else {
        start_step $job $step
    }
    return [list [entry $job $label]]
}

# A point found starts its proof; a proof that ran is kept as the result
proc crossings::end {entry code} {
    variable folder
    lassign $entry - job label
    lassign $job cell corner freq
    set name [runs::name $cell $corner $freq]
    if {[string match *-point $label]} {
        if {$code eq "0" && [file exists [point_path $cell $corner $freq]]} {
            puts "$name: point found"
            return [list 1 [list [entry $job [start_step $job prove]]]]
        }
        puts "$name: no point (exit $code), see $folder/logs/$label.out"
        return 0
    }
    set log [file join $folder runs $label spec crossing $corner command.log]
    if {$code eq "0" && [file exists $log]} {
        file copy -force $log [result_path $cell $corner $freq]
        puts "$name: proven"
        return 1
    }
    puts "$name: the proof did not run (exit $code), see $folder/logs/$label.out"
    return 0
}

proc crossings::main {arguments} {
    variable cells
    variable corners
    variable frequencies
    variable folder
    set mode [lindex $arguments 0]
    if {$mode eq "prove"} {
        if {[llength $arguments] != 4} {
            puts stderr "usage: crossings.tcl prove CELL FREQ POINT"
            exit 2
        }
        runs::environment crossings {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER}
        runs::attempt crossings {prove {*}[lrange $arguments 1 end]}
        return
    }
    set jobs 3
    set only {}
    set chosen {}
    set reporting [expr {$mode eq "report"}]
    for {set i $reporting} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {$word eq "-jobs" && !$reporting} {
            set jobs [lindex $arguments [incr i]]
        } elseif {$word eq "-only" && !$reporting} {
            lappend only [lindex $arguments [incr i]]
        } elseif {$word in $cells} {
            lappend chosen $word
        } else {
            puts stderr "usage: crossings.tcl \[-jobs N\] \[-only CELL_CORNER_MHZ\]... \[CELL...\] | report \[CELL...\] | prove CELL FREQ POINT"
            exit 2
        }
    }
    if {![llength $chosen]} {
        set chosen {rect8 rect16}
    }
    if {$reporting} {
        exit [expr {[report $chosen] ? 1 : 0}]
    }

    file mkdir $folder/configs $folder/logs $folder/runs $folder/results
    # held points first, because their searches are the longest
    set queue {}
    foreach cell $chosen {
        foreach kind {held free} {
            foreach corner [dict keys $corners] {
                foreach freq $frequencies {
                    if {[method $cell $corner] ne $kind} {
                        continue
                    }
                    if {[llength $only] && [runs::name $cell $corner $freq] ni $only} {
                        continue
                    }
                    lappend queue [list $cell $corner $freq]
                }
            }
        }
    }

    # steps still running from a stopped invocation take their slots first
    set adopted {}
    set waiting {}
    foreach job $queue {
        set name [runs::name {*}$job]
        if {[step_alive $name-point] || [step_alive $name-prove]} {
            lappend adopted $job
        } else {
            lappend waiting $job
        }
    }
    set queue [concat $adopted $waiting]

    # Each job runs its point and then its proof; a job holds one of the
    # slots from its first step to its last.
    set outcome [runs::schedule $queue $jobs crossings::begin crossings::end]
    puts ""
    set bad [report $chosen]
    if {[llength [dict get $outcome failed]] || $bad} {
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    crossings::main $::argv
}
