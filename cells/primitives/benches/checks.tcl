# Second checks, design inputs and crossings of the primitive benches:
# checks.tcl checks|notes|crossings|all (make primitives-checks)

source [file join [file dirname [file normalize [info script]]] figures.tcl]
source [file join $figures::root cells corners.tcl]

namespace eval checks {
    variable config cells/primitives/benches/checks.toml
    variable crossing_config build/primitives-crossings/crossings.toml
    variable samples 30

    # tolerances, in % of the bench's figure (mim: of the ratio)
    variable tolerance {tgate 2 pair 5 mirror 10 mim 0.05}

    variable crossings $::corners::crossings
    variable corners {tt ss_cold ff_hot}
    variable vdd {tt 1.2 ss_cold 1.08 ff_hot 1.32}
}

# figures of the check decks

# tgate_ac: one row {freq re im}
proc checks::tgate_z {rows {amp 1e-3}} {
    lassign [figures::only_row $rows tgate_ac] - re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        error "tgate_ac: no current through the gate"
    }
    return [dict create z_kohm [expr {$amp / $magnitude / 1e3}]]
}

# pair_gm: one row {scale i1 scale i2} at inputs of 0, +vd and -vd; the
# offset -di(0) / gm has the bench's sense, v(g1) - v(g2)
proc checks::pair_gm {rows_0 rows_p rows_n {vd 1e-3}} {
    lassign [figures::only_row $rows_0 "pair_gm at 0"] - i1 - i2
    lassign [figures::only_row $rows_p "pair_gm at +vd"] - p1 - p2
    lassign [figures::only_row $rows_n "pair_gm at -vd"] - n1 - n2
    if {$i1 <= 0 || $i2 <= 0} {
        error "pair_gm: drain currents [format %.4g $i1] and [format %.4g $i2] A"
    }
    set gm [expr {(($p1 - $p2) - ($n1 - $n2)) / (2 * $vd)}]
    if {$gm <= 0} {
        error "pair_gm: gm of [format %.4g $gm] S; a higher g1 must raise I1"
    }
    return [dict create offset_gm_mv [expr {-($i1 - $i2) / $gm * 1e3}] \
        gm_us [expr {$gm * 1e6}] isum_ua [expr {($i1 + $i2) * 1e6}] \
        gm_over_id [expr {$gm / (($i1 + $i2) / 2)}]]
}

