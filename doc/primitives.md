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
| `diff_pair` | `device` (nfet_01v8_lvt or pfet_01v8_lvt), `w`, `l` of one unit, `units` per half, `dummies` at each end | w and l up to 20 um; an even count of 2 to 8 units; 1 to 4 dummies |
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

The standard size is set by tg_ron, the largest on-resistance over a signal level from vss to vdd, at most 100 kOhm. At ss_cold the low-threshold devices are barely on at mid-rail, so the switch is large. The first standard size, nfet 27.2 um and pfet 54.4 um (8 and 16 fingers of 3.4 um), measured 87.9 kOhm at its worst level in a development deck of the second session, but that deck read the kit's `sky130.lib.spice` ss section without the high-capacitance and high-resistance corner files; on the tgate bench, with signoff's corner header, the same extracted cell measured 100.52 kOhm at 0.497 V, over the row. The gate was therefore drawn again by its generator with both devices widened together, keeping 8 and 16 fingers and L of 0.15 um and 0.35 um, and measured on the tgate bench at ss_cold after each redraw (`signoff sim` of the bench on the rebuilt layout, third session of 2026-12-24):

| attempt | nfet / pfet | fingers of | ron_kohm at ss_cold | margin to 100 kOhm |
|---|---|---|---|---|
| 1 | 27.2 um / 54.4 um | 3.4 um | 100.52 at 0.497 V | misses by 0.5 % |
| 2 | 30.4 um / 60.8 um | 3.8 um | 90.83 at 0.497 V | 9.2 % |
| 3 (standard) | 32 um / 64 um | 4 um | 86.12 at 0.497 V | 13.9 % |

The third size keeps more than the plan's 10 % margin, and it is the standard size from this issue on (`cells/primitives/sizes.tcl`, `cells/primitives/tgate.spice`). The resistance falls in proportion to the width (100.52 x 27.2 / 32 = 85.4 kOhm against the measured 86.12), so the wiring adds little. Its figures at every corner, its second check and the charge its clock drivers move are in "Figures", "Second checks" and "For the chopper's designer". tgate_small (4 um / 8 um) measured 0.68 MOhm on its schematic in the second session, lower than the 0.86 MOhm that the plan quotes for the same size, which we have not traced; it has no row.

## Differential pair

The halves A and B are single-finger units of one size in a row D A B B A D (four units a half give D A B B A A B B A D), so both halves share one centroid and see the same neighbours. The dummies at each end have gate, drain and source tied to the body rail. Three metal2 buses below the row carry d1, s and d2, with s in the middle so that d1 and d2 see the same wiring, and g1 and g2 run above it. Every drain and source strip runs down to the lowest bus and every gate up to the highest, so A and B units cross the same wires and differ only in where their vias land (d1 7.15 fF and d2 7.45 fF of wiring on pair_n).

| port | meaning |
|---|---|
| d1, d2 | drains of A and B |
| g1, g2 | gates of A and B |
| s | shared source |
| vss (pair_n) or vdd (pair_p) | body, dummies and ring |

pair_n's area is set by pair_offset_mc, at most 5 mV over 30 samples. A schematic Monte Carlo of 8 um x 1 um halves gave a sigma of 3.0 mV (plan, "Primitives"), and the sigma goes as 1/sqrt(W L), so two units of 8 um x 2 um a half (32 um^2) were drawn for about 1.5 mV. On the pair bench the extracted pair_n reads a sigma of 1.118 mV and a largest offset of 2.873 mV over signoff's 30 samples, 43 % inside the row, and the Pelgrom estimate from the kit's mismatch parameter is 1.364 mV ("Second checks"). pair_p and pair_n_small have no row and were not simulated.

## Current mirror

A low-voltage cascode mirror. The mirror devices M1 (reference) and M2 (output) have their gates on ref, the cascodes M3 and M4 over them have their gates on casc, and a diode-connected bias device M5 sets casc when a bias current is drawn from it. M5 is narrower and longer than the cascodes, so casc sits far enough from the rail to keep M1 and M2 in saturation. The mirror row holds one kit finger a unit, with reference (A) and output (B) units interdigitated and mirrored about the middle when both counts are even (D A B A B B A B A D for mirror_p), and dummies at the ends with every terminal on the rail. The cascode row sits over it, column-aligned, and M5 sits over the casc bus. A pfet mirror has an n-tap ring to vdd, an nfet mirror a p-tap ring to vss.

