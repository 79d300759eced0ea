# magic
# transmission gate generator: parameter checks, devices and wiring read back

# Magic's own command line is no business of tcltest
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root lib]
package require nanotagcells
source [file join $root cells primitives sizes.tcl]
set nanotagcells::magdir build/test_tgate/mag
file delete -force build/test_tgate
drc off

set standard [dict get [primitives::cell tgate] params]

set gate_count 0
proc gate {args} {
    incr ::gate_count
    nanotagcells::tgate [dict merge $::standard [dict create name tg$::gate_count] $args]
}

proc mag_text {cell} {
    set handle [open [file join $nanotagcells::magdir $cell.mag]]
    set text [read $handle]
    close $handle
    return $text
}

# kit device cells placed in a cell: gencell name -> list of {w l nf}
proc kit_devices {cell} {
    set found [dict create]
    foreach {- child} [regexp -all -inline -line {^use (\S+) } [mag_text $cell]] {
        set text [mag_text $child]
        if {![regexp -line {^string gencell (\S+)$} $text -> device]} {
            continue
        }
        regexp -line {^string parameters (.*)$} $text -> parameters
        dict lappend found $device [list [dict get $parameters w] [dict get $parameters l] [dict get $parameters nf]]
    }
    return $found
}

# flat extraction: one line per transistor, {model drain gate source body w l}
proc extracted {cell} {
    set folder build/test_tgate/ext
    file mkdir $folder
    load $cell
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -p $folder -o [file join $folder $cell.spice] $cell
    set handle [open [file join $folder $cell.spice]]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) .* w=(\S+) l=(\S+)} $line -> d g s b model w l]} {
            lappend devices [list $model $d $g $s $b $w $l]
        }
    }
    return $devices
}

# per model: count, total width, lengths, gates, bodies and channel ends
proc summary {devices} {
    set result [dict create]
    foreach device $devices {
        lassign $device model d g s b w l
        if {![dict exists $result $model]} {
            dict set result $model {count 0 width 0 l {} gate {} body {} ends {}}
        }
        set entry [dict get $result $model]
        dict incr entry count
        dict set entry width [expr {[dict get $entry width] + $w}]
        dict lappend entry l $l
        dict lappend entry gate $g
        dict lappend entry body $b
        dict lappend entry ends $d $s
        dict set result $model $entry
    }
    dict for {model entry} $result {
        foreach key {l gate body ends} {
            dict set entry $key [lsort -unique [dict get $entry $key]]
        }
        dict set entry width [format %.3f [dict get $entry width]]
        dict set result $model $entry
    }
    return $result
}

proc full_drc {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    return $count
}

# valid calls

test tgate-valid {the standard size draws a cell with its ring and the six ports in order} -body {
    set cell [gate name standard]
    set text [mag_text $cell]
    set ports {}
    foreach {- label index} [regexp -all -inline {rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport (\d+) } $text] {
        lappend ports $index $label
    }
    set order {}
    foreach {index label} [lsort -stride 2 -integer $ports] {
        lappend order $label
    }
    list $cell [regexp -line {^use standard_ring } $text] $order
} -result {standard 1 {a b clk clkb vdd vss}}

test tgate-device-cells {the cell places exactly one nfet and one pfet kit cell of the requested sizes} -body {
    set found [kit_devices standard]
    list [lsort [dict keys $found]] \
        [dict get $found sky130_fd_pr__nfet_01v8_lvt] [dict get $found sky130_fd_pr__pfet_01v8_lvt]
} -result {{sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} {{4.0 0.15 8}} {{4.0 0.35 16}}}

test tgate-extracted {extraction finds every finger between a and b, on its own gate and body} -body {
    summary [extracted standard]
} -result {sky130_fd_pr__nfet_01v8_lvt {count 8 width 32.000 l 0.15 gate clk body vss ends {a b}} sky130_fd_pr__pfet_01v8_lvt {count 16 width 64.000 l 0.35 gate clkb body vdd ends {a b}}}

test tgate-edge {a and b are labelled on metal2 over the ring's west and east sides} -body {
    load standard
    select top cell
    lassign [box values] x1 - x2 -
    set text [mag_text standard]
    set found {}
    foreach port {a b} {
        regexp -line "^rlabel (\\S+) (-?\\d+) -?\\d+ (-?\\d+) -?\\d+ \\d+ $port\$" $text -> layer lx1 lx2
        lappend found $layer [expr {$port eq "a" ? $lx1 - $x1 : $x2 - $lx2}]
    }
    set found
} -result {metal2 0 metal2 0}

test tgate-small {one nfet finger and two pfet fingers, named devices given} -body {
    set cell [gate nw 4 nf_n 1 pw 8 nf_p 2 \
        nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt]
    dict map {model entry} [summary [extracted $cell]] {
        list [dict get $entry count] [dict get $entry width]
    }
} -result {sky130_fd_pr__nfet_01v8_lvt {1 4.000} sky130_fd_pr__pfet_01v8_lvt {2 8.000}}

test tgate-other-nfet {a standard-threshold nfet of the library list draws as asked} -body {
    lsort [dict keys [kit_devices [gate nfet sky130_fd_pr__nfet_01v8 nw 8 nf_n 2 pw 16 nf_p 4]]]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_lvt}

