# Sizing study of the rectifier tile

The study finds the sizes of rect8 on extracted layouts at the worst corner. It is product code: `make sizing-study` runs it, `cells/rectifier/study/candidates.txt` lists the candidates, and `doc/sizing-study-table.md` is the table that it writes. The result is the rect8 entry of `cells/rectifier/sizing.tcl`: 14 fingers of 3 um, L 0.35 um, 26 x 26 um pump capacitors with their bottom plate on rf, and 30 x 30 um storage capacitors (candidate b14p26). The study runs outside CI. Its runs are in `build/study/`, which git ignores.

## Targets

In the order they rank (`study::key` in `study.tcl`):

1. cp16 at most 1.0 pF at tt, ss_cold and ff_hot, and rect8 at most 30,000 um2. These are spec rows (cp16, area8), so a candidate that breaks them ranks behind every one that holds them.
2. rect16 at 300 mV delivers at least 12 nA into vout held at 1.2 V at ss_cold, at 860 and 960 MHz. 12 nA is what the 100 MOhm load of the vout16 row draws at 1.2 V.
3. rect8 at 375 mV does the same.
4. The aims: 18 nA for rect16 and for rect8, and cp16 at most 0.8 pF.
5. Then the higher of the lower of the two currents.

A candidate with a missing, failed or unsettled binding run ranks behind every complete one.

## Method