| port | meaning |
|---|---|
| ref | reference branch (drain of M3, gates of M1 and M2) |
| out | output branch (drain of M4) |
| casc | cascode gates and the bias device's gate and drain |
| vdd (pfet) or vss (nfet) | sources, body, dummies and ring |

mirror_p is the chopper's current source at 1 uA a branch. Its rows are mirror_error (systematic, at most 1 %) and mirror_error_mc (30 samples, at most 5 %), with the output at vdd/2. Long mirror units (3 um x 8 um, four a branch) keep gm/I low and the area large, which sets the mismatch. On the mirror bench the extracted mirror_p reads -0.019 %, -0.226 % and +0.225 % at tt, ss_cold and ff_hot, and 2.896 % at its worst sample of 30 ("Figures"). The systematic error is almost all the output conductance times the distance of vdd/2 from the reference's drain voltage, which sits 0.27 V below vdd/2 at ss_cold and 0.26 V above it at ff_hot ("Second checks").

The other two sizes have no row. In development runs of the second session on `signoff extract`'s netlists (decks written by `build/h_mirror/sim/ext.py` in a scratch folder that is not kept, 1 uA drawn from ref and casc by ideal sources, out at vdd/2, `.lib` corners of the kit without the passives' corner files, seeds 1 to 30 at tt), they read:

| cell | tt | ss_cold | ff_hot | 30 samples at tt |
|---|---|---|---|---|
| mirror_p_2 (against 2 uA) | -0.25 % | -0.72 % | +0.30 % | mean 0.06 %, sigma 1.38 %, worst 3.58 % |
| mirror_n | +0.05 % | +0.02 % | +0.08 % | mean -0.13 %, sigma 1.16 %, worst 2.09 % |

The lvt models exist only for some widths at long lengths (the nfet at L = 8 um only at W = 7 um), and the sizes avoid the missing bins. At ss_cold mirror_p_2's ref node sits only 0.18 V above ground, which leaves little headroom for the device that drives its reference branch. A `.nodeset` on ref is in every mirror deck, because one development run found a false operating point with the reference branch off.

## MiM capacitor array

Equal cap_mim_m3_1 units in two groups A and B, placed in a common-centroid assignment and surrounded by a ring of dummy units. The generator checks that each group's centroid lies exactly on the array's centre. All active bottom plates join one metal3 sheet (bot), A's top plates are on a and B's on b, and each dummy has both plates tied to the p-tap ring. Top plates leave on metal4 tracks in the channels between rows, to a spine on the west for a and on the east for b, and the metal3 sheet is cut away under b's track.

| port | meaning |
|---|---|
| a | top plates of group A |
| b | top plates of group B |
| bot | bottom plates of both groups |
| vss | dummies and ring |

The standard cell is the chopper's Cin:Cfb array for a gain of 100: 100 units of A and 1 unit of B at the centre, 10 um x 10 um units in 15 rows of 7 (four corner positions are dummies) and one ring of dummies. Its row mim_ratio asks that the ratio of the two groups' capacitances, with wiring, be within 0.5 % of 100. The error is a's wiring per A unit less b's wiring relative to a unit, so a's tracks are widened until the two match; at 4.3 um a carries 17.25 fF of wiring per A unit against b's 17.44 fF. On the mim bench the extracted array reads C_A 22,329.3 fF and C_B 223.489 fF at tt, an error of -0.088 %, and -0.078 % and -0.099 % at ss_cold and ff_hot ("Figures"); the sum over the extracted netlist gives the same ratio at each corner ("Second checks"). These are the whole capacitances of a and b, with their wiring to vss and to each other. The ratio that sets Cin/Cfb in the chopper is that of the two groups' capacitances to bot, and it lies above 100 by more than 0.5 %, because a's tracks over the bot sheet add more capacitance to bot per unit than b's. The error moves with the corner because the kit widens or narrows every unit (its dw) while the wiring stays. b also couples 1.84 fF to a, which in the chopper is a direct path from input to output. mim_array_10 (10:1) read -0.31 % and mim_array_small (a 2 x 2 cross) +2.2 % from sums over their extracted netlists in the second session, because mim_array_small's two routes are not symmetric; neither has a row. The track width was found by extraction for these sizes and has to be found again when the unit or the assignment changes.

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
| tgate_long, tgate_bias, tgate_min | 3, 2, 2 | closed |
| pair_n_long, pair_p_long, pair_n_xl, pair_p_xl | 6, 6, 6, 6 | closed |

