Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases by
hand and reported only faults they could show. A second reading of the plan added cases S1 to S4.
This table keeps each finding with its severity, the fix, and the run that covers it. "Later" marks
a run that does not exist yet, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A trial one LSB below the canary's failure voltage at tt or ss_cold. The canary decays only
       through its own leakage, takes milliseconds, and every trial reads "hold".
     - serious
     - A stress load on the canary nodes, on only in HOLD, sized from the canary map. The first
       cut uses 3 nA on both nodes, mirrored from the bias.
     - Canary bench ``decision_us`` at every corner (0.75 to 2.84 us). rail_margin, and
       model_agreement at every corner (``model.rst``).
   * - R2
     - ss_cold, a failed trial followed by a higher one. The PMOS reset device at Vsg = VRAIL
       cannot rewrite the canary within one RESET cycle.
     - serious
     - NMOS bypass across the header, high-side access device to VRAIL and low-side to 0 V in RESET.
     - Canary bench ``reset_recovers`` at every corner. The bench judges recovery only after a
       flagged trial, so at tt, where the extracted set flags no trial one LSB below failure, it
       prints 0 and ``decision_us`` reads missing (``canary_decision_tt`` in
       ``signoff/pending``).
   * - R3
     - Code 63 (0.93 V) at VDD = 1.62 V. A pfet pair cannot take the input, and NMOS taps and an
       NMOS hold switch are nearly off.
     - serious
     - The OTA compares VSET with VRAIL / 2. Taps run from 0.150 to 0.465 V. hold_sw is a
       transmission gate.
     - ldo_loop at code 63 at ss_cold and sf_hot, with its settling and rail error figures.
   * - R4
     - fs_hot. The minimum pfet's threshold moves by about 170 mV, and one design-time trim cannot
       follow the skewed corners.
     - serious
     - Trim per die at 27 C, as the lowest code that puts the canaries 60 mV above the worst cell.
       The retention bench trims its own die.
     - rail_margin at sf_hot and fs_hot. The first cut misses it, because the canary drifts
       with temperature (see ``canary_map.rst``).
   * - R5
     - Three seeds at five corners. The canary spread is wider than the margin window.
     - serious
     - The per-die trim takes up the canary offset. The header is wide.
     - rail_margin over 5 corners and 3 seeds, and ``make retention-30`` at tt
       (``retention_30.rst``): 7 of 30 dice inside the window, because 21 store code 1 with no
       trial flagged.
   * - R6
     - Wake at ff_hot with a break-before-make, and sleep entry dumping the array's charge onto VRAIL.
     - serious
     - Make-before-break in the interface (two delay cells of overlap), 10 uA bleed and fast OTA
       for two cycles after the switch-over, OTA output clamp.
     - Retention ``varray_min_*`` after each switch-over, bit_errors at the hot corners.
   * - R7
     - A search with no failure is not flagged.
     - minor, not adopted
     - A dead comparator already ends in ``error`` (R10), and a search with no failure rightly
       stores code 1.
     - Controller testbench cases "no failure" and "stuck comparator" (``make logic``), and the
       logic bench's edge cases around the model (``controller.rst``).
   * - R8
     - The pass device sized for Vsg = VDD - 0.45 V needs W/L of 10^4 or more.
     - minor
     - Pass device sized for Vsg of 0.8 to 0.9 V, gate capacitance counted.
     - ldo_pm_sleep and ldo_pm_cal at every corner.
   * - R9
     - A 100 kOhm nulling resistor puts the calibration zero below crossover.
     - minor
     - Rz of about 50 kOhm.
     - ldo_pm_cal at every corner.
   * - R10
     - A comparator whose enable never arrives reads "hold" and gives code 1.
     - minor
     - The disabled comparator output is parked at "fail".
     - Controller testbench "stuck comparator", and the logic bench's two stuck comparators
       around the model. The circuit fault that cuts an enable is later.
   * - R11
     - First trial released before VRAIL reaches it, at 70 C.
     - minor
     - canary_rst held through the four start cycles.
     - Retention at the hot corners.
   * - R12
     - Sleep falls mid-search and the next sleep reuses an unverified code.
     - minor
     - The code is stored only after the sixth trial, and an abandoned search leaves the array
       on VDD.
     - Controller testbench cases for sleep falling mid-search and in the last trial, and the
       logic bench's sleep dropped after each cycle of a search and of a reuse.
   * - R13
     - Write at fs_hot with the cell at 1.98 V and the wordline at 1.8 V.
     - minor
     - The periphery in the benches runs on the corner's VDD.
     - Retention bit_errors at fs_hot.
   * - R14
     - A retention run of 10 to 14 minutes makes CI about 35 minutes.
     - minor
     - One ngspice process for the whole bench, coarse-to-fine butterflies, saved nodes only, and
       a 1e15 Ohm node shunt in the sequence transient. The retention run is still about three
       times the plan's 10 minutes (see ``failures.rst``), so the aim of 30 minutes for CI is missed.
     - CI's wall time, printed by ``.ci/run``.
   * - S1
     - tt, 27 C, a trial 0.40 V below the canary's failure voltage. The comparator flags only
       within 40 mV of convergence, so the high node must fall about 0.36 V within HOLD.
     - serious
     - The load sits on both nodes and is 3 nA. The low node stays at 0 V and the high node
       falls to within the offset of it, so a far trial is flagged in 0.23 to 0.28 us at every
       corner and no code offset is needed. The controller keeps a CODE_OFFSET parameter at 0.
     - Canary map, far-trial case at every corner. Canary bench ``decision_us``.
   * - S2
     - ngspice's default gmin of 1e-12 S and abstol of 1 pA swamp the cell's leakage, so the
       butterfly retention voltage reads about 77 mV high and rail_margin can pass falsely.
     - serious
     - Every bench whose figures rest on cell leakage sets gmin = 1e-18 S and abstol = 1e-17 A,
       and the open bench resistors are 1e18 Ohm (the loop bench uses abstol = 1e-15 A). One butterfly half of the nominal cell (Q forced, QB read) is the
       same to six digits at gmin 1e-18 and 1e-19, at tt 27 C (0.19 V) and at ss 0 C (0.15 V),
       while gmin 1e-12 moves QB by up to 4 mV at tt and by up to 80 mV at ss 0 C. In the canary
       bench a gmin of 1e-19 moved the failure voltages by at most 1.3 mV where ngspice converged.
     - Plain ngspice decks of one sram_cell at the three gmin values (schematic), and the canary
       bench at tt with gmin 1e-19.
   * - S3
     - The die calibrates at 0 C and later sleeps at 70 C on the stored code. The retention
       voltage rises with temperature and nothing tells the user to recalibrate.
     - serious
     - Still open. The controller reuses the stored code, as the plan says. The rule that the
       user must assert ``recal`` after a temperature change of more than a stated drift is not
       yet given, because the canary does not yet track temperature.
     - Later: a retention case that calibrates cold and holds hot.
   * - S4
     - ready is low while the array is already on VRAIL during the finish cycles, and an early
       wake lets the microcontroller access the array at the rail.
     - serious
     - New output ``array_ok``, high only while VARRAY is at VDD. It falls one cycle before
       ``to_rail`` rises and rises one cycle after it falls.
     - Controller testbench: sleep falling in each finish cycle, with a monitor on array_ok
       every cycle.

