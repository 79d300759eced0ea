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

## rect8_nvt

rect8_nvt is the rect8 generator with the diodes set to the native nfet_03v3_nvt (sizing entry `rect8_nvt`). An nfet diode conducts from its drain and gate to its source, so the generator draws the pair mirrored: diode A of each stage has its gates and drains on the south side, towards the storage node upstream, and diode B on the north side, towards the pump node. The body of every device is the p-substrate at vss. Each device keeps the kit generator's own p-tap ring, because Magic's latch-up rule LU.2 asks for a p-tap within 15 um of every n-diffusion and the row lies more than 20 um from the tile's guard ring. The ring has metal1 on its east and west sides only, so both terminals leave over its locali, and a metal2 rail across the row ties every ring side to the guard ring's west and east segments. The thick oxide comes with the kit's medium-voltage layers: the GDS of the tile holds 16 HVI shapes (75/20), one around each device (read with KLayout from `build/gds/rect8_nvt.gds`). There is no n-well in the tile.

| element | sizes (from `sizing.tcl`) |
|---|---|
| diodes | nfet_03v3_nvt, 4 fingers of 3 um, L 0.6 um (W 12 um) |
| pump capacitor | cap_mim_m3_1, 11 x 11 um, top plate on rf |
| storage capacitor | cap_mim_m3_1, 12 x 12 um |
| area (GDS bounding box) | 6,029 um2 |

DRC (KLayout deck and Magic full rules), LVS (36 devices, ports matched) and extraction pass in `signoff run signoff/rectifier.toml --only drc,lvs,pex` (2026-12-24). The generator refuses a pfet whose body is not tied to its gate side, an nfet whose body is anything but the substrate, and a native device shorter than 0.5 um or longer than 0.9 um, the range the kit's model covers (tests device-body-pfet, device-body-nfet, device-nvt-l-below and device-nvt-l-above).

### Threshold and body effect

With its body on vss, each diode's source sits at its stage's level, so the threshold grows along the chain. `make nvt-body` (`cells/rectifier/benches/nvt_body.sp`, schematic, ss at −40 °C, one diode of the committed size at Vgs = Vds = 0.1 V) gives:

| source above the body | 0 V | 0.8 V | 1.6 V | 2.4 V | 2.8 V | 3.2 V |
|---|---|---|---|---|---|---|
| threshold | 0.128 V | 0.251 V | 0.346 V | 0.426 V | 0.463 V | 0.498 V |
| drain current | 4.98 uA | 117 nA | 2.03 nA | 49 pA | 11 pA | 4.9 pA |

At ss_cold the last stage's source sits near vout, 3.0 V at the operating point, so the last diode's threshold is about 0.35 V above the first one's. The threshold of the kit's native model also jumps with length: at ss and −40 °C it is −0.055 V at L = 0.5 um and 0.131 V from 0.6 um up (0.8 and 0.9 um give the same), and at ff and 85 °C −0.315 V against −0.050 V (single 3 um finger, Vgs 0, Vds 0.375 V). With the 0.5 um bin the diodes conduct in both directions at ff_hot.

The kit's page on the device ("3.0V native NMOS FET", device details of the SkyWater PDK documentation) says the native device is made by blocking all threshold implants, shows it on the p-substrate and gives Vbs from 0 to −3.3 V. The page of the 1.8 V nfet says that device can be made with or without the deep n-well under its p-well; the native device's page offers no such variant, and an isolated p-well over a deep n-well is itself a p-well implant, which the native device leaves out. Magic's extraction rules would accept the device on either substrate. The tile therefore puts the native devices on the substrate and accepts the body effect; at ss_cold the tile still settles at 3.0 V.

### Sizing

The sizes were chosen on extracted tiles with `make nvt-study` (`cells/rectifier/study/nvt.tcl`, 2026-12-24, 860 MHz): each candidate is drawn, extracted and run free to its steady state by `make op`'s search at tt, ss_cold and ff_hot, then once through the short bench from that point. The first row is the starting entry, whose figures come from `make op`'s search on its tile; its Cp was not measured.

| candidate | fingers, L | pump, storage | area | steady vout tt / ss_cold / ff_hot | bench vout tt / ss_cold / ff_hot | cp tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| n8l50 | 8, 0.5 um | 15, 16 um | 8,877 um2 | 1.543 / 3.617 / 0.127 V | not run | not run |
| n8l60 | 8, 0.6 um | 15, 16 um | 9,360 um2 | 3.331 / 3.100 / 1.993 V | 3.136 / 2.906 / 1.882 V | 0.356 / 0.307 / 0.826 pF |
| n8l80 | 8, 0.8 um | 15, 16 um | 10,684 um2 | 2.958 / 2.414 / 3.116 V | 2.764 / 2.220 / 2.922 V | 0.335 / 0.336 / 0.358 pF |
| n4l60 (chosen) | 4, 0.6 um | 11, 12 um | 5,984 um2 | 3.298 / 2.996 / 2.154 V | 3.107 / 2.805 / 2.041 V | 0.197 / 0.175 / 0.410 pF |
| n12l60 | 12, 0.6 um | 18, 18 um | 13,552 um2 | 3.317 / 3.144 / 1.781 V | 3.122 / 2.949 / 1.672 V | 0.524 / 0.444 / 1.289 pF |

Wider diodes gain little at ss_cold and lose at ff_hot, where their backward conduction grows with width: n12l60 fails cp8_nvt there (1.29 pF). The L = 0.5 um tile fails vout8_nvt at ff_hot by a factor of ten, because its diodes conduct backwards as well. n4l60 meets vout8_nvt by 70 % at its worst corner and cp8_nvt by 59 %, at a quarter of rect8's area; n8l80 has the best worst corner (2.22 V) and a lower Cp at ff_hot, but is 79 % larger and 0.6 V lower at ss_cold, the corner the native tile is for. Areas are Magic's, as `build.tcl` prints them.

### Against rect8

Both tiles at 375 mV, under 100 MOhm, from the bench in the clean-clone run of ffde354 (2026-12-24), at 860 / 960 MHz. rect8's ss_cold figure is the held proof's, rect8_nvt's everywhere the free start's.

| corner | tile | proven vout | cp | rp | efficiency (vout / 2 N Va) | pin |
|---|---|---|---|---|---|---|
| tt | rect8 | 3.570 / 3.566 V | 0.444 / 0.444 pF | 87.4 / 85.6 kOhm | 59.5 / 59.4 % | −30.9 / −30.9 dBm |
| tt | rect8_nvt | 3.107 / 3.113 V | 0.197 / 0.193 pF | 2.18 / 2.16 kOhm | 51.8 / 51.9 % | −14.9 / −14.9 dBm |
| ss_cold | rect8 | 1.559 / 1.559 V | 0.459 / 0.459 pF | 468 / 433 kOhm | 26.0 / 26.0 % | −38.2 / −37.9 dBm |
| ss_cold | rect8_nvt | 2.804 / 2.803 V | 0.175 / 0.175 pF | 20.0 / 19.9 kOhm | 46.7 / 46.7 % | −24.5 / −24.5 dBm |
| ff_hot | rect8 | 3.554 / 3.553 V | 0.469 / 0.469 pF | 2.94 / 2.93 kOhm | 59.2 / 59.2 % | −16.2 / −16.2 dBm |
| ff_hot | rect8_nvt | 2.041 / 2.174 V | 0.410 / 0.365 pF | 0.601 / 0.589 kOhm | 34.0 / 36.2 % | −9.3 / −9.2 dBm |