The last two lines are from the run of the chopper's schematic issue (2026-12-24), which ended `SIGNOFF PASS`.

A device is a connected shape of one device layer (a finger, a MiM unit), so the counts are those of the flat extracted netlist before LVS merges parallel fingers. The check took 4.6 CPU-s for the fifteen cells (user and system, Magic included, under `/usr/bin/time` on the layouts of commit 344ac12, second session of 2026-12-24), within the plan's cap of 5 CPU-s a run; signoff runs it once for each of the three corners. With the seven sizes added for the chopper the check reads 22 cells and took 5.7 CPU-s (5.47 user and 0.21 system under `/usr/bin/time`, nothing else running, 2026-12-24), over that cap; the two extra-long pairs and mim_array account for 2.6 CPU-s of it. The overrun stands in `signoff/pending` as `study:rings_cap`.

The fault `ring_segment_deleted` (`tests/faults/ring_segment_deleted.patch`) drops the east segment from every ring the generator draws; its build redraws every layout, and spec:rings must fail.

## Cells

Areas and LVS from `signoff run signoff/primitives.toml` (second session of 2026-12-24, commit 6507200; tgate from the run of 97a43d6 in the third session, after it was widened); LVS counts the devices after merging parallel fingers and dropping dummies with every terminal on one net.

| cell | generator | sizes | area (um^2) | LVS devices | lvs |
|---|---|---|---|---|---|
| tgate | tgate | nfet 32 / 0.15 um in 8 fingers, pfet 64 / 0.35 um in 16 | 127.0 | 2 | match |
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
| tgate_long | tgate | nfet 4 / 1 um, pfet 8 / 1 um in 2 | 53.95 | 2 | match |
| tgate_bias | tgate | nfet 1 / 1 um, pfet 2 / 1 um | 32.22 | 2 | match |
| tgate_min | tgate | nfet 1 / 0.15 um, pfet 2 / 0.35 um | 24.49 | 2 | match |
| pair_n_long | diff_pair | nfet_01v8_lvt, units 8 x 8 um, 2 a half, 1 dummy a side | 794.51 | 6 | match |
| pair_p_long | diff_pair | pfet_01v8_lvt, units 8 x 8 um, 2 a half, 1 dummy a side | 804.77 | 6 | match |
| pair_n_xl | diff_pair | nfet_01v8_lvt, units 16 x 16 um, 2 a half, 1 dummy a side | 2,307.4 | 6 | match |
| pair_p_xl | diff_pair | pfet_01v8_lvt, units 16 x 16 um, 2 a half, 1 dummy a side | 2,326.0 | 6 | match |

The last seven sizes were added for the chopper amplifier (`doc/chopper.md`); their areas are from `signoff run signoff/primitives.toml` on the tree of the chopper's schematic issue (2026-12-24), which ended `SIGNOFF PASS`. Long-channel gates first failed DRC and LVS because Magic writes a kit device cell at half scale (without `magscale 1 2`) when all its coordinates are even, and the generators read such a cell at the wrong scale. `nanotagcells::shapes` in `lib/devices.tcl`, which every generator reads devices through, now applies each file's own scale; the 22 layouts of the project came out identical before and after the change (KLayout XOR on every layer of a `make all` of each, 2026-12-24), because every device drawn before was written at full scale. `tests/tgate.test` runs Magic's full DRC on gates of 1 um and 4 um channels. diff_pair now accepts lengths up to 20 um, as the mirror does, and `tests/diff_pair.test` runs the full DRC on a 16 um and a 20 um pair.

