# Layout primitives

The chopper amplifier and every later analog block are placed from five generated cells: a CMOS transmission gate, a common-centroid differential pair, a cascode current mirror, a MiM capacitor array and the guard ring that each of them sits in. The generators are Tcl procedures in `lib/` that run inside Magic with the sky130A technology. They draw every device through the kit's own device generators (`magic::gencell_makecell` with the `sky130::` procedures), then place, wire and label the devices and draw a guard ring round the whole cell. Nothing is copied from a kit macro.

The standard cells (`tgate`, `pair_n`, `mirror_p`, `mim_array`) are the sizes the chopper needs on its 1.2 V rail, which sags to 1.08 V at ss_cold (-40 C). Each generator has at least two more sizes in `cells/primitives/sizes.tcl`, so DRC and LVS with device sizes run on a range of its parameters. Every cell has a hand-written netlist in `cells/primitives/`.

## Using a generator

Inside `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`:

```tcl
lappend auto_path lib
package require nanotagcells
set nanotagcells::magdir build/mag
nanotagcells::tgate {name my_switch nw 8 nl 0.15 nf_n 2 pw 16 pl 0.35 nf_p 4}
```

The call writes `build/mag/my_switch.mag` with its subcells and returns the cell's name. A missing, unknown, off-grid or out-of-range parameter stops the call with an error that names it, before anything is drawn, and a name that exists already is refused. `make` builds the project's cells the same way through `cells/primitives/build.tcl`, one Magic run a cell (`CELL=tgate magic ... cells/primitives/build.tcl` writes `build/mag/tgate.mag` and `build/gds/tgate.gds` and prints the area).