Every candidate is drawn by our generator (`cells/rectifier/build.tcl` with the candidate's sizing file) and measured through `signoff sim`, so the netlist is signoff's Magic extraction of the candidate's GDS, the same extraction that `signoff run` uses. Corners are signoff's: ss_cold is ss, −40 °C, high MiM capacitance; ff_hot is ff, 85 °C, low MiM capacitance. Each ngspice run has one thread, reltol 1e-5 and 80 time steps a cycle. Rounds 1 to 3 ran at 40 steps a cycle; the second simulations showed that 40 steps read the delivered current low, so the figures that the choice rests on were run again at 80 (round 4 below).

The measurement is the soft hold of the architecture ("Sizing"): every storage node and vout is tied through 100 kOhm to a DC source, vin is at 0 V, and the DC current into each node is the mean voltage across its resistor. A run skips 100 cycles and then takes three windows of 200 whole cycles on a fixed-phase grid (the simulator's points are linearised onto 80 points a cycle). After each round the inner levels are corrected (in log space, with the slope of two subthreshold diodes at the corner), the pump nodes are started where their window means were heading, and each storage node's source is offset by its last hold current times 100 kOhm. A run counts as settled only when the delivered current changed by less than 1 % between the last two windows and every inner hold current is below the floor of 0.1 nA in both, with no inner hold moving by the floor (`hold::settled`, tests study-settle-1.1 to 1.8). Agreement of the vin and vout currents alone never counts (study-parse-2.2). Ideal-source holds are not used (design review R16).

For each candidate the study runs, as separate signoff sims:

| job | what | settled rule |
|---|---|---|
| rect16_ss_cold | rect16 at 300 mV, vout held at 1.2 V then 1.25 V, each at 860 and 960 MHz, up to 8 rounds a step | binding |
| rect8_ss_cold | rect8 at 375 mV, the same | binding |
| rect16_tt, rect16_ff_hot, rect8_tt, rect8_ff_hot | vout free against 100 MOhm, moved each round toward the point where the delivered current equals vout over the load (5 rounds at 860 MHz, then 3 at 960 MHz), for Cp near the steady state | not binding; Cp is read from the last round |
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

## The choice

b14p26 ranks first. b14p28 delivers more (13.17 nA) but its cp16 at ff_hot reads 1.002 pF, so by the study's order (`study::key`) it ranks behind every complete candidate that holds cp16. That figure is read at 860 MHz from the last round of an unsettled loaded run, with vout at 5.50 V and still 248 nA above its load, below the steady state where Cp is lower; at 960 MHz the same job overshot to 7.71 V and read 0.940 pF, and at 40 steps the 860 MHz run had read 0.980 pF at the same 5.50 V. The reading is therefore uncertain by about 2 %, but the limit is not eased for it: the study ranks by the figure it has, and b14p26 holds 1.0 pF by its own reading with 1 % to spare. Which of the two is right at the steady state is for the cp16 row of the next issue, which measures at stored operating points.

Figures of b14p26 from round 4 (`make sizing-study`, signoff 1.6c, 80 steps a cycle, ss_cold unless named):

| figure | value | limit or aim |
|---|---|---|
| rect16, 300 mV, vout held at 1.2 V, 860 / 960 MHz | 12.68 / 12.69 nA, settled | at least 12 nA, aim 18 nA |
| rect16 at 1.25 V | 12.03 / 12.02 nA | 12.5 nA would hold 1.25 V |
| rect8, 375 mV, vout held at 1.2 V, 860 / 960 MHz | 37.08 / 37.09 nA, settled | at least 12 nA, aim 18 nA |
| rect8 at 1.25 V | 33.39 / 33.40 nA | |
| cp16 at tt / ss_cold / ff_hot, the higher of the two band edges | 0.935 / 0.965 / 0.990 pF | at most 1.0 pF, aim 0.8 pF |
| cp8 at tt / ss_cold / ff_hot | 0.465 / 0.479 / 0.491 pF | at most 1.0 pF |
| rect8 area | 22,344 um2 (Magic), 22,435 um2 (signoff, from the GDS) | at most 30,000 um2 |

The inner hold currents of the settled rect16 run at 860 MHz are all within 0.066 nA of zero, and the rf source's window mean is 1.7 nA (the rf port can carry no DC, so this is the step error of the means through an ideal source, as in the architecture's "Sizing").

Between the held levels the delivered current of rect16 falls from 12.68 to 12.03 nA while the load's rises from 12.0 to 12.5 nA, so by linear interpolation the steady state at ss_cold is near 1.23 V. The short bench of the next issue can therefore afford a start deficit of about 30 mV before its printed bound falls below 1.2 V. b14p28 would have left about 50 mV.

### Why the aims are out of reach

The aim of 18 nA for rect16 and the aim of 0.8 pF for cp16 are not met, and the limit of 12 nA is met with 5.7 % to spare. On the line that fingers and pump size follow (about 12.5 nA per pF of cp16 at ss_cold), 18 nA would need about 0.4 pF more than b14p26, or cp16 near 1.4 pF. The other directions searched were worse at equal cp16 (width, orientation, odd counts) or are at their limit (storage at the 30 um largest MiM). The pump-node load that sets cp16 is now mostly the diodes' own capacitance (31.6 of 45.3 fF), which grows with the devices that make the current. What would move the line is a different circuit or a parallel storage array, which this issue does not build.

### rect8 with the chosen sizes

The sizes are in `cells/rectifier/sizing.tcl` and the hand-written `cells/rectifier/rect8.spice` follows them (test study-netlist-5.6 compares it with the study's netlist writer). `make signoff` (`signoff run signoff/rectifier.toml`, signoff 1.6c, 2026-12-23, working tree of this change) ends with `SIGNOFF OPEN` and passes lock, drc, lvs and pex for rect8 and rect16: LVS matches 32 devices and 4 ports for rect8 and 64 devices and 4 ports for rect16; pex extracts 1,456 fF of wiring for rect8 and 2,913 fF for rect16; area8 reads 22,435 um2 and rect16 44,850 um2. The b14p28 sizing of round 3 had passed the same checks with 23,089 um2.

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

## Cost

The held runs of round 4 took 9.0 CPU-hours of ngspice in 100 measurements (the foot of `doc/sizing-study-table.md`), run 7 at a time on the eight-core machine in 105 minutes, with drawing and extraction of the 13 candidates besides. The checks took, in CPU-s of ngspice for the five held runs at the study's setting, 320 steps at 1e-5, 320 steps at 1e-6, 20 steps and 80 steps at 1e-6: rect8 of b14p28 68, 291, 261, 47 and 80; rect16 of b14p28 159, 575, 643, 114 and 185; rect8 of b14p26 72, 282, 280, 44 and 80. The node and free runs are not in these figures.

## What was not run

- The tt and ff_hot runs do not settle in their 5 and 3 rounds: above threshold the windows drift by 5 to 10 % after each move of vout, and the delivered current of one round can have the wrong sign for its level (b14p26 at ff_hot read +218 nA at 5.49 V and −227 nA at 5.25 V). Their Cp is read from the last round, with vout at the level named in the result file. Cp falls as vout rises, so a run left below its steady state reads Cp high; the readings at the same level differed by about 2 % between the 40-step and the 80-step run of b14p28. A better figure needs runs that reach the steady state at these corners, which `make op` of the next issue provides.
- The candidates that probe one direction have only their rect16 ss_cold job and the split; they have no rect8 runs and no tt or ff_hot runs.
- LVS was run by the study on no candidate; it was run through signoff on t15p28 (round 3) and on the chosen sizing.
- Mismatch was not simulated. The mismatch rows are judged at tt, where the held currents are far above the load (rect16 delivers about 90 nA at 4.8 V).
- An attempt to hold rect16 of b14p28 and b14p26 at ff_hot at fixed levels near the steady state (5.6 and 5.9 V) from a linear profile failed in its first round (`correct: no stage carries current forward`: the linear profile put the last stages above the chain's steady state), and was stopped; it is not part of the study.
- The rect16 check of b14p26 (`make sizing-check CANDIDATE=b14p26`, rect16 part) was cut by a shutdown of the machine and not run again; the rect16 check stands on b14p28 only.