Every cell passes Magic's full DRC and the kit's KLayout deck and extracts for pex in the same run.


## Benches

Each row of `primitives.limits.toml` is measured by a plain ngspice deck in `cells/primitives/benches/` on the cell that Magic extracts (signoff's pex, with the wiring's capacitance), run by signoff at tt, ss_cold and ff_hot, and over its 30 fixed seeds at tt where the row asks. A deck only writes its sweep or operating point into its run folder with `wrdata`; the post script `figures.tcl` reads that table, computes the figures and prints them. A missing, empty, cut-off or garbled table, a non-finite number, or a reading against the bench's sense (a current against the drop, a capacitance of the wrong sign, an output current into the mirror) makes the post script exit non-zero, so the run fails.

| bench | deck | what it does | figures |
|---|---|---|---|
| tgate | `tgate.sp` | a from vss to vdd in 100 steps through an ideal source, b held 1 mV above a, clk at vdd and clkb at vss; the current of the 1 mV source at each level | `ron_kohm`, the largest of 1 mV over the current, and `level_v`, the level of a where it occurs |
| pair | `pair.sp` | pair_n with each half diode-connected (drain on gate), the shared source on vss, and 0.5 uA, the chopper's first-stage current a half, fed into each drain | `offset_mv` = \|v(g1) - v(g2)\| and its signed value |
| mirror | `mirror.sp` | 1 uA drawn from ref and 1 uA from casc, out held at vdd/2 by a source whose current is Iout | `error_pct` = \|Iout - Iref\| / Iref, its signed value, Iout and v(ref) |
| mim | `mim.sp` | 1 mV at 1 MHz on a's top plates with b on AC ground, then on b's with a on AC ground (`alter` between two AC runs); bottom plates and the ring on vss, top plates at vdd/2 DC | `ratio_error_pct` = \|(C_A / C_B) / (100 / 1) - 1\|, its signed value, C_A, C_B and the coupling between a and b |

The pair and mirror decks set `reltol=1e-6`, `vntol=1e-9` and `abstol=1e-15`, because the convergence test of the default reltol of 1e-3 allows 0.4 mV at the pair's gates and 0.1 % in the mirror's output current, the size of the figures themselves. In the runs of this issue the tighter options moved the worst figures by less than 0.02 % of themselves (mirror_error 0.22635 to 0.22638 %, mirror_error_mc 2.89604 to 2.89594 %, pair_offset_mc 2.87256 mV both ways). The mim bench's unit counts come from the array's assignment in `cells/primitives/sizes.tcl`. The mim deck sets the top plates at vdd/2 DC, where they sit near the chopper's virtual grounds; the kit's MiM model and the extracted wiring are linear, so the level does not move the figure, and the deck uses the corner's supply as signoff asks of every deck.

Each bench run took 0.18 to 0.73 ngspice CPU-s, models included, and the post script under 0.01 CPU-s (each of the 69 runs' decks rerun in its folder of the signoff run of 97a43d6 under `/usr/bin/time`, while the rectifier's signoff run shared the machine: tgate 0.35 to 0.73, mirror 0.23 to 0.40 over its 3 corners and 30 samples, mim 0.18 to 0.27, pair 0.18 to 0.31 a sample), within the plan's cap of 5 CPU-s a run. The 72 runs of the primitives configuration (tgate, mirror and mim at three corners, mirror and pair over 30 samples, the ring check at three corners) are a small part of `.ci/run`.

The bench code's tests are `tests/primitive_benches.test`: a resistance just over and just under 100 kOhm at one level, the largest of unequal resistances in both orders, offsets and mirror errors of either sign, a ratio just inside and just past 0.5 %, the groups swapped, the two runs' tables swapped, and missing, empty, cut-off and garbled tables and a post script run on a folder without its table, which must fail. Every deck also runs in ngspice on a stand-in cell of known value (a resistor that peaks at 100.1 kOhm at 0.6 V, transconductors with 1 mV on either half, a mirror 0.1 V from its reference, capacitors of a known ratio and the same swapped), which catches a wrong sign or scale in a deck without the kit.

## Figures