| generator | parameters | limits |
|---|---|---|
| `tgate` | `nw`, `nl`, `nf_n` (nfet total width, length, fingers), `pw`, `pl`, `nf_p`, optional `nfet` and `pfet` device names | 1.8 V devices only; fingers of 1 to 10 um on the grid; length from the kit minimum to 4 um; 1 to 64 fingers |
| `diff_pair` | `device` (nfet_01v8_lvt or pfet_01v8_lvt), `w`, `l` of one unit, `units` per half, `dummies` at each end | w up to 20 um, l up to 10 um; an even count of 2 to 8 units; 1 to 4 dummies |
| `mirror` | `device` (pfet_01v8_lvt or nfet_01v8_lvt), `w` and `l` of a mirror unit, `cascode_w`, `cascode_l`, `bias_w`, `bias_l`, `fingers` (reference units), `ratio` (output units a reference unit), `dummies` at each row end | lengths up to 20 um; w at least 0.55 um and cascode_w 1.25 um, for the metal2 buses over the rows; 1 to 16 fingers; ratio 1 to 8; 1 to 4 dummies |
| `mim_array` | unit `w` and `l`, `rows` and `columns` of the active part, `assignment` (one string of A, B and D a row), `dummies` (rings of dummy units), `track` (width of a's top-plate tracks) | sides 2 to 30 um; up to 32 rows and columns; both groups centred on the array's centre |
| `guard_ring` | `box` (inner edge, um), `type` (`ptap` to vss or `ntap` in n-well to vdd), `width` | width 0.41 to 10 um |

## Transmission gate

An nfet_01v8_lvt on clk and a pfet_01v8_lvt on clkb in parallel between a and b. The two devices sit side by side, a and b run across every finger on two metal2 bars, and the pfet's n-well has its own n-tap to vdd. A p-tap ring to vss surrounds both.

| port | meaning |
|---|---|
| a, b | switched terminals |
| clk | nfet gate |
| clkb | pfet gate |
| vdd | n-well |
| vss | substrate and ring |

The standard size is set by tg_ron, the largest on-resistance over a signal level from vss to vdd, at most 100 kOhm. At ss_cold the low-threshold devices are barely on at mid-rail, so the switch is large. On the extracted netlist (Magic, with wire resistance) at ss_cold, 1.08 V and -40 C, with b 1 mV above a and the level swept from 0 to 1.08 V in 10 mV steps, 27.2 um / 54.4 um measured 87.9 kOhm at its worst level of 0.50 V, and a 1 mV AC source at 1 kHz at that level gave 87.2 kOhm (0.8 % apart). 32 um / 64 um measured 74.6 kOhm and 28 um / 56 um 85.3 kOhm. The schematic gave 85.2 kOhm for the standard size. tgate_small (4 um / 8 um) measured 0.68 MOhm on its schematic, lower than the 0.86 MOhm that the plan quotes for the same size, which we have not traced. At tt the standard gate measured 891 Ohm and at ff_hot 265 Ohm. (ngspice runs of the second session of 2026-12-24 on `signoff extract`'s netlist of tgate, decks `ron_ss_cold_extracted.sp`, `ron_tt_extracted.sp` and `ron_ff_hot_extracted.sp` in the scratch folder `build/h_tgate/`, which is not kept in the repository; the tgate bench of the next issue repeats them.)

## Differential pair

The halves A and B are single-finger units of one size in a row D A B B A D (four units a half give D A B B A A B B A D), so both halves share one centroid and see the same neighbours. The dummies at each end have gate, drain and source tied to the body rail. Three metal2 buses below the row carry d1, s and d2, with s in the middle so that d1 and d2 see the same wiring, and g1 and g2 run above it. Every drain and source strip runs down to the lowest bus and every gate up to the highest, so A and B units cross the same wires and differ only in where their vias land (d1 7.15 fF and d2 7.45 fF of wiring on pair_n).

| port | meaning |
|---|---|
| d1, d2 | drains of A and B |
| g1, g2 | gates of A and B |
| s | shared source |
| vss (pair_n) or vdd (pair_p) | body, dummies and ring |

pair_n's area is set by pair_offset_mc, at most 5 mV over 30 samples. A schematic Monte Carlo of 8 um x 1 um halves gave a sigma of 3.0 mV (plan, "Primitives"), and the sigma goes as 1/sqrt(W L), so two units of 8 um x 2 um a half (32 um^2) should give about 1.5 mV, and the largest of 30 samples about 3.6 mV. pair_p has the same area (about 3.2 mV, since the pfet's sigma is about twice), and pair_n_small 4 um^2 a half (about 4.2 mV). These are estimates; the pair bench of the next issue measures them.

## Current mirror

A low-voltage cascode mirror. The mirror devices M1 (reference) and M2 (output) have their gates on ref, the cascodes M3 and M4 over them have their gates on casc, and a diode-connected bias device M5 sets casc when a bias current is drawn from it. M5 is narrower and longer than the cascodes, so casc sits far enough from the rail to keep M1 and M2 in saturation. The mirror row holds one kit finger a unit, with reference (A) and output (B) units interdigitated and mirrored about the middle when both counts are even (D A B A B B A B A D for mirror_p), and dummies at the ends with every terminal on the rail. The cascode row sits over it, column-aligned, and M5 sits over the casc bus. A pfet mirror has an n-tap ring to vdd, an nfet mirror a p-tap ring to vss.

| port | meaning |
|---|---|
| ref | reference branch (drain of M3, gates of M1 and M2) |
| out | output branch (drain of M4) |
| casc | cascode gates and the bias device's gate and drain |
| vdd (pfet) or vss (nfet) | sources, body, dummies and ring |

mirror_p is the chopper's current source at 1 uA a branch. Its rows are mirror_error (systematic, at most 1 %) and mirror_error_mc (30 samples, at most 5 %), with the output at vdd/2. Long mirror units (3 um x 8 um, four a branch) keep gm/I low and the area large, which sets the mismatch. Runs on the extracted netlist with 1 uA drawn from ref and from casc by ideal bench sources and out held at vdd/2 (mismatch from the kit's models with `mc_mm_switch=1`, seeds 1 to 30 at tt; a `.nodeset` on ref, because one run found a false operating point with the reference branch off):

