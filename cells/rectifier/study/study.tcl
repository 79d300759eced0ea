# Sizing study of the rectifier tile on extracted layouts (make sizing-study)

source [file join [file dirname [file normalize [info script]]] hold.tcl]

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]
    variable folder build/study
    variable candidates_file cells/rectifier/study/candidates.txt

    # rect8 at 375 mV and rect16 at 300 mV, held at the row's 1.2 V and at
    # 1.25 V, which leaves room for the short bench's start deficit
    variable amplitudes {rect8 0.375 rect16 0.3}
    variable frequencies {860e6 960e6}
    variable held {1.2 1.25}
    variable rounds 8

    # rounds of long held runs a step, by cell and held level
    variable long_rounds {rect16 {1.2 3 1.25 2} rect8 {1.2 3 1.25 2}}

    # targets in the order they rank, nA and pF
    variable current_limit 12.0
    variable current_margin 13.2
    variable cp_margin 0.97
    variable current_aim 18.0
    variable cp_limit 1.0
    variable cp_aim 0.8
    variable area_limit 30000.0

    # Magic's nominal coefficients (sky130A.tech, extract style ngspice), aF/um2 and aF/um
    variable nwell_area_af 120.0
    variable metal3_area_af 12.37
    variable metal3_perimeter_af 40.99

    variable columns {name w nf l pump store plate stack pstack}
}

# One candidate a line: name, finger width and count, L, pump and storage
# capacitor sides (um) and the pump plate that faces rf.
proc study::read_candidates {text} {
    variable columns
    set result {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != [llength $columns]} {
            error "candidates line $number: expected [join $columns], got \"$line\""
        }
        set candidate [dict create]
        foreach key $columns value $line {
            dict set candidate $key $value
        }
        dict with candidate {}
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "candidates line $number: bad name \"$name\""
        }
        if {$name in $names} {
            error "candidates line $number: $name is listed twice"
        }
        foreach key {w l pump store} {
            set value [dict get $candidate $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "candidates line $number: $key must be a positive number, got \"$value\""
            }
        }
        if {![string is integer -strict $nf] || $nf < 1} {
            error "candidates line $number: nf must be a positive integer, got \"$nf\""
        }
        if {$plate ni {top bottom}} {
            error "candidates line $number: plate must be top or bottom, got \"$plate\""
        }
        foreach key {stack pstack} {
            if {[dict get $candidate $key] ni {0 1}} {
                error "candidates line $number: $key must be 0 or 1, got \"[dict get $candidate $key]\""
            }
        }
        lappend names $name
        lappend result $candidate
    }
    if {[llength $result] == 0} {
        error "candidates: none listed"
    }
    return $result
}

proc study::sizes {candidate} {
    dict with candidate {}
    return [dict create stages 8 device sky130_fd_pr__pfet_01v8_lvt \
        w $w nf $nf l $l pump_w $pump pump_l $pump store_w $store store_l $store pump_plate $plate \
        store_stack $stack pump_stack $pstack]
}

# sizing file of a candidate: the committed one with rect8 replaced
proc study::sizing_text {candidate} {
    variable root
    return "# written by cells/rectifier/study/study.tcl for candidate [dict get $candidate name]\n\
source [list [file join $root cells rectifier sizing.tcl]]\n\
dict set sizing::cells rect8 [list [sizes $candidate]]\n"
}

# rect8 netlist of a sizing, in the form of the committed rect8.spice
proc study::netlist {sizes} {
    return [runs::netlist rect8 cells/rectifier/study/study.tcl $sizes study::stage]
}