| | rect8 | rect8_nvt |
|---|---|---|
| area (GDS bounding box) | 25,278 um2 | 6,029 um2 |

At the rows' amplitude the native tile gives 1.8 times rect8's voltage at ss_cold, from a quarter of the area and 38 % of the Cp. It pays for it in input power: its diodes conduct in both directions, so its rf port is 20 kOhm at ss_cold against rect8's 468 kOhm, and at 375 mV it takes −24.5 dBm (3.5 uW) against −38.2 dBm (0.15 uW). The power conversion efficiency into the 100 MOhm load is then 2.2 % (78 nW out) against 16 % (24 nW out) for rect8. A tag at −40 °C is limited by the power the reader delivers, not by a fixed amplitude, so it should use rect8: for the same available power rect8 develops the larger amplitude and converts seven times more of it. rect8_nvt suits a tag close to the reader, where power is plentiful and the low Q of its port (19 to 21 at ss_cold against 1,160 to 1,198) makes the match easy.

## Building a candidate

`cells/rectifier/build.tcl` draws the cell named by `CELL` and prints one line `area_um2 = N` with the top cell's bounding box from Magic. For the sizing study it also takes `SIZING`, a Tcl file read in place of `cells/rectifier/sizing.tcl` that defines the same `sizing` namespace, and `OUT`, the folder that receives `OUT/mag/*.mag` and `OUT/gds/CELL.gds` (`build` by default). Both are taken relative to the folder the build is started from. For example:

```
CELL=rect8 SIZING=build/candidate/nf24.tcl OUT=build/candidate/nf24 \
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/rectifier/build.tcl
```

A candidate sizing file can source `cells/rectifier/sizing.tcl` and change one entry with `dict set sizing::cells rect8 ...`.

## Benches

`signoff/rectifier.toml` runs `cells/rectifier/benches/bench.tcl` as the command benches `rect8` and `rect16` on the extracted netlists, once for every corner and band edge and for each of the 30 mismatch samples at tt. Both ways of the plan ("Benches") are used: at tt, ff_hot and for the samples the free start from a stored operating point, and at ss_cold the held proof from a stored held state. Each prints `vout` as a proven lower bound of the steady state under the 100 MOhm load, or 0 V where it proves none, and `cp`, `rp`, `q`, `efficiency_pct` and `pin_dbm` from the fundamental of the current into rf over its last window.

### The free start

The bench reads the cell's stored operating point for the corner and band edge from `cells/rectifier/op/` (the tt point for a mismatch sample), takes a deficit off every pump and storage node, and runs the tile free under its 100 MOhm load. The deficit is a parabola of height D at vout with zero slope there and zero at vin, so it is concave along the chain and largest at vout (design review R11). After the skipped cycles the bench takes the mean of every pump and storage node over each window; consecutive windows are compared in order, and the first pair in which every node's mean rises by more than the floor gives `vout`, the mean vout of that pair's first window. If no pair counts, `vout` is 0 V. The bench takes the step as 40 points a cycle with reltol 1e-4 (1e-5 until the last change of issue 11, see "Noise floor and time step") and interpolates the output onto that grid (`.options interp`), with the step and stop time written in 15 digits so that every window covers whole cycles; it refuses a run whose output points are off that grid by more than 1 fs. The same grid gives the fundamental of the current into rf over the last window, from which it prints `cp`, `rp`, `q`, `pin_dbm` and `efficiency_pct` (equations 10 to 12 of the power management paper, equation 3 of the rectifier paper).

An operating point is refused (the run fails) when it names another cell, band edge or amplitude. One made for other sizes prints 0 V: the bench still runs from it and says in a note what the pairs would have given, but a stale point never passes a row.

### Counts

The counts and heights are `bench::counts`, `bench::deficit` and `bench::held_counts`; test bench-counts-4.12 pins them to this table, so a change to the bench comes with new figures here.

| cell | run | counts (cycles) | D | least rise per pair (860 / 960 MHz), or first pair that counts | ngspice CPU-s a run |
|---|---|---|---|---|---|
| rect8 | free, tt | skip 30, 2 windows of 130 (290) | 0.2 V | 186 / 165 uV | 31.9 / 30.6 |
| rect8 | free, ff_hot | skip 30, 2 windows of 130 (290) | 0.1 V | 782 / 742 uV | 38.6 / 45.5 |
| rect8 | free, 30 samples at tt | skip 10, 2 windows of 60 (130) | 1.0 V | 260 uV least of 60 | 17.6 to 27.0 |
| rect8 | held, ss_cold | 12 windows of 125 (1,500), 80 steps a cycle | 0.05 V | pair 8 at 860 MHz | 269.9 |
| rect16 | free, tt | skip 10, 2 windows of 60 (130) | 1.5 V | 186 / 166 uV | 63.2 / 66.2 |
| rect16 | free, ff_hot | skip 10, 2 windows of 60 (130) | 0.2 V | 353 / 309 uV | 66.3 / 63.2 |
| rect16 | free, 30 samples at tt | skip 10, 2 windows of 60 (130) | 2.8 V | 210 uV least of 60 | 55.5 to 80.5 |
| rect16 | held, ss_cold | 42 windows of 125 (5,250), 80 steps a cycle | 0.02 V | pair 34 / 39 | 2,424 / 2,356 (48 windows) |
| rect8_nvt | free, tt, ss_cold and ff_hot | skip 50, 3 windows of 170 (560), the default | 0.2 V | 1.43 to 2.34 mV in the first pair (trial of 2026-12-24) | 7.9 to 12.1 |