| cell | tt | ss_cold | ff_hot | 30 samples at tt |
|---|---|---|---|---|
| mirror_p | -0.02 % | -0.20 % | +0.28 % | mean -0.51 %, sigma 1.38 %, worst 3.68 % |
| mirror_p_2 (against 2 uA) | -0.25 % | -0.72 % | +0.30 % | mean 0.06 %, sigma 1.38 %, worst 3.58 % |
| mirror_n | +0.05 % | +0.02 % | +0.08 % | mean -0.13 %, sigma 1.16 %, worst 2.09 % |

signoff's fixed seeds are other draws than these, so a sample nearer 5 % is not ruled out until the mirror bench runs them. The lvt models exist only for some widths at long lengths (the nfet at L = 8 um only at W = 7 um), and the sizes avoid the missing bins. At ss_cold mirror_p_2's ref node sits only 0.18 V above ground, which leaves little headroom for the device that drives its reference branch. (ngspice runs of the second session of 2026-12-24 on `signoff extract`'s netlists, decks written by `build/h_mirror/sim/ext.py` in a scratch folder that is not kept; the mirror bench of the next issue repeats them.)

## MiM capacitor array

Equal cap_mim_m3_1 units in two groups A and B, placed in a common-centroid assignment and surrounded by a ring of dummy units. The generator checks that each group's centroid lies exactly on the array's centre. All active bottom plates join one metal3 sheet (bot), A's top plates are on a and B's on b, and each dummy has both plates tied to the p-tap ring. Top plates leave on metal4 tracks in the channels between rows, to a spine on the west for a and on the east for b, and the metal3 sheet is cut away under b's track.

| port | meaning |
|---|---|
| a | top plates of group A |
| b | top plates of group B |
| bot | bottom plates of both groups |
| vss | dummies and ring |

The standard cell is the chopper's Cin:Cfb array for a gain of 100: 100 units of A and 1 unit of B at the centre, 10 um x 10 um units in 15 rows of 7 (four corner positions are dummies) and one ring of dummies. Its row mim_ratio asks that the ratio of the two groups' capacitances, with wiring, be within 0.5 % of 100. The error is a's wiring per A unit less b's wiring relative to a unit, so a's tracks are widened until the two match; at 4.3 um a carries 17.25 fF of wiring per A unit against b's 17.44 fF. Summed from the netlist of `signoff extract` (every device and parasitic capacitance on a and on b), C_A is 22,329.3 fF and C_B 223.49 fF, an error of -0.088 %; an AC run at tt (1 mV at 1 MHz on one group at a time, everything else on AC ground) gave the same figures. With the kit's high and low capacitance corners applied to the extracted values the error is -0.078 % and -0.099 %; those corners were not simulated. b also couples 1.84 fF to a, which in the chopper is a direct path from input to output. mim_array_10 (10:1) reads -0.31 %, and mim_array_small (a 2 x 2 cross) +2.2 %, because its two routes are not symmetric; neither has a row. The track width was found by extraction for these sizes and has to be found again when the unit or the assignment changes. (Sums from `signoff extract`'s netlist of mim_array and the AC deck `build/h_mim/ratio_tt.sp`, second session of 2026-12-24, in a scratch folder that is not kept; the mim bench of the next issue repeats them.)

## Guard ring

Four named segments (north and south across the full width, east and west between them), each a strip of tap with a row of contacts, locali and metal1 over it. A `ptap` ring is p+ tap to vss, an `ntap` ring n+ tap in an n-well 0.18 um larger all round, to vdd. The contact rows stop short of the segments' ends, so abutting segments meet in tap and metal only.

## Ring check

`lib/checks/rings.tcl` proves that a closed ring surrounds every device of every analog cell. It reads each layout in one Magic run, flattens it and reads the flat shapes. Ring material is where tap, locali and metal1 overlap, in connected pieces that carry at least one tap contact and one via to metal1, so an untied or broken ring does not count. For each piece it floods the outside through every gap, corners included, and a device counts as surrounded when it lies wholly in a hole that the flood does not reach. The check prints each cell's verdict and `open = N`, the count of cells with a device outside every closed ring, and exits non-zero when a layout is missing or can't be read or a cell has no devices.