The first whole circuit was reviewed again from its netlists, benches, canary map and a
clean-clone CI run. The plan's canary, recalibration and CPU sections were rewritten from the
findings R15 to R22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * -
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - ff_hot, a die whose worst cell retains at 0.36 V at 70 C. A load copied from the bias
       current is constant while the pull-up's current triples every 25 K, so the canary falls
       125 to 140 mV from 27 C to 70 C, stores code 1 and loses 35 bits.
     - serious
     - The load is mirrored from four replica pull-ups held 0.12 V below VDD, and the header is
       four pull-up units, so both follow the pull-up (``canary_map.rst``, third attempt).
       Once the trim test stopped landing on the canary's saddle, the ff_hot samples stored
       codes 7 to 10, 17 to 50 mV above their worst cells at 70 C (``failures.rst``).
     - Canary bench ``vfail_code0_27c_mv``, ``vfail_code0_mv``, ``vfail_code15_27c_mv`` and
       ``vfail_code15_mv`` at every corner; rail_margin at every corner.
   * - R16
     - sf_hot, a die whose worst cell is near 0.20 V. Code 0 failing at 0.32 V trims the die to
       code 0, and the search stores a rail 150 to 163 mV above the worst cell.
     - serious
     - Code 0 fails at 183 to 264 mV at the corners on the nominal die. With mismatch (four
       seeds at 27 C) it stays under 0.31 V on tt, ss and sf, and misses on ff (349 mV) and fs
       (314 mV), both on seed 3.
     - Canary map with mismatch (``make canary-map``), rail_margin at sf_hot.
   * - R17
     - The fs die with the highest worst cell, searched at 0 C and held at 70 C. The stored code
       no longer consults the canaries, and the worst cell rises about 0.9 mV/K.
     - serious
     - The README states the rise after which ``recal`` must be asserted, and that recal acts at
       the next sleep entry.
     - ``make recal`` (``recalibration.rst``).
   * - R18
     - CI on two cores. The retention run took 34 to 45 CPU minutes and ran 16 times, about
       650 CPU minutes in all.
     - serious
     - The butterflies run as one DC analysis a pass and the trim as a bisection, which cut
       them from about 1,040 s to 90 s a run. The sequence transient still takes about
       1,000 s, so a run is 18 to 30 CPU minutes against the plan's 4 to 5, and CI takes
       370 to 456 CPU minutes. Bypass, a larger step limit, a looser abstol and Gear
       integration each save at most a fifth or cost more. Cheaper clock and periphery edges
       saved a tenth of the time points and no measurable CPU. With a breakpoint at every edge
       the sequence cannot fall far below 8,000 time points, so the budget needs a clock that
       stops while the controller waits and a canary that decides in fewer HOLD cycles, both
       changes to the plan (``retention_profile.rst``). The clean-clone CI run that added the
       model, the logic bench and the flow took 235 CPU minutes and 2,189 s on 8 cores, with the
       same retention figures in half the CPU time of the run before, so the cost moves with the
       machine. Two cores still cannot carry CI. Not met.
     - ``.ci/run`` prints each bench's minutes and its own wall time. ``retention_time`` in
       ``signoff/pending``.
   * - R19
     - ss_cold, a trial one LSB below failure. The replica load is 15 to 20 times smaller than
       at sf_hot, so no flag can arrive within HOLD.
     - serious
     - The speed rule binds one LSB below failure at ff_hot and fs_hot and two LSB below at tt.
       Elsewhere a late flag moves the code toward code 1.
     - Canary bench ``decision_us`` and ``decision_2lsb_us`` at every corner; the row
       ``canary_decision`` of ``signoff/canary_set.toml`` on the extracted set.
   * - R20
     - tt, mismatch sample 3 of the retention bench, 4 of 512 reads wrong.
     - serious
     - The cell margin bench finds wide write and read margins at every corner in three samples
       (``cell_margin.rst``), so the cell is unchanged. The wrong reads of the retention bench
       move with its solver settings. One of them, on ff_hot sample 2, is a cell that flipped
       while the hard-switched act_sw lifted VARRAY to VDD in under a nanosecond. A slow wake was
       tried, and the transient's long steps between breakpoints then rang and lost every bit
       of a die, so the cell nodes' time steps must be controlled first (``failures.rst``).
       Not fixed.
     - ``cell_margin`` rows at every corner with three samples; bit_errors.
   * - R21
     - fs_hot, and one ff_hot sample. The butterfly DC analyses fail in source stepping.
     - serious
     - One DC analysis a pass from a forced written state, gmin stepping in large steps, no node
       shunt in the DC analyses (``retention_profile.rst``).
     - Every retention run completing in CI.
   * - R22
     - tt. leak_ratio reads negative, because the forced supply node also carries the switches'
       leakage from VDD.
     - minor
     - A 0 V source between VARRAY and the array's supply pin measures the cells alone.
     - leak_ratio printed at every corner.