# a stacked capacitor is a cap_mim_m3_2 over the cap_mim_m3_1
proc study::stage {stage} {
    dict with stage {}
    set lines [list "XMA$k $pump $pump $up $pump $device W=$total L=$l nf=$nf" \
        "XMB$k $down $down $pump $down $device W=$total L=$l nf=$nf" \
        "XCP$k $plates sky130_fd_pr__cap_mim_m3_1 W=$pump_w L=$pump_l"]
    if {[dict exists $stage pump_stack] && $pump_stack} {
        lappend lines "XCQ$k [lreverse $plates] sky130_fd_pr__cap_mim_m3_2 W=$pump_w L=$pump_l"
    }
    lappend lines "XCS$k $down vss sky130_fd_pr__cap_mim_m3_1 W=$store_w L=$store_l"
    if {[dict exists $stage store_stack] && $store_stack} {
        lappend lines "XCT$k vss $down sky130_fd_pr__cap_mim_m3_2 W=$store_w L=$store_l"
    }
    return $lines
}

# Runs of a candidate, one signoff sim each. At ss_cold the delivered
# current is measured with long held runs at each band edge, starting from
# the stored point of the committed sizing scaled to the held level, and
# each held level starting where the one before ended. At tt and ff_hot
# the short bench runs free from the committed sizing's stored points, for
# Cp near the steady state.
proc study::jobs {{levels {}}} {
    variable amplitudes
    variable frequencies
    variable held
    variable long_rounds
    if {$levels eq {}} {
        set levels $held
    }
    set result {}
    dict for {cell amp} $amplitudes {
        foreach freq $frequencies {
            set mhz [runs::mhz $freq]
            set steps {}
            foreach vout $levels {
                lappend steps $freq/$vout/[dict get $long_rounds $cell $vout]
            }
            lappend result [dict create id ${cell}_ss_cold_$mhz cell $cell corner ss_cold amp $amp \
                start [bench::op_path $cell ss_cold $freq] steps $steps]
        }
        foreach corner {tt ff_hot} {
            lappend result [dict create id ${cell}_$corner cell $cell corner $corner amp $amp free 1]
        }
    }
    lappend result [dict create id split cell rect8 corner ss_cold split 1]
    return $result
}

# result file of the second simulations of one cell
proc study::check_name {cell} {
    return [expr {$cell eq "rect8" ? "check" : "check_$cell"}]
}

# result file of one step
proc study::result_name {cell corner freq vout} {
    return [runs::name $cell $corner $freq]_$vout
}

proc study::config_text {candidate job} {
    variable folder
    set name [dict get $candidate name]
    set here $folder/$name
    if {[dict exists $job check]} {
        set cell [dict get $job cell]
        set command [list tclsh cells/rectifier/study/check.tcl \
            $here/results/[result_name $cell ss_cold [lindex $study::frequencies 0] [lindex $study::held 0]].tcl \
            [dict get $candidate pump] [dict get $candidate pump] $here/results/[check_name $cell].tcl]
    } elseif {[dict exists $job free]} {
        set command [list tclsh cells/rectifier/study/study.tcl free [dict get $job cell] $here/results]
    } elseif {[dict exists $job split]} {
        set command [list tclsh cells/rectifier/study/hold.tcl split rect8 [lindex $study::frequencies 0] \
            [lindex $study::held 0] [dict get $candidate pump] [dict get $candidate pump] $here/results/split.tcl]
    } else {
        set command [list tclsh cells/rectifier/study/hold.tcl steps [dict get $job cell] \
            [dict get $job amp] $here/results -start [file join $study::root [dict get $job start]] {*}[dict get $job steps]]
    }
    return [runs::config cells/rectifier/study/study.tcl study-$name-[dict get $job id] hold [dict get $job cell] \
        [join $command] 180 {rect8 rect16} $here]
}

# commit of the generator sources, with "+" when they differ from it
proc study::generator_version {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changed [string trim [exec git status --porcelain -- lib cells/rectifier/rectifier.tcl cells/rectifier/build.tcl cells/rectifier/sizing.tcl]]
    return [expr {$changed eq "" ? $commit : "$commit+"}]
}

