Real-number model
=================

The real-number model (``model/``) is the IP in SystemVerilog around the controller's own RTL
(``rtl/controller.sv``, unchanged). Each analog block is a module that steps every 10 ns from a
parameter file, and the model bench (``benches/model.py``) writes that file at each corner from
transistor runs of the blocks. The model then calibrates at trim code 9 and its stored code is
held against a transistor search of the IP at the same corner and trim. That difference is the
``model_agreement`` row (``model.code_error_lsb``, at most 2 LSB at every corner).

Blocks and equations
--------------------

================  ==================================================================================
block             model
================  ==================================================================================
vctrl_dac         VCTRL is the table entry of the trim code while ``cal_en`` is high, VDD otherwise
canary_set        static failure voltage interpolated in the (VCTRL, failure) table of the 16 codes,
                  and a high node that decides each trial in HOLD through two comparator stages
                  (below)
rail_dac          VSET is the table entry of the rail code
ldo               VRAIL settles first-order toward gain x VSET + offset - Rout x I_load, with the
                  calibration time constant while ``cal_en`` is high and the sleep one otherwise
hold_sw, act_sw   VARRAY is VDD while ``to_rail`` is low, else VRAIL less the hold switch's drop
array leakage     current against VARRAY, interpolated in log current between the run's points
================  ==================================================================================

The canary carries its decision, not only its static failure. At the RESET release its high node
starts ``canary_kick_mv`` below the rail. In HOLD, below the static failure, it falls at
(I_load - I_header) / C with I_header = I_load x exp((VRAIL - Vfail) / ``canary_slope_mv``), and
at or above the failure it climbs back to the rail. A flag stays until the next RESET.

Each comparator has two stages whose flags are ORed, and the model has both rules:

- The level stage flags once the node is less than ``canary_flag_mv`` above 0 V.
- The fall stage takes the node's level when S falls, ``canary_sample_us`` after the RESET
  release, and flags once the node lies more than ``canary_fall_mv`` below that level.

A canary above its failure climbs back and never meets the second rule. One just below it falls
slowly and meets the second rule within HOLD at tt and sf_hot, long before the first. At ff_hot
and fs_hot the level stage flags before S falls, and at ss_cold neither stage flags. A model with
the level stage alone stored code 1 at tt and sf_hot, because no flag arrived within HOLD before
the fall stage was added.

Parameter runs
--------------

The bench runs five plain ngspice decks in its run folder, each on the corner's header and the
netlists that signoff gives it. The canary set is the netlist that Magic extracts from the drawn
set, every other block is schematic.

================  ==================================================================================
deck              what it runs
================  ==================================================================================
``canary.sp``     canary set with the VCTRL DAC and the bias: failure voltage at each of the 16 trim
                  codes (VRAIL swept down in HOLD to the first flag, 5 mV then 1 mV, as the canary
                  bench does it) and VCTRL at each code; then at trim code 9 the load current, the
                  comparators' flag level, a header-off fall, five decision trials and a slot
                  with the high nodes forced down for the fall stage
``rail.sp``       rail DAC alone over its 64 codes; LDO alone at 8 VSET levels with the 10 uA bleed,
                  and at 3 levels with the 1 uA bleed with and without 2 uA of extra load; hold_sw
                  carrying 10 uA at 0.40 V
``settle.sp``     rail DAC and LDO stepped from code 16 to 32 and back, with each bleed
``leakage.sp``    the 16 x 16 array, checkerboard written, swept down from 1.8 V to 0.3 V
``search.sp``     the transistor search (below)
================  ==================================================================================

The canary's decision parameters come from the canary that falls fastest with its header off:

- ``canary_iload_na`` is the current that its high node draws with the node held at 0.4 V in HOLD
  and VCTRL parked at VDD, so that the header carries nothing.
- ``canary_cnode_ff`` is that current over the node's fall rate in a HOLD with the header off,
  from a 0.6 V rail (between 0.45 and 0.35 V, or from 0.5 to 10 us after the release where the
  node does not reach 0.35 V). The node and VVDD fall together there, so this is the capacitance
  that the decision sees.
- ``canary_flag_mv`` is the high node's level above the low node where its comparator flags, with
  the high node forced down from 0.45 V.
- ``canary_kick_mv`` is the high node's drop in the 300 ns after the RESET release, 10 mV above
  the static failure.
- ``canary_sample_us`` is the time from the RESET release to the set's S node falling through
  VDD / 2, the mean of the decision trials after the first. The first starts from rest, where the
  bias has not settled and S falls about 1.4 us later.
- ``canary_fall_mv`` comes from a sixth slot after the decision trials, in which a switch of
  1 Ohm ties each high node to a source at the rail of the trial 10 mV below failure. From the
  RESET release the source falls at 5 mV/us, about the rate of that canary at tt. The figure is
  the node's fall from its level when S fell to its level when the comparator flagged, so it
  holds the stage's delay at that rate as well as its threshold. The bench stops if the level
  stage could have given that flag.
