Design review findings
======================

Every finding of the design reviews of the plan, and every review case filed against it, has a test or a run in this project that covers it. Where that test or run needs a part that is not built yet, the part's open item stands in ``signoff/pending``, which every ``make test`` prints. So far the rect8, rect16 and rect8_nvt layouts, their netlists, the sizing script, the sizing study, the operating points and held states, the short benches of rect8, rect16 and rect8_nvt (the free start and the held proof), and the drc, lvs, pex, area8, spec and faults checks are built, and so are the five primitive generators with nineteen cells through drc, lvs and pex, the ring check with its fault, and the four benches of the primitives' standard cells with their second checks. The chopper amplifier exists as a schematic (``cells/chopper/chopper_amp.spice``) with its amp bench (offset, supply rejection, gain and current), its static_clock fault and its powerup, headroom, ota and known-input runs; its layout and noise bench are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 36 36

   * - id
     - finding
     - covered by
     - status
   * - R1
     - mismatch rows judged at tt only
     - the signoff report of ``signoff/rectifier.toml`` gives values at tt, ss_cold and ff_hot, both band edges, for every plain binding row (vout8, cp8, vout16, cp16)
     - covered: every plain binding row of rect8 and rect16 has values at tt, ss_cold and ff_hot, both band edges, in every CI run (``doc/rectifier.md``, "Figures")
   * - R2
     - CI could not fit its time
     - ``.ci/run`` on a clean clone under ``/usr/bin/time``, and the ngspice CPU-s that each bench run prints in its note, in ``doc/rectifier.md`` and the closing note of each landing
     - covered for this landing: ``.ci/run`` on a clean clone of 06132ae (2026-12-24, third session, with the primitives' benches and a few short side runs beside it) took 5,056 CPU-s (84.3 CPU-minutes), 24 min 44 s and 688 MB peak, with the held proofs of rect16 at 1,129 and 1,131 CPU-s and of rect8 at 156 and 157. The clean-clone run of be56af9 (second session, nothing beside it) took 4,843 CPU-s (80.7 CPU-minutes) and 23 min 54 s. Before that, ``.ci/run`` on a clean clone of e39fd06 took 4,363 CPU-s (72.7 CPU-minutes) and 21 min 50 s under ``/usr/bin/time -v`` with nothing beside it; one bench run took 7.6 to 26.6 ngspice CPU-s for the free starts, 123 and 124 for rect8's held proof and 1,032 and 1,046 for rect16's (``doc/rectifier.md``, "Figures" and "Budget"). On the slower machine of 2026-12-23 the clean-clone run of 419ee96 took 260 CPU-minutes (see R20)
   * - R3
     - lower bound of the short bench not proven
     - ``make floor`` (the free start with its step and reltol, a four times finer step, a ten times tighter reltol and both; the held proof at 80 steps and reltol 1e-5 against 320 steps and reltol 1e-6), the bench tests bench-sim-1.1 (a start 3 % above the stored point at every node, which must print 0 V) and bench-sim-1.4 (a held proof with the pumps started 1 mV above their stored levels, which must print 0 V), and the held-proof cases bench-held-7.1 to 7.29
     - covered: the free start's floors are in ``doc/rectifier.md`` ("Noise floor and time step"); the held proof's floors measured 0.00052 nA and 1.55e-9 V for rect8 (against 0.0006 nA and 2e-9 V used) and 0.00007 nA and 2.16e-10 V for rect16 (against 0.002 nA and 2e-6 V used; ``make floor``, 2026-12-24, whose run at 320 steps a cycle and reltol 1e-6 counted the same first pair and printed the same 1.2029 V). bench-sim-1.1 and 1.4 print 0 V
   * - R4
     - long-run cross-check circular
     - ``make bound``: long held runs of rect8 and rect16 at ss_cold and 860 MHz at the held proof's bound and as far above the held state, against the held states of ``make op``; one free run of rect8 under its load from its held state; ``make bracket``'s free runs of 100 us on the b14p26 tile
     - covered at ss_cold: rect8 prints 1.5594 / 1.5594 V and rect16 1.2029 / 1.2031 V, 3.1 % and 1.6 % under their held states of 1.6094 and 1.2229 V; the long held runs at the bound deliver more than the load (17.99 against 15.59 nA, 12.65 against 12.03 nA), and at the held state plus D less (14.54 against 16.59 nA, 12.11 against 12.43 nA), so neither bench exceeds the run from above, and both lie within 5 % of the state from below. The free run of rect8 from its held state ended 0.08 % under it. Open for the mismatch samples (about 27 % and 54 % under the tt point, the price of the CI budget), for the lowest tt sample, whose pair is not run, and at ff_hot, whose pair was made on the b14p26 tile (``study:bracket``)
   * - R5
     - lvt fault could not be caught
     - the signoff faults check of lvt_retyped_vout8 and lvt_retyped_vout16
     - covered: both faults are caught in the clean-clone run of this landing (e39fd06, 2026-12-24: all twelve runs under the patch printed 0 V). Under the patch the stored points and held states name the lvt sizing, so the bench prints 0 V from short runs; the catch rests on the bench's refusal of a state made for other sizes (``doc/rectifier.md``, "Faults")
   * - R6
     - wildcard pending rows hide regressions
     - ``signoff lock`` in ``make test``, and the test driver fails when ``signoff/pending`` holds a wildcard row for a block with a layout (``tests/driver.tcl``, ``driver::wildcardRows``)
     - covered for the rectifier, whose rows are listed item by item
   * - R7
     - Cp budget sized against rect8
     - ``tclsh cells/rectifier/sizing.tcl`` prints the budget of 0.5 pF per tile (``tests/sizing.test``), and the sizing study gives cp16 for every candidate it ran, and ranks any candidate over 1.0 pF behind every one within it (``doc/sizing-study-table.md``, test study-rank-6.2)
     - covered by the study: every round-5 candidate has cp16 at tt, ss_cold and ff_hot (``doc/sizing-study-table.md``); the chosen b12p30k reads 0.907, 0.929 and 0.962 pF there. The CI bench reads cp16 0.9061, 0.9294 and 0.9507 pF at tt, ss_cold and ff_hot (860 MHz), met
   * - R8
     - long runs did not fit an issue or memory
     - peak memory and CPU time of ``make settle`` in the study notes
     - covered: ``make settle`` records each run's ngspice CPU and peak memory (rect16 to 200 us: 8,804 and 9,013 CPU-s at 247 MB; rect8: 5,333 and 4,133 CPU-s at 139 MB; rect8_nvt, in the second session of 2026-12-24: 1,242 and 1,197 CPU-s at 41 MB; ``doc/rectifier.md``, "Start-up"); rect16's start-up misses the 200 us stretch row (``study:settle``)
   * - R9
     - primitives configuration could never pass
     - signoff run of the primitives configuration
     - covered: ``signoff/primitives.toml`` holds the locked table with a binding row per generator, and its lock, drc, lvs, pex, spec and faults checks run in every ``make test``. The four benches of ``cells/primitives/benches/`` measure tg_ron, mirror_error and mim_ratio at tt, ss_cold and ff_hot and pair_offset_mc and mirror_error_mc over 30 samples at tt on the extracted cells, and all five rows pass (86.12 kOhm, 2.873 mV, 0.226 %, 2.896 % and 0.099 % at their worst; ``doc/primitives.md``, "Figures"), after the transmission gate was widened to 32 um / 64 um, both devices together as the review's note on tg_ron asks (three recorded sizes in ``doc/primitives.md``, "Transmission gate"); no primitives row stands in ``signoff/pending``, so the run ends ``SIGNOFF PASS`` (``make test`` on 97a43d6, and the clean-clone ``.ci/run`` of each later commit of this issue). Each figure's second check runs in ``make primitives-checks`` (``doc/primitives.md``, "Second checks"), and the bench code's tests are ``tests/primitive_benches.test``
   * - R10
     - chopper amplifier without DC bias or output common mode
     - power-up run of chopper_amp in the study notes, and the amp bench solving its own operating point
     - covered on the schematic: rst ties the virtual grounds to vgb and both stages' outputs and common-mode nodes to their bias, the amp bench starts from the operating point that ngspice solves with rst high and no ``.ic``, and ``make powerup`` (vdd from 0 V in 10 us, every capacitor empty) settles within 10 uV at the input 140 to 180 us after rst falls at tt, ss_cold and ff_hot (``doc/chopper.md``, "Power-up")
   * - R11
     - a start deficit largest in the middle makes vout fall
     - bench test bench-sim-1.2 (a start below the stored point by a half-sine largest in the middle of the chain, which must print 0 V), and the bench's own parabola in every CI run, whose note prints the least rise of each pair
     - covered: bench-sim-1.2 prints 0 V at tt; the parabola rises at every node in every corner and sample run of the free start (least rises in ``doc/rectifier.md``, "Counts"), and at ss_cold the held proof takes the same parabola off its hold sources
   * - R12
     - mismatch samples can't all rise from the one tt point
     - vout8_mc and vout16_mc in every CI run, with every sample's value in the signoff report, and the way chosen for the samples in ``doc/rectifier.md``
     - covered: the samples start from the tt point less 1.0 V (rect8) or 2.8 V (rect16) and run 130 cycles; in the clean-clone run of this landing every one of the 60 runs of each cell proved a bound in its first pair (least rises 260 and 204 uV against floors of 100 and 120 uV; lowest vout 2.7664 and 2.3650 V). Of the trials, 95 cycles left two rect16 samples at 960 MHz unproven, and 100 cycles at 0.6 V one rect8 sample (``doc/rectifier.md``, "Mismatch samples")
   * - R13
     - the settling rule passed unsettled runs
     - ``tests/study.test``: study-settle-1.1 to 1.8 (just inside and just past the 1 % and floor limits), study-parse-2.1 and study-parse-2.2 (vin and vout currents agree while inner holds drift, which must not count)
     - covered
   * - R14
     - cp16 judged at a corner that hardly moves it
     - the sizing study gives cp8 and cp16 at tt, ss_cold and ff_hot for every candidate with all its jobs (``doc/sizing-study-table.md``)
     - covered by the study for round 5: ff_hot gives the highest cp16 of every candidate, 0.03 to 0.06 pF over ss_cold, and decides the Cp margin (``doc/sizing-study.md``, round 5). The rows are measured by the bench in CI at every corner: cp16 0.9061, 0.9294 and 0.9507 pF, cp8 0.4428, 0.4608 and 0.4689 pF at most, both met
   * - R15
     - the Rp and Cp check could not pass at the tile's Q
     - ``tests/bench.test``: bench-admittance-3.1, 3.2 and 3.6 run the bench's own fundamental lines on a plain R parallel C at Q 1,300, at the Q of rect16 and at Q 6 at rect8's reltol of 1e-5; 3.7 to 3.9 the same at rect16's reltol of 1e-4; 3.3 gives the sign of an inductor
     - covered at reltol 1e-5 (rect8's free start and both held proofs): within 1 % at Q 1,300, at rect16's Q and at Q 6, and the inductor's Cp is negative. Not covered for rect16's free start, which runs at 1e-4 since issue 11 to fit the CI budget: Cp is within 1 % (3.9) but Rp is not (3.7 and 3.8, listed misses in ``tests/misses``); Rp gates no binding row, and its weakness stands as ``study:rp_high_q``
   * - R16
     - ideal-source holds misread the delivered current
     - the sizing study holds every storage node and vout through 100 kOhm and reads each current from the resistor; ``make sizing-check`` repeats a held run with a four times finer step and a ten times tighter reltol and runs the tile free under its load, and the study table reports the rf-port DC current of each held rect16 run
     - covered: the free run moved vout in the predicted sense at 0.90 (b14p28) and 0.91 (b14p26) of the predicted rate; 320 steps a cycle with reltol 1e-6, and reltol 1e-6 alone, changed the held currents by at most 0.001 nA from 80 steps; 40 steps read up to 0.22 nA low, so the study runs at 80; 320 steps at reltol 1e-5 read 0.63 nA low on rect8, so a finer step is only a second simulation together with a tighter reltol (``doc/sizing-study.md``, "Second simulations")
   * - R17
     - held runs read low before the pump nodes settle
     - the long held runs of the sizing study (``hold::measure_long``) and the held states of ``make op`` (``op::held``: every inner hold within 0.002 nA, vout's hold within 0.002 nA of the load's current, pumps moving less than 3 uV a window of 250 cycles); the held proof of the bench, which starts the pumps 0.2 mV low and voids a pair in which a pump falls; tests study-pump-1.9 to 1.13, study-reading-1.14 to 1.20, op-held-9.1 to 9.6 and bench-held-7.1 to 7.29
     - covered: the held states of rect8 (1.6094 V) and rect16 (1.2229 / 1.2231 V) settled in 3 and 4 rounds of 4,500 cycles; the free run of rect8 from its held state ended 0.08 % under it, which closes ``study:held_vs_free``
   * - R18
     - the held proof could not prove vout16 within its cap
     - held-proof runs in CI with their CPU in the note; the floor run in the notes
     - covered for the proof and its floors, over the plan's cap (``study:held16_cap``): three attempts from held states settled at the bench's deficit counted their first pair at 37 / 33, 20 and 11 windows with the pumps 0.2, 0.1 and 0.05 mV low, so only a start under the few tenths of a millivolt asked here would fit 300 CPU-s (``doc/rectifier.md``, "rect16's held proof against its cap"). rect16 proves 1.2029 / 1.2031 V in the clean-clone run, its first pair that counts 34 / 39 of 41 (42 windows); a run took 1,032 and 1,046 CPU-s there (3,076 and 3,231 CPU-s in the clean-clone run of 419ee96 on the slower machine of 2026-12-23) against the plan's 300, because the pumps settle over 4,000 to 5,000 cycles. the floors were measured for both cells (see R3)
   * - R19
     - the bracket's 5 % rule cannot pass where the deficit is large
     - ``study:bracket`` restated with the held bound; the samples' figures in the notes
     - covered at ss_cold (see R4); the samples' coarser bound stays a listed miss in ``study:bracket``, now coarser than before (1.0 and 2.8 V under the tt point), because the CI budget needed their runs short
   * - R20
     - the caps let CI exceed 240 CPU-minutes
     - ``.ci/run`` under ``/usr/bin/time`` in each closing note, against the table's sum; the budget table of ``doc/rectifier.md``
     - covered on the machine of the final run, not on a slower one: ``.ci/run`` on a clean clone of e39fd06 took 4,363 CPU-s (72.7 CPU-minutes) and 21 min 50 s with nothing beside it, and the budget table's sum at its caps is 147 CPU-minutes (``doc/rectifier.md``, "Budget"). On the slower machine of 2026-12-23 the clean-clone run of 419ee96 (rect16's free start still at reltol 1e-5, side runs on the machine) took 260 CPU-minutes, over the plan's 200; the caps are set from one machine's run and hold only on one as fast
   * - R21
     - rect16 meets its rows by 2 %
     - the margin study, round 5 of ``doc/sizing-study.md`` and ``doc/sizing-study-table.md``, the held states of ``make op`` and the signoff figures of vout16 and cp16
     - partly covered: the chosen b12p30k (stacked storage) holds cp16 within 0.97 pF at every corner of the study's runs and of CI (cp16 at most 0.9600 pF, at ff_hot and 860 MHz in the clean-clone run of e39fd06), and its held steady state at ss_cold is 1.2229 V, 1.9 % over the row; the 10 % margin is out of reach after three attempts (``doc/sizing-study.md``, "Why the margin is out of reach"), and the row stands in ``signoff/pending`` as ``study:margin16``
   * - R22
     - the offset could be read before the loop settles from rst
     - amp bench tests (two groups that agree and two that don't); the power-up run's settling time in the design notes
     - covered: chopbench-2.3 to 2.6 (groups 0.98 and 1.02 uV apart at the input, each in both orders; the second pair prints vdd over the gain), and the amp bench's counts (25 periods of settling after 5 of rst) rest on ``make powerup``, whose slowest corner came within 1 uV 13 periods after rst (``doc/chopper.md``, "Benches" and "Power-up"); over the 30 samples of the schematic run the two groups differed by 0.26 uV at most
   * - R23
     - static_clock was caught by a rail, not by the offset
     - the fault's 30 samples, each printing its figure with its sign beside the sign of its pair offset
     - covered on the schematic: ``tests/faults/static_clock.patch`` ties only the three choppers' gates, and signoff's faults check ran offset_mc's 30 samples under it, every one failing the row (least printed figure 3,356 uV); ``make chopper-fault`` lists each sample's signed offset beside its input pair's threshold mismatch from the ota bench, with the signs agreeing in 24 of 30 (``doc/chopper.md``, "Fault"). The layout's half of the patch comes with the layout
   * - R24
     - no run joins mismatch with the corners where the residual offset is largest
     - the crossing table of chopper_amp (``make crossings``, offset and PSRR over the same 30 seeds at ss_cold and ff_hot)
     - open: the schematic misses offset_mc over 30 seeds at ss_cold and at ff_hot (``chopper:spec:offset_mc``); PSRR over those seeds and the other crossings wait for the layout (``study:chopper_crossings``)
   * - R25
     - the second simulation ran the same arithmetic twice
     - the make target of the known-input checks, its figures in the design notes
     - partly covered: ``make known-input`` on one mismatch sample reads +19.84 uV for +20 uV at the bridge, -19.96 uV for its reversal and 60.03 dB for 10 uV at 1 kHz without ripple, and a four times finer step with reltol 1e-4 moves the offset by 0.17 uV; the same run moves the sample's rejection by 2.38 dB (108.24 to 110.62 dB) against the 1 dB asked, so the item stays open as ``study:chopper_known_input`` (``doc/chopper.md``, "Known inputs"). The tests chopbench-7.1 to 7.6 run the same deck copies on a stand-in cell
   * - R26
     - the amp's cap could not hold its run
     - the amp runs' CPU-s in the signoff notes and the closing note, against the table
     - covered on the schematic: one amp run, rerun alone from signoff's deck under ``/usr/bin/time`` (``make chopper-cost``), took 36.2 to 50.7 CPU-s at tt, ss_cold and ff_hot against the cap of 60, with 162 clock periods at 50 kHz (the offset groups, two ripple periods and the gain step) and 200 steps a period (``doc/chopper.md``, "Cost"); the static_clock runs take the whole bench, over the plan's 30 CPU-s for them; the extracted netlist's runs come with the layout

Second review of the plan
-------------------------

Five cases were filed against the plan from a reading of it, with nothing simulated. Each was checked against the plan and the parts built so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - part
     - holds for the plan
     - where it stands
   * - 1
     - chopper amplifier with no DC feedback, so mismatch drives the OTA to a rail
     - yes, by reading: nothing sets the OTA's differential DC output
     - covered on the schematic: the output chopper sits between the first stage and an integrating second stage and the outputs return through CHfb and Cfb, so the loop holds the OTA's differential DC output; all 30 samples of the schematic run read their offset within 7.6 uV and their ripple (at most 116 mV peak to peak, an OTA offset of 3.7 mV) around the output common mode, where an OTA at a rail would read millivolts (``doc/chopper.md``)
   * - 2
     - the vout search draws new mismatch at each reset
     - the plan relies on signoff, whose manual says a run keeps its sample's mismatch across ``alterparam`` and ``reset``; not run here
     - does not arise: the free start runs once per sample with no search, ``alterparam`` or ``reset``, and the held proof runs only at ss_cold, on corners, from a stored held state with no correction within the run; ``make op`` corrects its held rounds with a new ngspice run each, outside CI, on corners only
   * - 3
     - a scaled steady-state profile can't make the inner nodes rise
     - yes: in the ss_cold schematic run of ``doc/sizing-start.md``, vout rose 1.85 mV per 200 cycles and s4 only 9 uV, less than the 19 uV that the step size alone moved the means
     - covered: the bench starts from the stored point less a parabola largest at vout, and counts a pair only when every pump and storage node rises by more than the floor; bench-sim-1.2 (a deficit largest in the middle) prints 0 V
   * - 4
     - the bench can print a vout it has not proven
     - yes, by reading: the plan prints the start itself, and the lowest start when none rose
     - covered: the free start prints the mean vout of the first window of the first pair that counts, and the held proof vout's mean in the first window of the first pair that counts, or 0 V; bench-sim-1.1 (a start above the steady state), bench-sim-1.3 (a point made for other sizes), bench-sim-1.4 (a held proof with its pumps started high), bench-held-7.24 (a held state for other sizes) and bench-free-8.2 print 0 V
   * - 5
     - the amplifier's bias takes tens of milliseconds after power-up
     - yes, by reading: 5 GOhm and 5 pF give 25 ms
     - covered on the schematic: rst ties the virtual grounds to their bias for the first 5 clock periods, so the switched-capacitor bias never has to pull them in, and ``make powerup`` settles within 10 uV 140 to 180 us after rst falls (see R10)

How R6 is checked
-----------------

``signoff lock`` compares our copies of the locked files with the lock, and its last line must be ``LOCK PASS``. A run that finds no lock to compare against (``LOCK N/A``) counts as a failure. After the signoff runs, the test driver reads ``signoff/pending`` and fails if any row key with a ``*`` covers a block that has both a configuration in ``signoff/`` and a folder in ``cells/``. For example, ``rectifier:*`` fails once ``signoff/rectifier.toml`` and ``cells/rectifier/`` exist, while ``chopper:*`` was accepted until the chopper amplifier's netlist landed; its rows are now listed one by one.