From `signoff run signoff/primitives.toml` on commit 97a43d6 (`make test`, third session of 2026-12-24), which ended `SIGNOFF PASS`. Each figure is the bench's output on the extracted standard cell; the signed values come from the same runs' post logs.

| row | limit | tt | ss_cold | ff_hot | worst | margin |
|---|---|---|---|---|---|---|
| tg_ron (tgate) | at most 100 kOhm | 0.737 kOhm at 0.576 V | 86.12 kOhm at 0.497 V | 0.216 kOhm at 0.752 V | 86.12 kOhm, ss_cold | 13.9 % |
| mirror_error (mirror_p) | at most 1 % | -0.019 % | -0.226 % | +0.225 % | 0.226 %, ss_cold | 77 % |
| mim_ratio (mim_array, whole plate capacitances) | at most 0.5 % | -0.088 % | -0.078 % | -0.099 % | 0.099 %, ff_hot | 80 % |

| row | limit | least | greatest | mean | sigma | worst | margin |
|---|---|---|---|---|---|---|---|
| pair_offset_mc (pair_n), magnitude | at most 5 mV | 0.094 mV | 2.873 mV | 0.875 mV | 0.677 mV | 2.873 mV, sample 1 | 43 % |
| the same, signed v(g1) - v(g2) | | -2.458 mV | +2.873 mV | +0.003 mV | 1.118 mV | | |
| mirror_error_mc (mirror_p), magnitude | at most 5 % | 0.052 % | 2.896 % | 1.053 % | 0.754 % | 2.896 %, sample 13 | 42 % |
| the same, signed (Iout - Iref) / Iref | | -2.155 % | +2.896 % | +0.196 % | 1.295 % | | |

C_A and C_B of mim_array are 22,329.3 fF and 223.49 fF at tt, 25,130.9 and 251.51 fF at ss_cold and 19,721.2 and 197.41 fF at ff_hot. Iout of mirror_p is 0.9998, 0.9977 and 1.0022 uA with v(ref) at 0.574, 0.268 and 0.863 V.

## Second checks

`make primitives-checks` (`cells/primitives/benches/checks.tcl`) runs each bench and a second measurement of the same figure through `signoff sim` on the configuration `cells/primitives/benches/checks.toml`, which includes `signoff/primitives.toml` and adds the check decks, so both use the same extracted netlists, corners and seeds. It exits non-zero on a disagreement. On commit 97a43d6 (third session of 2026-12-24) it printed:

| figure | bench | second check | apart | tolerance |
|---|---|---|---|---|
| tg_ron at ss_cold, 0.497 V | 86.119 kOhm (DC, 1 mV across) | 86.463 kOhm, \|Z\| from 1 mV AC at 1 kHz at that level (`tgate_ac.sp`) | 0.4 % | 2 % |
| pair offset, each of 30 samples | v(g1) - v(g2) at equal currents | -(I1 - I2) / gm with both gates on one level, drains held there, gm from +-1 mV (`pair_gm.sp`) | 1.11 to 1.19 %, every sample with the same sign | 5 % |
| pair sigma over 30 samples | 1.118 mV | Pelgrom: sqrt(2) x 5.456 mV um / sqrt(8 um x 2 um x 2) = 1.364 mV, from the kit's `sw_mm_vth0` of nfet_01v8_lvt, which draws each unit's threshold alone | 0.82 of the estimate | inside 0.744 to 1.256, the 95 % band of a sigma of 30 samples |
| mirror_error at ss_cold | -0.2264 % | gout x (v(ref) - vdd/2) / Iref = 8.238 nS x (0.2680 - 0.5400 V) / 1 uA = -0.2240 % (`mirror_gout.sp`, gout the least-squares slope over out swept from vdd/2 to v(ref)) | 1.1 % | 10 % |
| mim_ratio, each corner (whole plate capacitances) | -0.0876, -0.0778, -0.0992 % | the sum of every MiM unit (the kit's ca (w + dw)(l + dw) at the run's corner) and every capacitor on a and on b of the run's extracted netlist: the same three figures | under 0.001 % | 0.05 % |

