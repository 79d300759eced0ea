# Design review findings

Every finding of the design review has a test or a run in this project that covers it. So far only the rect8 and rect16 layouts, their netlists, the sizing script and the drc, lvs, pex and area8 checks are built. There are no benches yet, and no rect8_nvt, primitives or chopper amplifier. Where the covering test or run needs something that is not built, its open item stands in `signoff/pending` and is printed by every `make test`.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | mismatch rows judged at tt only | the signoff report of `signoff/rectifier.toml` gives values at tt, ss_cold and ff_hot for every plain binding row | open, because there is no rect8 bench yet, so no spec row has values (`rectifier:spec:vout8`, `rectifier:spec:cp8` and the rest of the spec rows) |
| R2 | CI could not fit its time | `.ci/run` on a clean clone under `/usr/bin/time`, with the CPU total and per-bench seconds in the closing note of each landing | open, because without benches the timing covers builds, checks and unit tests only (`.ci/run` on a clean clone of 85a7fc6 took 19.3 s wall and 25.4 s CPU) |
| R3 | lower bound of the short bench not proven | step-convergence run recorded in the study notes, and a bench test that starts above the steady state and must not count as rising | open, because the short bench is not written (`rectifier:spec:vout8`, `study:step_convergence`). The schematic runs of `doc/sizing-start.md` already show the hazard: a 4x finer step moved the window means by up to 19 uV, more than the 6.5 to 11.5 uV rise of the middle nodes |
| R4 | long-run cross-check circular | `make bracket` at ss_cold, ff_hot and the lowest tt sample, with its figures in the study notes | open, because there is no bench and no long run (`study:bracket`) |
| R5 | lvt fault could not be caught | the signoff faults check passes for lvt_retyped_vout8 and lvt_retyped_vout16 | open, because the fault needs passing spec:vout8 and spec:vout16 rows to break, and neither has a bench (`rectifier:faults:lvt_retyped_vout8`, `rectifier:faults:lvt_retyped_vout16`). The build half was run: in a clone with `tests/faults/lvt_retyped.patch` applied, `make all` redrew rect8, `signoff extract` found 128 fingers of pfet_01v8 and none of pfet_01v8_lvt, and lvs passed against the patched netlist. `tests/rectifier.test` (tile-device-type) holds the layout to the device type of the sizing |
| R6 | wildcard pending rows hide regressions | `signoff lock` is one test of `make test`, and the driver fails when `signoff/pending` holds a wildcard row for a block with a layout (see below) | covered for the rectifier, whose rows are listed item by item |
| R7 | Cp budget sized against rect8 | `cells/rectifier/sizing.tcl` prints the budget of 0.5 pF per tile (tested in `tests/sizing.test`), and the sizing study table gives cp16 at ss_cold for every candidate | the budget is printed; the cp16 study is not run and rect16 has no bench (`rectifier:spec:cp16`, `study:sizing_cp16`) |
| R8 | long runs did not fit an issue or memory | peak memory and CPU time of `make settle` in the study notes | open, because `make settle` has not been run (`study:settle`) |
| R9 | primitives configuration could never pass | signoff run of the primitives configuration | open, because the primitives are not built and their table is not locked yet (`primitives:*` on the locked list) |
| R10 | chopper amplifier without DC bias or output common mode | power-up run of chopper_amp in the study notes, and the amp bench solving its own operating point | open, because the chopper amplifier is not built (`chopper:*` on the locked list, `study:chopper_powerup`) |

## How R6 is checked

`signoff lock` compares our copies of the locked files with the lock, and its last line must be `LOCK PASS`. A run that finds no lock to compare against (`LOCK N/A`) counts as a failure. After the signoff runs, the test driver reads `signoff/pending` and fails if any row key with a `*` covers a block that has both a configuration in `signoff/` and a folder in `cells/`. For example, `rectifier:*` fails once `signoff/rectifier.toml` and `cells/rectifier/` exist, while `chopper:*` is accepted until the chopper amplifier lands.

## Second review of the plan

Five cases were filed against the plan from a reading of it, with nothing simulated. Each was checked against the plan and the parts built so far. None of the affected parts is built yet, so each case is written into the description of its part and held open in `signoff/pending`.

| case | part | holds for the plan | where it stands |
|---|---|---|---|
| 1 | chopper amplifier with no DC feedback, so mismatch drives the OTA to a rail | yes, by reading: nothing sets the OTA's differential DC output | not built yet; rule in `doc/chopper.md`, open as `chopper:spec:offset_mc` |
| 2 | the vout search draws new mismatch at each reset | the plan relies on signoff, whose manual says a run keeps its sample's mismatch across `alterparam` and `reset`; not run here | not built yet; the bench must print one mismatch parameter per step and fail if it changes (`doc/rectifier.md`), open as `rectifier:spec:vout8_mc` |
| 3 | a scaled steady-state profile can't make the inner nodes rise | yes: in the ss_cold schematic run of `doc/sizing-start.md`, vout rose 1.85 mV per 200 cycles and s4 only 9 uV, less than the 19 uV the step size alone moved the means | not built yet; rule in `doc/rectifier.md`, open as `rectifier:spec:vout8` and `study:step_convergence` |
| 4 | the bench can print a vout it has not proven | yes, by reading: the plan prints the start itself, and the lowest start when none rose | not built yet; rule in `doc/rectifier.md`, open as `rectifier:spec:vout8` |
| 5 | the amplifier's bias takes tens of milliseconds after power-up | yes, by reading: 5 GOhm and 5 pF give 25 ms | not built yet; rule in `doc/chopper.md`, open as `study:chopper_powerup` |