(Trials through `signoff sim` on 2026-12-23 with the bench's variables changed in a wrapper under `build/trial/` where they differed from the bench's at the time, eight to twelve runs on the eight cores; the CI figures are in "Figures".) The free runs at tt, ff_hot and over the samples were cut in this issue from 560 cycles (50 skipped, three windows of 170) to 290 or 130, because their margin is volts and rect16's free start had to come down to the plan's 70 CPU-s (it took 67.8 to 103.2 CPU-s at 560 cycles in the clean-clone run of a4b2d27, and 106 to 117 CPU-s at 290 cycles in this session's trials). rect16 at tt and ff_hot first ran 130 cycles at D = 1.2 and 0.4 V: least rises of 147 / 132 uV and 663 / 643 uV, but cp16 at ff_hot read 0.9683 pF in the deeper state, against 0.9567 pF at D = 0.2 V, so ff_hot keeps 0.2 V and tt takes 1.5 V. At 290 cycles the D of 0.1 V at tt that rect8 had before gave least rises of 106 and 95 uV against its 100 uV floor, so rect8's D at tt is now 0.2 V. The samples' trials are in "Mismatch samples".

The ngspice CPU of a run depends on the load of the machine: the same rect8 deck at tt and 960 MHz took 28.1 CPU-s with four runs on the eight cores and 44.6 CPU-s with eleven, and rect16's free start at tt took 41 to 47 CPU-s over its samples in one trial and 106 to 117 in another with eleven runs at once. CI runs about eight at once.

### The held proof

At ss_cold both cells take the held proof (`bench::measure_held`) in place of the free start, because there the chain's slowest mode is of the order of a millisecond: the free start proved nothing for rect16 (0 V at both band edges from any deficit up to vout) and proved a bound for rect8 only with D = 0.3 V, 16.6 % below the end of the long run from below (see "Second simulation of vout"). The held proof holds every storage node and vout through 100 kOhm to a DC source, so only the pump nodes have to settle.

The bench reads the cell's stored held state at the band edge (`cells/rectifier/op/CELL_ss_cold_MHZ.held`, see "Held states"), and sets every hold's source at its stored level less the parabola's deficit at that node (height D at vout, as in the free start). Every storage node starts at its source plus its stored hold drop, so no node has to charge through its 100 kOhm (about 185 cycles on vout's 2.15 pF), and every pump node 0.2 mV (`bench::pump_below`) below its stored level less its deficit. vout carries no load in the held run: its hold takes the current the chain delivers. The run has no skipped cycles and takes windows of 125 cycles at 80 steps a cycle and reltol 1e-5 (12 windows for rect8, 42 for rect16), and prints for each window the mean current into every hold (nA, from the mean voltage across its resistor), the mean of every pump node and of vout.

With the storage nodes held, only the pump nodes move, each settling with a time constant of its pump capacitor over the conductance of its two diodes, 2,300 to 2,900 cycles for the last nodes of rect16. The chain is cooperative, so pump nodes started below their settled levels rise monotonically and every hold current rises with them; a window reading is then a lower bound of the settled reading. A window pair (w, w+1) counts when

- no pump node's mean falls from window w to w+1 by more than the voltage floor,
- no hold current's mean falls by more than the current floor,
- every inner hold takes more than the current floor from the chain in window w, and
- vout's hold takes at least the current of the 100 MOhm load at vout's mean level in window w plus the current floor.

The window means of w then form a state at which, released with the load, every node would rise, so the steady state lies above it, and the bench prints vout's mean in window w. If no pair counts it prints 0 V. A pump node that falls means its start was above its settled level, which voids the pair, so a stale or high start never passes (test bench-sim-1.4: pumps started 1 mV above their stored levels, 0 V). The bench's note gives, for every pair, the least inner hold with its node, vout's current over its load, the largest pump fall and the largest hold fall with their nodes.

A held state made for other sizes can prove nothing, so the bench then prints 0 V from a run of two windows (`bench::stale_counts`), long enough for the figures at the rf port and the note; this is what the lvt fault meets. A held state for another cell, band edge, amplitude or corner fails the run.

