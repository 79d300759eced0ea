# sizes of the primitive cells: name -> generator and its parameters

namespace eval primitives {
    variable cells [dict create]
}

proc primitives::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no primitive cell named '$name'"
    }
    return [dict get $cells $name]
}

# transmission gates

# tgate is sized for tg_ron at ss_cold (doc/primitives.md)
dict set primitives::cells tgate {generator tgate params {nw 32 nl 0.15 nf_n 8 pw 64 pl 0.35 nf_p 16}}
dict set primitives::cells tgate_small {generator tgate params {nw 4 nl 0.15 nf_n 1 pw 8 pl 0.35 nf_p 2}}
dict set primitives::cells tgate_large {generator tgate params {nw 54.4 nl 0.15 nf_n 8 pw 108.8 pl 0.35 nf_p 16}}
# long channels for switches whose off-state leakage matters at ff_hot
dict set primitives::cells tgate_long {generator tgate params {nw 4 nl 1 nf_n 1 pw 8 pl 1 nf_p 2}}
# smallest gates, for the chopper's bias and output switches
dict set primitives::cells tgate_bias {generator tgate params {nw 1 nl 1 nf_n 1 pw 2 pl 1 nf_p 1}}
dict set primitives::cells tgate_min {generator tgate params {nw 1 nl 0.15 nf_n 1 pw 2 pl 0.35 nf_p 1}}

# input pairs

# pair_n's area is set by pair_offset_mc (doc/primitives.md)
dict set primitives::cells pair_n {generator diff_pair params {device sky130_fd_pr__nfet_01v8_lvt w 8 l 2 units 2 dummies 1}}
dict set primitives::cells pair_n_small {generator diff_pair params {device sky130_fd_pr__nfet_01v8_lvt w 2 l 1 units 2 dummies 1}}
dict set primitives::cells pair_p {generator diff_pair params {device sky130_fd_pr__pfet_01v8_lvt w 8 l 2 units 2 dummies 1}}
# long pairs give the chopper's first stage and its replicas their output resistance
dict set primitives::cells pair_n_long {generator diff_pair params {device sky130_fd_pr__nfet_01v8_lvt w 8 l 8 units 2 dummies 1}}
dict set primitives::cells pair_p_long {generator diff_pair params {device sky130_fd_pr__pfet_01v8_lvt w 8 l 8 units 2 dummies 1}}
# second stage of the chopper: the long pairs' W/L at four times their area
dict set primitives::cells pair_n_xl {generator diff_pair params {device sky130_fd_pr__nfet_01v8_lvt w 16 l 16 units 2 dummies 1}}
dict set primitives::cells pair_p_xl {generator diff_pair params {device sky130_fd_pr__pfet_01v8_lvt w 16 l 16 units 2 dummies 1}}

# current mirrors

# mirror_p on the extracted netlist at 1 uA: systematic error -0.02 % (tt),
# -0.20 % (ss_cold), +0.28 % (ff_hot), and a sigma of 1.4 % over 30 mismatch
# samples at tt. The bias device at 1 um x 2 um keeps casc about 0.2 V
# further from the rail than the cascodes need, which is what holds M1 and
# M2 in saturation. Shorter mirror units raise gm/I and the sigma with it.
dict set primitives::cells mirror_p {generator mirror params {device sky130_fd_pr__pfet_01v8_lvt w 3 l 8 cascode_w 3 cascode_l 1 bias_w 1 bias_l 2 fingers 4 ratio 1 dummies 1}}
dict set primitives::cells mirror_p_2 {generator mirror params {device sky130_fd_pr__pfet_01v8_lvt w 3 l 8 cascode_w 3 cascode_l 1 bias_w 1 bias_l 2 fingers 2 ratio 2 dummies 1}}
dict set primitives::cells mirror_n {generator mirror params {device sky130_fd_pr__nfet_01v8_lvt w 7 l 8 cascode_w 3 cascode_l 1 bias_w 1 bias_l 4 fingers 4 ratio 1 dummies 1}}

# MiM arrays
# a's track width balances its wiring per unit against b's, found by
# extraction for these sizes
dict set primitives::cells mim_array {generator mim_array params {
    w 10 l 10 rows 15 columns 7 dummies 1 track 4.3 assignment {
        DAAAAAD AAAAAAA AAAAAAA AAAAAAA AAAAAAA AAAAAAA AAAAAAA AAABAAA
        AAAAAAA AAAAAAA AAAAAAA AAAAAAA AAAAAAA AAAAAAA DAAAAAD
    }
}}
dict set primitives::cells mim_array_small {generator mim_array params {
    w 4 l 4 rows 2 columns 2 dummies 1 track 1 assignment {AB BA}
}}
dict set primitives::cells mim_array_10 {generator mim_array params {
    w 10 l 10 rows 3 columns 5 dummies 1 track 4.3 assignment {DAAAD AABAA DAAAD}
}}
