# Sizing study of the rectifier tile

The study finds the sizes of rect8 on extracted layouts at the worst corner. It is product code: `make sizing-study` runs it, `cells/rectifier/study/candidates.txt` lists the candidates, and `doc/sizing-study-table.md` is the table that it writes. The result is the rect8 entry of `cells/rectifier/sizing.tcl`: 12 fingers of 3 um, L 0.35 um, 30 x 30 um pump capacitors with their bottom plate on rf, and 30 x 30 um storage capacitors stacked as a cap_mim_m3_1 under a cap_mim_m3_2 (candidate b12p30k, round 5). The study runs outside CI. Its runs are in `build/study/`, which git ignores.

## Targets

In the order they rank (`study::key` in `study.tcl`):

1. cp16 at most 1.0 pF at tt, ss_cold and ff_hot, and rect8 at most 30,000 um2. These are spec rows (cp16, area8), so a candidate that breaks them ranks behind every one that holds them.
2. rect16 at 300 mV delivers at least 12 nA into vout held at 1.2 V at ss_cold, at 860 and 960 MHz. 12 nA is what the 100 MOhm load of the vout16 row draws at 1.2 V.
3. rect8 at 375 mV does the same.
4. The aims: 18 nA for rect16 and for rect8, and cp16 at most 0.8 pF.
5. Then the higher of the lower of the two currents.

Since round 5 the margins of the plan rank between 3 and 4: rect16 at least 13.2 nA held at 1.2 V (10 % over its load) together with cp16 at most 0.97 pF at every corner, then the Cp margin alone, then the current margin alone.

A candidate with a missing, failed or unsettled binding run ranks behind every complete one.

## Method