# long channels

foreach {id sizes} {
    1um-one-finger  {nw 2 nl 1 nf_n 1 pw 4 pl 1 nf_p 1}
    1um-two-fingers {nw 4 nl 1 nf_n 2 pw 8 pl 1 nf_p 2}
    4um-longest     {nw 4 nl 4 nf_n 1 pw 8 pl 4 nf_p 2}
} {
    test tgate-drc-$id "$sizes draws clean in the full rules" -body {
        full_drc [gate {*}$sizes]
    } -result 0
}

test tgate-long-extracted {a 1 um gate extracts at its drawn length, every finger between a and b} -body {
    summary [extracted [gate nw 4 nl 1 nf_n 1 pw 8 pl 1 nf_p 2]]
} -result {sky130_fd_pr__nfet_01v8_lvt {count 1 width 4.000 l 1 gate clk body vss ends {a b}} sky130_fd_pr__pfet_01v8_lvt {count 2 width 8.000 l 1 gate clkb body vdd ends {a b}}}

test tgate-name-taken {a second cell of the same name} -body {
    gate name standard
} -returnCodes error -result {tgate: parameter name: cell standard exists already}

# parameter errors: key, value, expected message (glob)

foreach {id key value message} {
    name-type      name  9gate  {tgate: parameter name must be a name*}
    nw-below       nw    7.995  {tgate: parameter nw = 7.995 um is below the minimum of 8.0 um}
    nw-above       nw    80.005 {tgate: parameter nw = 80.005 um is above the maximum of 80.0 um}
    nw-grid        nw    27.202 {tgate: parameter nw = 27.202 um is off the*grid}
    nw-finger-grid nw    27.205 {tgate: parameter nw = 27.205 um over 8 fingers gives fingers off the*grid}
    nw-type        nw    wide   {tgate: parameter nw must be a length*}
    nl-below       nl    0.145  {tgate: parameter nl = 0.145 um is below the minimum of 0.15 um}
    nl-above       nl    4.005  {tgate: parameter nl = 4.005 um is above the maximum of 4.0 um}
    nl-grid        nl    0.152  {tgate: parameter nl = 0.152 um is off the*grid}
    nl-type        nl    short  {tgate: parameter nl must be a length*}
    nf_n-below     nf_n  0      {tgate: parameter nf_n = 0 is below the minimum of 1}
    nf_n-above     nf_n  65     {tgate: parameter nf_n = 65 is above the maximum of 64}
    nf_n-type      nf_n  2.5    {tgate: parameter nf_n must be a whole number*}
    pw-below       pw    15.995 {tgate: parameter pw = 15.995 um is below the minimum of 16.0 um}
    pw-above       pw    160.005 {tgate: parameter pw = 160.005 um is above the maximum of 160.0 um}
    pw-grid        pw    54.401 {tgate: parameter pw = 54.401 um is off the*grid}
    pw-finger-grid pw    54.405 {tgate: parameter pw = 54.405 um over 16 fingers gives fingers off the*grid}
    pw-type        pw    wide   {tgate: parameter pw must be a length*}
    pl-below       pl    0.345  {tgate: parameter pl = 0.345 um is below the minimum of 0.35 um}
    pl-above       pl    4.005  {tgate: parameter pl = 4.005 um is above the maximum of 4.0 um}
    pl-grid        pl    0.352  {tgate: parameter pl = 0.352 um is off the*grid}
    pl-type        pl    long   {tgate: parameter pl must be a length*}
    nf_p-below     nf_p  0      {tgate: parameter nf_p = 0 is below the minimum of 1}
    nf_p-above     nf_p  65     {tgate: parameter nf_p = 65 is above the maximum of 64}
    nf_p-type      nf_p  many   {tgate: parameter nf_p must be a whole number*}
    nfet-unknown   nfet  nokit  {tgate: parameter nfet: unknown device 'nokit'}
    pfet-unknown   pfet  nokit  {tgate: parameter pfet: unknown device 'nokit'}
    nfet-kind      nfet  sky130_fd_pr__pfet_01v8 {tgate: parameter nfet must be a 1.8 V nfet*}
    pfet-kind      pfet  sky130_fd_pr__nfet_01v8_lvt {tgate: parameter pfet must be a 1.8 V pfet*}
    nfet-thick     nfet  sky130_fd_pr__nfet_03v3_nvt {tgate: parameter nfet must be a 1.8 V nfet*}
    unknown-key    width 4      {tgate: unknown parameter width}
} {
    test tgate-$id "$key = $value" -body [list gate $key $value] \
        -returnCodes error -match glob -result $message
}

foreach key {name nw nl nf_n pw pl nf_p} {
    test tgate-missing-$key "no $key" -body {
        nanotagcells::tgate [dict remove [dict merge $standard {name missing}] $key]
    } -returnCodes error -result "tgate: missing parameter $key"
}

test tgate-nothing-drawn {a refused call leaves no cell behind} -body {
    catch {gate name refused nw 1}
    cellname list exists refused
} -result 0

cleanupTests