The review after the corners were closed (R23 to R30) and the reading of its revision (R31 to
R37) follow. Rows whose run does not exist yet say "later" and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * -
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R23
     - No tt, ss_cold or sf_hot die was flagged in the search, so each stored code 1 and the tt
       dice sat 2.7 to 16 mV above their worst cells. The load gave at most 8 to 10 mV/us of fall
       against the 70 to 150 mV that the comparator needed after the RESET kick.
     - serious
     - The decision budget worked on the drawn set (``canary_map.rst``, "Decision budget of the
       drawn set"), then the fourth attempt: a fall stage in each comparator flags a fall of about
       17 mV from the level sampled when S falls, 1.0 to 2.4 us into HOLD (``canary_map.rst``,
       "Fourth attempt").
     - canary_decision_2lsb at tt and sf_hot on ``signoff/canary_set.toml`` (canary_trial
       bench, second trial after CAL rises, extracted set); each retention sample's trial flags
       (``trialN_flag``), and rail_margin at tt.
   * - R24
     - The canary bench flagged its tt dice 3.6 to 7.3 us into HOLD two LSB below failure, while
       the sequence's tt sample 1 was not flagged 55 to 65 mV below.
     - serious
     - Cause: the load gate VLOAD, fed by the replica current alone, stood five to ten times too
       strong in the bench and still charging from 0 V in the search (``failures.rst``, "Canary
       bench faster than the search"). The replica branch now stays on in sleep, and the decision
       trials moved to the canary_trial bench, which drives the rail through the rail DAC and the
       LDO and RESET and HOLD through the interface cells from an idle start.
     - canary_trial bench at every corner (``load_min_na``); the retention bench's
       ``trialN_flag`` and ``trialN_flag_us`` on every sample.
   * - R25
     - ff_hot sample 2 lost one bit while act_sw lifted VARRAY from 0.41 to 1.98 V in under a
       nanosecond.
     - serious
     - A two-step wake, a small PMOS first and act_sw a cycle or two later. Not built yet. With the
       fourth attempt the tt dice held 53 and 81 mV above their worst cells lost 121 and 31 bits at
       the wake edges, and the same die under Gear integration lost none (``failures.rst``, "Cells
       flipped at wake from a calibrated rail").
     - Later: ``errors_wake`` on every sample (pending row ``wake_two_step``).
   * - R26
     - tt sample 2 read 6 of 512 bits wrong with bypass and an abstol of 1e-12 A, none without
       them, on the same rail and code.
     - serious
     - Errors placed in their phase from each cell's own nodes, and the read strobe on a forced
       time point. Not built yet; the same path dependence was seen again on tt sample 2 at trim
       code 9 (``failures.rst``).
     - Later: ``errors_write`` to ``errors_read`` and one die under both option sets (pending
       row ``errors_by_phase``).
   * - R27
     - fs_hot samples 1 and 3, worst cells 526 and 515 mV at 70 C, were trimmed to code 15 and
       held below their worst cells.
     - serious
     - The VCTRL string's taps now reach 0.43 V and its lowest steps are wider, which lifts code
       15 by 20 to 23 mV. Code 15 still falls short of an fs die's worst cell plus 70 mV
       (``canary_map.rst``, "Reach of the top code").
     - ``vfail_code15_27c_mv`` in the canary bench and the retention bench; rail_margin at
       fs_hot. Unmet: pending row ``canary_reach``.
   * - R28
     - CI took 3,950 s and 456 CPU minutes on 8 cores, 401 of them in 16 retention runs.
     - serious
     - Fewer devices a time point, cheaper options once reads are robust, fewer calibration
       points. Not built yet.
     - ``.ci/run`` prints each bench's CPU minutes; pending row ``retention_time``.
   * - R29
     - The model at tt. A canary model that flags every trial below the static failure stores a
       code near the failure, while the transistors store code 1 because no flag arrives.
     - serious
     - The model's canary carries both comparator stages: the level stage's flag after a fall at
       (I_load - I_header) / C from the rail less the RESET kick, and the fall stage's flag after
       ``canary_fall_mv`` below the level at ``canary_sample_us``, each parameter from the model
       bench's block runs at the corner (``model.rst``). Its trials start from the operating
       point, as the search does.
     - model_agreement at every corner: 0 LSB at ss_cold, ff_hot, sf_hot and fs_hot and 1 LSB at
       tt (``signoff sim`` model bench at each corner, ``model.rst``).
   * - R30
     - At ss_cold and sf_hot no trial was flagged and rail_margin was met by the floor code.
     - minor
     - None in the circuit at ss_cold (R19): the load there is about 1 pA. At sf_hot the fall
       stage now flags (R23). The datasheet says that at the slow cold corner the rail is the
       floor code.
     - The datasheet's corner notes; the 30-sample record at tt (``retention_30.rst``).
   * - R31
     - With every lever of the budget at its limit, the weakest tt canary gives 74 to 131 mV of
       fall against 100 mV.
     - serious
     - The plan's first candidate was taken: a threshold that moves with the canary, a fall of
       about 17 mV from the level sampled after the kick (``canary_map.rst``, "Fourth attempt").
     - canary_decision_2lsb at tt and sf_hot; the trial flags of every retention sample.
   * - R32
     - The 12-minute retention run cannot be reached with the listed levers.
     - serious
     - 15 CPU minutes a retention run and about 385 for CI, faults priced per corner run. Not
       reached yet.
     - ``.ci/run`` prints each bench's CPU minutes; pending row ``retention_time``.
   * - R33
     - The nominal die at its own trim fails below code 1 at most corners, so every model agrees
       with the transistors trivially.
     - serious
     - The reference is the transistor search of the nominal die without the array at trim code
       9, where the canary fails at 381 to 420 mV (model bench, fourth attempt).
     - model_agreement at every corner.
   * - R34
     - Six more HOLD cycles or a two-step wake would cut the first hold below 20 us or put a read
       before array_ok.
     - minor
     - HOLD kept at nine cycles: the fall stage decides within it, so the search and the
       timeline did not grow. The printed intervals come with the two-step wake.
     - Later: the retention bench's printed intervals (pending row ``wake_two_step``).
   * - R35
     - At one process, 0 C and 1.62 V, no flag came within HOLD and the search walked below the
       array (227 of 512 bits lost).
     - serious
     - The grid of rule 3 as a make target (``make canary-grid``), with the canary_trial bench at
       each point (``canary_map.rst``, "Grid of the range").
     - ``make canary-grid``; late points in ``signoff/pending`` (``canary_grid``).
   * - R36
     - VARRAY dipped 35 to 38 mV below the held rail after hold_sw closed, before the window of
       the lowest-VARRAY figure opened.
     - serious
     - The window opens at the switch-over, and the switch-over is designed not to dip. Not built
       yet.
     - Later: a row of the project's own on the lowest VARRAY from hold_sw's closing (pending row
       ``hold_switch_dip``).
   * - R37
     - The canary bench gave no figure at tt, 70 C, 1.62 V and stalled at sf, 0 C, 1.62 V.
     - serious
     - The bench lost the written state in gmin stepping (``canary_map.rst``, "Static sweeps that
       lost the written state"). With the fall stage, the static sweeps keep HOLDB high so that
       each held node follows its high node, with the 10 fS node shunt. Still open: on the
       fourth attempt's set the static sweep of code 8 loses the written state at seven points of
       the grid, all but one at 0 C (``canary_map.rst``, "Grid of the range").
     - ``make canary-grid`` giving every figure at all 30 points (pending row ``canary_grid``).