# Draws rect8 and rect16 of a candidate with the generator. Returns the area of rect8.
proc study::draw {candidate} {
    variable folder
    variable root
    set here $folder/[dict get $candidate name]
    runs::write_file $here/sizing.tcl [sizing_text $candidate]
    runs::write_file $here/rect8.spice [netlist [sizes $candidate]]
    file copy -force cells/rectifier/rect16.spice $here/rect16.spice

    set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
    set area {}
    foreach cell {rect8 rect16} {
        set log $here/$cell.magic.log
        set env_before [array get ::env]
        set ::env(CELL) $cell
        set ::env(SIZING) $here/sizing.tcl
        set ::env(OUT) $here
        set failed [catch {exec {*}$magic cells/rectifier/build.tcl </dev/null >& $log}]
        unset ::env(CELL) ::env(SIZING) ::env(OUT)
        if {$failed || ![file exists $here/gds/$cell.gds]} {
            error "draw: $cell of [dict get $candidate name] failed, see $log"
        }
        if {$cell eq "rect8"} {
            if {![regexp {area_um2 = ([0-9.]+)} [runs::read_file $log] -> area]} {
                error "draw: no area in $log"
            }
        }
    }
    return $area
}

# Runs {candidate job} pairs, at most parallel at once, each as a signoff
# sim of its own configuration. Returns the ids of the pairs that failed.
proc study::run_jobs {pairs parallel} {
    set failed [dict get [runs::schedule $pairs $parallel study::begin study::end 2000] failed]
    return [lmap entry $failed {join [lrange $entry 1 2] /}]
}

proc study::begin {pair} {
    variable folder
    lassign $pair candidate job
    set here $folder/[dict get $candidate name]
    set id [dict get $job id]
    file mkdir $here/logs $here/results
    runs::write_file $here/$id.toml [config_text $candidate $job]
    runs::start $here/logs/$id "signoff sim $here/$id.toml hold --corner [dict get $job corner]"
    return [list [list $here/logs/$id [dict get $candidate name] $id]]
}

proc study::end {entry code} {
    lassign $entry - name id
    puts "$name $id: exit $code"
    return [expr {$code eq "0"}]
}

# capacitances (fF) of the extracted netlist between node and every other net
proc study::wiring {text node} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        if {$a eq $node} {
            set other $b
        } elseif {$b eq $node} {
            set other $a
        } else {
            continue
        }
        if {![string is double -strict $value]} {
            error "wiring: bad capacitor value in \"$line\""
        }
        set sum [expr {[dict exists $result $other] ? [dict get $result $other] : 0.0}]
        dict set result $other [expr {$sum + 1e15 * $value}]
    }
    return $result
}

# area (um2) and perimeter (um) of the union of a layer's rectangles,
# rectangles that overlap counted once through a grid of their edges
proc study::layer_extent {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set area 0.0
    set covered [dict create]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    dict set covered $i,$j 1
                    set area [expr {$area + ([lindex $xs $i+1] - [lindex $xs $i]) * ([lindex $ys $j+1] - [lindex $ys $j])}]
                    break
                }
            }
        }
    }
    set perimeter 0.0
    dict for {cell -} $covered {
        lassign [split $cell ,] i j
        set width [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![dict exists $covered [expr {$i + $di}],[expr {$j + $dj}]]} {
                set perimeter [expr {$perimeter + $length}]
            }
        }
    }
    return [list $area $perimeter]
}

