# Rectifier tile rect8

rect8 is the eight-stage RF charge pump of "Integrated Voltage Rectifier-Multiplier", section "Implementation of voltage multipliers", drawn for SKY130. Each stage has two diode-connected pfet_01v8_lvt devices and two cap_mim_m3_1 capacitors. The pump capacitor couples rf onto the node between the two diodes, and the storage capacitor holds the stage output to vss. The ideal output is 2·N·Va, or 6.0 V for N = 8 at 375 mV (equation 1). At ss and −40 °C the diodes stay in subthreshold at this amplitude, so the useful target is the 1.2 V row of the specification.

## Ports

| port | direction | layer | meaning |
|---|---|---|---|
| rf | input | bus along the north side, metal3 with `pump_plate bottom` as sized today (metal4 with `top`) | RF input, referred to vss |
| vin | input | metal2 at the west edge | DC input of stage 1, tied to vss for a lone tile |
| vout | output | metal2 at the east edge | rectified output |
| vss | ground | metal1 of the guard ring | substrate, storage capacitors, guard ring |

The inner nodes are labelled on metal1 in the top cell as p1 to p8 (pump nodes) and s1 to s7 (storage nodes), with the same names as in `cells/rectifier/rect8.spice`. A bench reaches them as `v(xdut.p3)` and so on.

## Circuit

Stage k has the diodes A and B. A conducts from s(k−1) into the pump node pk, and B from pk into the storage node sk, where s0 is vin and s8 is vout. Each diode sits in its own n-well, which is tied to its gate and drain, the downstream node. This keeps the well junction reverse biased while the diode blocks and gives a small forward body bias while it conducts.