- ``canary_slope_mv`` is fitted to the decision trials: RESET and 14 us of HOLD at 10 mV above and
  10, 20, 40 and 80 mV below the static failure (not below 0.30 V). The fit takes the slope whose
  flag times, through either rule, best match the first flag of the six canaries in log time,
  and counts a trial without a flag against any slope that would flag it within the 14 us
  (``avertbitloss/model_params.py``).

In the DC runs HOLDB stays high while HOLD is on. HOLDB feeds only the sample timer, so S stays
high and each fall stage's held copy follows its node instead of floating, which cut the time of
the sweeps at tt by about half. The flag level is taken with the six high nodes forced down together.

When no trial below the failure flags, as at ss_cold, the slope is the smallest that
keeps every trial unflagged for 14 us. It then says only that the canary decides slowly, which
is all that the search can see.

The LDO's gain and offset are a line through the 8 points with the calibration bleed, because
the search runs in that bias. Its output resistance is taken at the held rails, with the sleep
bleed. Each time constant is the mean of the rising and falling step's time to 1 - 1/e of the
change. The rail's steps are the DAC's 64 taps through the LDO's transfer, and give two rows of
their own, ``rail_step_min`` and ``rail_step_max`` (5 to 15 mV at every corner).

Transistor search
-----------------

The reference is the IP without the array on the nominal die at trim code 9 (R33 of the design
review): ``spice/avertbitloss.spice`` with the d_cosim controller and the interface cells, VDD and
VREF through their source impedances, the pins through 100 Ohm with 2 ns edges, a 1 MHz clock,
and 2 pF on VARRAY in place of the array. Sleep rises at 3 us, and the transient stops at 83 us,
a few cycles after ``ready`` (74 cycles after sleep). The stored code is read from the code pins.
At trim code 9 the canary fails near 0.36 to 0.40 V at every corner, so the trials next to the
failure decide the code and the model's decision is tested.

Agreement
---------

The table gives one run of ``signoff sim signoff/avertbitloss.toml model --corner C`` at each
corner, nominal die, extracted canary set (the fourth attempt, with the fall stage) and schematic
blocks elsewhere, five runs at once beside five canary bench runs. The model agrees exactly at
four corners and stores one code lower at tt. The static column is the code that a canary
flagging every trial below its static failure would store (lowest code whose static rail reaches
the failure at trim code 9).

=========  ===========  ==========  =======  ======  ==========  =============  ========
corner     transistors  model       error    static  code 9      cal cycles     CPU
           code         code        (LSB)    code    failure     (transistors,  (s)
                                                     (mV)        model)
=========  ===========  ==========  =======  ======  ==========  =============  ========
tt         11           10          1        11      405         74, 74         501
ss_cold    1            1           0        9       392         74, 74         468
ff_hot     12           12          0        12      420         74, 74         548
sf_hot     11           11          0        12      416         74, 74         494
fs_hot     8            8           0        8       381         74, 74         372
=========  ===========  ==========  =======  ======  ==========  =============  ========

With the fall stage the transistor search at trim code 9 is flagged next to the failure at tt
and sf_hot as well (code 11 against the static code 11 and 12), where the third attempt stored
code 1. Only ss_cold still stores the floor.

The decision parameters of the same runs, and the flag times of the five trials at trim code 9
(block run of the canary set, extracted) beside the model's own for the same trials. The first
trial lies 10 mV above the failure, the others 10, 20, 40 and 80 mV below it:

=========  ======  ======  ======  ======  =======  ======  ======  ===========================  ===========================
corner     I_load  C       kick    flag    slope    sample  fall    flag time (us)               model's flag time (us)
           (nA)    (fF)    (mV)    (mV)    (mV)     (us)    (mV)
=========  ======  ======  ======  ======  =======  ======  ======  ===========================  ===========================
tt         0.175   14.1    43.9    167     22.2     1.39    26.3    7.70; 6.20, 5.40, 4.75, 4.29  none; 7.21, 4.95, 3.92, 3.56
ss_cold    0.0016  0.26    11.4    147     239      0.98    24.1    none at any                  none; 92.8, 47.8, 25.4, 14.2
ff_hot     9.44    19.6    162     192     165      1.75    29.8    none; 1.09, 0.75, 0.60, 0.45  none; 2.01, 0.85, 0.26, 0.00
sf_hot     0.120   9.1     32.1    187     32.1     1.37    27.1    7.02; 6.88, 6.38, 5.63, 5.16  none; 9.02, 5.79, 4.25, 3.61
fs_hot     13.3    60.4    216     195     0.1      2.35    29.1    none; 0.50, 0.41, 0.41, 0.40  0.00 for all five
=========  ======  ======  ======  ======  =======  ======  ======  ===========================  ===========================

"None" means no flag within 14 us of HOLD; the search needs a flag about 8 us into its 9-cycle
HOLD. Three disagreements remain, and none moves the stored code in these runs:

- At tt and sf_hot the block run flags the trial 10 mV above the failure after 7.70 and 7.02 us,
  a holding canary that still sags after the sample, and the model never flags above the
  failure. A search that meets such a trial before 8 us stores one code higher than the model.
- At sf_hot the model flags the trial 10 mV below the failure after 9.0 us, past HOLD, where the
  transistors flag after 6.9 us.
- At fs_hot the kick that the fit sees (216 mV in 300 ns) already takes the node below the level
  stage's flag, so the model flags every trial at once, the one above the failure too. The
  transistors flag every trial below the failure within 0.5 us and the one above it not at all,
  so the stored codes agree, but a search at fs_hot whose trials fall one code above the failure
  would set the model one code low.

The trials start from the operating point (``failures.rst``, "Model trials on an overshooting
load gate"). At ss_cold the header-off fall is not set by the 1.6 pA load, so C there is only the
ratio that the model uses and not the node's capacitance.

The static rail spans 302.3 to 932.2 mV at tt (302.1 to 932.0 mV at ss_cold, 302.6 to 932.4 mV
at fs_hot), and every step lies between 9.997 and 9.999 mV, so ``rail_step_min`` and
``rail_step_max`` hold at every corner with the same runs.

Two more points at tt tested the third attempt's decision where flags started to arrive
(``signoff sim signoff/avertbitloss.toml model --corner tt --at temp=50,70``, same netlists). At
50 C the transistors store code 6 and the model code 5 (1 LSB), at 70 C both store code 7. At
50 C the block run flags the trials 20, 40 and 80 mV below the failure after 8.9, 5.0 and 2.7 us,
and the model after 12.0, 5.4 and 1.6 us, so the trial that lies near the 8 us mark is the one
the two can disagree on.

A run takes 6.2 to 9.1 CPU minutes (``cpu_s``), of which the canary deck is 195 to 361 s and
the transistor search 94 to 136 s, with ten runs on the machine's eight cores. With the third
attempt's set it took 2.4 to 3.2 minutes; the fall stages and the sample timer made the canary
deck's static sweeps about three times slower. The bench's limit is 30 minutes.

Planted fault
-------------

``tests/faults/rail_unit_long.patch`` draws one unit of the rail DAC's string (between taps 31
and 32) at twice its length. The ``[[fault]]`` entry expects ``rail_step_max`` to fail. With the
patch applied to a copy of the project, the bench at tt gave a largest step of 19.4 mV and a
smallest of 9.96 mV, and the model still agreed with the transistors (code 1). Only that run was
made, not ``signoff run --only faults``, which would have run every fault of the configuration.

Records
-------

The records on this page were made with the third attempt's canary set, before the fall stage,
and have not been run again with the fourth (``signoff/pending``, model_records).

``make model-records`` runs the block runs and the model alone (``MODEL_SEARCH=0``, no transistor
search) at trim code 9 over 0 to 70 C in 5 K steps at each process's supply, and over 1.62 to
1.98 V at each process's temperature, and writes ``doc/model_records.rst`` with both DACs' full
transfers at each corner. A whole record is about 100 runs of 2 to 3 CPU minutes.

Every sweep of the record has now been run with the targets' own commands (the temperature sweeps
at ss, ff, sf and fs after the clean-clone CI run, seven runs at a time). At tt the model stores
code 1 up to 30 C and then climbs to code 7 at 60 to 70 C, because the replica load grows with
temperature and the trials next to the failure start to flag within HOLD (the fitted slope falls
from about 250 to 51 mV). The failure voltage at code 9 itself drifts only from 390 to 377 mV.
The transistor search at 50 and 70 C (above) stored codes 6 and 7, against the model's 5 and 7.
At ff the stored code climbs from 5 at 0 C to 10 from 25 C on, and at fs from 4 to 6 from 15 C
on, so at both the search is flagged over the whole range. At ss and sf no trial is flagged
anywhere between 0 and 70 C and the model stores code 1 throughout, which is the floor of R30.
Across the supply range at tt the model stores code 1 throughout.

Three sf points (0, 15 and 20 C at 1.62 V) gave no figure. Their canary deck was still running
at the bench's 10-minute limit and signoff stopped them, the same stall that R37 records for the
canary bench at sf, 0 C and 1.62 V. At ff and 50, 60 and 65 C, and at sf and 40 C, one rail step
of the LDO's static run reads 9.3 to 10.7 mV where every other point reads 9.997 to 9.999 mV.
Each LDO point is its own operating point, and these look like operating points that settled
less tightly, but this was not checked. The rows on the rail's steps judge only the corner's own
point.

One supply point does not follow its neighbours. At fs_hot and 1.89 V every trim code's failure
lies about 25 mV above its value at 1.80 and at 1.98 V (378 mV at code 9, against 353 and 362
mV), and the trials 10 and 20 mV below that failure do not flag, so the model stores code 7
there against 6 at both neighbours. The cause was not looked into, and no transistor search was
run at that point. At ss_cold and 1.71 V the bench failed, because the canary deck found no flag
at trim code 0 (``doc/failures.rst``).

.. include:: model_records.rst
