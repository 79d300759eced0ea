# Known-input checks of the amp bench's arithmetic, and its step and reltol
# check, on one mismatch sample at tt (doc/chopper.md); outside CI.

source [file join [file dirname [file normalize [info script]]] amp.tcl]
source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval known {
    variable sample 4
    variable folder build/chopper/known
    # the extracted Cin and Cfb groups of mim_array at tt, from the primitives' mim bench
    variable mim_run build/signoff/primitives/spec/mim/tt/post.log
}

# signoff's deck and cells of the sample, from a run of its first samples
proc known::sample_folder {} {
    variable sample
    set path [study::signoff_sim signoff/chopper.toml amp [list --corner tt --samples $sample]]/tt_sample_$sample
    if {![file readable $path/run.sp]} {
        error "no deck in $path"
    }
    return $path
}

# A copy of the sample's deck with parameters set after signoff's own, or
# with a finer step and a tighter reltol as well.
proc known::variant {source name params {finer 0}} {
    variable folder
    set work $folder/$name
    file delete -force $work
    file mkdir $work
    file copy $source/cells.spice $work/cells.spice
    set handle [open $source/run.sp]
    set text [read $handle]
    close $handle
    if {$finer} {
        if {![regsub -line {^\.tran \{period/200\} \{tstop\}$} $text ".tran {period/800} {tstop}\n.options reltol=1e-4" text]} {
            error "no .tran line to refine in $source/run.sp"
        }
    }
    set lines ""
    dict for {param value} $params {
        append lines ".param $param=$value\n"
    }
    if {![regsub -line {^\.end$} $text "$lines.end" text]} {
        error "no .end in $source/run.sp"
    }
    set handle [open $work/run.sp w]
    puts -nonewline $handle $text
    close $handle
    bench::run_ngspice $work/run.sp $work/run.log
    set values [amp::figures [amp::read_table $work/amp.dat] [amp::read_params $work/run.sp]]
    dict set values cpu [bench::cpu_seconds $work/run.log]
    return $values
}

proc known::mim_ratio {} {
    variable mim_run
    if {![file readable $mim_run]} {
        error "no mim bench run at $mim_run (signoff run signoff/primitives.toml)"
    }
    set handle [open $mim_run]
    set text [read $handle]
    close $handle
    if {![regexp -line {^c_a_ff = (\S+)$} $text -> a] || ![regexp -line {^c_b_ff = (\S+)$} $text -> b]} {
        error "no c_a_ff and c_b_ff in $mim_run"
    }
    return [expr {$a / $b}]
}

proc known::check {label value target tolerance unit} {
    set ok [expr {abs($value - $target) <= $tolerance}]
    puts [format "%-44s %10.3f %s (target %.3f within %.3g) %s" $label $value $unit $target $tolerance \
        [expr {$ok ? "agrees" : "DISAGREES"}]]
    return [expr {!$ok}]
}

proc known::main {} {
    set source [sample_folder]
    # the 20 uV source's two ends swapped is -20 uV at inp - inn
    set runs [dict create \
        base {{} 0} plus {{vdc 20u} 0} swapped {{vdc -20u} 0} \
        tone {{rippleon 0 vsig 10u} 0} finer {{} 1}]
    set values [dict create]
    dict for {name run} $runs {
        lassign $run params finer
        dict set values $name [variant $source $name $params $finer]
        puts [format "%-13s offset %+8.3f uV  psrr %7.2f dB  gain %.4f  %.1f CPU-s" $name \
            [dict get $values $name offset_signed_uv] [dict get $values $name psrr_db] \
            [dict get $values $name gain] [dict get $values $name cpu]]
    }
    set offset {{values name} {dict get $values $name offset_signed_uv}}
    set failures 0
    incr failures [check "20 uV in: the offset moves by" \
        [expr {[apply $offset $values plus] - [apply $offset $values base]}] 20 1 uV]
    incr failures [check "20 uV in, ends swapped: the offset moves by" \
        [expr {[apply $offset $values swapped] - [apply $offset $values base]}] -20 1 uV]
    incr failures [check "10 uV at 1 kHz, no ripple: psrr_db" [dict get $values tone psrr_db] 60 0.3 dB]
    incr failures [check "4x finer step, reltol 1e-4: offset against base" \
        [apply $offset $values finer] [apply $offset $values base] 1 uV]
    incr failures [check "4x finer step, reltol 1e-4: psrr against base" \
        [dict get $values finer psrr_db] [dict get $values base psrr_db] 1 dB]
    set ratio [mim_ratio]
    puts [format "gain %.4f against Cin/Cfb %.4f of the extracted mim_array: %.3f %% low" \
        [dict get $values base gain] $ratio [expr {(1 - [dict get $values base gain] / $ratio) * 100}]]
    puts "$failures disagreements"
    return $failures
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {known::main} failures]} {
        puts stderr "known: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