The mirror's prediction also holds at the other corners (-0.0192 % against -0.0192 % at tt, +0.2137 % against +0.2248 % at ff_hot), so its systematic error is the output conductance across the distance of vdd/2 from the reference's drain voltage. The pair's two measurements differ by a steady 1.1 %, because the second holds both halves at one gate level with unequal currents while the bench holds equal currents at two levels. The measured sigma is 18 % under the Pelgrom estimate; the mismatch of the kit's lvt models is in the threshold alone, so the estimate carries no current-factor term, and 0.82 lies inside the band that 30 samples allow. The checks' own code is tested in `tests/primitive_benches.test` (primcheck cases), with each check deck also run on a stand-in cell.

## Crossings

`make primitives-checks` also runs the three corner benches at the corners CI does not run, through `signoff sim` with the extra corners in its own configuration (`build/primitives-crossings/`). pair_offset_mc has no corner row. On commit 97a43d6 (third session of 2026-12-24):

| corner | process, supply, temperature, passives | tg_ron | mirror_error | mim_ratio |
|---|---|---|---|---|
| ss_hot | ss, 1.32 V, 85 C, low | 0.509 kOhm at 0.660 V | 0.028 % | 0.099 % |
| ff_cold | ff, 1.08 V, -40 C, high | 1.851 kOhm at 0.486 V | 0.108 % | 0.078 % |
| fs_cold | fs, 1.08 V, -40 C, high | 3.453 kOhm at 0.400 V | 0.053 % | 0.078 % |
| fs_hot | fs, 1.32 V, 85 C, low | 0.269 kOhm at 0.660 V | 0.405 % | 0.099 % |
| sf_cold | sf, 1.08 V, -40 C, high | 37.45 kOhm at 0.572 V | 0.292 % | 0.078 % |
| sf_hot | sf, 1.32 V, 85 C, low | 0.379 kOhm at 0.752 V | 0.003 % | 0.099 % |

Every row holds at every crossing. The gate's worst case stays at ss_cold, where both devices are slow: at sf_cold the fast nfet carries the low half of the range, and the slow pfet's worst level moves up to 0.57 V.

## For the chopper's designer

From the same run of `make primitives-checks` (97a43d6), on the extracted standard cells.

**The gate's charge per switching edge.** With the gate on and a and b at vdd/2, 1 mV at 1 MHz on each clock port in turn (`tgate_charge.sp`, every other node on AC ground) gives the capacitance that the port's driver sees, the devices' gate capacitance from the kit's models at that bias with the extracted wiring. The charge the driver moves on one edge is that capacitance times vdd; it is an upper bound, because the gate capacitance falls as the channel turns off, and about half of each device's channel charge leaves through a and b.

| corner | clk (nfet gates) | clkb (pfet gates) |
|---|---|---|
| tt, 1.2 V | 41.2 fF, 49.4 fC an edge | 124.0 fF, 148.8 fC an edge |
| ss_cold, 1.08 V | 33.8 fF, 36.5 fC | 53.1 fF, 57.4 fC |
| ff_hot, 1.32 V | 45.6 fF, 60.2 fC | 177.8 fF, 234.7 fC |

The widening of this issue should have raised these by about the ratio of the widths, 18 %, over the 27.2 um / 54.4 um gate; the narrower gate was not measured this way. Four such gates switch each chopper, so the clock drivers of CHin alone move about 2.4 pC a period at ff_hot (4 x 294.9 fC on each of two edges), 0.12 uA at a 50 kHz clock, and the residual offset rests on how well the charges of the two sides match, not on their size.

**The pair's gm/Id at 0.5 uA a half** (`pair_gm.sp` without mismatch): 25.2 /V at tt (gm 12.6 uS), 29.0 /V at ss_cold (14.5 uS) and 22.1 /V at ff_hot (11.1 uS). The plan's example of gm1 = 10 uS holds at every corner with this current.

**The mirror's output headroom at 1.08 V.** At ss_cold, with out swept from vdd/2 up to vdd (`mirror_gout.sp` with its level at vdd), mirror_p's output current stays within 1 % of its value at vdd/2 up to 0.821 V, so the load it drives must keep out at least 0.259 V below the 1.08 V rail. Its reference branch sits at 0.268 V there, so the device that sinks the reference current has 0.27 V to work in.