# mirror_gout: rows {scale vout scale iout scale vref scale iref} of out
# swept from vdd/2 (the first row)
proc checks::mirror_gout {rows} {
    if {[llength $rows] < 3} {
        error "mirror_gout: [llength $rows] rows, too few for a slope"
    }
    set n [llength $rows]
    set sx 0.0
    set sy 0.0
    foreach row $rows {
        lassign $row - x - y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach row $rows {
        lassign $row - x - y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "mirror_gout: the sweep does not move out"
    }
    set gout [expr {-$sxy / $sxx}]
    lassign [lindex $rows 0] - vout - iout - vref - iref
    if {$iref <= 0 || $iout <= 0} {
        error "mirror_gout: currents [format %.4g $iout] and [format %.4g $iref] A"
    }
    return [dict create gout_ns [expr {$gout * 1e9}] vref_v $vref vout_v $vout \
        predicted_pct [expr {100 * $gout * ($vref - $vout) / $iref}]]
}

# mirror headroom from a sweep of out from vdd/2 up to vdd
proc checks::headroom {rows vdd {pct 1}} {
    lassign [lindex $rows 0] - - - start
    set highest {}
    foreach row $rows {
        lassign $row - vout - iout
        if {abs($iout - $start) > $pct / 100.0 * $start} {
            break
        }
        set highest $vout
    }
    if {$highest eq {}} {
        error "headroom: no point within $pct %"
    }
    return [dict create vout_max_v $highest headroom_v [expr {$vdd - $highest}]]
}

# tgate_charge: one row {freq re im} of a clock port's AC current
proc checks::clock_charge {rows vdd {amp 1e-3}} {
    lassign [figures::only_row $rows tgate_charge] freq - im
    set c [figures::capacitance $im $freq $amp]
    if {$c <= 0} {
        error "tgate_charge: capacitance [format %.4g $c] F"
    }
    return [dict create c_ff [expr {$c * 1e15}] q_fc [expr {$c * $vdd * 1e15}]]
}

# figures of a check deck's run folder
proc checks::measure {bench folder} {
    switch -- $bench {
        tgate_ac {
            return [tgate_z [figures::read_table [file join $folder tgate_ac.dat] 3]]
        }
        pair_gm {
            set tables {}
            foreach which {0 p n} {
                lappend tables [figures::read_table [file join $folder pair_gm_$which.dat] 4]
            }
            return [pair_gm {*}$tables]
        }
        mirror_gout {
            return [mirror_gout [figures::read_table [file join $folder mirror_gout.dat] 8]]
        }
        default {
            return [figures::measure $bench $folder]
        }
    }
}

# sums and estimates

# C_A and C_B (F) over an extracted netlist: each MiM unit at ca (w + dw)
# (l + dw), ca in F/um^2 and dw in um, and each capacitor on a or b
proc checks::mim_sum {text ca dw} {
    set total {a 0.0 b 0.0}
    set units {a 0 b 0}
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {} || [string index [lindex $words 0] 0] in {* . +}} {
            continue
        }
        set name [string tolower [lindex $words 0]]
        lassign $words - p q
        if {[string match *cap_mim_m3_1* $line]} {
            if {![regexp -nocase {\mw=([0-9.eE+-]+)} $line -> w] ||
                ![regexp -nocase {\ml=([0-9.eE+-]+)} $line -> l]} {
                error "mim_sum: no w and l in \"$line\""
            }
            set c [expr {$ca * ($w + $dw) * ($l + $dw)}]
            incr found
        } elseif {[string index $name 0] eq "c"} {
            set c [value [lindex $words 3]]
        } else {
            continue
        }
        if {$p eq $q} {
            continue
        }
        foreach net {a b} {
            if {$net eq $p || $net eq $q} {
                dict set total $net [expr {[dict get $total $net] + $c}]
                if {[string match *cap_mim_m3_1* $line] && $net eq $p} {
                    dict incr units $net
                }
            }
        }
    }
    if {!$found} {
        error "mim_sum: no MiM device in the netlist"
    }
    return [dict create c_a [dict get $total a] c_b [dict get $total b] \
        units_a [dict get $units a] units_b [dict get $units b]]
}

# SPICE number with a scale suffix
proc checks::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "not a number: \"$text\""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# ca (F/um^2) and dw (um) of cap_mim_m3_1 at a run deck's corner
proc checks::mim_params {deck_text} {
    if {![regexp -line {^\.include (\S*parameters_cap_\w+\.spice)$} $deck_text -> path]} {
        error "mim_params: the deck includes no capacitor parameters"
    }
    if {![regexp -line {^\.param corner_factor=([0-9.eE+-]+)$} $deck_text -> factor]} {
        error "mim_params: the deck sets no corner_factor"
    }
    set text [figures::read_file $path]
    set found {}
    foreach name {ca dw} {
        if {![regexp -line "^\\.param sw_cap_mim_$name = \\{(\[0-9.eE+-\]+)\\+corner_factor\\*(\[0-9.eE+-\]+)\\}" \
                $text -> nominal step]} {
            error "mim_params: no sw_cap_mim_$name in $path"
        }
        lappend found [expr {$nominal + $factor * $step}]
    }
    lassign $found ca dw
    # the model takes ca in F/um^2 and dw in m
    return [list $ca [expr {$dw * 1e6}]]
}

# the kit's Vth mismatch coefficient (V um)
proc checks::avt {text device} {
    if {![regexp -line "sw_mm_vth0_sky130_fd_pr__${device} = (\[0-9.eE+-\]+)" $text -> value]} {
        error "avt: no sw_mm_vth0 for $device"
    }
    return $value
}