Every candidate is drawn by our generator (`cells/rectifier/build.tcl` with the candidate's sizing file) and measured through `signoff sim`, so the netlist is signoff's Magic extraction of the candidate's GDS, the same extraction that `signoff run` uses. Corners are signoff's: ss_cold is ss, −40 °C, high MiM capacitance; ff_hot is ff, 85 °C, low MiM capacitance. Each ngspice run has one thread, reltol 1e-5 and 80 time steps a cycle. Rounds 1 to 3 ran at 40 steps a cycle; the second simulations showed that 40 steps read the delivered current low, so the figures that the choice rests on were run again at 80 (round 4 below).

The measurement is the soft hold of the architecture ("Sizing"): every storage node and vout is tied through 100 kOhm to a DC source, vin is at 0 V, and the DC current into each node is the mean voltage across its resistor. Ideal-source holds are not used (design review R16). Agreement of the vin and vout currents alone never counts (study-parse-2.2).

Since round 5 a held run at ss_cold is a long run (`hold::measure_long`). It has 18 windows of 250 whole cycles (4,500 cycles) on a fixed-phase grid of 80 points a cycle, with no cycles skipped. Each storage node starts at its source level plus its last hold drop, so no node has to charge through its 100 kOhm, and every pump node starts 0.3 mV below its level, so the pumps rise as they settle. The reading is taken at the first window pair from window 16 on (the pair ending at cycle 4,250) in which no pump node's mean moves by more than 10 uV between the two windows (`hold::reading`, `hold::pump_trend`). A reading counts as settled when, in that pair, the delivered current changed by less than 1 %, every inner hold current is below the floor of 0.1 nA and moved by less than it (`hold::settled`), and no pump node rose or fell by more than 10 uV. A reading whose pumps still rise at the last pair is recorded as `lower_bound` with the pump trend beside it, and one whose pump falls, or whose inner holds are off, as `unsettled`. Up to three rounds are run per step: a round whose inner holds are off corrects the profile (in log space, with the slope of two subthreshold diodes at the corner) and starts the next run from the end of the last one, with the pumps again 0.3 mV low; a round whose pumps still rise goes on from its end. Tests study-pump-1.9 to 1.13 and study-reading-1.14 to 1.20 cover the rule, with a case just past and just inside the floor in each direction.

The first step of each held job starts from the operating point that `make op` stored for the committed sizing at that band edge (a free run under 100 MOhm), scaled to the held level. A uniform scale changes every stage's step alike, so the inner holds start near zero and the first correction is small. The next held level starts from the settled profile of the one before, scaled.

The pump floor of 10 uV a window was chosen from the current it can hide. In the baseline's settled rect16 run at 860 MHz (round 2 of b14p26) the pump means rose by 4.0 to 4.6 uV a window at the reading and by about 0.86 of that from one window to the next, and the delivered current rose by 0.0022 nA a window with the same ratio, so 10 uV a window goes with about 0.005 nA a window and a remaining rise of about 0.03 nA, under a third of the 0.1 nA current floor. The rises fall off smoothly from window to window down to a few tenths of a uV, so the floor is far above the numerical noise of the window means. The baseline's reading at cycle 4,250 (12.434 nA) lies about 0.015 nA under the end its geometric tail points to.

Rounds 1 to 4 used 700-cycle runs (100 cycles skipped, three windows of 200) read by the 1 % rule alone. Such a reading is taken while the pumps still rise, which is why the held runs disagreed with the free runs (design review R17). Results of that rule are refused by the study as stale (`study::stale`, study-stale-8.5).

For each candidate the study runs, as separate signoff sims:

| job | what | rule |
|---|---|---|
| rect16_ss_cold_860, rect16_ss_cold_960 | rect16 at 300 mV, long held runs at 1.2 V (3 rounds at most), and at 1.25 V for the baseline (2 rounds) | binding at 1.2 V |
| rect8_ss_cold_860, rect8_ss_cold_960 | rect8 at 375 mV, the same | binding at 1.2 V |
| rect16_tt, rect16_ff_hot, rect8_tt, rect8_ff_hot | the short bench (`bench::measure`, 40 steps a cycle, 560 cycles) free under 100 MOhm from the committed sizing's stored points at both band edges, for Cp near the steady state | not binding; the bench's vout is not a figure of the candidate |
| split | the capacitance of pump node p4 of rect8 to AC ground at ss_cold, from a small-signal run with a kit MiM capacitor of the pump's size as reference, split into wiring, device, MiM bottom plate and n-well | |

Cp is the quadrature part of the fundamental of the rf source's current over the last window, at fixed phases of the RF period (R15). Held at 1.25 V, the tile shows how much current is left for the short bench's start deficit (R11).

## Runs

Four rounds were run. The result files of rounds 1 to 3 are not kept, because the sessions that made them ended without a commit of `build/`; their figures below are copied from the tables that the study wrote at the time (`doc/sizing-study-table.md` as committed in 5cfa932 for rounds 1 and 2, and in d2c8d0c for round 3). Round 4 re-ran the round-3 list at 80 steps a cycle, and `doc/sizing-study-table.md` is now its table.

### Round 1, generator 1686781, 40 steps a cycle

Storage capacitors of 16 um unless named, w 3 um, L 0.35 um. rect16 at 300 mV held at 1.2 V, ss_cold, 860 MHz (960 MHz agreed within 0.03 nA in every run), and cp16 at ss_cold.

| direction | candidates | rect16 (nA) | cp16 (pF) |
|---|---|---|---|
| first tile | 8 fingers, 15 um pump, top plate on rf | 3.53 | 0.638 |
| finger count, top plate on rf, 30 um pump | 12 / 16 / 24 fingers | 6.79 / 7.16 / 6.86 | 1.066 / 1.265 / 1.661 |
| pump plate, 12 fingers, 30 um pump | top / bottom on rf | 6.79 / 7.45 | 1.066 / 1.089 |
| pump plate, 16 fingers, 30 um pump | top / bottom on rf | 7.16 / 7.67 | 1.265 / 1.292 |
| finger width at about the same W, bottom plate | 18 x 2 um / 12 x 3 um | 6.36 / 7.45 | 1.115 / 1.089 |
| pump size, 12 fingers, bottom plate | 22 / 30 um | 5.86 / 7.45 | 0.956 / 1.089 |
| storage size, 12 fingers, 30 um pump, bottom plate | 16 / 24 / 30 um | 7.45 / 9.60 (unsettled) / 10.58 | 1.089 / 1.114 / 1.122 |
| fingers with 30 um storage, bottom plate | 8 / 12 / 16 fingers | 8.01 / 10.58 / 12.49 | 0.895 / 1.122 / 1.344 |

The split of f12p30 (12 fingers, 30 um pump, top plate on rf) put 68.8 fF on the pump node besides the pump capacitor: 14.3 fF of wiring, 29.6 fF of device junctions and gate, 19.5 fF of MiM bottom plate and 5.4 fF of n-well. Two findings came out of this round. The storage capacitor matters as much as the devices: the RF ripple that the device capacitance couples onto a storage node costs current (R16), and 30 um storage raised the current by 42 % over 16 um. The pump-node load, not the device size, limits the current: past 16 fingers the current fell. The generator was then changed (481753c: drains outside, short contact columns, a one-sided well tap and a lower pump bar) to cut the wiring and junction capacitance of the pump node.

### Round 2, generator 481753c, 40 steps a cycle

With the same sizes, 12 fingers, 30 um pump and 30 um storage went from 10.58 nA and 1.122 pF to 12.00 nA and 0.915 pF. The round searched finger count and pump size near the cp16 limit; its figures for b10p26, b12p26, b14p22, b14p30 and b16p30 (9.87, 11.13, 11.07, 13.41 and 14.45 nA; cp16 at ss_cold 0.784, 0.875, 0.928, 1.006 and 1.096 pF) are in the table of 5cfa932.

### Round 3, generator 481753c, 40 steps a cycle

The round-3 list is the one in `cells/rectifier/study/candidates.txt`. At 40 steps it ranked b14p28 first (rect16 12.92 nA, cp16 0.957, 0.988 and 0.980 pF), and this sizing was drawn and signed off through drc, lvs and pex. The second simulations then showed that 40 steps read the delivered current low (see "Second simulations"), so the whole list was run again.

### Round 4, generator 481753c, 80 steps a cycle

`make sizing-study` with the round-3 list at 80 steps a cycle (`tclsh cells/rectifier/study/study.tcl -jobs 4 -missing b14p28 b13p28 b12p30 b14p26` and `-jobs 3 -missing -only rect16_ss_cold -only split` with the other nine, on 2026-12-23, working tree of d2c8d0c); `tclsh cells/rectifier/study/study.tcl -report` wrote `doc/sizing-study-table.md`. The four candidates closest to the limits (b12p30, b13p28, b14p26, b14p28) have every job. The others probe one direction each, have the rect16 ss_cold job and the split, and stand as incomplete in the table. Directions, rect16 held at 1.2 V at ss_cold and 860 MHz, and cp16 from the same run:

| direction | candidates | rect16 (nA) | cp16 at ss_cold (pF) |
|---|---|---|---|
| finger count at 28 um pump | 13 / 14 / 16 fingers | 12.41 / 13.17 / 14.27 | 0.963 / 0.988 / 1.078 |
| fingers and pump together | 12 fingers, 30 um (b12p30) / 14 fingers, 26 um (b14p26) | 12.24 / 12.68 | 0.915 / 0.965 |
| odd finger counts | 15 fingers, 27 um pump, bottom (b15p27); 15 fingers, top (t15p28) | 13.31; 12.75 | 1.042; 1.029 |
| pump size at 14 fingers | 26 / 28 um | 12.68 / 13.17 | 0.965 / 0.988 |
| pump plate at 14 fingers, 28 um | top / bottom on rf | 12.37 / 13.17 | 0.965 / 0.988 |
| finger width at about 42 um | 21 x 2 um / 14 x 3 um / 10 x 4 um / 11 x 4 um | 11.43 / 13.17 / 6.24 / 6.48 (both 4 um runs unsettled after 8 rounds) | 1.055 / 0.988 / 0.932 / 1.016 |
| storage size at 14 fingers, 28 um pump | 24 / 30 um | 12.08 / 13.17 | 0.966 / 0.988 |
| the first tile, redrawn | 8 fingers, 15 um pump, top | 4.77 | 0.496 |

Against round 3, the finer step raised every rect16 figure but two by 1.8 to 3.6 %: b14p26 by 0.44 nA, b14p28 by 0.25 nA. t14p28 moved by 0.01 nA and t15p28 by 0.60 nA (4.9 %), so the error of 40 steps was not the same for every candidate, and the round-3 ranking of the odd counts does not stand.

The split of b14p26 puts 45.3 fF on the pump node besides its 1,536 fF pump capacitor: 8.6 fF of wiring, 31.6 fF of devices, 5.0 fF of n-well and none of MiM plate, since its bottom plate is on rf; 60.7 fF more go to rf. t14p28, with the top plate on rf, carries 58.5 fF, 17.5 fF of it the bottom plate (round 3; the splits are small-signal runs and do not depend on the step).

What the round shows:

- Fingers and pump size trade current against cp16 along one line. From b12p30 to b14p28 and on to b16p28 the current grows by 12 to 13 nA per pF of cp16 at ss_cold. b14p26 lies 0.2 nA below it.
- An odd finger count puts more device capacitance on the pump node per finger. The generator numbers the diffusion strips from the left and makes the even ones drains (`nanotagcells::terminals` in `lib/devices.tcl`), so with an odd count one outer strip is a source, and diode B's source is the pump node. The splits give 2.26 fF of device capacitance per finger at 14 and 16 fingers and 2.35 fF at 13 and 15. b13p28 and b15p27 lie 0.4 and 0.5 nA below the line of the even candidates, and t15p28 gains 0.38 nA over t14p28 for 0.064 pF, half the slope of the line. LVS of t15p28's tiles passed in round 3 (`signoff run build/study/t15p28/rect16_ss_cold.toml --only lvs`), so its figure is not a wiring error.
- The bottom plate on rf is better: at 14 fingers and 28 um it gives 0.80 nA more for 0.023 pF more, three times the slope of the line. It moves about 14 fF a stage of MiM bottom plate from the pump node to the rf bus.
- Fingers wider than 3 um fall into a model bin with a higher threshold (0.449 V at 3 um and 0.479 V at 4.5 um for one finger at ss and −40 °C, `doc/sizing-start.md`), and 10 or 11 fingers of 4 um delivered about half and did not settle. Fingers of 2 um carry more junction perimeter for the same W.
- Storage helps at no cost in Cp per nA, but cap_mim_m3_1 in our generator is at most 30 um a side (the generator refuses 32 um), and 30 um is what the chosen sizing uses. A larger storage capacitor would need two capacitors in parallel, which the generator does not draw.
- At 80 steps ff_hot, not ss_cold, gives the highest cp16 of every complete candidate (table). b14p28 reads 1.002 pF at ff_hot, above the 1.0 pF limit.

### Round 5, generator of this change, long held runs

Round 5 reads the landed sizing again with the long held runs and then tries the stacked capacitors that `store_stack` and `pump_stack` draw (`nanotagcells::mim_stack`: a cap_mim_m3_2 over the cap_mim_m3_1, the metal4 between them the shared plate, the metal3 under and the metal5 over tied together). The runs were `tclsh cells/rectifier/study/study.tcl -jobs 6 b14p26` for the baseline (its layouts copied from the build of 0a54092, which the generator redraws unchanged), then `-level 1.2` with the candidates, on 2026-12-23, 8 cores shared with up to 16 runs at once; `-report` wrote `doc/sizing-study-table.md`. The round-4 figures above are kept only in this text, because their result files are gone.

The targets of this round are the margins of the plan: rect16 at least 13.2 nA held at 1.2 V at ss_cold (10 % over its load) and cp16 at most 0.97 pF at every corner, with area8 kept. `study::key` ranks a candidate that meets both first, then one that keeps the Cp margin, then one that keeps the current margin (tests study-rank-6.6 to 6.8).

Worst band edge of each figure (rect16 at 960 MHz, cp16 at ff_hot):

| candidate | change against b14p26 | rect16 at 1.2 V (nA) | cp16 tt / ss_cold / ff_hot (pF) | rect8 area (um2, Magic) |
|---|---|---|---|---|
| b14p26 | baseline: 14 fingers, 26 um pump, 30 um storage | 12.38, settled | 0.938 / 0.965 / 0.995 | 22,344 |
| b14p26k | stacked storage | 13.37, settled | 0.949 / 0.976 / 1.005 | 23,826 |
| b14p24k | stacked storage, 24 um pump | 12.80, settled | 0.939 / 0.966 / 0.997 | 23,155 |
| b12p30k | stacked storage, 12 fingers, 30 um pump | 12.52, settled | 0.907 / 0.929 / 0.962 | 25,182 |
| b12p28k | stacked storage, 12 fingers, 28 um pump | 12.28, settled | 0.886 / 0.909 / 0.942 | 24,502 |
| b14p26kk | stacked storage and pump | 14.79, unsettled after 3 rounds (inner holds 0.16 nA) | 1.048 / 1.074 / 1.121 | 24,692 |
| b12p26kk | stacked storage and pump, 12 fingers | 12.84, lower bound (pumps +10.3 uV a window after 3 rounds; 13.07 unsettled at 860 MHz) | 0.959 / 0.981 / 1.023 | 24,692 |
| b12p22kk | stacked storage and pump, 12 fingers, 22 um pump | 12.54, settled | 0.916 / 0.938 / 0.973 | 23,346 |

The baseline settles in two rounds at 12.43 and 12.38 nA at 1.2 V and at 11.76 and 11.70 nA at 1.25 V, and rect8 at 37.03 nA at 1.2 V and 33.44 nA at 1.25 V. Its rect16 figures lie 0.26 to 0.31 nA under round 4's 700-cycle readings: round 4 corrected the profile on readings taken while the pumps still rose, and once the pumps have settled the same profile leaves the first inner holds taking 0.34 nA, which the correction gives back to the chain. The first long round of every candidate read 0.40 to 0.65 nA more than its settled round for the same reason. So the baseline has 3.2 % of current over its load at 1.2 V, and its steady state lies near 1.22 V.

What the round shows:

- The stacked storage capacitor is the one lever off the line: it raises rect16's current by 8 % (12.38 to 13.37 nA) for 0.010 pF of cp16. The stack about doubles every storage node's capacitance (3,817 fF at vout at tt against 2 x 1,818 fF of MiM, "Second simulations"), which takes less of the ripple that the diodes couple onto the node. It costs 6.6 % of area, because the m3_2's own plate landing and the tie of its top plate widen and heighten the storage outline.
- At ff_hot every candidate's cp16 is 0.03 to 0.06 pF above its ss_cold figure, so the ff_hot figure decides the Cp margin.
- Fingers cost Cp; pump capacitance costs Cp at 12 fingers. Two more fingers with 6 um less pump (b12p30k to b14p24k) add 0.28 nA and 0.035 pF; from 28 to 30 um of pump at 12 fingers by 0.24 nA and 0.020 pF. The kit's cap_mim_m3_1 stops at 30 um a side, so b12p30k is the largest single pump at 12 fingers.
- The stacked pump buys current through the swing ratio only. The split puts 41.4 fF on the pump node of b12p22kk and 39.4 fF on b12p30k, so their ratios of pump capacitor to total (2,207 fF and 2,040 fF of pump) are 0.982 and 0.981, and they deliver the same current (12.54 and 12.52 nA). At tt and ff_hot, where the diodes conduct for part of the cycle, the pump capacitor itself appears in series at the rf port, so cp16 grows with the pump capacitance too: b12p26kk (3,072 fF) gains at least 0.32 nA over b12p30k for 0.061 pF of cp16, and b14p26kk lands 0.12 pF over the row.

## The choice

b12p30k ranks first: the only complete candidate that keeps the Cp margin, with 12 fingers of 3 um, L 0.35 um, a 30 x 30 um pump capacitor with its bottom plate on rf and a stacked 30 x 30 um storage capacitor (cap_mim_m3_1 under cap_mim_m3_2). It keeps cp16 at 0.962 pF at ff_hot (3.8 % under the row) and delivers 12.52 nA at 1.2 V, 4.3 % over the load, so the current margin of 13.2 nA is missed. Against the baseline it gains in both: 1.1 % more current and 3.3 % less cp16, for 2,838 um2 more area. b14p26k meets the current margin (13.37 nA) but its cp16 reads 1.005 pF at ff_hot, over the row itself, so it could not be signed off. b12p22kk is as good as b12p30k in current and 0.011 pF worse in cp16, and its rect8 runs were stopped to free cores for `make op`.

Figures of b12p30k from round 5 (`make sizing-study`, signoff 1.6c, 80 steps a cycle for the held runs, the short bench's 40 for tt and ff_hot):

| figure | value | limit or aim |
|---|---|---|
| rect16, 300 mV, vout held at 1.2 V, 860 / 960 MHz | 12.62 / 12.52 nA, settled (pumps rising 8.5 / 10.0 uV a window) | at least 12 nA; margin 13.2 nA |
| rect8, 375 mV, vout held at 1.2 V, 860 / 960 MHz | 39.07 / 39.05 nA, settled | at least 12 nA |
| cp16 at tt / ss_cold / ff_hot | 0.907 / 0.929 / 0.962 pF | at most 1.0 pF; margin 0.97 pF |
| cp8 at tt / ss_cold / ff_hot | 0.443 / 0.461 / 0.454 pF | at most 1.0 pF |
| rect8 area | 25,182 um2 (Magic), 25,278 um2 (signoff) | at most 30,000 um2 |

With the current of rect16 rising by 13.6 nA/V less its load's 10 nA/V below its steady state (the baseline's two held levels), 12.52 nA at 1.2 V puts the steady state at ss_cold near 1.22 V, which is where `make op` found it (1.2244 V).

### Why the margin is out of reach

Three distinct attempts were made on the extracted tile, each a direction of the plan's levers:

1. The stacked storage capacitor alone (b14p26k): 13.37 nA, the current margin met, but cp16 1.005 pF at ff_hot.
2. The stack's current traded for Cp with fewer fingers or a smaller pump (b12p30k, b12p28k, b14p24k): the Cp margin is met by b12p30k (0.962 pF) and b12p28k (0.942 pF) at 12.52 and 12.28 nA; a smaller pump at 14 fingers keeps the current (12.80 nA) but not the Cp (0.997 pF).
3. The stacked pump capacitor, to raise the swing at the pump node without the metal3 plate area (b14p26kk, b12p26kk, b12p22kk): 14.79 nA at 1.121 pF, at least 12.84 nA at 1.023 pF, and 12.54 nA at 0.973 pF.

Between b12p30k and b14p26k, the current grows by 0.85 nA for 0.043 pF of cp16 at ff_hot, about 20 nA per pF, and every other direction lies on or below that line. Meeting 13.2 nA from b12p30k would take 0.68 nA more, about 0.034 pF, which lands cp16 near 0.996 pF, at the row itself rather than 3 % under it. The reason is that the current and the Cp come from the same two things, the diode width and the pump capacitance, which set both how much charge a cycle moves and how much capacitance the rf port sees through the pump node. The storage capacitance was the one input that moves current without Cp, and it is now the largest stack of the kit's largest MiM that the storage row holds. A second stacked storage capacitor per stage in a second row would add about 34 um to the tile's height of 87 um, about 35,000 um2 in all, over the 30,000 um2 of area8. The margin stands in `signoff/pending` as `study:margin16` with these figures.

### rect8 with the chosen sizes

The sizes are in `cells/rectifier/sizing.tcl` and the hand-written `cells/rectifier/rect8.spice` follows them (test study-netlist-5.6 compares it with the study's netlist writer). `signoff run signoff/rectifier.toml --only lock,drc,lvs,pex` (signoff 1.6c, 2026-12-23, working tree of this change) passes lock, drc, lvs and pex for rect8 and rect16: LVS matches 40 devices and 4 ports for rect8 and 80 devices and 4 ports for rect16; pex extracts 2,211 fF of wiring for rect8 and 4,422 fF for rect16 (the storage node's metal4 and metal5 plates add most of the 755 fF over b14p26); area8 reads 25,278 um2 and rect16 50,534 um2.

### Why the aims are out of reach (round 4)

The aim of 18 nA for rect16 and the aim of 0.8 pF for cp16 are not met, and the limit of 12 nA is met with 5.7 % to spare. On the line that fingers and pump size follow (about 12.5 nA per pF of cp16 at ss_cold), 18 nA would need about 0.4 pF more than b14p26, or cp16 near 1.4 pF. The other directions searched were worse at equal cp16 (width, orientation, odd counts) or are at their limit (storage at the 30 um largest MiM). The pump-node load that sets cp16 is now mostly the diodes' own capacitance (31.6 of 45.3 fF), which grows with the devices that make the current. What would move the line is a different circuit or a parallel storage array, which this issue does not build.

## Second simulations

`make sizing-check CANDIDATE=...` (`cells/rectifier/study/check.tcl`) repeats a settled held run at ss_cold and 860 MHz with vout at 1.2 V, from the same start, for rect8 at 375 mV and rect16 at 300 mV, with the step and the reltol changed. For rect8 it also runs the tile free under its 100 MOhm load. It ran on b14p28 (2026-12-23, when b14p28 still ranked first), for rect8 and rect16, and on b14p26 for rect8. The rect16 check of b14p26 was running when the machine was shut down; its results were lost with the build folder and it was not run again, so the rect16 figures below are those of b14p28. Largest change of any window hold current from the run at the study's setting (80 steps a cycle, reltol 1e-5):

| run | rect8, b14p28 | rect16, b14p28 | rect8, b14p26 |
|---|---|---|---|
| delivered at the study's setting | 38.687 nA | 13.169 nA | 37.077 nA |
| 320 steps a cycle, reltol 1e-6 | 0.0005 nA | 0.0001 nA | 0.0004 nA |
| 320 steps a cycle, reltol 1e-5 | 0.637 nA | 0.00002 nA | 0.628 nA |
| 80 steps a cycle, reltol 1e-6 | 0.001 nA | 0.0007 nA | 0.001 nA |
| 20 steps a cycle, reltol 1e-5 | 0.468 nA | 0.291 nA | 0.419 nA |

At four times the step, with the reltol tight enough for it, the currents agree with the study's to well within the 0.1 nA floor, and a ten times tighter reltol at the study's step changes them by about 0.001 nA. Two findings came with it:

- 40 steps a cycle, the step of rounds 1 to 3, is not enough. The first check, on b14p28 at 40 steps, read 38.388 nA where 160 steps read 38.605 nA, a change of 0.22 nA, twice the floor; rect16 moved by up to 5 % between rounds 3 and 4. A probe on the same run (ngspice run directly on a deck outside the study, rect8 of b14p28 held at 1.2 V, one round from the round-3 profile) gave 38.388, 38.605, 38.605 and 37.968 nA at 40, 80, 160 and 320 steps with reltol 1e-5, and 38.604 and 38.605 nA at 80 and 320 steps with reltol 1e-6. The study therefore runs at 80 steps.
- At 320 steps a cycle reltol 1e-5 loses accuracy on rect8: it read 0.64 nA low, where 320 steps at reltol 1e-6 agree with 80 steps at 1e-5. On rect16 the same setting agreed to 0.00002 nA. A finer step alone is therefore not a safe second simulation; the four-times-finer run needs a ten times tighter reltol with it, and the short bench's noise-floor runs of the next issue have to take this into account.

The free run started rect8 from the study's settled profile with vout on its 100 MOhm load, at 80 steps a cycle. A small-signal run puts the vout node's capacitance at 10 MHz, with the other storage nodes on sources. The net current into vout is the delivered current less vout over 100 MOhm, which predicts the rate at which vout rises over the first window of 100 cycles:

| candidate | vout node | delivered | net current | predicted | measured | ratio |
|---|---|---|---|---|---|---|
| b14p28 | 2,151 fF | 38.687 nA | 26.63 nA | 12,381 V/s | 11,201 V/s | 0.90 |
| b14p26 | 2,151 fF | 37.077 nA | 25.03 nA | 11,634 V/s | 10,567 V/s | 0.91 |

In both, vout moved in the predicted sense at 0.90 and 0.91 of the predicted rate, within the 20 % that the issue asks. It slows from window to window as vout climbs toward its steady state, so the first window reads below the rate at the start.

### Round 5

The second simulations of `make sizing-check` were not run on round 5. Two other comparisons were made:

- The stacked storage capacitor, by a hand calculation. `hold.tcl split` with the node vout (`signoff sim` of a configuration whose command is `tclsh cells/rectifier/study/hold.tcl split rect8 10e6 1.2 30 30 build/stackcheck/vout.tcl vout`, at tt, on the extracted b12p30k rect8) puts 3,817.1 fF on vout at 10 MHz, with the kit's 30 x 30 um cap_mim_m3_1 beside it at 1,818.0 fF. Two kit capacitors of that size (the m3_2 has the same density in the models) and the 167.9 fF that the extracted netlist couples to vout give 3,803.9 fF, and diode B8's junctions the rest. A stack that Magic or the netlist read as one capacitor would show about 2,000 fF. The unstacked vout node read 2,151 fF in round 4.
- Cp of the free runs against the bench in CI. The free run of round 5 on the baseline reads cp16 0.9953 pF at ff_hot and 860 MHz, and the CI bench of c2496cb read 0.9954 pF for the same tile and point. They share the bench's code, so this shows only that the run is the bench's.

## Cost

The runs of round 5 on record took 12.9 CPU-hours of ngspice in 84 results (the foot of `doc/sizing-study-table.md`), about two hours on the eight-core machine with up to 16 runs at once; a long held round of rect16 takes 800 to 1,000 CPU-s and one of rect8 about 400 CPU-s. Runs that were stopped (the rect8 runs of b12p22kk, the first tries of the baseline's rect8 at one round) are not in the figure. The held runs of round 4 took 9.0 CPU-hours of ngspice in 100 measurements (the foot of `doc/sizing-study-table.md`), run 7 at a time on the eight-core machine in 105 minutes, with drawing and extraction of the 13 candidates besides. The checks took, in CPU-s of ngspice for the five held runs at the study's setting, 320 steps at 1e-5, 320 steps at 1e-6, 20 steps and 80 steps at 1e-6: rect8 of b14p28 68, 291, 261, 47 and 80; rect16 of b14p28 159, 575, 643, 114 and 185; rect8 of b14p26 72, 282, 280, 44 and 80. The node and free runs are not in these figures.

## What was not run

- In rounds 1 to 4 the tt and ff_hot runs did not settle in their 5 and 3 rounds: above threshold the windows drift by 5 to 10 % after each move of vout, and the delivered current of one round can have the wrong sign for its level (b14p26 at ff_hot read +218 nA at 5.49 V and −227 nA at 5.25 V). Their Cp is read from the last round, with vout at the level named in the result file. Cp falls as vout rises, so a run left below its steady state reads Cp high; the readings at the same level differed by about 2 % between the 40-step and the 80-step run of b14p28. Round 5 reads these corners with the short bench from stored points instead.
- The candidates that probe one direction have only their rect16 ss_cold job and the split; they have no rect8 runs and no tt or ff_hot runs.
- LVS was run by the study on no candidate; it was run through signoff on t15p28 (round 3) and on the chosen sizing.
- Mismatch was not simulated. The mismatch rows are judged at tt, where the held currents are far above the load (rect16 delivers about 90 nA at 4.8 V).
- An attempt to hold rect16 of b14p28 and b14p26 at ff_hot at fixed levels near the steady state (5.6 and 5.9 V) from a linear profile failed in its first round (`correct: no stage carries current forward`: the linear profile put the last stages above the chain's steady state), and was stopped; it is not part of the study.
- The rect16 check of b14p26 (`make sizing-check CANDIDATE=b14p26`, rect16 part) was cut by a shutdown of the machine and not run again; the rect16 check stands on b14p28 only.
- Round 5 ran the rect8 held runs only for the baseline and b12p30k, and 1.25 V only for the baseline. The rect8 runs of b12p22kk were stopped to free cores for `make op`.
- The free runs of round 5 start from the committed sizing's stored points, so for a candidate far from it they are not near its own steady state. rect8 of b14p26kk and b12p26kk at tt took no real power from rf over the last window (the bench refuses such a run), so their cp8 at tt is missing.
- b14p26kk and b12p26kk did not settle in three rounds: the third correction left inner holds of 0.15 to 0.16 nA, and b12p26kk's pumps still rose by 10.3 uV a window at 960 MHz. Their figures are reported as they stand.
