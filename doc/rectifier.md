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
| diodes | pfet_01v8_lvt, 14 fingers of 3 um, L 0.35 um (W 42 um) |
| pump capacitor | cap_mim_m3_1, 26 x 26 um (1,372 fF with the kit's coefficients), bottom plate on rf |
| storage capacitor | cap_mim_m3_1, 30 x 30 um (1,823 fF), bottom plate on vss |

The sizes come from the sizing study on extracted tiles at ss_cold (`doc/sizing-study.md`, candidate b14p26). The first tile's sizes (8 fingers of 3 um, 15 um pump and 16 um storage capacitors, top plate on rf) came from the schematic runs in `doc/sizing-start.md` and missed the 1.2 V rows after extraction. `tclsh cells/rectifier/sizing.tcl` prints equations (1) to (3) and the input capacitance budget of 0.5 pF per tile (62.5 fF per stage). The budget is set by rect16, which puts two tiles on one rf bus against the 1.0 pF limit of cp16.

## Layout

`cells/rectifier/rectifier.tcl` draws the tile from `sizing.tcl` alone, so a change of sizes needs no edit of the layout. The pump capacitors sit along the north side. With today's `pump_plate bottom` their bottom plates are strapped to a metal3 rf bus, so the plates' substrate capacitance loads rf rather than the pump nodes (see "Pump plate orientation"). The storage capacitors sit along the south side with their bottom plates strapped down to the ring. The 16 diodes form one row between them in stage order. Diode A of each stage has its gate contacts and the well tap's metal on the north side, diode B on the south side. A metal1 bar above the row joins A(k) and B(k) at pk, and a bar below the row joins B(k) and A(k+1) at sk, each with a via stack up to its capacitor. A p+ guard ring to vss, drawn as four named segments, surrounds the tile. vin and vout leave on metal2 across the west and east segments, so two tiles abut into rect16.

Figures from `signoff run signoff/rectifier.toml` with the sizes above (signoff 1.6c, run on 2026-12-23 in the working tree of this change):

| figure | value | limit |
|---|---|---|
| area (GDS bounding box) | 22,435 um2 (Magic 22,344 um2) | 30,000 um2 (area8) |
| wiring capacitance, all nets | 1,456 fF | |
| DRC (KLayout deck and Magic full rules) | no violation | |
| LVS | 32 devices and 4 ports match | |

The paper's comparable eight-stage tile is 22,500 um2. The first tile, with its smaller sizes, was 8,980 um2 with 613.9 fF of wiring. The sizing study's small-signal split puts 45.3 fF on a pump node besides its pump capacitor at ss_cold: 8.6 fF of wiring, 31.6 fF of devices and 5.0 fF of n-well (`doc/sizing-study.md`, round 4).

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
| area (GDS bounding box) | 44,850 um2 |
| wiring capacitance, all nets | 2,913 fF |
| LVS | 64 devices and 4 ports match |

## Building a candidate

`cells/rectifier/build.tcl` draws the cell named by `CELL` and prints one line `area_um2 = N` with the top cell's bounding box from Magic. For the sizing study it also takes `SIZING`, a Tcl file read in place of `cells/rectifier/sizing.tcl` that defines the same `sizing` namespace, and `OUT`, the folder that receives `OUT/mag/*.mag` and `OUT/gds/CELL.gds` (`build` by default). Both are taken relative to the folder the build is started from. For example:

```
CELL=rect8 SIZING=build/candidate/nf24.tcl OUT=build/candidate/nf24 \
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/rectifier/build.tcl
```

A candidate sizing file can source `cells/rectifier/sizing.tcl` and change one entry with `dict set sizing::cells rect8 ...`.

## Benches (not written yet)

The short bench and the admittance bench come with the next issue. The rules below come from the second review of the plan and must hold for them.

- The vout search keeps one set of devices. signoff keeps a sample's mismatch across `alterparam` and `reset`, and the bench checks it by printing one device's mismatch parameter at every step of the search and failing if it changes.
- The start profile must let every node rise from the start. A tt profile scaled by k keeps the stage steps alike, so only the last nodes gain charge (in the ss_cold schematic run of `doc/sizing-start.md`, vout rose 1.85 mV per 200 cycles while s4 rose 9 uV). The bench scales a profile whose steps grow from vin to vout, such as the steady state less a quarter-sine deficit.
- The printed vout is the mean vout over the first compared window of the highest start that counted as rising, not the start itself. If no start rose, the bench prints 0 V.