| element | sizes (from `sizing.tcl`) |
|---|---|
| diodes | pfet_01v8_lvt, 12 fingers of 3 um, L 0.35 um (W 36 um) |
| pump capacitor | cap_mim_m3_1, 30 x 30 um (1,823 fF with the kit's coefficients), bottom plate on rf |
| storage capacitor | cap_mim_m3_1 under a cap_mim_m3_2, each 30 x 30 um (3,646 fF together); the m3_1's bottom plate and the m3_2's top plate on vss, the metal4 plate between them on the storage node |

The sizes come from the sizing study on extracted tiles at ss_cold (`doc/sizing-study.md`, candidate b12p30k of round 5). The landed tile before it (b14p26: 14 fingers, 26 um pump, one 30 um storage capacitor) met rect16's rows by 3 % in current and 0.5 % in cp16; b12p30k gains in both, by the stacked storage capacitor, but misses the 13.2 nA margin of the plan (`study:margin16`). The first tile's sizes (8 fingers of 3 um, 15 um pump and 16 um storage capacitors, top plate on rf) came from the schematic runs in `doc/sizing-start.md` and missed the 1.2 V rows after extraction. `tclsh cells/rectifier/sizing.tcl` prints equations (1) to (3) and the input capacitance budget of 0.5 pF per tile (62.5 fF per stage). The budget is set by rect16, which puts two tiles on one rf bus against the 1.0 pF limit of cp16.

## Layout

`cells/rectifier/rectifier.tcl` draws the tile from `sizing.tcl` alone, so a change of sizes needs no edit of the layout. The pump capacitors sit along the north side. With today's `pump_plate bottom` their bottom plates are strapped to a metal3 rf bus, so the plates' substrate capacitance loads rf rather than the pump nodes (see "Pump plate orientation"). The storage capacitors sit along the south side with their bottom plates strapped down to the ring. With `store_stack 1` each is a stack drawn by `nanotagcells::mim_stack`: the kit's cap_mim_m3_2 is turned a quarter so that its own plate landing (a via4 up to a metal5 strip, on the shared metal4 plate) runs along its north edge, and its capm2 covers the m3_1's top contact, ending on that contact's east edge because capm2 must not stop over it. Its metal5 top plate reaches east over the m3_1's bottom plate landing, which is widened on metal4 to take a via4, so both outer plates are on vss. The stack's outline is 1.2 um wider and 3.2 um taller than a lone m3_1, which sets the stage pitch at 34.57 um. `pump_stack 1` draws the pump capacitors the same way, with both outer plates on the rf side; the sizing study tried it (round 5) and the chosen sizing does not use it. The 16 diodes form one row between them in stage order. Diode A of each stage has its gate contacts and the well tap's metal on the north side, diode B on the south side. A metal1 bar above the row joins A(k) and B(k) at pk, and a bar below the row joins B(k) and A(k+1) at sk, each with a via stack up to its capacitor. A p+ guard ring to vss, drawn as four named segments, surrounds the tile. vin and vout leave on metal2 across the west and east segments, so two tiles abut into rect16.

Figures from `signoff run signoff/rectifier.toml` with the sizes above (signoff 1.6c, run on 2026-12-23 in the working tree of this change):

| figure | value | limit |
|---|---|---|
| area (GDS bounding box) | 25,278 um2 (Magic 25,182 um2) | 30,000 um2 (area8) |
| wiring capacitance, all nets | 2,211 fF | |
| DRC (KLayout deck and Magic full rules) | no violation | |
| LVS | 40 devices and 4 ports match | |

The paper's comparable eight-stage tile is 22,500 um2. The first tile, with its smaller sizes, was 8,980 um2 with 613.9 fF of wiring, and b14p26 22,435 um2 with 1,456 fF. Most of the wiring added since is the storage nodes' metal4 and metal5 plates to vss, which only adds to the storage capacitance. The sizing study's small-signal split puts 39.4 fF on a pump node besides its pump capacitor at ss_cold: 8.0 fF of wiring, 27.1 fF of devices and 4.3 fF of n-well (`doc/sizing-study.md`, round 5).

### Pump plate orientation

The sizing key `pump_plate` says which plate of the pump capacitor faces rf, and the generator refuses any value other than `top` or `bottom`. rect8 uses `bottom` today and rect8_nvt `top`. With `top` the metal4 top plates are tied to a metal4 rf bus, so the bottom plates and their substrate capacitance load the pump nodes. With `bottom` the metal3 bottom plates are strapped up to a metal3 rf bus, and each top plate comes down on a short metal4 strap past the bottom plate to a via3, a small metal3 landing and the via2 and via1 onto the pump bar. The pump node then carries only that strap and landing on top of the bar, and the bottom plate's substrate capacitance moves to rf, where it adds to Cp. Because a MiM capacitor lists its top plate first, the netlist of a `bottom` tile must read `XCPk pk rf ...`.

Magic's capm.11 rule keeps metal3 that is not the bottom plate 1.34 um away from capm. Both the landing and the rf bus keep that distance, so a `bottom` tile is 1.83 um taller than a `top` one. The table compares the two on extracted rect8 tiles with the first tile's sizes (signoff extract, signoff 1.6c, generator of 1686781).

| figure | top | bottom |
|---|---|---|
| area (Magic bounding box) | 8,924 um2 | 9,236 um2 |
| pump node to vss, p2 to p7 | 10.7 fF | 6.9 fF |
| pump node to rf | 21.5 fF | 21.4 fF |
| rf bus to vss | 17.7 fF | 54.3 fF |

With 24 fingers of 3 um and 30 um pump capacitors the pump node to vss falls from 28.8 fF to 15.1 fF per stage, and rf to vss grows from 33.9 fF to 153.8 fF. Areas with w 3 um, L 0.35 um, 30 x 30 um pump and 16 x 16 um storage capacitors, drawn by the generator of 1686781, are listed below. All are inside the 30,000 um2 of area8. signoff's area figure is read from the GDS, where the p+ implant reaches 0.125 um past the ring, so it is larger than Magic's (by 91 um2 for today's rect8).

| fingers | top | bottom |
|---|---|---|
| 16 | 18,967 um2 (281.66 x 67.34 um) | 19,482 um2 (281.66 x 69.17 um) |
| 24 | 21,110 um2 (313.49 x 67.34 um) | 21,684 um2 (313.49 x 69.17 um) |
| 32 | 26,627 um2 (395.41 x 67.34 um) | 27,351 um2 (395.41 x 69.17 um) |

The generator has been checked clean in Magic's full DRC in both orientations over w 1.5 to 5 um, 4 to 32 fingers, L 0.35 to 0.5 um and capacitors of 10 to 30 um a side.

## rect16

rect16 is two rect8 tiles, x1 at the west and x2 at the east, drawn by `rectifier::chain` from the sizing entry `rect16 {tile rect8 tiles 2}`. The guard rings of the two tiles share an edge, where the vout metal2 of x1 meets the vin metal2 of x2. That node is labelled `mid`. The rf buses are joined across the shared ring edges on their own layer, so rect16 has one rf bus. We tried overlapping the two ring segments instead, which is 0.8 um narrower, but the two contact rows then land out of step on one segment and KLayout reports them as oversized contacts (ct.1_b).

The ports are those of rect8, on the same layers and numbered 1 to 4 as rf, vin, vout and vss. The schematic `cells/rectifier/rect16.spice` instantiates rect8 twice. Since the build of rect16 redraws rect8 into `build/mag`, the Makefile never runs the two builds at once.

| figure (signoff 1.6c, sizes above) | rect16 |
|---|---|
| area (GDS bounding box) | 50,534 um2 |
| wiring capacitance, all nets | 4,422 fF |
| LVS | 80 devices and 4 ports match |

## Building a candidate

`cells/rectifier/build.tcl` draws the cell named by `CELL` and prints one line `area_um2 = N` with the top cell's bounding box from Magic. For the sizing study it also takes `SIZING`, a Tcl file read in place of `cells/rectifier/sizing.tcl` that defines the same `sizing` namespace, and `OUT`, the folder that receives `OUT/mag/*.mag` and `OUT/gds/CELL.gds` (`build` by default). Both are taken relative to the folder the build is started from. For example:

```
CELL=rect8 SIZING=build/candidate/nf24.tcl OUT=build/candidate/nf24 \
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/rectifier/build.tcl
```

A candidate sizing file can source `cells/rectifier/sizing.tcl` and change one entry with `dict set sizing::cells rect8 ...`.

## Benches

`signoff/rectifier.toml` runs `cells/rectifier/benches/bench.tcl` as the command benches `rect8` and `rect16` on the extracted netlists, once for every corner and band edge and for each of the 30 mismatch samples at tt (architecture, "Benches"; the way kept of the two the plan names is the free start).

### The free start

The bench reads the cell's stored operating point for the corner and band edge from `cells/rectifier/op/` (the tt point for a mismatch sample), takes a deficit off every pump and storage node, and runs the tile free under its 100 MOhm load. The deficit is a parabola of height D at vout with zero slope there and zero at vin, so it is concave along the chain and largest at vout (design review R11). The run skips 50 RF cycles and then takes the mean of every pump and storage node over three windows of 170 cycles; the two pairs of consecutive windows are compared in order, and the first pair in which every node's mean rises by more than the floor gives `vout`, the mean vout of that pair's first window. If neither pair counts, `vout` is 0 V. rect8 at ss_cold is the one exception to the windows (`bench::counts`): it takes the same 510 cycles as one pair of windows of 255 cycles. The stacked storage capacitors double the storage nodes' capacitance, so from the same deficit the chain rises half as far in a window. From the point of the stacked tile, three windows of 170 cycles gave least rises of 79 and 89 uV at 860 MHz and 82 and 92 uV at 960 MHz (node 14, s7), under the 100 uV floor, and one pair of 255 cycles gives 122 and 136 uV. The bench takes the step as 40 points a cycle with reltol 1e-5 and interpolates the output onto that grid (`.options interp`), with the step and stop time written in 15 digits so that every window covers whole cycles; it refuses a run whose output points are off that grid by more than 1 fs. The same grid gives the fundamental of the current into rf over the last window, from which it prints `cp`, `rp`, `q`, `pin_dbm` and `efficiency_pct` (equations 10 to 12 of the power management paper, equation 3 of the rectifier paper).

An operating point is refused (the run fails) when it names another cell, band edge or amplitude. One made for other sizes prints 0 V: the bench still runs from it and says in a note what the pairs would have given, because a start is a start, but a stale point must never pass a row.

| cell | D at tt | D at ss_cold | D at ff_hot | D for mismatch samples (from the tt point) |
|---|---|---|---|---|
| rect8 | 0.1 V | 0.3 V | 0.1 V | 0.3 V |
| rect16 | 0.5 V | 0.02 V | 0.2 V | 0.8 V |

The height comes off the printed figure, so it is chosen per corner as the smallest that lets every node's rise clear the floor. The heights were chosen on the b14p26 tile and kept for b12p30k, on which the figures below were measured. At ss_cold the chain moves slowly (its slowest time constant is tens of microseconds), and a window pair of 170 cycles sees a rise in proportion to D: for rect8 at ss_cold, 860 MHz, D = 0.3 V gave least rises of 162 and 169 uV per pair of 200-cycle windows (node s7; `make floor`, the bench's own run, with the windows of that time), and D = 0.1 V gave 16 to 22 uV from the same start, below the floor (`bench::measure` called directly, outside signoff's bench list, on the provisional start of the bracket runs). For rect16 at ss_cold no height up to vout makes every node rise by the floor within the budget: D = 0.4 V gave least rises of 12.6 and 16.7 uV at x2_s7 (node 30 of 32), a sixth of the floor, from the stored point (the first `make floor` run of rect16, windows of 200 cycles, stopped after its own run). The table's 0.02 V for rect16 at ss_cold is the largest height that could still meet the 1.2 V row from the stored steady state of 1.2247 V; the bench prints 0 V there, and the row stays open (see "Figures").

### Noise floor and time step

`make floor` (`cells/rectifier/study/floor.tcl`) runs each bench at ss_cold and 860 MHz from its stored point four times, through `signoff sim`: with its own step and reltol (40 points a cycle, 1e-5), with a four times finer step (160), with a ten times tighter reltol (1e-6) and with both, and takes the largest change of any window mean of any pump or storage node from the bench's own run (2026-12-23, the counts above):

| bench | finer step | tighter reltol | both | floor used | own run: least rise per pair | ngspice CPU-s (own, finer, tighter, both) |
|---|---|---|---|---|---|---|
| rect8 | 51 uV (vout, third window) | 63 uV (p8, third window) | 51 uV | 100 uV | 135 and 140 uV | 45, 124, 88, 128 |
| rect16 | 108 uV (vout, third window) | 75 uV (vout) | 108 uV | 120 uV | none rises (−19 and −20 uV) | 100, 266, 211, 285 |

The table is of the b14p26 tile. On the b12p30k tile `make floor` was run again for rect8 (2026-12-23, its pair of 255-cycle windows at ss_cold, 860 MHz): the finer step moved the window means by at most 34 uV, the tighter reltol by 24 uV and both by 34 uV (s_w1_n8, vout), against the floor of 100 uV, and the own run's least rise was 136 uV; ngspice took 34.7, 97.1, 69.9 and 90.7 CPU-s. The four printed figures agree to 14 uV (1.289138 to 1.289152 V). Rp read 300.9 kOhm at the bench's setting and 292.7 kOhm at 160 points a cycle, but 74.7 kOhm with the tighter reltol at 40 points, a factor of four that is not understood and is listed as a miss; Rp gates nothing. The rect16 floor was not measured again.

The changes grow along the run, as the runs at different settings drift apart, and are largest at vout. The printed figures of the four rect8 runs agree to 16 uV (1.288756, 1.288772, 1.288766 and 1.288772 V), their Cp to 0.01 % and their Rp to 1.5 % (305.8 kOhm at 40 points a cycle, 301.7 kOhm at 160). An earlier measurement on a start that was not yet a settled point (900 cycles, windows of 200) had found 92 uV at the finer step and 59 uV at the tighter reltol; 20 points a cycle moved the means by 50 uV there and read Rp five times too high, so 40 is the coarsest step that the Rp figure allows.

### Operating points

`make op` (`cells/rectifier/study/op.tcl`) finds each steady state with free runs of the extracted tile under its load, through `signoff sim` at the corner, in rounds. A round skips 300 cycles and takes the mean of every node over three windows of 2,000 cycles; one common decay ratio from the two differences of the means (least squares over all nodes) extrapolates every node to the end of its geometric tail, and the next round starts there. A round in which every node's move between its last two windows, scaled to the bench's window, is less than the bench's floor of 100 uV is a free run that meets the settling rule, and its last window's means are written as the point. The first line of each file names the generator and the sizing line it was made for.

The points in `cells/rectifier/op/` are those of the b12p30k tile, from `make op` of 2026-12-23 (`JOBS=6`), each search started from the point of the b14p26 tile before it; the two rect8 points at ss_cold were first found by `tclsh cells/rectifier/study/op.tcl -jobs 2 -only rect8_ss_cold_860 -only rect8_ss_cold_960` and then found again, in one round from those, by `make op`:

| cell | corner | vout at 860 / 960 MHz | rounds | largest move in the last round (2,000-cycle windows) |
|---|---|---|---|---|
| rect8 | tt | 3.7700 / 3.7661 V | 2 / 2 | 1.14 / 1.16 mV |
| rect8 | ss_cold | 1.5894 / 1.5889 V | 1 / 1 | 0.16 / 0.15 mV |
| rect8 | ff_hot | 3.6523 / 3.6522 V | 2 / 2 | 0.19 / 0.24 mV |
| rect16 | tt | 5.1796 / 5.1646 V | 3 / 2 | 0.98 / 1.10 mV |
| rect16 | ss_cold | 1.2245 / 1.2244 V | 1 / 1 | 0.19 / 0.19 mV |
| rect16 | ff_hot | 5.4009 / 5.3985 V | 4 / 4 | 0.70 / 0.89 mV |

The rule scales the largest move to the bench's window of 170 cycles, so a point passes at a move below 1.18 mV per 2,000 cycles. At ss_cold the chain's slowest mode is of the order of a millisecond, and with the stacked storage capacitors it is twice as slow as before, so a round there moves by a few tenths of a millivolt wherever it starts: the ss_cold points passed in their first round from the old tile's points, and rect16's is 0.3 mV under the b14p26 point it started from. They are points that meet the rule, not proven steady states. The held runs of the sizing study put rect16's steady state near 1.22 V by another way (`doc/sizing-study.md`, "The choice").

The invocation took 17,300 CPU-s of ngspice over the 25 rounds that are on disk, 1 h 29 min of wall time, with up to 16 runs of the sizing study on the machine during its first hour; a round of rect16 took 790 to 2,800 s and one of rect8 330 to 970 s of wall time, and peak memory was 300 MB per run. The first two searches of rect8 at ss_cold (two rounds of about 960 s each) are not in the figure; their folders were reused by `make op`.

The points of the b14p26 tile, found in the same way in two invocations (16,075 and 8,448 CPU-s of ngspice, 334 MB at most per run), are in the history of this file.

### The soft-hold proof

This section and the bracket runs below were measured on the b14p26 tile, before the stacked storage capacitors; they were not repeated on b12p30k. The second way of the plan was measured with `make softproof` (`cells/rectifier/study/softproof.tcl`) on the stored points, in the soft-hold deck of the sizing study (80 steps a cycle, reltol 1e-5, 100 kOhm holds, three windows of 200 cycles after 100), with one correction of the holds of the nodes that drew current and one more test. It was measured at ss_cold and 860 MHz only:

| cell | D | result | ngspice CPU-s |
|---|---|---|---|
| rect8 | 10 mV | no proof: held at 1.5784 V, vout gave 14.76 nA against the 15.80 nA its load would take, and s6 took 0.038 nA from its hold; the correction left vout's current unchanged | 174 (two runs) |
| rect8 | 0.3 V | proof: vout 1.2899 V, every node pushing into its hold | 75 (one run) |
| rect16 | 20 mV | no proof: held at 1.2047 V, vout gave 11.49 nA against 12.06 nA, and x2_s6, x2_s7 took 0.07 and 0.17 nA; the correction lowered those two holds and changed little | 359 (two runs) |

One held run of rect8 costs more than the 60 CPU-s cap and one of rect16 about 180 CPU-s against 120, because the held runs need 80 steps a cycle (at 40 they read the current low, `doc/sizing-study.md`), and at D = 0.3 V the free start proves the same bound (1.2889 V against 1.2899 V) in about 50 CPU-s. The free start is kept.

The held run at 10 mV also shows a disagreement that this issue did not resolve: the free runs of `make op` put the steady state of rect8 at ss_cold near 1.588 V (still falling by about 40 uV per 200 cycles), while the held run at 1.578 V, 10 mV below it, reads a delivered current 7 % short of its load, which by the held method puts the steady state below 1.578 V. The long free runs of `make bracket` below are the second simulation of the free runs; the held runs' figure at this level has none (`study:held_vs_free` in `signoff/pending`).

Two more held runs of rect8 at ss_cold and 860 MHz on 2026-12-23 (`tclsh cells/rectifier/study/softproof.tcl drive rect8 ss_cold 860e6 0.04` and the same with 0.07, 127 and 128 CPU-s of ngspice for the two attempts of each) put the held level lower, and the shortfall stays:

| D | held vout | current vout gives | its load | inner holds |
|---|---|---|---|---|
| 10 mV | 1.5784 V | 14.76 nA | 15.80 nA | s6 takes 0.038 nA, the others push |
| 40 mV | 1.5484 V | 14.84 nA | 15.50 nA | every node pushes, 0.12 to 0.37 nA |
| 70 mV | 1.5184 V | 14.92 nA | 15.20 nA | every node pushes, 0.29 to 0.60 nA |

Along the stored point's shape the held current into vout hardly changes with the level (−2.7 nA/V), so by the held runs the steady state lies below 1.518 V, where the free run from below of `make bracket` passes 1.5454 V still rising (by 0.30 mV in 2,000 cycles, about 0.28 nA net into the vout node's 2.15 pF). The two methods differ by about 0.9 nA, 6 % of the load, at the same level. The inner holds that push current show that the held profile is below the chain's own profile at these levels, which starves vout, but at D = 10 mV the inner holds are near zero and the shortfall is largest, so that does not explain it. Not resolved; the row stays.

### Mismatch samples

signoff draws the 30 fixed-seed samples at tt only. They start from the tt point less a deficit of 0.3 V (rect8) or 1.6 V (rect16), large enough that the local disturbance of each sample's own steady state (design review R12: several millivolts per node) is small against the deficit's drive, and tt leaves the room for it: the bounds stay far above the 1.2 V rows. No per-sample point was made: the way of R12 chosen is the tt point with a large deficit, and every sample's printed vout is in the signoff report. The figures of the samples are in "Figures" below.

### Second simulation of vout

`make bracket` (`cells/rectifier/study/bracket.tcl`) runs rect8 at ss_cold and 860 MHz free under its load for 86,000 cycles (100 us) from below and from above, through `signoff sim`, and takes the mean of every storage node over windows of 2,000 cycles. The two runs were started with the `bracket.tcl run` command directly, not through `make bracket`, before `make op` had a settled point, from a provisional point (the last window of a 4,000-cycle free run from a linear 1.6 V profile, vout 1.5998 V) scaled by 0.95 and 1.05; that start is 1.5198 V and 1.6798 V at vout, below and above the stored point of 1.5884 V. The run's script stopped with an error of its ngspice wrapper (since fixed) after ngspice had finished, so the window means were parsed afterwards from the ngspice logs with `bracket::parse`. Those runs passed the step to ngspice with six digits (since fixed), so their windows drift from whole cycles by about a picosecond over the run.

| run | vout at 0 / 23 / 47 / 70 / 93 / 100 us | last window's change | ngspice and signoff CPU | wall | peak memory |
|---|---|---|---|---|---|
| from below | 1.5215 / 1.5324 / 1.5376 / 1.5415 / 1.5448 / 1.5454 V | +0.30 mV | 5,969 s | 2 h 12 min | 204 MB |
| from above | 1.6781 / 1.6615 / 1.6525 / 1.6458 / 1.6402 / 1.6392 V | −0.50 mV | 5,926 s | 2 h 11 min | 204 MB |

(The columns are the windows that start at cycles 0, 20,000, 40,000, 60,000, 80,000 and 84,000.) The steady state of rect8 at ss_cold lies between 1.5454 and 1.6392 V; the stored point (1.5884 V) is inside. The bench's vout of 1.2888 V does not exceed the end of the run from above, as R4 asks, but it lies 16.6 % below the end of the run from below, outside the 5 % that R4 asks: the deficit of 0.3 V that ss_cold needs for the floor costs that much. This is a miss of the bench at ss_cold, open as `study:bracket`.

At ff_hot the same pair ran on 2026-12-23 from the stored point (3.5411 V) scaled by 0.95 and 1.05, for 20,000 cycles (23 us) at 860 MHz (`tclsh cells/rectifier/study/bracket.tcl drive rect8 ff_hot 860e6 20000`, with the step written in 15 digits):

| run | vout at 0 / 4.7 / 9.3 / 14 / 19 / 21 us | last window's change | ngspice and signoff CPU | wall | peak memory |
|---|---|---|---|---|---|
| from below | 3.4412 / 3.5245 / 3.5382 / 3.5405 / 3.5410 / 3.54101 V | +0.05 mV | 1,315 s | 21 min 53 s | 155 MB |
| from above | 3.6447 / 3.5598 / 3.5445 / 3.5417 / 3.5412 / 3.54109 V | −0.06 mV | 1,304 s | 21 min 42 s | 155 MB |

(windows of 2,000 cycles that start at cycles 0, 4,000, 8,000, 12,000, 16,000 and 18,000.) The two ends meet within 0.08 mV, so the steady state at ff_hot is 3.5410 to 3.5411 V, and the stored point is on it. The bench's 3.4453 V at ff_hot and 860 MHz does not exceed the end from above and lies 2.7 % below the end from below, inside R4's 5 %. The pair at the lowest tt sample (rect8, sample 3 at 960 MHz) was not run in this issue.

### Figures

All from `.ci/run` on a clean clone of a4b2d27 with an empty HOME (`make test`, whose `signoff run signoff/rectifier.toml` is signoff 1.6c, 2026-12-23, the b12p30k tile), which ended `SIGNOFF OPEN`: lock, drc, lvs, pex and faults for lvt_retyped_vout8 pass, 9 of the 10 spec items pass, and vout16 and the fault lvt_retyped_vout16 stay open. Figures at 860 / 960 MHz; the mismatch rows give the worst of the 30 samples at tt.

| row | tt | ss_cold | ff_hot | worst of 30 samples at tt | limit | status |
|---|---|---|---|---|---|---|
| vout8 | 3.6702 / 3.6663 V | 1.2896 / 1.2891 V | 3.5543 / 3.5540 V | 3.4663 V (sample 9, 960 MHz) | at least 1.2 V | met (worst at ss_cold, 960 MHz, 7.4 % over) |
| cp8 | 0.4427 / 0.4428 pF | 0.4608 / 0.4608 pF | 0.4689 / 0.4689 pF | 0.4455 pF (sample 5) | at most 1.0 pF | met (worst at ff_hot, 960 MHz) |
| vout16 | 4.6799 / 4.6650 V | 0 / 0 V | 5.2019 / 5.1994 V | 3.5653 V (sample 4, 960 MHz) | at least 1.2 V | not met at ss_cold (open) |
| cp16 | 0.9061 / 0.9063 pF | 0.9294 / 0.9294 pF | 0.9507 / 0.9501 pF | 0.9232 pF (sample 22) | at most 1.0 pF | met (worst at ff_hot, 860 MHz, 4.9 % inside) |
| vout8_2v (stretch) | as vout8 | 1.2896 / 1.2891 V | as vout8 | 3.4663 V | at least 2.0 V | missed at ss_cold |
| q8 (stretch) | 256 / 280 | 749 / 795 | 7.6 / 8.4 | | at most 15 | missed at tt and ss_cold |
| q16 (stretch) | 153 / 167 | 1282 / 1309 | 7.2 / 8.0 | | at most 15 | missed at tt and ss_cold |
| area8 | | | | | at most 30,000 um2 | met, 25,278 um2 |

| cell | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rect8 | rp | 107.2 / 104.8 kOhm | 301.0 / 286.0 kOhm | 2.982 / 2.972 kOhm |
| rect8 | pin_dbm | −31.83 / −31.73 | −36.32 / −36.09 | −16.28 / −16.26 |
| rect8 | efficiency_pct (vout / 2 N Va) | 61.2 / 61.1 % | 21.5 / 21.5 % | 59.2 / 59.2 % |
| rect16 | rp | 31.25 / 30.49 kOhm | 255.2 / 233.5 kOhm | 1.404 / 1.400 kOhm |
| rect16 | pin_dbm | −28.42 / −28.31 | −37.54 / −37.15 | −14.94 / −14.93 |
| rect16 | efficiency_pct | 48.7 / 48.6 % | 0 % (no bound) | 54.2 / 54.2 % |

The efficiency is equation (3) on the printed bound, so it is a lower bound too. The cp figures are read from the bench's state, the stored point less the deficit, where Cp is a little higher than at the steady state; the samples, which start 1.6 V under the tt point, read cp16 0.017 pF above the tt corner. At ss_cold the bench reads cp16 0.9294 pF and the sizing study's held run 0.9295 pF (`doc/sizing-study.md`, round 5). cp16 at ff_hot reads 0.9507 pF here against 0.962 pF in the study's free run, which started from the points of the tile before.

The ngspice CPU of one bench run (the bench's note, `/usr/bin/time`, with the kit's models loaded) in this run, against the plan's caps of 40 (rect8) and 70 (rect16) CPU-s:

| bench | tt | ss_cold | ff_hot | 60 samples |
|---|---|---|---|---|
| rect8 | 36.1, 36.2 | 35.4, 39.0 | 38.3, 41.0 | 32.7 to 44.5, mean 36.1 |
| rect16 | 75.4, 77.9 | 75.4, 77.2 | 80.4, 85.2 | 67.8 to 103.2, mean 77.6 |

rect8 exceeds its cap of 40 CPU-s in one corner run and some samples, and rect16 is over its cap of 70 CPU-s in almost every run; the cheaper rect16 free start is for the held-proof issue. The whole `.ci/run` took 8,320 s user and 58 s system (8,378 CPU-s, 140 CPU-minutes) and 20 min 55 s of wall time under `/usr/bin/time -v`, with a peak of 672 MB, within the 200 CPU-minutes of the plan.

Every one of the 60 sample runs of each cell proved a bound: rect8's counted in their first pair in 52 runs and in the second in 8; rect16's all in the first pair, with a least rise of 288 uV against the 120 uV floor. In the clean-clone run before (same tile, rect16's samples 0.8 V under the tt point), four of rect16's 60 sample runs printed 0 V (samples 13 and 27 at 860 MHz, 13 and 15 at 960 MHz: a node fell, or rose by 117 uV at most, in both pairs); the stacked storage capacitors halve how far the chain rises in a window. Run again from their own sample headers with the bench's other counts unchanged, 1.2 V gave least rises of 139 to 284 uV and 1.6 V 368 to 608 uV, so the samples now start 1.6 V low.

### Faults

Under the patch `tests/faults/lvt_retyped.patch` the stored points name the lvt sizing, so the bench prints 0 V; the run goes on all the same, and its note says what the pairs gave from that start: 0 V at every corner and band edge of both cells, every node of the retyped tile falling by 1 to 6 mV a pair. lvt_retyped_vout8 is caught. lvt_retyped_vout16 cannot be: vout16 fails without the patch at ss_cold.

### vout16 at ss_cold

vout16 is not met: the bench proves no bound at ss_cold. The attempts below were made on the b14p26 tile; on the b12p30k tile the bench's D = 0.02 V prints 0 V as well, from a stored point of 1.2244 V. On b14p26 the stored steady state was 1.2247 V, so a deficit of at most 24.7 mV leaves a bound at 1.2 V, and at ss_cold the 32 nodes of rect16 move too slowly for any deficit to make them all rise by the floor within a run the budget allows. Three attempts, each recorded above:

| attempt | result |
|---|---|
| free start, D = 0.02 V (the bench) | 0 V: x2_s7 and vout fall by 18 to 20 uV a pair (the stored point still drifts down, about 2 mV above the steady state by its last round's extrapolation) |
| free start, D = 0.4 V | 0 V: least rises of 12.6 and 16.7 uV a pair at x2_s7, against the 120 uV floor |
| soft-hold proof, D = 0.02 V | no proof: vout gives 11.49 nA against the 12.06 nA of its load at 1.2047 V, and x2_s6 and x2_s7 draw current from their holds |

By the rate of the slowest mode the rise of a pair scales with D times the window over the chain's time constant, so a pair of 170 cycles would need a deficit of volts. The steady state of 1.2247 V from `make op` would meet the row by 2 %, but a bound proven by this bench is out of reach with this sizing. The row stays open with these figures (`rectifier:spec:vout16`).
