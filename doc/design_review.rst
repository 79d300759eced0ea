Design review findings
======================

Every finding of the design reviews of the plan, and every review case filed against it, has a test or a run in this project that covers it. Where that test or run needs a part that is not built yet, the part's open item stands in ``signoff/pending``, which every ``make test`` prints. So far the rect8 and rect16 layouts, their netlists, the sizing script, the sizing study, the operating points and short benches of rect8 and rect16, and the drc, lvs, pex, area8, spec and faults checks are built. There is no rect8_nvt, no primitives and no chopper amplifier yet.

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
     - covered for this landing: one bench run took 32 to 43 ngspice CPU-s for rect8 and 74 to 109 for rect16 in the last two signoff runs, inside the caps of 60 and 120, and ``make signoff`` took 139 and 143 CPU-minutes; ``.ci/run`` on a clean clone of e3a0c4d took 8,371 CPU-s (140 CPU-minutes) and 25 min 9 s, with two ``make op`` searches running beside it; the run of the final commit is in the closing note
   * - R3
     - lower bound of the short bench not proven
     - ``make floor`` (the bench at ss_cold with its step and reltol, a four times finer step, a ten times tighter reltol and both), and the bench test bench-sim-1.1 (a start 3 % above the stored point at every node, which must print 0 V)
     - covered: at ss_cold the finer step and the tighter reltol moved the window means by at most 63 uV (rect8) and 108 uV (rect16), under the floors of 100 and 120 uV; bench-sim-1.1 prints 0 V
   * - R4
     - long-run cross-check circular
     - ``make bracket``: two free runs of 100 us from below and above the stored point of rect8 at ss_cold and 860 MHz, with their ends in ``doc/rectifier.md``
     - partly covered, with a miss: rect8 at ss_cold and 860 MHz ran 100 us from 0.95 and 1.05 times a provisional point and ended at 1.5454 and 1.6392 V; the bench's 1.2888 V does not exceed the run from above but lies 16.6 % below the run from below, outside the 5 % (``study:bracket``). At ff_hot and 860 MHz the pair ran 20,000 cycles from 0.95 and 1.05 times the stored point and ended at 3.54101 and 3.54109 V; the bench's 3.4453 V lies 2.7 % below, inside the 5 % (doc/rectifier.md). The lowest tt sample was not run
   * - R5
     - lvt fault could not be caught
     - the signoff faults check of lvt_retyped_vout8 and lvt_retyped_vout16
     - covered for rect8: lvt_retyped_vout8 is caught, and the retyped tile falls from the stored points at every corner. lvt_retyped_vout16 stays open because vout16 fails at ss_cold without the patch (``rectifier:faults:lvt_retyped_vout16``)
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
     - open: ``make settle`` has not been run (``study:settle``)
   * - R9
     - primitives configuration could never pass
     - signoff run of the primitives configuration
     - open: the primitives are not built and their table is not locked yet (``primitives:*``)
   * - R10
     - chopper amplifier without DC bias or output common mode
     - power-up run of chopper_amp in the study notes, and the amp bench solving its own operating point
     - open: the chopper amplifier is not built (``chopper:*``, ``study:chopper_powerup``)
   * - R11
     - a start deficit largest in the middle makes vout fall
     - bench test bench-sim-1.2 (a start below the stored point by a half-sine largest in the middle of the chain, which must print 0 V at ss_cold), and the bench's own parabola at ss_cold in every CI run, whose note prints the least rise of each pair
     - covered: bench-sim-1.2 prints 0 V; rect8's parabola of 0.3 V at ss_cold rises at every node by 121 uV or more a pair. At rect16's ss_cold no height of the parabola up to vout rises by the floor within the run, so vout16 stays open (``rectifier:spec:vout16``)
   * - R12
     - mismatch samples can't all rise from the one tt point
     - vout8_mc and vout16_mc in every CI run, with every sample's value in the signoff report, and the way chosen for the samples in ``doc/rectifier.md``
     - covered: the samples start from the tt point less 0.3 V (rect8) or 1.6 V (rect16); in the clean-clone run of a4b2d27 all 60 runs of each cell proved a bound (vout8_mc at least 3.4663 V, vout16_mc at least 3.5653 V); with 0.8 V four rect16 samples of the stacked tile printed 0 V, which is why the deficit grew (``doc/rectifier.md``, "Figures")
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
     - ``tests/bench.test``: bench-admittance-3.1, 3.2 and 3.6 run the bench's own fundamental lines on a plain R parallel C at Q 1,300, at the Q of rect16 and at Q 6; 3.3 gives the sign of an inductor
     - covered: within 1 % at Q 1,300, at rect16's Q and at Q 6 on the bench's grid of 40 points a cycle, and the inductor's Cp is negative
   * - R16
     - ideal-source holds misread the delivered current
     - the sizing study holds every storage node and vout through 100 kOhm and reads each current from the resistor; ``make sizing-check`` repeats a held run with a four times finer step and a ten times tighter reltol and runs the tile free under its load, and the study table reports the rf-port DC current of each held rect16 run
     - covered: the free run moved vout in the predicted sense at 0.90 (b14p28) and 0.91 (b14p26) of the predicted rate; 320 steps a cycle with reltol 1e-6, and reltol 1e-6 alone, changed the held currents by at most 0.001 nA from 80 steps; 40 steps read up to 0.22 nA low, so the study runs at 80; 320 steps at reltol 1e-5 read 0.63 nA low on rect8, so a finer step is only a second simulation together with a tighter reltol (``doc/sizing-study.md``, "Second simulations")
   * - R17
     - held runs read low before the pump nodes settle
     - the long held runs of the sizing study (``hold::measure_long``): pumps started 0.3 mV low, read from cycle 4,000 on only once no pump node moves by more than 10 uV a window of 250 cycles, a reading with pumps still rising reported as a lower bound; tests study-pump-1.9 to 1.13 (rising, falling, just inside the floor, both orders) and study-reading-1.14 to 1.20; the baseline re-read of b14p26 in round 5 (``doc/sizing-study.md``)
     - covered for the study: every binding round-5 reading of rect16 settled with its pumps rising by at most 10.0 uV a window; the baseline reads 12.43 / 12.38 nA at 1.2 V, below the 12.68 / 12.69 nA of round 4's 700-cycle runs once the inner holds are within the floor. ``study:held_vs_free`` stays open until the held proof of the bench stands in ``make op`` and the bench
   * - R18
     - the held proof could not prove vout16 within its cap
     - held-proof runs in CI with their CPU, and the floor run in the notes
     - open: the held proof is not built yet (``rectifier:spec:vout16``)
   * - R19
     - the bracket's 5 % rule cannot pass where the deficit is large
     - ``study:bracket`` restated with the held bound
     - open: the held proof is not built yet (``study:bracket``)
   * - R20
     - the caps let CI exceed 240 CPU-minutes
     - ``.ci/run`` under ``/usr/bin/time`` in each closing note, against the plan's sum of 194 CPU-minutes
     - covered for this landing: ``.ci/run`` on a clean clone of a4b2d27 took 8,378 CPU-s (140 CPU-minutes) and 20 min 55 s; the rect16 free start took 67.8 to 103.2 CPU-s a run, over its cap of 70, and rect8 up to 44.5 against 40 (``doc/rectifier.md``, "Figures")
   * - R21
     - rect16 meets its rows by 2 %
     - the margin study, round 5 of ``doc/sizing-study.md`` and ``doc/sizing-study-table.md``, and the signoff figures of vout16 and cp16
     - partly covered: the chosen b12p30k (stacked storage) holds cp16 within 0.97 pF at every corner of the study's runs (0.961 pF at ff_hot) and delivers 12.52 nA at 1.2 V, 4.3 % over the load, short of the 13.2 nA; three attempts and the analysis are in ``doc/sizing-study.md``, "Why the margin is out of reach", and the row stands in ``signoff/pending`` as ``study:margin16``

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
     - not built yet. The rule is in ``doc/chopper.md``, open as ``chopper:spec:offset_mc``
   * - 2
     - the vout search draws new mismatch at each reset
     - the plan relies on signoff, whose manual says a run keeps its sample's mismatch across ``alterparam`` and ``reset``; not run here
     - does not arise: the short bench kept (the free start) runs once per sample with no search, ``alterparam`` or ``reset``. The soft-hold proof, which would correct its holds within a run, is measured outside CI only, on corners, with a second ngspice run in place of ``reset`` (``doc/rectifier.md``, "The soft-hold proof")
   * - 3
     - a scaled steady-state profile can't make the inner nodes rise
     - yes: in the ss_cold schematic run of ``doc/sizing-start.md``, vout rose 1.85 mV per 200 cycles and s4 only 9 uV, less than the 19 uV that the step size alone moved the means
     - covered: the bench starts from the stored point less a parabola largest at vout, and counts a pair only when every pump and storage node rises by more than the floor; bench-sim-1.2 (a deficit largest in the middle) prints 0 V
   * - 4
     - the bench can print a vout it has not proven
     - yes, by reading: the plan prints the start itself, and the lowest start when none rose
     - covered: the bench prints the mean vout of the first window of the first pair that counts, or 0 V; bench-sim-1.1 (a start above the steady state) and bench-sim-1.3 (a point made for other sizes) print 0 V
   * - 5
     - the amplifier's bias takes tens of milliseconds after power-up
     - yes, by reading: 5 GOhm and 5 pF give 25 ms
     - not built yet. The rule is in ``doc/chopper.md``, open as ``study:chopper_powerup``

How R6 is checked
-----------------

``signoff lock`` compares our copies of the locked files with the lock, and its last line must be ``LOCK PASS``. A run that finds no lock to compare against (``LOCK N/A``) counts as a failure. After the signoff runs, the test driver reads ``signoff/pending`` and fails if any row key with a ``*`` covers a block that has both a configuration in ``signoff/`` and a folder in ``cells/``. For example, ``rectifier:*`` fails once ``signoff/rectifier.toml`` and ``cells/rectifier/`` exist, while ``chopper:*`` is accepted until the chopper amplifier lands.
