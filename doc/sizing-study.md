# Sizing study of the rectifier tile

The study finds the sizes of rect8 on extracted layouts at the worst corner. It is product code: `make sizing-study` runs it, `cells/rectifier/study/candidates.txt` lists the candidates, and `doc/sizing-study-table.md` is the table that it writes. The result is the rect8 entry of `cells/rectifier/sizing.tcl`: 14 fingers of 3 um, L 0.35 um, 28 x 28 um pump capacitors with their bottom plate on rf, and 30 x 30 um storage capacitors (candidate b14p28). The study runs outside CI. Its runs are in `build/study/`, which git ignores.

## Targets

In the order they rank (`study::key` in `study.tcl`):

1. cp16 at most 1.0 pF at tt, ss_cold and ff_hot, and rect8 at most 30,000 um2. These are spec rows (cp16, area8), so a candidate that breaks them ranks behind every one that holds them.
2. rect16 at 300 mV delivers at least 12 nA into vout held at 1.2 V at ss_cold, at 860 and 960 MHz. 12 nA is what the 100 MOhm load of the vout16 row draws at 1.2 V.
3. rect8 at 375 mV does the same.
4. The aims: 18 nA for rect16 and for rect8, and cp16 at most 0.8 pF.
5. Then the higher of the lower of the two currents.

A candidate with a missing, failed or unsettled binding run ranks behind every complete one.

## Method