# Pelgrom sigma of the offset (mV) for halves of units devices, each
# drawing its own threshold
proc checks::pelgrom {avt w l units} {
    return [expr {sqrt(2.0) * $avt / sqrt($w * $l * $units) * 1e3}]
}

proc checks::mean {values} {
    if {$values eq {}} {
        error "mean: no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# sample standard deviation (n - 1)
proc checks::sigma {values} {
    if {[llength $values] < 2} {
        error "sigma: fewer than two values"
    }
    set m [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $m) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# 95 % band of a sample sigma over n samples, as factors of the true sigma
# (chi-square quantiles by Wilson and Hilferty)
proc checks::sigma_band {n} {
    set k [expr {$n - 1}]
    set band {}
    foreach z {-1.959964 1.959964} {
        set q [expr {$k * (1 - 2.0 / (9 * $k) + $z * sqrt(2.0 / (9 * $k))) ** 3}]
        lappend band [expr {sqrt($q / $k)}]
    }
    return $band
}

# a within pct % of b
proc checks::agree {a b pct} {
    return [expr {abs($a - $b) <= $pct / 100.0 * abs($b)}]
}

# runs

# signoff sim of one bench; returns the parent of its run folders
proc checks::sim {config bench arguments} {
    set name [file rootname [file tail $config]]
    set command [list signoff sim $config $bench {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output]} {
        if {![regexp {row \S+, (met|missed)} $output]} {
            error "[join $command]: $output"
        }
    }
    if {[string match "*SIGNOFF ERROR*" $output]} {
        error "[join $command]: $output"
    }
    return build/signoff/$name.sim.$bench/spec/$bench
}

# the one run folder of a corner
proc checks::folder {parent corner} {
    set found [glob -nocomplain -types d [file join $parent $corner] [file join $parent ${corner}_level_*]]
    if {[llength $found] != 1} {
        error "no single run folder for $corner under $parent: $found"
    }
    return [lindex $found 0]
}

proc checks::figure {values name} {
    return [format %.6g [dict get $values $name]]
}

proc checks::verdict {ok} {
    return [expr {$ok ? "agree" : "DISAGREE"}]
}

proc checks::checks {} {
    variable config
    variable tolerance
    variable samples
    variable corners
    set failures 0

    # tgate: the worst level of the sweep at ss_cold, against 1 mV AC at 1 kHz
    set parent [sim $config tgate {--corner ss_cold --samples 0}]
    set bench [figures::measure tgate [folder $parent ss_cold]]
    set level [format %.6g [dict get $bench level_v]]
    set parent [sim $config tgate_ac [list --corner ss_cold --samples 0 --at level=$level]]
    set check [measure tgate_ac [folder $parent ss_cold]]
    set ok [agree [dict get $check z_kohm] [dict get $bench ron_kohm] [dict get $tolerance tgate]]
    if {!$ok} {incr failures}
    puts "tgate ss_cold at $level V: ron_kohm [figure $bench ron_kohm] (DC sweep), z_kohm [figure $check z_kohm] (1 mV AC at 1 kHz): [verdict $ok] within [dict get $tolerance tgate] %"

    # pair: each sample's offset against -di/gm, and the sigma against Pelgrom
    set parent [sim $config pair [list --samples $samples]]
    set check_parent [sim $config pair_gm [list --samples $samples]]
    set offsets {}
    set worst 0
    set worst_sample 0
    set disagree {}
    for {set k 1} {$k <= $samples} {incr k} {
        set a [figures::measure pair [file join $parent tt_sample_$k]]
        set b [measure pair_gm [file join $check_parent tt_sample_$k]]
        set x [dict get $a offset_signed_mv]
        set y [dict get $b offset_gm_mv]
        lappend offsets $x
        if {![agree $y $x [dict get $tolerance pair]]} {
            lappend disagree $k
        }
        set apart [expr {abs($y - $x) / max(abs($x), 1e-12) * 100}]
        if {$apart > $worst} {
            set worst $apart
            set worst_sample $k
        }
        puts [format "pair sample %2d: offset %+.4f mV (equal currents), %+.4f mV (di/gm), %.2f %% apart" $k $x $y $apart]
    }
    if {$disagree ne {}} {incr failures}
    set ok [expr {$disagree eq {}}]
    puts [format "pair: %d samples, largest difference %.2f %% at sample %d: %s within %s %%%s" $samples $worst \
        $worst_sample [verdict $ok] [dict get $tolerance pair] \
        [expr {$ok ? "" : " (samples $disagree)"}]]
    set sizes [figures::params pair_n]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set avt [avt [figures::read_file $models] nfet_01v8_lvt]
    set estimate [pelgrom $avt [dict get $sizes w] [dict get $sizes l] [dict get $sizes units]]
    set measured [sigma $offsets]
    lassign [sigma_band $samples] low high
    set ok [expr {$measured >= $low * $estimate && $measured <= $high * $estimate}]
    if {!$ok} {incr failures}
    puts [format "pair: sigma %.4f mV, mean %+.4f mV over %d samples; Pelgrom %.4f mV (sw_mm_vth0 %.4g V um, %s um x %s um, %s units a half); band %.3f to %.3f of it: %s" \
        $measured [mean $offsets] $samples $estimate $avt [dict get $sizes w] [dict get $sizes l] \
        [dict get $sizes units] $low $high [expr {$ok ? "inside" : "OUTSIDE"}]]

    # mirror: the error against gout times the distance of vdd/2 from v(ref)
    set largest -1
    foreach corner $corners {
        set parent [sim $config mirror [list --corner $corner --samples 0]]
        set bench [figures::measure mirror [folder $parent $corner]]
        set ref [format %.6g [dict get $bench ref_v]]
        set parent [sim $config mirror_gout [list --corner $corner --samples 0 --at level=$ref]]
        set check [measure mirror_gout [folder $parent $corner]]
        set x [dict get $bench error_signed_pct]
        set y [dict get $check predicted_pct]
        puts [format "mirror %s: error %+.4f %% (bench), %+.4f %% predicted (gout %.4g nS, v(ref) %.4f V, out %.4f V)" \
            $corner $x $y [dict get $check gout_ns] [dict get $check vref_v] [dict get $check vout_v]]
        if {abs($x) > $largest} {
            set largest [expr {abs($x)}]
            set at [list $corner $x $y]
        }
    }
    lassign $at corner x y
    set ok [agree $y $x [dict get $tolerance mirror]]
    if {!$ok} {incr failures}
    puts "mirror: judged at $corner, the largest error: [verdict $ok] within [dict get $tolerance mirror] %"

    # mim: the AC ratio against the sum over the extracted netlist
    lassign [figures::mim_units mim_array] units_a units_b
    foreach corner $corners {
        set parent [sim $config mim [list --corner $corner --samples 0]]
        set run [folder $parent $corner]
        set bench [figures::measure mim $run]
        lassign [mim_params [figures::read_file [file join $run run.sp]]] ca dw
        set sum [mim_sum [figures::read_file [file join $run cells.spice]] $ca $dw]
        if {[dict get $sum units_a] != $units_a || [dict get $sum units_b] != $units_b} {
            error "mim: the netlist holds [dict get $sum units_a] and [dict get $sum units_b] units, sizes.tcl $units_a and $units_b"
        }
        set ratio_ac [expr {[dict get $bench c_a_ff] / [dict get $bench c_b_ff]}]
        set ratio_sum [expr {[dict get $sum c_a] / [dict get $sum c_b]}]
        set ok [agree $ratio_sum $ratio_ac [dict get $tolerance mim]]
        if {!$ok} {incr failures}
        puts [format "mim %s: AC C_A %.2f fF, C_B %.4f fF, error %+.4f %%; sum C_A %.2f fF, C_B %.4f fF, error %+.4f %%: %s within %s %%" \
            $corner [dict get $bench c_a_ff] [dict get $bench c_b_ff] [dict get $bench ratio_signed_pct] \
            [expr {[dict get $sum c_a] * 1e15}] [expr {[dict get $sum c_b] * 1e15}] \
            [expr {($ratio_sum / ($units_a / double($units_b)) - 1) * 100}] [verdict $ok] [dict get $tolerance mim]]
    }
    return $failures
}

# design inputs of the chopper
proc checks::notes {} {
    variable config
    variable corners
    variable vdd
    foreach corner $corners {
        set parent [sim $config tgate_charge [list --corner $corner --samples 0]]
        set run [folder $parent $corner]
        set supply [dict get $vdd $corner]
        set clk [clock_charge [figures::read_table [file join $run tgate_charge_clk.dat] 3] $supply]
        set clkb [clock_charge [figures::read_table [file join $run tgate_charge_clkb.dat] 3] $supply]
        puts [format "tgate %s: clk %.2f fF, %.2f fC an edge; clkb %.2f fF, %.2f fC an edge (%.2f V)" $corner \
            [dict get $clk c_ff] [dict get $clk q_fc] [dict get $clkb c_ff] [dict get $clkb q_fc] $supply]
    }
    foreach corner $corners {
        set parent [sim $config pair_gm [list --corner $corner --samples 0]]
        set check [measure pair_gm [folder $parent $corner]]
        puts [format "pair_n %s: gm %.3f uS a half at %.3f uA a pair, gm/Id %.2f /V" $corner \
            [dict get $check gm_us] [dict get $check isum_ua] [dict get $check gm_over_id]]
    }
    set supply [dict get $vdd ss_cold]
    set parent [sim $config mirror_gout [list --corner ss_cold --samples 0 --at level=$supply]]
    set rows [figures::read_table [file join [folder $parent ss_cold] mirror_gout.dat] 8]
    set room [headroom $rows $supply]
    puts [format "mirror_p ss_cold: out within 1 %% of its current at vdd/2 up to %.3f V, headroom %.3f V below %.2f V" \
        [dict get $room vout_max_v] [dict get $room headroom_v] $supply]
    return 0
}

proc checks::crossings {} {
    variable config
    variable crossing_config
    variable crossings
    file mkdir [file dirname $crossing_config]
    set handle [open $crossing_config w]
    puts $handle "# written by cells/primitives/benches/checks.tcl: the crossings of the primitive benches"
    puts $handle "include = \"$config\""
    puts -nonewline $handle [::corners::config_text $crossings]
    close $handle
    set rows {tgate {ron_kohm 100} mirror {error_pct 1} mim {ratio_error_pct 0.5}}
    set failures 0
    foreach corner [dict keys $crossings] {
        set line [format "%-8s" $corner]
        dict for {bench row} $rows {
            lassign $row name limit
            set parent [sim $crossing_config $bench [list --corner $corner --samples 0]]
            set values [figures::measure $bench [folder $parent $corner]]
            set value [dict get $values $name]
            set pass [expr {$value <= $limit}]
            if {!$pass} {incr failures}
            append line [format "  %s %.4g%s" $name $value [expr {$pass ? "" : " (over $limit)"}]]
            if {$bench eq "tgate"} {
                append line [format " at %.3f V" [dict get $values level_v]]
            }
        }
        puts $line
    }
    return $failures
}

proc checks::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: checks.tcl checks|notes|crossings|all"
        exit 2
    }
    set mode [lindex $arguments 0]
    set modes [expr {$mode eq "all" ? {checks notes crossings} : [list $mode]}]
    set failures 0
    foreach each $modes {
        if {$each ni {checks notes crossings}} {
            puts stderr "checks: no mode '$each'"
            exit 2
        }
        if {[catch {$each} count]} {
            puts stderr "checks: $each: $count"
            exit 1
        }
        incr failures $count
    }
    puts "$failures disagreements or misses"
    exit [expr {$failures > 0}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    checks::main $::argv
}