# rectangles of a .mag file by layer, in um (magscale 1 2, 5 nm units)
proc study::mag_layers {path} {
    set result [dict create]
    set layer {}
    foreach line [split [runs::read_file $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    return $result
}

# Pump-node capacitance to AC ground split by source. node_ff and pump_ff
# come from the small-signal run, the rest from the extracted netlist and
# the drawn well and plate with Magic's coefficients.
proc study::pump_split {split extracted well_mag mim_mag plate {stacked 0}} {
    variable nwell_area_af
    variable metal3_area_af
    variable metal3_perimeter_af
    set coupled [wiring $extracted p4]
    set to_rf [expr {[dict exists $coupled rf] ? [dict get $coupled rf] : 0.0}]
    set extracted_ff [expr {[tcl::mathop::+ 0.0 {*}[dict values $coupled]] - $to_rf}]
    # a stacked pump is two kit capacitors of the reference's size and density
    set pump_ff [expr {(1 + $stacked) * [dict get $split pump_ff]}]
    set loading [expr {[dict get $split node_ff] - $pump_ff - $to_rf}]

    lassign [layer_extent [dict get [mag_layers $well_mag] nwell]] well_area -
    set well_ff [expr {1e-3 * $nwell_area_af * $well_area}]
    set plate_ff 0.0
    if {$plate eq "top"} {
        set layers [mag_layers $mim_mag]
        set rects {}
        foreach layer {metal3 mimcap mimcapcontact} {
            if {[dict exists $layers $layer]} {
                lappend rects {*}[dict get $layers $layer]
            }
        }
        lassign [layer_extent $rects] plate_area plate_perimeter
        set plate_ff [expr {1e-3 * ($metal3_area_af * $plate_area + $metal3_perimeter_af * $plate_perimeter)}]
    }
    return [dict create total_ff $loading \
        wiring_ff [expr {$extracted_ff - $well_ff - $plate_ff}] \
        device_ff [expr {$loading - $extracted_ff}] \
        plate_ff $plate_ff well_ff $well_ff to_rf_ff $to_rf pump_ff $pump_ff]
}

# A held run at another time step than the study's, or read by the rule
# of 700-cycle runs, is not compared; nor is a free run at another step
# than the short bench's.
proc study::stale {run} {
    if {![dict exists $run steps_per_cycle]} {
        return 1
    }
    if {[dict exists $run method] && [dict get $run method] eq "free"} {
        return [expr {[dict get $run steps_per_cycle] != $bench::steps_per_cycle}]
    }
    return [expr {[dict get $run steps_per_cycle] != $hold::steps_per_cycle
        || ![dict exists $run method] || [dict get $run method] ne "long"}]
}

# Figures of one candidate from its result files. A run that is missing,
# failed or not settled leaves the candidate incomplete, and its figure is
# kept but never counted as met.
proc study::summary {candidate area} {
    variable folder
    variable amplitudes
    variable frequencies
    variable held
    set here $folder/[dict get $candidate name]
    set result [dict create name [dict get $candidate name] candidate $candidate area_um2 $area \
        problems {} generator n/a]
    if {[file readable $here/generator.txt]} {
        dict set result generator [string trim [runs::read_file $here/generator.txt]]
    }
    set expected {}
    dict for {cell amp} $amplitudes {
        foreach freq $frequencies {
            foreach vout $held {
                lappend expected [result_name $cell ss_cold $freq $vout] [expr {$vout == [lindex $held 0]}]
            }
            foreach corner {tt ff_hot} {
                lappend expected [result_name $cell $corner $freq load] 0
            }
        }
    }
    foreach {id binding} $expected {
        set path $here/results/$id.tcl
        if {![file readable $path]} {
            if {$binding} {
                dict lappend result problems "$id: no result"
            }
            dict set result runs $id [dict create status missing]
            continue
        }
        if {[catch {dict size [set run [runs::read_file $path]]}]} {
            dict lappend result problems "$id: unreadable result"
            dict set result runs $id [dict create status failed]
            continue
        }
        if {[dict get $run status] ne "failed" && [stale $run]} {
            dict set run status stale
        }
        dict set result runs $id $run
        if {[dict get $run status] in {failed stale} || ($binding && [dict get $run status] ne "settled")} {
            dict lappend result problems "$id: [dict get $run status]"
        }
    }

    # worst over band edges
    dict for {cell amp} $amplitudes {
        foreach vout $held {
            set worst {}
            foreach freq $frequencies {
                set run [dict get $result runs [result_name $cell ss_cold $freq $vout]]
                if {[dict get $run status] ni {settled lower_bound unsettled}} {
                    set worst {}
                    break
                }
                set value [dict get $run delivered_na]
                set worst [expr {$worst eq {} ? $value : min($worst, $value)}]
            }
            dict set result current $cell $vout $worst
        }
        set worst {}
        foreach corner {tt ss_cold ff_hot} {
            foreach freq $frequencies {
                set mhz [runs::mhz $freq]
                set id [result_name $cell $corner $freq [expr {$corner eq "ss_cold" ? [lindex $held 0] : "load"}]]
                set run [dict get $result runs $id]
                if {![dict exists $run cp_pf] || [dict get $run status] eq "stale"} {
                    dict set result cp $cell $corner,$mhz {}
                    set worst NaN
                    continue
                }
                dict set result cp $cell $corner,$mhz [dict get $run cp_pf]
                if {$worst ne "NaN"} {
                    set worst [expr {$worst eq {} ? [dict get $run cp_pf] : max($worst, [dict get $run cp_pf])}]
                }
            }
        }
        dict set result worst_cp $cell [expr {$worst eq "NaN" ? {} : $worst}]
    }

    # pump node split
    set split_path $here/results/split.tcl
    if {[file readable $split_path] && [file readable $here/results/split.spice]} {
        set mags [glob -nocomplain -directory $here/mag *.mag]
        set well_mag [lsearch -inline -glob $mags *pfet*]
        set mim_mag {}
        foreach path [lsearch -all -inline -glob $mags *cap_mim_m3_1*] {
            set layers [mag_layers $path]
            set xs {}
            foreach layer {mimcap mimcapcontact} {
                foreach rect [dict get $layers $layer] {
                    lappend xs [lindex $rect 0] [lindex $rect 2]
                }
            }
            set side [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
            if {abs($side - [dict get $candidate pump]) < 0.5} {
                set mim_mag $path
            }
        }
        if {[catch {pump_split [runs::read_file $split_path] [runs::read_file $here/results/split.spice] \
                $well_mag $mim_mag [dict get $candidate plate] [dict get $candidate pstack]} split]} {
            dict lappend result problems "split: $split"
        } else {
            dict set result split $split
        }
    } else {
        dict lappend result problems "split: no result"
    }
    return $result
}

# Ranking key, best first. The limits of cp16 and area8 are spec rows a
# candidate must hold, so they come first. Then the current targets in
# order (rect16, then rect8), then the margin (13.2 nA of rect16 together
# with cp16 at most 0.97 pF, else the Cp half of it, else the current
# half), then the aims, then the worse delivered current. The Cp half
# ranks first: a candidate over it is within 3 % of failing cp16, while
# one under 13.2 nA but over 12 nA still holds vout16 above 1.2 V.
proc study::key {summary} {
    variable current_limit
    variable current_margin
    variable cp_margin
    variable current_aim
    variable cp_limit
    variable cp_aim
    variable area_limit
    set complete [expr {[llength [dict get $summary problems]] == 0}]
    set r16 [dict get $summary current rect16 1.2]
    set r8 [dict get $summary current rect8 1.2]
    set cp16 [dict get $summary worst_cp rect16]
    set area [dict get $summary area_um2]
    set within [expr {$complete && $cp16 ne {} && $cp16 <= $cp_limit && $area ne {} && $area <= $area_limit}]
    set met [list \
        [expr {$complete && $r16 ne {} && $r16 >= $current_limit}] \
        [expr {$complete && $r8 ne {} && $r8 >= $current_limit}]]
    set cp_kept [expr {$complete && $cp16 ne {} && $cp16 <= $cp_margin}]
    set current_kept [expr {$complete && $r16 ne {} && $r16 >= $current_margin}]
    set margin [list [expr {$cp_kept && $current_kept}] $cp_kept $current_kept]
    set aims [list \
        [expr {$complete && $r16 ne {} && $r16 >= $current_aim}] \
        [expr {$complete && $r8 ne {} && $r8 >= $current_aim}] \
        [expr {$complete && $cp16 ne {} && $cp16 <= $cp_aim}]]
    set worse [expr {$r16 eq {} || $r8 eq {} ? -Inf : min($r16, $r8)}]
    return [list $complete $within {*}$met {*}$margin {*}$aims $worse]
}

proc study::compare {a b} {
    foreach x [key $a] y [key $b] {
        if {$x > $y} {return -1}
        if {$x < $y} {return 1}
    }
    return [string compare [dict get $a name] [dict get $b name]]
}

proc study::rank {summaries} {
    return [lsort -command study::compare $summaries]
}

proc study::number {value format} {
    if {$value eq {}} {
        return "n/a"
    }
    return [format $format $value]
}

# markdown table of ranked summaries
proc study::table {summaries} {
    variable frequencies
    set lines {}
    lappend lines "| rank | candidate | w x nf (um) | pump / storage (um) | pump plate on rf | rect8 area (um2) |\
rect16 860 / 960 MHz at 1.2 V (nA) | rect16 at 1.25 V (nA) | rect8 860 / 960 MHz at 1.2 V (nA) | rect8 at 1.25 V (nA) |\
cp16 tt / ss_cold / ff_hot (pF) | cp8 tt / ss_cold / ff_hot (pF) | rf-port DC, rect16 at 1.2 V (nA) | generator | state |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set rank 0
    foreach summary $summaries {
        incr rank
        set candidate [dict get $summary candidate]
        set row [list $rank [dict get $summary name] \
            "[dict get $candidate w] x [dict get $candidate nf]" \
            "[dict get $candidate pump][expr {[dict get $candidate pstack] ? " stacked" : ""}] /\
 [dict get $candidate store][expr {[dict get $candidate stack] ? " stacked" : ""}]" \
            [dict get $candidate plate] [number [dict get $summary area_um2] %.0f]]
        foreach cell {rect16 rect8} {
            foreach vout {1.2 1.25} {
                set cells {}
                foreach freq $frequencies {
                    set run [dict get $summary runs [result_name $cell ss_cold $freq $vout]]
                    if {[dict exists $run delivered_na]} {
                        set text [format %.2f [dict get $run delivered_na]]
                        if {[dict get $run status] ne "settled"} {
                            append text " ([dict get $run status])"
                        }
                        if {[dict exists $run pump_rise_uv]} {
                            append text [format " (pumps %+.1f uV)" [dict get $run pump_rise_uv]]
                        }
                    } else {
                        set text [dict get $run status]
                    }
                    lappend cells $text
                }
                lappend row [join $cells " / "]
            }
        }
        foreach cell {rect16 rect8} {
            set cells {}
            foreach corner {tt ss_cold ff_hot} {
                set values {}
                foreach freq $frequencies {
                    set value [dict get $summary cp $cell $corner,[runs::mhz $freq]]
                    if {$value ne {}} {lappend values $value}
                }
                lappend cells [expr {[llength $values] ? [format %.3f [tcl::mathfunc::max {*}$values]] : "n/a"}]
            }
            set row_cp($cell) [join $cells " / "]
        }
        lappend row $row_cp(rect16) $row_cp(rect8)
        set run [dict get $summary runs [result_name rect16 ss_cold [lindex $frequencies 0] 1.2]]
        lappend row [expr {[dict exists $run rf_dc_na] ? [format %.2f [dict get $run rf_dc_na]] : "n/a"}]
        lappend row [dict get $summary generator]
        set problems [dict get $summary problems]
        if {[llength $problems] == 0} {
            set state "settled"
        } elseif {[llength $problems] > 3} {
            set state "incomplete: [llength $problems] runs missing, failed or unsettled"
        } else {
            set state "incomplete: [join $problems {; }]"
        }
        lappend row $state
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]\n
}

proc study::split_table {summaries} {
    set lines [list "| candidate | pump capacitor (fF) | loading total (fF) | wiring (fF) | device (fF) | MiM bottom plate (fF) | n-well (fF) | to rf, besides the pump capacitor (fF) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach summary $summaries {
        if {![dict exists $summary split]} {
            lappend lines "| [dict get $summary name] | n/a | n/a | n/a | n/a | n/a | n/a | n/a |"
            continue
        }
        set split [dict get $summary split]
        set row [list [dict get $summary name]]
        foreach key {pump_ff total_ff wiring_ff device_ff plate_ff well_ff to_rf_ff} {
            lappend row [format %.1f [dict get $split $key]]
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]\n
}

# whether every result of a job is there and not failed
proc study::job_done {candidate job} {
    variable folder
    set here $folder/[dict get $candidate name]/results
    if {[dict exists $job split]} {
        return [file exists $here/split.tcl]
    }
    if {[dict exists $job check]} {
        return [file exists $here/[check_name [dict get $job cell]].tcl]
    }
    set paths {}
    if {[dict exists $job free]} {
        foreach freq $study::frequencies {
            lappend paths $here/[result_name [dict get $job cell] [dict get $job corner] $freq load].tcl
        }
    } else {
        foreach step [dict get $job steps] {
            lassign [split $step /] freq vout
            lappend paths $here/[result_name [dict get $job cell] [dict get $job corner] $freq $vout].tcl
        }
    }
    foreach path $paths {
        if {![file exists $path] || [catch {dict get [runs::read_file $path] status} status] || $status eq "failed"} {
            return 0
        }
        if {[stale [runs::read_file $path]]} {
            return 0
        }
    }
    return 1
}

# jobs of every candidate, longest first, as {candidate job} pairs
proc study::all_jobs {candidates {levels {}}} {
    set result {}
    foreach id {rect16_ss_cold_* rect8_ss_cold_* rect16_tt rect16_ff_hot rect8_tt rect8_ff_hot split} {
        foreach candidate $candidates {
            foreach job [jobs $levels] {
                if {[string match $id [dict get $job id]]} {
                    lappend result [list $candidate $job]
                }
            }
        }
    }
    return $result
}

# Free runs of the short bench at the corner signoff names, at both band
# edges, from the committed sizing's stored points, for Cp near the steady
# state of a candidate. The bench's vout is kept only as a note, since the
# point was made for other sizes.
proc study::free {cell result_folder} {
    variable frequencies
    set corner $::env(SIGNOFF_CORNER)
    file mkdir $result_folder
    foreach freq $frequencies {
        set base [file join $::env(SIGNOFF_DIR) free_[runs::mhz $freq]]
        file mkdir $base
        set run [bench::measure $cell $corner $corner $freq $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $base]
        set result [dict create status free method free cell $cell corner $corner freq $freq \
            cp_pf [expr {1e12 * [dict get $run cp_f]}] rp_kohm [expr {1e-3 * [dict get $run rp_ohm]}] \
            bench_vout [dict get $run vout] start_vout [dict get $run start_vout] \
            cpu_s [dict get $run cpu_s] steps_per_cycle $bench::steps_per_cycle]
        runs::write_file [file join $result_folder [result_name $cell $corner $freq load].tcl] $result\n
        puts [format "%s_%d_cp_pf = %.5f" $cell [runs::mhz $freq] [dict get $result cp_pf]]
    }
}

proc study::main {arguments} {
    variable folder
    variable candidates_file
    set parallel 6
    set names {}
    set report 0
    set only {}
    set check 0
    set redraw 0
    set missing 0
    set levels {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        switch -- $word {
            -jobs {set parallel [lindex $arguments [incr i]]}
            -level {lappend levels [lindex $arguments [incr i]]}
            -only {lappend only [lindex $arguments [incr i]]}
            -report {set report 1}
            -check {set check 1}
            -redraw {set redraw 1}
            -missing {set missing 1}
            default {lappend names $word}
        }
    }
    set candidates [read_candidates [runs::read_file $candidates_file]]
    if {[llength $names]} {
        set chosen {}
        foreach name $names {
            foreach candidate $candidates {
                if {[dict get $candidate name] eq $name} {lappend chosen $candidate}
            }
        }
        if {[llength $chosen] != [llength $names]} {
            error "study: not every name given is a listed candidate"
        }
    } else {
        set chosen $candidates
    }

    if {$check} {
        set pairs {}
        foreach candidate $chosen {
            foreach cell {rect8 rect16} {
                lappend pairs [list $candidate [dict create id [check_name $cell] cell $cell corner ss_cold check 1]]
            }
        }
        if {$missing} {
            set pairs [lmap pair $pairs {
                if {[job_done {*}$pair]} continue
                set pair
            }]
        }
        set failed [run_jobs $pairs $parallel]
        foreach candidate $chosen {
            foreach cell {rect8 rect16} {
                set path $folder/[dict get $candidate name]/results/[check_name $cell].tcl
                if {[file exists $path]} {
                    puts "[dict get $candidate name] $cell: [runs::read_file $path]"
                }
            }
        }
        if {[llength $failed]} {
            error "check failed: [join $failed {, }]"
        }
        return
    }

    if {!$report} {
        foreach candidate $chosen {
            set here $folder/[dict get $candidate name]
            if {!$redraw && [file exists $here/area.txt]} {
                puts "[dict get $candidate name]: drawn before, kept"
                continue
            }
            set area [draw $candidate]
            runs::write_file $here/area.txt $area\n
            runs::write_file $here/generator.txt "[generator_version]\n"
            puts "[dict get $candidate name]: drawn, rect8 $area um2"
            flush stdout
        }
        set pairs [all_jobs $chosen $levels]
        if {$missing} {
            set pairs [lmap pair $pairs {
                if {[job_done {*}$pair]} continue
                set pair
            }]
        }
        if {[llength $only]} {
            set pairs [lmap pair $pairs {
                if {[dict get [lindex $pair 1] id] ni $only} continue
                set pair
            }]
        }
        set failed [run_jobs $pairs $parallel]
        if {[llength $failed]} {
            puts "failed runs: [join $failed {, }]"
        }
    }

    # every listed candidate that has been drawn goes into the table
    set summaries {}
    foreach candidate $candidates {
        set path $folder/[dict get $candidate name]/area.txt
        if {![file exists $path]} {
            continue
        }
        lappend summaries [summary $candidate [string trim [runs::read_file $path]]]
    }
    set ranked [rank $summaries]

    # ngspice CPU time of every held run on record
    set cpu 0.0
    set runs 0
    foreach summary $summaries {
        dict for {id run} [dict get $summary runs] {
            if {[dict exists $run cpu_s]} {
                set cpu [expr {$cpu + [dict get $run cpu_s]}]
                incr runs
            }
        }
    }
    set text "<!-- written by cells/rectifier/study/study.tcl (make sizing-study) -->\n\n"
    append text "## Candidates, best first\n\n[table $ranked]\n"
    append text [format "The held runs on record took %.1f CPU-hours of ngspice in %d measurements.\n\n" [expr {$cpu / 3600.0}] $runs]
    append text "## Pump node capacitance of rect8 at ss_cold\n\n[split_table $ranked]"
    runs::write_file $folder/table.md $text
    runs::write_file doc/sizing-study-table.md $text
    puts $text
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $::argv 0] eq "free"} {
        if {[llength $::argv] != 3} {
            puts stderr "usage: study.tcl free CELL RESULT_FOLDER"
            exit 2
        }
        runs::attempt study {study::free {*}[lrange $::argv 1 end]}
        exit 0
    }
    cd $study::root
    runs::attempt study {study::main $::argv}
}
