# Design runs of chopper_amp outside CI: branch headroom at five corners, the
# power-up settling at three, the CPU cost of one amp run at each, and the
# static_clock fault's samples beside their input pairs' offsets
# (doc/chopper.md). study.tcl headroom|powerup|cost|fault|all

source [file join [file dirname [file normalize [info script]]] .. .. corners.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. rectifier benches bench.tcl]

namespace eval study {
    variable config build/chopper/study.toml
    variable headroom_corners {tt ss_cold ff_hot sf_cold fs_cold}
    variable powerup_corners {tt ss_cold ff_hot}
}

proc study::write_config {} {
    variable config
    file mkdir [file dirname $config]
    set handle [open $config w]
    puts $handle "# written by cells/chopper/benches/study.tcl: the chopper's design runs"
    puts $handle "include = \"signoff/chopper.toml\""
    foreach {bench post} {headroom {} powerup {tclsh cells/chopper/benches/powerup.tcl} ota {}} {
        puts $handle "\n\[\[bench\]\]\nname = \"$bench\"\ncell = \"chopper_amp\"\ndeck = \"cells/chopper/benches/$bench.sp\"\nminutes = 10"
        if {$post ne ""} {
            puts $handle "post = \"$post\""
        }
    }
    set crossings [dict filter $::corners::crossings key sf_cold fs_cold]
    puts -nonewline $handle [::corners::config_text $crossings]
    close $handle
}

# figures printed as "name = number" in a run's log
proc study::printed {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# signoff sim of one bench of a configuration; returns the parent of its run
# folders. A bench whose rows are missed exits non-zero and still leaves its runs.
proc study::signoff_sim {config bench arguments} {
    set command [list signoff sim $config $bench {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output] && ![regexp {row \S+, (met|missed)} $output]} {
        error "[join $command]: $output"
    }
    if {[string match "*SIGNOFF ERROR*" $output]} {
        error "[join $command]: $output"
    }
    set name [file rootname [file tail $config]]
    return build/signoff/$name.sim.$bench/spec/$bench
}

proc study::sim {bench corner} {
    variable config
    return [signoff_sim $config $bench [list --corner $corner --samples 0]]/$corner
}

proc study::headroom {} {
    variable headroom_corners
    set table [dict create]
    foreach corner $headroom_corners {
        dict set table $corner [printed [file join [sim headroom $corner] run.log]]
    }
    set names [dict keys [dict get $table tt]]
    puts [format "%-20s %s" headroom [join [lmap corner $headroom_corners {format %8s $corner}] " "]]
    set failures 0
    foreach name $names {
        set line [format "%-20s" $name]
        foreach corner $headroom_corners {
            if {![dict exists $table $corner $name]} {
                error "headroom at $corner printed no $name"
            }
            set value [dict get $table $corner $name]
            append line [format " %8.3f" $value]
            if {[string match *_margin $name] && $value < 0} {
                incr failures
            }
        }
        puts $line
    }
    puts "$failures device-corner pairs below vdsat"
    return 0
}

proc study::powerup {} {
    variable powerup_corners
    foreach corner $powerup_corners {
        set folder [sim powerup $corner]
        set values [printed [file join $folder post.log]]
        foreach name {settle_row_us settle_1uv_us periods_after_rst gain} {
            if {![dict exists $values $name]} {
                error "powerup at $corner printed no $name"
            }
        }
        set cpu [format "  %.1f CPU-s" [timed $folder $corner powerup]]
        puts [format "%-8s within 10 uV at %6.0f us, within 1 uV at %6.0f us (%d periods after rst), gain %.3f%s" \
            $corner [dict get $values settle_row_us] [dict get $values settle_1uv_us] \
            [expr {int([dict get $values periods_after_rst])}] [dict get $values gain] $cpu]
    }
    return 0
}

# CPU seconds of one run, rerun from signoff's deck in a copy of its folder
proc study::timed {folder corner bench} {
    set copy build/chopper/timed/$bench.$corner
    file delete -force $copy
    file mkdir $copy
    foreach name {run.sp cells.spice} {
        file copy $folder/$name $copy/$name
    }
    bench::run_ngspice $copy/run.sp $copy/run.log
    set seconds [bench::cpu_seconds $copy/run.log]
    if {$seconds < 0} {
        error "no CPU time for $copy"
    }
    return $seconds
}

proc study::cost {} {
    foreach corner {tt ss_cold ff_hot} {
        set folder [sim amp $corner]
        puts [format "%-8s amp run %.1f CPU-s" $corner [timed $folder $corner amp]]
    }
    return 0
}

# The fault's runs are those of the last signoff run of the chopper.
proc study::fault {} {
    variable config
    set faulted build/signoff/chopper/faults/static_clock/run/spec/amp
    if {![file isdirectory $faulted]} {
        error "no runs under the fault in $faulted (signoff run signoff/chopper.toml)"
    }
    set pairs [signoff_sim $config ota {--samples 30}]
    set agree 0
    set least Inf
    puts [format "%-7s %12s %14s %14s" sample printed_uv signed_uv pair_offset_mv]
    for {set sample 1} {$sample <= 30} {incr sample} {
        set values [printed $faulted/tt_sample_$sample/post.log]
        set pair [printed $pairs/tt_sample_$sample/run.log]
        foreach {table key} [list values offset_uv values offset_signed_uv pair pair_offset_mv] {
            if {![dict exists [set $table] $key]} {
                error "sample $sample printed no $key"
            }
        }
        set signed [dict get $values offset_signed_uv]
        set offset [dict get $pair pair_offset_mv]
        if {($signed > 0) == ($offset > 0)} {
            incr agree
        }
        set least [expr {min($least, [dict get $values offset_uv])}]
        puts [format "%-7d %12.4g %+14.4g %+14.3f" $sample [dict get $values offset_uv] $signed $offset]
    }
    puts [format "signs agree in %d of 30 samples; the least printed offset is %.4g uV" $agree $least]
    return 0
}

proc study::main {arguments} {
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {headroom powerup cost fault all}} {
        puts stderr "usage: study.tcl headroom|powerup|cost|fault|all"
        exit 2
    }
    set mode [lindex $arguments 0]
    write_config
    foreach each [expr {$mode eq "all" ? {headroom powerup cost} : [list $mode]}] {
        if {[catch {$each} message]} {
            puts stderr "study: $each: $message"
            exit 1
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    study::main $::argv
}
