# Short sizing study of rect8_nvt on extracted tiles, outside CI: `make nvt-study`.
#
#   tclsh cells/rectifier/study/nvt.tcl [-jobs N] [CANDIDATE ...]
#
# Each candidate is the committed rect8_nvt entry with a few sizes changed.
# It is drawn by the generator into build/nvt_study/NAME, extracted by
# signoff sim, run free under its load to its steady state at tt, ss_cold
# and ff_hot by op.tcl's search (the method of `make op`), and then once
# through the short bench from that point for vout's bound and cp.

source [file join [file dirname [file normalize [info script]]] op.tcl]

namespace eval nvt {
    variable folder build/nvt_study
    variable freq 860e6
    variable corners {tt ss_cold ff_hot}
    variable start 2.0

    # Sizes that replace the committed entry's. The kit's native model
    # covers L from 0.5 to 0.9 um, and its L = 0.5 um bin has a threshold
    # about 0.2 V below the longer ones.
    variable candidates {
        n8l50 {w 3 nf 8 l 0.5 pump_w 15 pump_l 15 store_w 16 store_l 16}
        n8l60 {w 3 nf 8 l 0.6 pump_w 15 pump_l 15 store_w 16 store_l 16}
        n8l80 {w 3 nf 8 l 0.8 pump_w 15 pump_l 15 store_w 16 store_l 16}
        n4l60 {w 3 nf 4 l 0.6 pump_w 11 pump_l 11 store_w 12 store_l 12}
        n12l60 {w 3 nf 12 l 0.6 pump_w 18 pump_l 18 store_w 18 store_l 18}
    }
}

proc nvt::sizes {name} {
    variable candidates
    if {![dict exists $candidates $name]} {
        error "unknown candidate \"$name\", expected one of: [join [dict keys $candidates] {, }]"
    }
    return [dict merge [sizing::cell rect8_nvt] [dict get $candidates $name]]
}

# netlist in the form of the committed rect8_nvt.spice
proc nvt::netlist {sizes} {
    return [runs::netlist rect8_nvt cells/rectifier/study/nvt.tcl $sizes nvt::stage]
}

proc nvt::stage {stage} {
    dict with stage {}
    return [list "XMA$k $up $up $pump vss $device W=$total L=$l nf=$nf" \
        "XMB$k $pump $pump $down vss $device W=$total L=$l nf=$nf" \
        "XCP$k $plates sky130_fd_pr__cap_mim_m3_1 W=$pump_w L=$pump_l" \
        "XCS$k $down vss sky130_fd_pr__cap_mim_m3_1 W=$store_w L=$store_l"]
}

# Draws a candidate. Returns the area of its bounding box, um2.
proc nvt::draw {name} {
    variable folder
    set here [file normalize $folder/$name]
    set sizes [sizes $name]
    runs::write_file $here/sizing.tcl "# written by cells/rectifier/study/nvt.tcl for candidate $name\n\
source [list [file normalize cells/rectifier/sizing.tcl]]\n\
dict set sizing::cells rect8_nvt [list $sizes]\n"
    runs::write_file $here/rect8_nvt.spice [netlist $sizes]
    set log $here/rect8_nvt.magic.log
    set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
    set failed [catch {exec env CELL=rect8_nvt SIZING=$here/sizing.tcl OUT=$here {*}$magic cells/rectifier/build.tcl </dev/null >& $log}]
    if {$failed || ![file exists $here/gds/rect8_nvt.gds]} {
        error "draw: $name failed, see $log"
    }
    if {![regexp {area_um2 = ([0-9.]+)} [runs::read_file $log] -> area]} {
        error "draw: no area in $log"
    }
    return $area
}

proc nvt::config_text {name job command} {
    variable folder
    return [runs::config cells/rectifier/study/nvt.tcl nvt-$name-$job nvt rect8_nvt $command 120 \
        rect8_nvt [file normalize $folder/$name]]
}

# A search, then a bench run from its point, for each candidate and corner.
# The points name the committed sizing line, because op.tcl and the bench
# read the committed sizing; they stay in the study's folder.
proc nvt::run {names jobs} {
    variable corners
    set queue {}
    foreach name $names {
        puts "$name: area [draw $name] um2"
        flush stdout
        foreach corner $corners {
            lappend queue [list $name $corner search]
        }
    }
    set failed [dict get [runs::schedule $queue $jobs nvt::begin nvt::end] failed]
    report $names
    if {[llength $failed]} {
        puts "nvt: failed: [join [lmap entry $failed {lrange $entry 1 end}] {; }]"
        exit 1
    }
}

# a search for a candidate's point at a corner, or the bench from that point
proc nvt::begin {job} {
    variable folder
    variable freq
    variable start
    lassign $job name corner kind
    set here [file normalize $folder/$name]
    set id $corner-$kind
    set point $here/results/$corner.op
    file mkdir $here/results $here/logs
    if {$kind eq "search"} {
        set command "tclsh cells/rectifier/study/op.tcl search rect8_nvt $freq $start $point"
        set at {}
    } else {
        set command "tclsh cells/rectifier/benches/bench.tcl rect8_nvt $point"
        set at [list --at freq=$freq]
    }
    runs::write_file $here/$id.toml [config_text $name $id $command]
    runs::start $here/logs/$id "signoff sim $here/$id.toml nvt --corner $corner --samples 0 $at"
    return [list [list $here/logs/$id {*}$job]]
}

# a search that ended well queues the bench from its point
proc nvt::end {entry code} {
    lassign $entry - name corner kind
    puts "$name $corner $kind: exit $code"
    if {$code ne "0"} {
        return 0
    }
    return [list 1 {} [expr {$kind eq "search" ? [list [list $name $corner bench]] : {}}]]
}

# steady vout of the search and the bench's figures, by candidate and corner
proc nvt::report {names} {
    variable folder
    variable corners
    puts "candidate corner steady_vout bench_vout cp_pf rp_kohm efficiency_pct search_cpu_s"
    foreach name $names {
        set here $folder/$name
        foreach corner $corners {
            set steady -
            foreach path [glob -nocomplain $here/logs/$corner-search.out] {
                regexp {vout=([0-9.eE+-]+)} [runs::read_file $path] -> steady
            }
            set cpu [expr {max([runs::folder_cpu build/signoff/nvt-$name-$corner-search.sim.nvt/spec/nvt/$corner], 0.0)}]
            set figures {- - - -}
            set path $here/logs/$corner-bench.out
            if {[file exists $path]} {
                set text [runs::read_file $path]
                set figures {}
                foreach key {vout cp rp efficiency_pct} {
                    lappend figures [expr {[regexp "$key=(\[0-9.eE+-\]+)" $text -> value] ? $value : "-"}]
                }
            }
            puts "$name $corner $steady [join $figures] [format %.0f $cpu]"
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    source [file join $bench::root cells rectifier sizing.tcl]
    set jobs 6
    set names {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word eq "-jobs"} {
            set jobs [lindex $argv [incr i]]
        } elseif {[dict exists $nvt::candidates $word]} {
            lappend names $word
        } else {
            puts stderr "usage: nvt.tcl \[-jobs N\] \[CANDIDATE ...\], candidates [join [dict keys $nvt::candidates] {, }]"
            exit 2
        }
    }
    if {![llength $names]} {
        set names [dict keys $nvt::candidates]
    }
    runs::attempt nvt {nvt::run $names $jobs}
}