At 40 steps a cycle the step error of the held currents (0.07 to 0.44 nA in the sizing study's runs) is larger than rect16's margin at ss_cold, so no inner hold would clear the floor; the held proof runs at 80.

The first held runs of rect16 started the pump nodes 0.3 mV low, over 40 windows: no pair counted at either band edge (the inner hold of x2_s6 recovered from the pumps' start with a time constant of 2,300 to 2,900 cycles and had not yet cleared the floor; trial through `signoff sim`, 2026-12-23, 840 CPU-s a run on the machine of that session). At 0.2 mV the first pair counts at window 34 (860 MHz) and 39 (960 MHz) of rect16 over 48 windows (trials through `signoff sim`, 2,424 and 2,356 CPU-s on the machine of 2026-12-23), and at window 8 of rect8 at 860 MHz, so rect16 runs 42 windows (pairs up to 40, one to spare at 960 MHz; the first clean-clone run of this issue ran 44 and counted at the same pairs) and rect8 12 (pair 8 at 860 MHz and 9 at 960 MHz in CI). The figures of the bench in CI are in "Figures".

### Floors of the held proof

`make floor` runs the held proof of each cell at ss_cold and 860 MHz twice through `signoff sim` (`floor.tcl held`): with the bench's own 80 steps a cycle and reltol 1e-5, and with 320 steps a cycle and reltol 1e-6. The current floor is the largest change between the two runs of any hold current's window mean, or of its change between consecutive windows; the voltage floor is the largest change between the two runs of any pump mean's change between consecutive windows (a fall is judged between consecutive windows of one run).

| cell | current floor measured (where) | used | voltage floor measured (where) | used | first pair, own / fine | ngspice CPU-s, own / fine |
|---|---|---|---|---|---|---|
| rect8 | 0.00052 nA | 0.0006 nA | 1.55e-9 V | 2e-9 V | 8 (own run) | 101.8 / 439 |
| rect16 | 0.00007 nA (vout's hold, first window) | 0.002 nA | 2.16e-10 V (x2_p8, first pair) | 2e-6 V | 34 / 34 (860 MHz), both printing 1.2029 V | 1,010.1 / 4,263.5 |

(rect8: `make floor` on 2026-12-23, on the machine of the first held runs, 12 windows, pumps 0.2 mV low. rect16: `tclsh cells/rectifier/study/floor.tcl drive-held rect16 860e6` on 2026-12-24, the bench's 42 windows, with nothing else on the machine for its first 20 minutes and up to nine runs beside it after that.) The floors used are above the measured ones for both cells, rect16's by a factor of about 30 in current. rect16's run at 320 steps a cycle and reltol 1e-6 counted its first pair at the same window as the bench's own run and printed the same bound. A first attempt on 2026-12-23 was stopped at 1.0 of its 7.0 us, on the slower machine of that session. An earlier rect8 floor run with the pumps 0.3 mV low gave 0.00042 nA and 1.22e-9 V.

### Noise floor and time step

Since this issue the free start runs at tt, ff_hot and over the samples only. `make floor` ran it again at tt and 860 MHz with the counts of "Counts" (2026-12-23, `tclsh cells/rectifier/study/floor.tcl drive CELL tt 860e6`), first at the reltol of 1e-5 that both cells had, then at 1e-4:

| bench | own reltol | finer step (160 points a cycle) | tighter reltol | both | floor used | own run: least rise | ngspice CPU-s (own, finer, tighter, both) |
|---|---|---|---|---|---|---|---|
| rect8, tt (290 cycles, D 0.2 V) | 1e-5 (kept) | 19 uV (vout, second window) | 3.4 uV (p2) | not run | 100 uV | 186 uV | 58.5, 140.7, 88.8, none |
| rect8, tt | 1e-4 (not adopted) | 260 uV (vout, second window) | 19 uV | 1 uV | 100 uV | 196 uV | 54.0, 212.7, 71.7, not kept |
| rect16, tt (130 cycles, D 1.5 V) | 1e-5 | 19 uV (x2_p3, first window) | 20.6 uV (x1_p1) | 19 uV | 120 uV | 186 uV | 65.8, 151.6, 126.9, 121.8 |
| rect16, tt | 1e-4 (adopted) | 19 uV (vout) | 19 uV (x2_p3) | 1 uV | 120 uV | 186 uV | 60.1, 218.3, 80.1, not kept |

rect16's free start therefore runs at reltol 1e-4 since the last change of this issue: one sample run at 960 MHz took 47.5 CPU-s at 1e-4 against 71.1 at 1e-5, with window means within 26 uV and Cp within 0.1 %, and all 30 samples at 960 MHz proved at 1e-4 (least rise 204 uV; trial through `signoff sim`). rect8 keeps 1e-5: at 1e-4 its run at the finer step, at the same reltol, moved vout's mean by 260 uV, over the 100 uV floor, while the run with both the finer step and 1e-5 agreed with the own run to 1 uV, the same loss of accuracy of a finer step at a loose reltol that the sizing check found (`doc/sizing-study.md`, "Second simulations"). At 1e-4 the bench's fundamental misreads Rp of a plain R parallel C at the tiles' Q by more than 1 % while Cp stays within it (tests bench-admittance-3.7 and 3.8, listed misses; 3.9 passes).

rect8's run with the tighter reltol of 1e-6 (own 1e-5) stopped the floor script: the bench refused its figures at the rf port, whose in-phase current read −9.48 uA against +4.29 uA at the bench's reltol (and +4.15 uA at the finer step), so the run with both was not made and the two changes above were read from the ngspice logs with `bench::parse` and `floor::largest_change`. The in-phase part of the fundamental, from which rp, q and pin_dbm come, is not resolved at tt's Q of about 260 (`study:rp_high_q`); cp agreed within 1 %. The samples' counts (130 cycles from 1.0 and 2.8 V under the tt point) were not run through `make floor`, which runs corners only.

The tables below are of the free start at ss_cold, where it ran until this issue.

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

### Held states

`make op` also stores, for rect8 and rect16 at ss_cold and both band edges, the settled held state (`op::held` in `cells/rectifier/study/op.tcl`, job names `CELL_ss_cold_MHZ_held`): the source level of every hold, the settled level and hold drop of every storage node, the settled level of every pump node, and the hold currents. A round is a held run of 18 windows of 250 cycles (4,500 cycles) at 80 steps a cycle (the sizing study's long held deck, `hold::deck`) from the round's start, with vout held against its load's current. It is accepted when every inner hold current is within 0.002 nA of zero, vout's hold is within 0.002 nA of the load's current at vout's mean, and no pump node moves by 3 uV or more between the last two windows; its last window is then written as the state. Otherwise the node levels are corrected (`hold::correct_loaded`, in log space with the slope of two subthreshold diodes at the corner), and the next round starts from the corrected levels with the pumps moved by the mean of their neighbours' shifts. The first round starts from the free operating point. The first line of each file names its generator and sizing, as the other points do.

| state | vout | rounds | largest inner hold, nA | vout's hold over its load, nA | ngspice CPU-s a round |
|---|---|---|---|---|---|
| rect8, 860 MHz | 1.6094 V | 3 | 0.00083 (s7) | 0.00106 | about 375 |
| rect8, 960 MHz | 1.6094 V | 3 | 0.00123 (s7) | 0.00148 | about 375 |
| rect16, 860 MHz | 1.2229 V | 4 | 0.00019 (x1_s3) | 0.00002 | 762 to 838 |
| rect16, 960 MHz | 1.2231 V | 4 | −0.00042 (x2_s6) | −0.00046 | 762 to 838 |

(`tclsh cells/rectifier/study/op.tcl -jobs 4 -only rect16_ss_cold_860_held -only rect16_ss_cold_960_held -only rect8_ss_cold_860_held -only rect8_ss_cold_960_held`, 2026-12-23, on the machine of that session, which ran ngspice about half as fast as the one of the figures below.) rect8's held state of 1.6094 V is 20 mV above the free operating point of 1.5894 V, which `make op` had stored as a point that meets its settling rule, not as a proven steady state.

### The soft-hold proof (history)

The soft-hold proof was the held method's first form, measured outside CI with `make softproof`; the script (`cells/rectifier/study/softproof.tcl`) and its target were removed in issue 11, when the held proof of the bench replaced it. Its figures are kept here. This section and the bracket runs below were measured on the b14p26 tile, before the stacked storage capacitors; they were not repeated on b12p30k. The second way of the plan was measured with `make softproof` (`cells/rectifier/study/softproof.tcl`) on the stored points, in the soft-hold deck of the sizing study (80 steps a cycle, reltol 1e-5, 100 kOhm holds, three windows of 200 cycles after 100), with one correction of the holds of the nodes that drew current and one more test. It was measured at ss_cold and 860 MHz only:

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

signoff draws the 30 fixed-seed samples at tt only. They start from the tt point less a deficit of 1.0 V (rect8) or 2.8 V (rect16), large enough that the local disturbance of each sample's own steady state (design review R12: several millivolts per node) is small against the deficit's drive, and tt leaves the room for it: the bounds stay far above the 1.2 V rows. No per-sample point was made: the way of R12 chosen is the tt point with a large deficit, and every sample's printed vout is in the signoff report. The price is a coarse bound: the samples print about 1 V (rect8) and 2.8 V (rect16) under the tt point, outside R4's 5 %, a listed miss (`study:bracket`).

The counts were cut in this issue from 560 cycles (rect8, D = 0.3 V) and 290 cycles (rect16, D = 1.6 V) to 130 cycles, one pair of 60-cycle windows after 10, with the larger deficits. Trials through `signoff sim --samples 30` with the bench's variables changed in a wrapper under `build/trial/` (2026-12-23, eight to eleven runs on the eight cores):

| cell | counts | D | samples that proved (of 60) | least rise per pair | lowest vout | ngspice CPU-s a run |
|---|---|---|---|---|---|---|
| rect8 | 290 cycles (skip 30, 2 x 130) | 0.6 V | 60 | 484 uV | 3.1703 V | 33.8 to 49.7 |
| rect8 | 100 cycles (skip 10, 2 x 45) at 860 MHz only | 0.6 V | 29 of 30 | 82 uV (the one that failed) | 0 V | 14.0 to 21.7 |
| rect8 | 130 cycles (skip 10, 2 x 60), adopted | 1.0 V | 60 | 260 uV | 2.7664 V | 17.6 to 27.0 |
| rect16 | 130 cycles (skip 10, 2 x 60) at 860 MHz only | 2.4 V | 29 of 30 | 119 uV (the one that failed) | 0 V | 60.0 to 66.9 |
| rect16 | 130 cycles (skip 10, 2 x 60), adopted | 2.8 V | 60 | 210 uV | 2.3650 V | 55.5 to 80.5 |
| rect16 | 95 cycles (skip 5, 2 x 45) | 2.8 V | 58 (two at 960 MHz printed 0 V, least rise 100 uV) | 161 uV at 860 MHz | 2.3799 V at 860 MHz | 42.6 to 59.5 |

The shortest runs that proved every sample at both band edges were adopted; the 95-cycle rect16 run would have saved about 13 CPU-s a run.

The cp figures of the samples are read in the bench's state, 1.0 or 2.8 V under the tt point, where the diodes conduct over more of the cycle: cp16_mc reads up to 0.9548 pF there against 0.9232 pF from 1.6 V under the point before. The reading is above the steady state's, so the row is judged on the high side.

### Second simulation of vout

R4 asks that the bench's vout not exceed the end of a long run from above and lie within 5 % of the end of a long run from below, at ss_cold, ff_hot and the lowest tt sample.

At ss_cold the second simulation is now of the held proof. `make bound` (`cells/rectifier/study/bound.tcl`) runs the sizing study's long held run (18 windows of 250 cycles at 80 steps a cycle, pumps started 0.3 mV low, vout held against its load) with the stored held state scaled to vout's held level less the bench's D (the level the bench proves, from below) and plus D (from above), at 860 MHz, through `signoff sim`; the current into vout's hold against the load at each level tells on which side of it the steady state lies. The held state itself is the end of `make op`'s held rounds (every inner hold within 0.002 nA, vout's hold within 0.002 nA of its load), and one free run of rect8 under its load from the held state (`op.tcl`'s search, 40 steps a cycle, 3 windows of 2,000 cycles) moved vout from 1.609404 to 1.609343, 1.609193 and 1.609069 V, by the search's extrapolation to 1.6082 V, 0.08 % under the held state (363 CPU-s, 2026-12-23), so the held and the free method agree on rect8's steady state (`study:held_vs_free` closed).

| cell | bench prints (860 / 960 MHz) | held state | long held run at the bound | long held run at the held state plus D | bench under the held state |
|---|---|---|---|---|---|
| rect8 | 1.5594 / 1.5594 V | 1.6094 / 1.6094 V | 1.5594 V: 17.99 nA into vout against its load's 15.59 nA, so the steady state is above (354 CPU-s) | 1.6594 V: 14.54 nA against 16.59 nA, so it is below (362 CPU-s) | 3.1 % |
| rect16 | 1.2029 / 1.2031 V | 1.2229 / 1.2231 V | 1.2029 V: 12.65 nA against 12.03 nA, so the steady state is above (2,151 CPU-s) | 1.2429 V: 12.11 nA against 12.43 nA, so it is below (2,454 CPU-s) | 1.6 % |

The readings at the two levels are one round each and stand as "unsettled" in the study's terms (the inner holds of the uniformly scaled state carry up to 0.44 nA for rect8 and 0.18 nA for rect16, and rect16's last pump still rose 17 uV a window); they tell the side of the steady state by 2 to 3 nA (rect8) and 0.3 to 0.6 nA (rect16), outside those, and a pump still rising only raises a held reading. By this the bench at ss_cold meets R4: it does not exceed the run from above, and it lies 3.1 % (rect8) and 1.6 % (rect16) under the held state, inside 5 %. The 100 us free runs of `make bracket` below were made on the b14p26 tile and are kept as its record.

`make bracket` (`cells/rectifier/study/bracket.tcl`) runs rect8 free under its load for 86,000 cycles (100 us) from below and from above, through `signoff sim`, and takes the mean of every storage node over windows of 2,000 cycles. On the b14p26 tile at ss_cold and 860 MHz, from a provisional point scaled by 0.95 and 1.05 (1.5198 and 1.6798 V at vout), the runs ended at 1.5454 V (still rising by 0.30 mV in the last window) and 1.6392 V (falling by 0.50 mV); each took about 5,950 CPU-s and 2 h 11 min at 204 MB. At ff_hot the same pair on the b14p26 tile (20,000 cycles from 0.95 and 1.05 times its stored point of 3.5411 V) ended at 3.54101 and 3.54109 V. These runs were not repeated on b12p30k. The pair at the lowest tt sample was not run.

### Start-up (make settle)

`make settle` (`cells/rectifier/study/settle.tcl`) starts the extracted tile from every node at 0 V under its 100 MOhm load and runs it for a fixed count of cycles through `signoff sim`, saving vout and the storage nodes only and writing vout once a cycle. The final value is the stored operating point of the corner. The time to 90 % is read from the first cycle at or above that level, interpolated from the one before. The runs take 20 steps a cycle at reltol 1e-4: over the first 3,000 cycles of rect8 at tt, that setting read vout within 1.13 mV of a run at 160 steps and reltol 1e-5, and the time to half the level reached within 0.3 % (0.9809 against 0.9838 us), at a seventh of the CPU (75 against 537 CPU-s). On rect16 at tt 20 and 40 steps a cycle differed by at most 0.27 mV.

| run (860 MHz) | cycles (us) | final value | vout at the end | time to 90 %, or level reached | ngspice CPU-s | peak memory |
|---|---|---|---|---|---|---|
| rect8, tt | 215,000 (250) | 3.7700 V | 3.7139 V | 94.8 us, within the 200 us stretch row | 5,333 | 139 MB |
| rect16, tt | 172,000 (200) | 5.1796 V | 4.0858 V | not reached: 78.9 % at 200 us, missing the row | 8,804 | 247 MB |
| rect16, ss_cold | 172,000 (200) | 1.2245 V | 0.3581 V | 29.2 % after 200 us | 9,013 | 247 MB |
| rect8, ss_cold | 169,000 (196.5) | 1.5894 V | 1.0962 V | 69.0 % after 196.5 us | 4,133 | 135 MB |
| rect8_nvt, tt | 172,000 (200) | 3.2990 V | 3.2988 V | 0.98 us, within the row | 1,242 | 41 MB |
| rect8_nvt, ss_cold | 172,000 (200) | 2.9952 V | 2.9962 V | 2.92 us; 100.0 % after 200 us | 1,197 | 41 MB |

(2026-12-24, three runs at once on the eight cores, with up to six other runs beside them.) rect8 at tt was still rising by 23 mV in its last 25 us; a one-mode extrapolation of that decay (a time constant of about 104 us) puts its steady state near 3.800 V, 30 mV above the stored point of `make op`, and against that value the 90 % time is 100.9 us, still within the row. The stored tt point is therefore a little low; it only sets the start of the free start, whose bound is a lower bound either way. rect16 at tt was still rising by 105 mV per 20 us at 200 us, so its start-up is over the 200 us stretch row (`study:settle`). At ss_cold the apparent time constants drift from 150 to 285 us, so no settling time is given there.

rect8_nvt settles within a few microseconds at both corners (runs of the second session of 2026-12-24, two at once beside three crossing runs), because its capacitors are 11 um and 12 um squares against rect8's 30 um squares (stacked at the storage nodes), so each stage charges many times faster through diodes of similar conductance. Its end values lie within 1 mV of the stored points of `make op`, which therefore hold. At ss_cold it reaches 90 % after 2.92 us, far within the stretch row, so the tile that a tag at -40 C should use also comes up fastest.

### Crossings (make crossings)

`make crossings` (`cells/rectifier/study/crossings.tcl`) runs the proof of CI at the corners CI does not run, through `signoff sim` with the extra corners in its own configuration. Each job first finds its point with `make op`'s search (or its held search where the pfets are slow and cold) and then proves vout from it with the bench. Everything it makes stays under `build/crossings/`. In this kit the slow pfet_01v8_lvt is at sf (mean vth0 over the model bins −0.562 V, against −0.519 V at ss and −0.284 V at fs), so sf_cold takes the held proof and fs_cold the free start.

| corner | process | temperature | passives |
|---|---|---|---|
| ss_hot | ss | 85 °C | low |
| ff_cold | ff | −40 °C | high |
| fs_cold | fs | −40 °C | high |
| fs_hot | fs | 85 °C | low |
| sf_cold | sf | −40 °C | high |
| sf_hot | sf | 85 °C | low |

| cell | corner | method | vout (860 / 960 MHz) | cp | ngspice CPU-s (point, proof) | rows |
|---|---|---|---|---|---|---|
| rect8 | ss_hot | free, D 0.4 V | 3.3657 / 3.3622 V | 0.4647 / 0.4647 pF | 451 / 429, 35.5 / 33.8 | pass |
| rect8 | ff_cold | free, D 0.4 V | 3.3123 / 3.3118 V | 0.4272 / 0.4272 pF | 1,544 / 1,574, 39.4 / 33.6 | pass |
| rect8 | fs_cold | free, D 0.4 V, point not settled | 3.5241 / 3.4924 V | 0.4222 / 0.4224 pF | 1,993 / 1,569, 44.5 / 36.9 | pass |
| rect8 | fs_hot | free, D 0.4 V | 3.0888 / 3.0872 V | 0.4988 / 0.4985 pF | 853 / 866, 38.7 / 42.4 | pass |
| rect8 | sf_cold | held | 1.1104 / 1.1103 V | 0.4670 / 0.4670 pF | 1,731 / 2,161, 139.4 / 134.9 | fails vout8 |
| rect8 | sf_hot | free, D 1.0 V, point not settled | 2.6731 / 2.6744 V | 0.4756 / 0.4756 pF | 1,499 / 1,499, 38.5 / 35.1 | pass |
| rect16 | ss_hot | free, D 1.5 V | 3.6839 / 3.6680 V | 0.9629 / 0.9632 pF | 635 / 672, 67.9 / 84.5 | pass, cp16 3.7 % inside |
| rect16 | fs_hot | free, D 0.2 V, point of one round | 4.9364 / 4.9458 V | 1.0017 / 1.0004 pF | 647 / 733, 63.9 / 61.4 | fails cp16 |
| rect16 | ff_cold | free, D 1.0 V | 4.0522 / 4.0429 V | 0.8691 / 0.8692 pF | 3,853 / 3,876, 48.2 / 56.1 | pass |
| rect16 | sf_cold | held | 0 / 0 V (held states 0.6241 / 0.6239 V) | 0.9442 / 0.9442 pF | 3,873 / 4,598, 853.8 / 877.7 | fails vout16 |
| rect16 | fs_cold | free, D 1.0 V, point not settled | 4.4254 / 4.3821 V | 0.8608 / 0.8613 pF | 6,708 / 5,590, 59.6 / 62.5 | pass |
| rect16 | sf_hot | free, D 3.0 V, point not settled | 2.0389 / 2.0603 V | 0.9977 / 0.9960 pF | 3,251 / 1,931, 58.3 / 58.3 | pass, cp16 0.2 % inside |
| rect8_nvt | ss_hot | free, D 0.2 V | 2.9138 / 2.9234 V | 0.2049 / 0.2000 pF | 167 / 172, 7.6 / 7.6 | pass |
| rect8_nvt | ff_cold | free, D 0.2 V | 3.2289 / 3.2311 V | 0.1829 / 0.1808 pF | 244 / 242, 7.3 / 8.4 | pass |
| rect8_nvt | fs_cold | free, D 0.2 V | 2.6928 / 2.6904 V | 0.1778 / 0.1778 pF | 328 / 259, 7.3 / 7.2 | pass |
| rect8_nvt | fs_hot | free, D 0.2 V | 2.9633 / 2.9679 V | 0.1952 / 0.1923 pF | 167 / 167, 8.0 / 7.7 | pass |
| rect8_nvt | sf_cold | free, D 0.2 V | 3.2326 / 3.2398 V | 0.1957 / 0.1907 pF | 172 / 255, 8.3 / 7.9 | pass |
| rect8_nvt | sf_hot | free, D 0.2 V | 1.4659 / 1.6906 V | 0.5491 / 0.4752 pF | 130 / 124, 11.4 / 10.7 | pass |

(rect8 at its six crossings and rect16 at ss_hot and fs_hot: the first session of 2026-12-24, about 20,000 CPU-s in 64 ngspice runs, three at once.) Where a search was still drifting (ratio 0.87 to 0.90) it was stopped and the proof started from its last extrapolation; the bound stays a lower bound, because the proof only asks every node to rise from its start. Smaller deficits were tried first where they proved nothing (rect8 ss_hot at D 0.1 V, rect8 sf_hot at 0.4 V), and rect16 at fs_hot read cp16 1.07 pF from D 1.5 V, so it keeps CI's ff_hot deficit of 0.2 V.

(rect16 at ff_cold, fs_cold, sf_cold and sf_hot and rect8_nvt at all six: the second session of 2026-12-24, up to six runs at once beside other work; rect16's searches at fs_cold and sf_hot were stopped after 11 and 9, and 5 and 3, rounds, still drifting at ratios 0.86 to 0.92, and proven from their last extrapolation.)

Three crossings fail. rect8's held state at sf_cold settles at 1.1603 V, so its steady state there is under the 1.2 V row whatever the proof; the cold slow pfet is worse at sf than at ss. rect16 at sf_cold is far worse: its held state settles at 0.6241 / 0.6239 V, half the row, and the held proof finds no counting pair in its 42 windows. rect16's cp16 at fs_hot is 0.04 to 0.17 % over 1.0 pF, and at sf_hot it is 0.2 to 0.4 % inside. The three failures stand in `signoff/pending` until the tile is mended. rect8_nvt meets both of its rows at every crossing; its lowest vout is 1.4659 V at sf_hot and 860 MHz, where its cp also peaks at 0.5491 pF. A held state names the corner it was made at (`op.tcl` writes the corner of its run), and the held proof takes the corner it runs at: `bench::read_held` refuses a state of another corner, and the bench prints 0 V from one (test bench-held-7.30), so `make crossings` proves sf_cold from states made at sf_cold.

### Figures

All from `.ci/run` on a clean clone of e39fd06 with an empty HOME under `/usr/bin/time -v` (`make test`, whose `signoff run signoff/rectifier.toml` is signoff 1.6c, 2026-12-24, the b12p30k tile; nothing else ran on the machine), which ended `SIGNOFF PASS`: lock, drc, lvs, pex, spec (all ten binding items) and faults (lvt_retyped_vout8 and lvt_retyped_vout16) pass, and `334 passed, 0 failed`. Figures at 860 / 960 MHz; the mismatch rows give the worst of the 30 samples at tt. The margin is the worst figure's distance from the limit, as a share of the limit.

| row | tt | ss_cold (held proof) | ff_hot | worst of 30 samples at tt | limit | status |
|---|---|---|---|---|---|---|
| vout8 | 3.5702 / 3.5663 V | 1.5594 / 1.5594 V | 3.5537 / 3.5535 V | 2.7664 V (sample 9, 960 MHz) | at least 1.2 V | met; worst at ss_cold, 960 MHz, 30 % over |
| cp8 | 0.4442 / 0.4442 pF | 0.4586 / 0.4586 pF | 0.4689 / 0.4689 pF | 0.4546 pF (sample 29, 960 MHz) | at most 1.0 pF | met; worst at ff_hot, 960 MHz, 53 % inside |
| vout16 | 3.6799 / 3.6649 V | 1.2029 / 1.2031 V | 5.2013 / 5.1988 V | 2.3650 V (sample 4, 960 MHz) | at least 1.2 V | met; worst at ss_cold, 860 MHz, 0.24 % over |
| cp16 | 0.9204 / 0.9207 pF | 0.9293 / 0.9293 pF | 0.9600 / 0.9599 pF | 0.9496 pF (sample 29, 860 MHz) | at most 1.0 pF | met; worst at ff_hot, 860 MHz, 4.0 % inside |
| vout8_2v (stretch) | as vout8 | 1.5594 / 1.5594 V | as vout8 | 2.7664 V | at least 2.0 V | missed at ss_cold (22 % short); met over the samples |
| q8 (stretch) | 210 / 229 | 1160 / 1198 | 7.4 / 8.3 | | at most 15 | missed at tt and ss_cold |
| q16 (stretch) | 63 / 69 | 1271 / 1299 | 7.3 / 8.1 | | at most 15 | missed at tt and ss_cold |
| area8 | | | | | at most 30,000 um2 | met, 25,278 um2, 16 % inside |
| vout8_nvt (stretch) | 3.1072 / 3.1129 V | 2.8040 / 2.8027 V | 2.0413 / 2.1738 V | | at least 1.2 V | met; worst at ff_hot, 860 MHz, 70 % over (run of ffde354) |
| cp8_nvt (stretch) | 0.1968 / 0.1927 pF | 0.1746 / 0.1746 pF | 0.4101 / 0.3652 pF | | at most 1.0 pF | met; worst at ff_hot, 860 MHz, 59 % inside (run of ffde354) |

| cell | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rect8 | rp | 87.40 / 85.56 kOhm | 468.0 / 432.9 kOhm | 2.940 / 2.933 kOhm |
| rect8 | pin_dbm | −30.94 / −30.85 | −38.23 / −37.89 | −16.21 / −16.20 |
| rect8 | efficiency_pct (vout / 2 N Va) | 59.5 / 59.4 % | 26.0 / 26.0 % | 59.2 / 59.2 % |
| rect16 | rp | 12.67 / 12.46 kOhm | 253.0 / 231.7 kOhm | 1.407 / 1.405 kOhm |
| rect16 | pin_dbm | −24.50 / −24.42 | −37.50 / −37.12 | −14.95 / −14.94 |
| rect16 | efficiency_pct | 38.3 / 38.2 % | 12.5 / 12.5 % | 54.2 / 54.2 % |

The efficiency is equation (3) on the printed bound, so it is a lower bound too; the bound lies under the stored point by about the deficit (rect8: 0.2 V at tt, 0.1 V at ff_hot; rect16: 1.5 V at tt, 0.2 V at ff_hot), which is why rect16's tt efficiency reads below its ff_hot one. The cp figures are read in the bench's state, where Cp is a little higher than at the steady state. rect16's rp, q and pin_dbm at tt and ff_hot come from its free start at reltol 1e-4, where the bench's fundamental misreads Rp of a plain R parallel C by more than 1 % (`study:rp_high_q`); at ss_cold both cells and at tt and ff_hot rect8 run at 1e-5.

The ngspice CPU of one bench run (the `/usr/bin/time` of each ngspice run, with the kit's models loaded) in this run:

| bench | tt | ss_cold (held proof) | ff_hot | 60 samples |
|---|---|---|---|---|
| rect8 | 16.3, 16.5 | 124.4, 123.1 (first pair that counts 8 and 9 of 12 windows) | 17.4, 18.1 | 7.6 to 9.1, mean 8.3 |
| rect16 | 13.3, 13.0 | 1,032.4, 1,046.0 (first pair 34 and 39 of 42 windows) | 12.8, 14.4 | 12.8 to 26.6, mean 17.1 |

The spec check's ngspice runs took 3,971 CPU-s in all, the two fault runs 240 CPU-s. The whole `.ci/run` took 4,313 s user and 50 s system (4,363 CPU-s, 72.7 CPU-minutes) and 21 min 50 s of wall time, with a peak of 681 MB, within the 200 CPU-minutes of the plan.

Every one of the 60 sample runs of each cell proved a bound in its first pair: least rise 260 uV (rect8) and 204 uV (rect16) against the floors of 100 and 120 uV. In the held proofs at ss_cold, rect16's pair 34 counted with its least inner hold at 0.0021 nA against the current floor of 0.002 nA (at node 14 of the bench's numbering, which one pair earlier read 0.0003 nA); vout's hold carried 0.2012 nA over its load there, and no pump fell in any pair (the largest pump change a pair was a rise of 1.2 to 12 uV). rect8's pair 8 counted with 0.1473 nA at its least inner hold and vout's hold 0.60 nA over its load.

The clean-clone run of ffde354 (2026-12-24, with rect8_nvt, and with up to six study runs beside it on the machine) printed the same figures for rect8 and rect16 to the last digit and rect8_nvt's of "rect8_nvt" ("Against rect8"); its unit tests failed four settle cases whose input files were then named `.log`, which git ignores, so they were not in the clone (renamed since). It took 4,912 CPU-s (81.9 CPU-minutes) and 35 min 23 s; the held proofs took 155.8 and 153.0 CPU-s (rect8) and 1,105.4 and 1,122.5 CPU-s (rect16), and the rect8_nvt runs 8.3 to 12.6 CPU-s.

The first clean-clone run of this issue (419ee96, 2026-12-23, on the slower machine of that session, with side runs on it and rect16's free start at reltol 1e-5 and its held proof over 44 windows) had ended `SIGNOFF PASS` with the same figures within 0.1 mV and 0.1 % of Cp, but took 15,612 CPU-s (260 CPU-minutes) and 1 h 9 min: rect8's held proof 386.7 and 375.6 CPU-s, rect16's 3,075.9 and 3,231.0, rect16's samples 70.8 to 101.4. The figures of CPU in this file therefore hold for the machine that made them; on that machine the same `.ci/run` exceeds the 200 CPU-minutes.

### Budget

The plan's budget is 200 CPU-minutes for the whole `.ci/run`. The caps below are set from the clean-clone run of e39fd06 (2026-12-24, "Figures"), each a little above the largest run measured there; they are budget figures, not time-outs (signoff's time-outs, `minutes` in `signoff/rectifier.toml`, are 20 and 90 minutes of one run, so that a slower machine does not fail CI by time-out). The held proofs cost far more than the plan's 150 and 300 CPU-s for rect16, because its pumps settle over 4,000 to 5,000 cycles and its run is 5,250 cycles at 80 steps a cycle; the free starts were cut where their margin is volts to make room. A run's CPU grows with the step count: in `make floor` the run at four times the bench's step took 2.3 to 3.9 times the bench's own CPU ("Noise floor and time step").

| what signoff runs | runs | CPU-s per run: measured in the clean-clone run of e39fd06, and cap | CPU-min at the caps |
|---|---|---|---|
| rect8 free start: tt and ff_hot x 2 frequencies, 30 samples x 2 frequencies | 64 | 7.6 to 18.1; cap 25 | 26.7 |
| rect16 free start: tt and ff_hot x 2 frequencies, 30 samples x 2 frequencies | 64 | 12.8 to 26.6; cap 30 | 32.0 |
| rect8 held proof at ss_cold x 2 frequencies | 2 | 123.1, 124.4; cap 150 | 5.0 |
| rect16 held proof at ss_cold x 2 frequencies | 2 | 1,032.4, 1,046.0; cap 1,200 | 40.0 |
| held proofs under the lvt fault (a stale state, two windows) | 4 | rect8 22.3, 23.7, rect16 52.8, 53.8; caps 30 and 60 | 3.0 |
| lvt faults on the free-start corners of rect8 and rect16 (a stale point, 90 cycles) | 8 | 6.1 to 16.4; cap 20 | 2.7 |
| rect8_nvt, 3 corners x 2 frequencies | 6 | 8.3 to 12.6 (clean-clone run of ffde354); cap 40 | 4.0 |
| primitives | 72 | the ring check, once for each of three corners, 4.6 CPU-s a run under `/usr/bin/time` outside signoff; the 69 bench runs 0.18 to 0.73 ngspice CPU-s each (runs of 97a43d6, `doc/primitives.md`, "Benches"); the plan's cap 5 | 6.0 |
| chopper amplifier | 39 | not built; the plan's cap 20 | 13.0 |
| builds, DRC, LVS, extraction, fault copies, unit tests | | 152 CPU-s in all (the run's 4,363 CPU-s less its ngspice runs) | 15.0 |
| total | | 72.7 CPU-minutes measured | 147.4 |

The caps hold on the machine of that run. The machine of the session before ran ngspice about three times slower: there the clean-clone run of 419ee96 took 260 CPU-minutes (rect16's held proof 3,076 and 3,231 CPU-s, with its free start still at reltol 1e-5 and side runs on the machine), and a run's CPU grew with the number of runs at once (the same deck took 28.1 CPU-s with four runs on the eight cores and 44.6 with eleven). So the table's sum is within the plan's 200 on a machine as fast as this one, and over it on one three times slower; the plan's caps of 150 and 300 CPU-s for the held proofs are not met by rect16 on either.

The clean-clone run of be56af9 (second session of 2026-12-24, nothing beside it, primitives included) took 4,843 CPU-s (80.7 CPU-minutes) and 23 min 54 s; rect16's held proofs took 1,056 and 1,040 CPU-s and rect8's 162 and 161, so that machine ran ngspice about 1.4 times slower than the fourth review's. The clean-clone run of 06132ae (third session, with the primitives' 69 bench runs, and with a few short side runs beside it) took 5,056 CPU-s (84.3 CPU-minutes) and 24 min 44 s; rect16's held proofs took 1,129 and 1,131 CPU-s and rect8's 156 and 157.

### rect16's held proof against its cap

The plan caps a held proof of rect16 at 300 CPU-s. At the fourth review it took 749 and 760 CPU-s, its first counting pair coming 34 and 39 windows in. The note of each run shows why: the least inner hold starts at about 0.01 nA, falls to -0.08 nA within seven windows and recovers only over some 4,000 cycles. The pumps start 0.2 mV under their levels (the held proof's start, "The held proof"), and a pump node that low passes about 0.2 mV times the conductance of its diodes (0.4 uS at ss_cold) less to its storage node, about 0.08 nA, against a margin of 0.03 nA that the deficit of 0.02 V leaves on each inner hold. Until the pumps have climbed back over their own time constant of about 2,000 cycles, no pair can count. The margin can't grow, because the deficit comes off the printed bound and rect16 holds only 1.9 % over the row at ss_cold (`study:margin16`).

Three attempts were run in the second session of 2026-12-24, on a copy of the project, each from held states that `op.tcl` had also settled at the bench's deficit (the pumps run 4,500 cycles with the hold sources less the parabola, rect16 at 860 MHz, the bench's own 42 windows of 125 cycles):

| attempt | pumps start under their level by | first pair that counts (of 41) | ngspice CPU-s | would fit in |
|---|---|---|---|---|
| 1, state settled at the deficit | 0.2 mV | 37 (860 MHz), 33 (960 MHz) | 864.5, 867.6 | no |
| 2, the same | 0.1 mV | 20 | 853.0 | no |
| 3, the same | 0.05 mV | 11 | 851.2 | about 14 windows, near 290 CPU-s on that machine |

A state settled at the deficit alone gains nothing, because the dip comes from the start under the pumps' levels, not from their distance to the deficit's levels. Only the third start would fit the cap, and it takes the pumps a twentieth of a millivolt low, under the few tenths of a millivolt that the held proof's start asks for; rect8 from a state settled at the deficit also failed to count a pair in its twelve windows at 960 MHz, because its holds still relaxed from the restart. We kept the bench as it was, so rect16's held proof stays over its cap (`study:held16_cap`), and the states settled at the deficit were not committed.

### Faults

Under the patch `tests/faults/lvt_retyped.patch` the stored points and held states name the lvt sizing, so every run prints 0 V: a free start from a stale point runs 90 cycles (`bench::stale_free_counts`) and a held proof from a stale state two windows (`bench::stale_counts`), for the figures at the rf port and the note, which says what the pairs would have given. Both faults, lvt_retyped_vout8 and lvt_retyped_vout16, are caught in the clean-clone run of e39fd06 ("Figures"): all twelve runs under the patch (tt, ss_cold and ff_hot, both band edges, of each cell) printed 0 V, the eight free starts in 6.1 to 16.4 CPU-s and the four held proofs in 22.3 to 53.8 CPU-s. The catch rests on the bench's refusal of a state made for other sizes, not on a simulation of the retyped tile settling low; in the runs of a4b2d27 every node of the retyped tile fell by 1 to 6 mV a pair from the stored points at every corner and band edge.

### vout16 at ss_cold

The held proof proves rect16's bound at ss_cold: it printed 1.2029 / 1.2031 V at 860 / 960 MHz in the clean-clone run of e39fd06, its first pair that counts 34 and 39 of 41 pairs. The free start had proved no bound there on either tile; its three attempts on the b14p26 tile are in the history of this file (free start at D = 0.02 V: x2_s7 and vout fell by 18 to 20 uV a pair; at D = 0.4 V: least rises of 12.6 and 16.7 uV a pair against the 120 uV floor; the soft-hold proof at D = 0.02 V: vout gave 11.49 nA against 12.06 nA). The bound is 0.24 % over the row: rect16's steady state at ss_cold, 1.2229 V by the held state, meets the row by 1.9 %, short of the plan's 10 % margin (`study:margin16`), and the held proof's D of 0.02 V takes most of that off the printed figure.
