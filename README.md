# nanotagcells

nanotagcells holds the analog front end of a batteryless UHF strain-sensor tag on SKY130. The first block is the rectifier tile rect8, an eight-stage RF charge-pump rectifier-multiplier built from diode-connected pfet_01v8_lvt devices and cap_mim_m3_1 capacitors. It is drawn by our own Magic Tcl generators in `lib/` and `cells/rectifier/` and described by a hand-written netlist. rect16 is two rect8 tiles abutted on one rf bus, and rect8_nvt the same tile on native nfet_03v3_nvt diodes. The layout primitives (transmission gate, common-centroid pair, cascode mirror, MiM array and guard ring) come next, with the ring check that proves every analog cell sits in a closed guard ring. The chopper amplifier is built from them after their benches; the hand-over views, the limiter, the reference and the top-level tile follow.

## Building and testing

Both commands are run from the repository root with `PDK_ROOT` pointing at the PDK (the folder that holds `sky130A`).

```
make         # builds every layout, netlist and view from source into build/
make test    # runs every test and every signoff configuration
```

`make test` ends with a line `N passed, N failed`. Before it, the verdict of every signoff run and the contents of `signoff/pending` are printed. CI runs `.ci/run`, which installs what it needs and then runs `make test`.

## Tools

| tool | version |
|---|---|
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| KLayout | 0.30.8 |
| Tcl (tclsh, tcltest) | 8.6.16, tcltest 2.5.9 |
| GNU Make | 4.4.1 |
| signoff | 1.6c |
| sky130A PDK | open_pdks 1.0.493, sky130_fd_pr afc63d29 |

The versions are those reported by the tools installed on the development machine. The project also needs `signoff`, which judges what we build against the locked specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Status

rect8 is sized by the sizing study on extracted tiles at ss_cold (`make sizing-study`, `doc/sizing-study.md`): 12 fingers of 3 um, 30 um pump capacitors with their bottom plate on rf, and 30 um storage capacitors stacked as a cap_mim_m3_1 under a cap_mim_m3_2 (candidate b12p30k, sizing keys `store_stack 1` and `pump_stack 0`). The short benches (`cells/rectifier/benches/bench.tcl`) run in every `signoff run signoff/rectifier.toml` on the extracted rect8 and rect16 at tt, ss_cold and ff_hot, both band edges, and on 30 mismatch samples at tt: a free start from the operating points that `make op` stores in `cells/rectifier/op/` at tt, ff_hot and for the samples, and at ss_cold the held proof from the held states stored there. The last clean-clone run of `.ci/run` ended `SIGNOFF PASS` for the rectifier (e39fd06, 2026-12-24): the held proof prints vout16 1.2029 V at ss_cold, 0.24 % over the 1.2 V row, and rect16's held state there is 1.2229 V, 1.9 % over it and short of the plan's 10 % margin (`study:margin16`). rect8_nvt, the same generator on native nfet_03v3_nvt diodes (4 fingers of 3 um at L 0.6 um, `make nvt-study`), runs the free start at all three corners and meets its stretch rows vout8_nvt and cp8_nvt (`doc/rectifier.md`, "rect8_nvt"). The stretch rows rect8 misses and the study items stand in `signoff/pending`. The figures of the last signoff run are in `doc/rectifier.md`, "Figures"; the start-up figures of `make settle` and the corners that CI does not run (`make crossings`) are in its sections "Start-up" and "Crossings".

The primitive generators and their standard cells (`tgate`, `pair_n`, `mirror_p`, `mim_array`, with two more sizes of each) pass DRC, LVS and extraction in `signoff/primitives.toml`, whose ring check (`lib/checks/rings.tcl`) covers them and the three rectifier cells. The four benches in `cells/primitives/benches/` measure the standard cells after extraction in every signoff run, and all five rows pass (tg_ron, pair_offset_mc, mirror_error, mirror_error_mc, mim_ratio); `make primitives-checks` runs each figure's second check, the chopper's design inputs from these cells and the rows at the six crossings, outside CI. The figures, the runs that made them and the resized transmission gate are in `doc/primitives.md`. Further sizes for the chopper (long and extra-long pairs, the smallest and long-channel gates) pass the same checks.

The chopper amplifier `chopper_amp` exists as a schematic of primitive cells (`cells/chopper/chopper_amp.spice`): a long pfet input pair on cascoded nfet loads, the output chopper into an integrating second stage, the feedback chopper ahead of Cfb, switched-capacitor bias and common-mode feedback, and an rst input. `signoff/chopper.toml` holds the schematic to every row until the layout exists; its amp bench prints the offset, the supply rejection of a 1 kHz ripple, the gain error and the supply current at tt, ss_cold and ff_hot and over 30 samples, the fault `static_clock` is caught by offset_mc, and the run ends `SIGNOFF OPEN` with each row listed in `signoff/pending`. `make chopper-headroom`, `make powerup`, `make chopper-cost`, `make chopper-fault` and `make known-input` are its design runs outside CI, and `doc/chopper.md` gives the design and its figures.

## Layout

| folder | contents |
|---|---|
| `lib/` | the Magic Tcl package nanotagcells (devices, guard ring, MiM array, differential pair, current mirror, transmission gate) |
| `lib/checks/` | the ring closure check |
| `cells/rectifier/` | sizing, layout generator, netlists, benches, operating points and study scripts of the rectifier |
| `cells/primitives/` | sizes and netlists of the primitive cells, their build script, and their benches and second checks (`benches/`) |
| `cells/chopper/` | the chopper amplifier's netlist, its benches and its design runs (`benches/`) |
| `signoff/` | our signoff configurations, the locked limits files and `pending` |
| `tests/` | tcltest files, the test driver, known misses and fault patches |
| `doc/` | the review table (`design_review.rst`), design and study notes |

Everything generated goes to `build/`, which git ignores.