signoff runs the check as the command bench `rings` of `signoff/primitives.toml` once for each corner, and requires that a command bench read its netlist. The check uses it: the count of devices it finds in the bench's cell (tgate) must equal the count in the extracted netlist, which guards the device finder itself.

Run on every cell of the project in `signoff run signoff/primitives.toml` (second session of 2026-12-24, commit 6507200 built by `make all`):

| cell | devices found | ring |
|---|---|---|
| rect8 | 216 | closed |
| rect16 | 432 | closed |
| rect8_nvt | 80 | closed |
| tgate, tgate_small, tgate_large | 24, 3, 24 | closed |
| pair_n, pair_n_small, pair_p | 6, 6, 6 | closed |
| mirror_p, mirror_p_2, mirror_n | 21, 17, 21 | closed |
| mim_array, mim_array_small, mim_array_10 | 153, 16, 35 | closed |

A device is a connected shape of one device layer (a finger, a MiM unit), so the counts are those of the flat extracted netlist before LVS merges parallel fingers. The check took 4.6 CPU-s for the fifteen cells (user and system, Magic included, under `/usr/bin/time` on the layouts of commit 344ac12, second session of 2026-12-24), within the plan's cap of 5 CPU-s a run; signoff runs it once for each of the three corners.

The fault `ring_segment_deleted` (`tests/faults/ring_segment_deleted.patch`) drops the east segment from every ring the generator draws; its build redraws every layout, and spec:rings must fail.

## Cells

Areas and LVS from `signoff run signoff/primitives.toml` (second session of 2026-12-24, commit 6507200); LVS counts the devices after merging parallel fingers and dropping dummies with every terminal on one net.

| cell | generator | sizes | area (um^2) | LVS devices | lvs |
|---|---|---|---|---|---|
| tgate | tgate | nfet 27.2 / 0.15 um in 8 fingers, pfet 54.4 / 0.35 um in 16 | 116.35 | 2 | match |
| tgate_small | tgate | nfet 4 / 0.15 um, pfet 8 / 0.35 um in 2 | 38.57 | 2 | match |
| tgate_large | tgate | nfet 54.4 / 0.15 um in 8, pfet 108.8 / 0.35 um in 16 | 176.70 | 2 | match |
| pair_n | diff_pair | nfet_01v8_lvt, units 8 x 2 um, 2 a half, 1 dummy a side | 284.03 | 6 | match |
| pair_n_small | diff_pair | nfet_01v8_lvt, units 2 x 1 um, 2 a half, 1 dummy a side | 114.77 | 6 | match |
| pair_p | diff_pair | pfet_01v8_lvt, units 8 x 2 um, 2 a half, 1 dummy a side | 288.71 | 6 | match |
| mirror_p | mirror | pfet_01v8_lvt, mirror 3 x 8 um, cascode 3 x 1 um, 4 a branch, bias 1 x 2 um | 1,374.1 | 5 | match |
| mirror_p_2 | mirror | the same with 2 reference and 4 output units | 1,105.4 | 5 | match |
| mirror_n | mirror | nfet_01v8_lvt, mirror 7 x 8 um, cascode 3 x 1 um, 4 a branch, bias 1 x 4 um | 1,657.4 | 5 | match |
| mim_array | mim_array | 10 x 10 um units, A 100, B 1, 4 inner and 48 ring dummies | 43,316 | 153 | match |
| mim_array_small | mim_array | 4 x 4 um units, A 2, B 2 in a cross, 12 ring dummies | 1,574 | 16 | match |
| mim_array_10 | mim_array | 10 x 10 um units, A 10, B 1, 4 inner and 20 ring dummies | 9,743.9 | 35 | match |

Every cell passes Magic's full DRC and the kit's KLayout deck and extracts for pex in the same run.

The benches of the four rows (tg_ron, pair_offset_mc, mirror_error and mirror_error_mc, mim_ratio) are not written yet; each row stands in `signoff/pending`.