Every candidate is drawn by our generator (`cells/rectifier/build.tcl` with the candidate's sizing file) and measured through `signoff sim`, so the netlist is signoff's Magic extraction of the candidate's GDS, the same extraction that `signoff run` uses. Corners are signoff's: ss_cold is ss, −40 °C, high MiM capacitance; ff_hot is ff, 85 °C, low MiM capacitance. Each ngspice run has one thread, reltol 1e-5 and 40 time steps a cycle.

The measurement is the soft hold of the architecture ("Sizing"): every storage node and vout is tied through 100 kOhm to a DC source, vin is at 0 V, and the DC current into each node is the mean voltage across its resistor. A run skips 100 cycles and then takes three windows of 200 whole cycles on a fixed-phase grid (the simulator's points are linearised onto 40 points a cycle). After each round the inner levels are corrected (in log space, with the slope of two subthreshold diodes at the corner), the pump nodes are started where their window means were heading, and each storage node's source is offset by its last hold current times 100 kOhm. A run counts as settled only when the delivered current changed by less than 1 % between the last two windows and every inner hold current is below the floor of 0.1 nA in both, with no inner hold moving by the floor (`hold::settled`, tests study-settle-1.1 to 1.8). Agreement of the vin and vout currents alone never counts (study-parse-2.2). Ideal-source holds are not used (design review R16).

For each candidate the study runs, as separate signoff sims:

| job | what | settled rule |
|---|---|---|
| rect16_ss_cold | rect16 at 300 mV, vout held at 1.2 V then 1.25 V, each at 860 and 960 MHz, up to 8 rounds a step | binding |
| rect8_ss_cold | rect8 at 375 mV, the same | binding |
| rect16_tt, rect16_ff_hot, rect8_tt, rect8_ff_hot | vout free against 100 MOhm, moved each round toward the point where the delivered current equals vout over the load (5 rounds at 860 MHz, then 3 at 960 MHz), for Cp near the steady state | not binding; Cp is read from the last round |
| split | the capacitance of pump node p4 of rect8 to AC ground at ss_cold, from a small-signal run with a kit MiM capacitor of the pump's size as reference, split into wiring, device, MiM bottom plate and n-well | |

Cp is the quadrature part of the fundamental of the rf source's current over the last window, at fixed phases of the RF period (R15). Held at 1.25 V, the tile shows how much current is left for the short bench's start deficit (R11).

## Runs

Three rounds were run. The result files of the first two are not kept, because the sessions that made them ended without a commit of `build/`; their figures below are copied from the table that the study wrote at the time (`doc/sizing-study-table.md` as committed in 5cfa932). The third round re-ran every figure that the choice rests on, from the committed candidate list.

### Round 1, generator 1686781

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

### Round 2, generator 481753c

With the same sizes, 12 fingers, 30 um pump and 30 um storage went from 10.58 nA and 1.122 pF to 12.00 nA and 0.915 pF. The round searched finger count and pump size near the cp16 limit; its figures for b10p26, b12p26, b14p22, b14p30 and b16p30 (9.87, 11.13, 11.07, 13.41 and 14.45 nA; cp16 at ss_cold 0.784, 0.875, 0.928, 1.006 and 1.096 pF) are in the table of 5cfa932. The candidates that round 3 repeated gave the same figures to 0.01 nA.

### Round 3, generator 481753c (committed at 5cfa932)

`doc/sizing-study-table.md` is this round's table, written by `tclsh cells/rectifier/study/study.tcl -report`. The four candidates closest to the limits (b12p30, b13p28, b14p26, b14p28) have every job. The others probe one direction each and have the rect16 ss_cold job, most also the split, and stand as incomplete in the table. Directions:

| direction | candidates | rect16 at 1.2 V, ss_cold (nA) | cp16 at ss_cold (pF) |
|---|---|---|---|
| finger count at 28 um pump | 13 / 14 / 16 fingers | 12.14 / 12.92 / 14.02 | 0.963 / 0.988 / 1.078 |
| odd finger counts | 15 fingers, 27 um pump, bottom (b15p27); 15 fingers, top (t15p28) | 13.03; 12.15 | 1.042; 1.030 |
| pump size at 14 fingers | 26 / 28 um | 12.24 / 12.92 | 0.965 / 0.988 |
| pump plate at 14 fingers, 28 um | top / bottom on rf | 12.36 / 12.92 | 0.965 / 0.988 |
| finger width at about 42 um | 21 x 2 um / 14 x 3 um / 10 x 4 um / 11 x 4 um | 11.14 / 12.92 / 5.95 / 6.23 (both 4 um runs unsettled after 8 rounds) | 1.055 / 0.988 / 0.932 / 1.016 |
| storage size at 14 fingers, 28 um pump | 24 / 30 um | 11.86 / 12.92 | 0.966 / 0.988 |
| the first tile, redrawn | 8 fingers, 15 um pump, top | 4.77 | 0.496 |

The split of b14p28 puts 45.3 fF on the pump node besides the 1,779 fF pump capacitor: 8.7 fF of wiring, 31.6 fF of devices, 5.0 fF of n-well and none of MiM plate, since its bottom plate is on rf. t14p28, the same sizes with the top plate on rf, carries 58.5 fF, 17.5 fF of it the bottom plate.

What the round shows:

- Fingers and pump size trade current against cp16 along one line. Between the even candidates b12p30 and b14p28 and on to b16p28, the current grows by about 12 to 13 nA per pF of cp16.
- An odd finger count puts more device capacitance on the pump node per finger. The generator numbers the diffusion strips from the left and makes the even ones drains (`nanotagcells::terminals` in `lib/devices.tcl`), so with an odd count one outer strip is a source, and diode B's source is the pump node. The splits give 2.26 fF of device capacitance per finger at 14 and 16 fingers and 2.35 fF at 13 and 15. t15p28 delivers less than t14p28 and adds 0.065 pF, and b15p27 lies below the line of the even candidates; b13p28 lies on it. LVS of t15p28's tiles passed (`signoff run build/study/t15p28/rect16_ss_cold.toml --only lvs`), so its figure is not a wiring error.
- The orientation is close to a wash at equal cp16: the bottom plate on rf moves about 14 fF a stage from the pump node to the rf bus. At 14 fingers and 28 um the bottom plate gives 0.56 nA more for 0.023 pF more, about the slope of the finger count.
- Fingers wider than 3 um fall into a model bin with a higher threshold (0.449 V at 3 um and 0.479 V at 4.5 um for one finger at ss and −40 °C, `doc/sizing-start.md`), and 10 or 11 fingers of 4 um delivered less than half. Fingers of 2 um carry more junction perimeter for the same W.
- Storage helps at no cost in Cp per nA, but cap_mim_m3_1 in our generator is at most 30 um a side (the generator refuses 32 um), and 30 um is what the chosen sizing uses. A larger storage capacitor would need two capacitors in parallel, which the generator does not draw.

## The choice

b14p28 ranks first: it holds cp16 and area8, and is the only complete candidate that meets the rect16 current at both band edges with the most current. Figures from round 3 (`make sizing-study`, signoff 1.6c, ss_cold unless named):

| figure | value | limit or aim |
|---|---|---|
| rect16, 300 mV, vout held at 1.2 V, 860 / 960 MHz | 12.92 / 12.90 nA, settled | at least 12 nA, aim 18 nA |
| rect16 at 1.25 V | 12.16 / 12.14 nA | 12.5 nA would hold 1.25 V |
| rect8, 375 mV, vout held at 1.2 V, 860 / 960 MHz | 38.38 / 38.38 nA, settled | at least 12 nA, aim 18 nA |
| rect8 at 1.25 V | 34.60 / 34.59 nA | |
| cp16 at tt / ss_cold / ff_hot, the higher of the two band edges | 0.957 / 0.988 / 0.980 pF | at most 1.0 pF, aim 0.8 pF |
| cp8 at tt / ss_cold / ff_hot | 0.476 / 0.490 / 0.494 pF | at most 1.0 pF |
| rect8 area | 22,997 um2 (Magic), 23,089 um2 (signoff, from the GDS) | at most 30,000 um2 |

The inner hold currents of the settled rect16 run at 860 MHz are all within 0.041 nA of zero, and the rf source's window mean is 2.3 nA (the rf port can carry no DC, so this is the step error of the means through an ideal source, as in the architecture's "Sizing").

Between the held levels the delivered current of rect16 falls from 12.92 to 12.16 nA while the load's rises from 12.0 to 12.5 nA, so by linear interpolation the steady state at ss_cold is near 1.24 V. The short bench of the next issue can therefore afford a start deficit of about 35 mV before its printed bound falls below 1.2 V.

### Why the aims are out of reach

The aim of 18 nA for rect16 and the aim of 0.8 pF for cp16 are not met, and the limit of 12 nA is met with 7.5 % to spare. On the line that fingers and pump size follow (about 12.5 nA per pF), 18 nA would need about 0.4 pF more than b14p28, or cp16 near 1.4 pF. The other directions searched were worse at equal cp16 (width, orientation, odd counts) or are at their limit (storage at the 30 um largest MiM). The pump-node load that sets cp16 is now mostly the diodes' own capacitance (31.6 of 45.3 fF), which grows with the devices that make the current. What would move the line is a different circuit or a parallel storage array, which this issue does not build.

### rect8 with the chosen sizes

The sizes are in `cells/rectifier/sizing.tcl` and the hand-written `cells/rectifier/rect8.spice` follows them (test study-netlist-5.6 compares it with the study's netlist writer). `signoff run signoff/rectifier.toml` on this sizing (signoff 1.6c) passes lock, drc, lvs and pex for rect8 and rect16: LVS matches 32 devices and 4 ports for rect8 and 64 devices and 4 ports for rect16; pex extracts 1,542 fF of wiring for rect8 and 3,085 fF for rect16; area8 reads 23,089 um2 and rect16 46,158 um2.

## Second simulations

`make sizing-check CANDIDATE=b14p28` (`cells/rectifier/study/check.tcl`) repeated the settled rect8 run at 375 mV, 860 MHz, vout held at 1.2 V, from the same start:

| run | delivered current | largest change of any hold current from the study's run |
|---|---|---|
| study's run (40 steps a cycle, reltol 1e-5) | 38.388 nA | |
| 160 steps a cycle | 38.605 nA | 0.217 nA |
| 10 steps a cycle | | 0.331 nA |
| reltol 1e-6 | | 0.040 nA |

The tighter reltol agrees within the 0.1 nA floor. The step does not: at four times finer step the delivered current is 0.22 nA (0.6 %) higher, twice the floor. The study's figures are therefore low by about 0.6 %, which is on the side that does not flatter a candidate, and which is too small to change the ranking (the candidates near the limit differ by 0.1 to 0.8 nA in rect16, whose current is a third of rect8's). This is a miss of the second simulation as the issue states it, and it stands open in `signoff/pending` as `study:hold_step`.

The free run started rect8 from the study's settled profile with vout on its 100 MOhm load, at 40 steps a cycle. The small-signal run puts 2,151 fF on vout at 10 MHz with the other storage nodes on sources. The net current into vout is 38.39 − 1.2053 V / 100 MOhm = 26.33 nA, which predicts vout rising at 12,242 V/s. vout rose from 1.20534 to 1.20662 V over the first 100 cycles, 11,060 V/s: the same sense, and 0.90 of the predicted rate, within the 20 % that the issue asks. The next windows rose by 1.22 and 1.16 mV, slowing as vout climbs toward its steady state.

## Cost

The held runs of round 3 on record took the CPU time printed at the foot of the table; the second simulations took 311 CPU-s of ngspice (40.8, 131.1, 46.3 and 92.8 s for the four held runs) plus the node and free runs. The jobs ran 7 at a time on the eight-core machine.

## What was not run

- The tt and ff_hot runs do not settle in their 5 and 3 rounds: above threshold the windows drift by 5 to 10 % after each move of vout. Their Cp is read from the last round, with vout at the level named in the result file. In the b14p28 runs at tt, cp16 fell from 0.966 pF at 4.32 V to 0.949 pF at 5.26 V, and at ff_hot it was 0.980 pF at 5.50 V (below the steady state) and 0.937 pF at 7.80 V (above it). Cp falls as vout rises, so a run left below its steady state reads Cp high.
- The candidates that probe one direction have only their rect16 ss_cold job and, for most, the split; they have no rect8 runs and no tt or ff_hot runs.
- LVS was run by the study on no candidate; it was run through signoff on t15p28 and on the chosen sizing.
- Mismatch was not simulated. The mismatch rows are judged at tt, where the held currents are far above the load (rect16 delivers about 90 nA at 4.8 V).
