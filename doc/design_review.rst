Design review findings
======================

Every finding of the design reviews of the plan, and every review case filed against it, has a test or a run in this project that covers it. Where that test or run needs a part that is not built yet, the part's open item stands in ``signoff/pending``, which every ``make test`` prints. So far the rect8 and rect16 layouts, their netlists, the sizing script, the sizing study and the drc, lvs, pex and area8 checks are built. There are no benches yet, and no rect8_nvt, primitives or chopper amplifier.

.. list-table::
   :header-rows: 1
   :widths: 6 22 36 36

   * - id
     - finding
     - covered by
     - status
   * - R1
     - mismatch rows judged at tt only
     - the signoff report of ``signoff/rectifier.toml`` gives values at tt, ss_cold and ff_hot for every plain binding row
     - open: no rectifier bench yet, so no spec row has values (``rectifier:spec:vout8`` and the other spec rows)
   * - R2
     - CI could not fit its time
     - ``.ci/run`` on a clean clone under ``/usr/bin/time``, with the CPU total and per-bench seconds in the closing note of each landing
     - open: without benches the timing covers builds, checks and unit tests only
   * - R3
     - lower bound of the short bench not proven
     - step-convergence run in the study notes, and a bench test that starts above the steady state and must not count as rising
     - open: the short bench is not written (``rectifier:spec:vout8``, ``study:step_convergence``). For the held runs of the sizing study, ``make sizing-check`` on b14p28 and b14p26 measured the change at a four times finer step with a ten times tighter reltol and at a ten times tighter reltol alone, both within 0.1 nA of the study's 80 steps a cycle; 40 steps had read 0.22 nA low, and a four times finer step at the study's reltol read 0.64 nA low on rect8 (``doc/sizing-study.md``, "Second simulations")
   * - R4
     - long-run cross-check circular
     - ``make bracket`` at ss_cold, ff_hot and the lowest tt sample, with its figures in the study notes
     - open: there is no bench and no long run (``study:bracket``)
   * - R5
     - lvt fault could not be caught
     - the signoff faults check passes for lvt_retyped_vout8 and lvt_retyped_vout16
     - open: the faults need passing vout8 and vout16 rows, which have no bench (``rectifier:faults:lvt_retyped_vout8``, ``rectifier:faults:lvt_retyped_vout16``). ``tests/rectifier.test`` (tile-device-type) holds the layout to the device type of the sizing, and the patch applies to the chosen sizing (``tests/faults/lvt_retyped.patch``)
   * - R6
     - wildcard pending rows hide regressions
     - ``signoff lock`` in ``make test``, and the test driver fails when ``signoff/pending`` holds a wildcard row for a block with a layout (``tests/driver.tcl``, ``driver::wildcardRows``)
     - covered for the rectifier, whose rows are listed item by item
   * - R7
     - Cp budget sized against rect8
     - ``tclsh cells/rectifier/sizing.tcl`` prints the budget of 0.5 pF per tile (``tests/sizing.test``), and the sizing study gives cp16 for every candidate it ran, and ranks any candidate over 1.0 pF behind every one within it (``doc/sizing-study-table.md``, test study-rank-6.2)
     - covered by the study: the chosen sizing reads 0.990 pF at ff_hot, its worst corner, from an unsettled run; b14p28 read 1.002 pF there and ranks behind it. The cp16 row itself waits for the bench (``rectifier:spec:cp16``)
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
     - bench test with the deficit largest in the middle, and the chosen shape rising at every node at ss_cold; the sizing study's held voltage
     - partly covered: the sizing study holds vout at 1.2 V and at 1.25 V for every candidate, so the margin left for the deficit can be read off ``doc/sizing-study-table.md``: for the chosen sizing (b14p26, round 4) rect16 delivers 12.68 nA at 1.2 V and 12.03 nA at 1.25 V, a steady state near 1.23 V and room for a deficit of about 30 mV. The bench tests wait for the short bench (``rectifier:spec:vout8``)
   * - R12
     - mismatch samples can't all rise from the one tt point
     - vout8_mc and vout16_mc measured in CI with every sample's result printed, and the chosen way recorded with its figures
     - open: no bench yet (``rectifier:spec:vout8_mc``, ``rectifier:spec:vout16_mc``)
   * - R13
     - the settling rule passed unsettled runs
     - ``tests/study.test``: study-settle-1.1 to 1.8 (just inside and just past the 1 % and floor limits), study-parse-2.1 and study-parse-2.2 (vin and vout currents agree while inner holds drift, which must not count)
     - covered
   * - R14
     - cp16 judged at a corner that hardly moves it
     - the sizing study gives cp8 and cp16 at tt, ss_cold and ff_hot for every candidate with all its jobs (``doc/sizing-study-table.md``)
     - covered by the study for the four complete candidates, the chosen one among them (0.935, 0.965 and 0.990 pF); at 80 steps a cycle ff_hot gives the highest cp16 of each, and b14p28 ranks behind b14p26 for its 1.002 pF there. The tt and ff_hot runs behind these do not settle, and Cp is read from their last round (``doc/sizing-study.md``, "What was not run"). The rows wait for the bench (``rectifier:spec:cp8``, ``rectifier:spec:cp16``)
   * - R15
     - the Rp and Cp check could not pass at the tile's Q
     - ``tests/study.test``: study-fundamental-3.6 to 3.8 run the study's fundamental lines on a plain R parallel C at Q 660 and Q 2400
     - covered for the study: on its grid of 80 points a cycle Cp and Rp are within 1 % at both. On the former grid of 40 points Rp read 1.2 % high at Q 2400 (study-fundamental-3.7 was then a listed miss). The study reports Cp only. The admittance bench is not written (``rectifier:spec:cp8``)
   * - R16
     - ideal-source holds misread the delivered current
     - the sizing study holds every storage node and vout through 100 kOhm and reads each current from the resistor; ``make sizing-check`` repeats a held run with a four times finer step and a ten times tighter reltol and runs the tile free under its load, and the study table reports the rf-port DC current of each held rect16 run
     - covered: the free run moved vout in the predicted sense at 0.90 (b14p28) and 0.91 (b14p26) of the predicted rate; 320 steps a cycle with reltol 1e-6, and reltol 1e-6 alone, changed the held currents by at most 0.001 nA from 80 steps; 40 steps read up to 0.22 nA low, so the study runs at 80; 320 steps at reltol 1e-5 read 0.63 nA low on rect8, so a finer step is only a second simulation together with a tighter reltol (``doc/sizing-study.md``, "Second simulations")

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
     - not built yet. The bench must print one mismatch parameter per step and fail if it changes (``doc/rectifier.md``), open as ``rectifier:spec:vout8_mc``
   * - 3
     - a scaled steady-state profile can't make the inner nodes rise
     - yes: in the ss_cold schematic run of ``doc/sizing-start.md``, vout rose 1.85 mV per 200 cycles and s4 only 9 uV, less than the 19 uV that the step size alone moved the means
     - not built yet. The rule is in ``doc/rectifier.md``, open as ``rectifier:spec:vout8`` and ``study:step_convergence``
   * - 4
     - the bench can print a vout it has not proven
     - yes, by reading: the plan prints the start itself, and the lowest start when none rose
     - not built yet. The rule is in ``doc/rectifier.md``, open as ``rectifier:spec:vout8``
   * - 5
     - the amplifier's bias takes tens of milliseconds after power-up
     - yes, by reading: 5 GOhm and 5 pF give 25 ms
     - not built yet. The rule is in ``doc/chopper.md``, open as ``study:chopper_powerup``

How R6 is checked
-----------------

``signoff lock`` compares our copies of the locked files with the lock, and its last line must be ``LOCK PASS``. A run that finds no lock to compare against (``LOCK N/A``) counts as a failure. After the signoff runs, the test driver reads ``signoff/pending`` and fails if any row key with a ``*`` covers a block that has both a configuration in ``signoff/`` and a folder in ``cells/``. For example, ``rectifier:*`` fails once ``signoff/rectifier.toml`` and ``cells/rectifier/`` exist, while ``chopper:*`` is accepted until the chopper amplifier lands.
