avertbitloss datasheet
======================

avertbitloss supplies the 16x16 6T SRAM array of a SKY130 microcontroller while the
microcontroller sleeps. It holds the array on a regulated rail (VRAIL, 0.30 to 0.93 V in 10 mV
steps) just above the voltage at which the array would lose data, and returns it to VDD on wake.
The rail is found on the die itself. Six canary cells, each an array cell weakened by a PMOS
header whose gate sits at a trimmed voltage VCTRL, lose their data a few tens of millivolts above
the array's worst cell. At the first sleep after reset a controller searches the rail code
against the canaries while the array stays on VDD, stores the lowest code at which every canary
holds, and moves the array onto that rail through an LDO. Later sleeps reuse the stored code.

The IP runs from a 1.62 to 1.98 V supply at 0 to 70 C, with a 1.2 V reference and a 1 MHz clock
from the SoC. Its headline figure is the standby current including the array, at most 5 uA at
the typical corner.

::

    VREF --+----------------+-------------------+
           |                |                   |
        [bias]        [vctrl_dac] <- trim  [rail_dac] <- code
           |                | VCTRL             | VSET
           |          [canary_set]           [ldo] -- VRAIL --[hold_sw]--+-- VARRAY --> array
           |                | fail[5:0]                                  |
           +---------> [controller] <- clk, rst_n, sleep, recal     [act_sw] <- VDD

Ports
-----

=============  =========  =======================  ==============================================
port           direction  level                    function
=============  =========  =======================  ==============================================
VDD            supply     1.62 to 1.98 V           active supply, LDO input, comparators, logic
VSS            ground     0 V
VREF           input      1.2 V                    reference of both DACs and of the bias
VARRAY         output     VDD, or 0.30 to 0.93 V   array supply
clk            input      1 MHz                    controller clock
rst_n          input      active low               asynchronous reset of the controller
sleep          input      1 = sleep                request to hold the array on the rail
recal          input      1 = recalibrate          a new search at the next sleep entry
trim[3:0]      input      static, set at test      VCTRL code
ready          output     1 = held                 the array is on VRAIL at the stored code
error          output     1 = no safe code         every code failed, the array stays on VDD
code[5:0]      output                              stored rail code, 0 until a search completes
array_ok       output     1 = array on VDD         the array may be accessed
=============  =========  =======================  ==============================================

The array's wordlines and bitlines belong to the SoC's SRAM periphery, which must drive them to
0 V while ``array_ok`` is low. ``trim`` is chosen once per die at test, at 27 C, as the lowest
code whose canaries fail 70 mV above the die's worst cell. The states of the controller and its
own ports are described in ``controller.rst``.

Modes
-----

===========  ============================  ==========================================  =====================
mode         controller states             supply and blocks                           pins
===========  ============================  ==========================================  =====================
active       IDLE                          array on VDD through act_sw, LDO off        array_ok = 1
calibration  START, RESET, HOLD, FLIP,     array on VDD, LDO on with the 10 uA         array_ok = 1
             or REUSE on a later sleep     bleed, comparators and VCTRL string on
sleep        FINISH_*, HELD                array on VRAIL through hold_sw, LDO with    ready = 1 once held
                                           the 1 uA bleed and sleep bias, comparators
                                           and VCTRL string off
wake         WAKE                          array back on VDD, make-before-break        array_ok = 1 a cycle
                                                                                       after act_sw is on
error        FAILED                        array on VDD, LDO off                       error = 1,
                                                                                       array_ok = 1
===========  ============================  ==========================================  =====================

Normal operation
----------------

After reset the IP is active. The array is on VDD and ``array_ok`` is high.

The first rising ``sleep`` starts a calibration. The controller turns on the LDO with its 10 uA
calibration bleed, the comparators and the VCTRL string, waits 4 cycles for the rail, and then
runs six trials, one for each bit of the rail code from the top. A trial takes 11 cycles: RESET
rewrites every canary at the trial rail (1 cycle), HOLD releases them under a stress load while
the rail settles and a failing canary is flagged (9 cycles), and FLIP samples the ORed flags
(1 cycle). The search keeps F, the highest code at which a canary failed, and tries
T = F | (1 << b) for bit b from 5 down to 0. The stored code is F + 1. Four more cycles set the
rail to that code, drop ``array_ok``, close hold_sw before act_sw opens, hold the calibration
bias for two cycles over the switch-over and then go to the sleep bias, and ``ready`` rises. A
calibration takes 74 clock cycles from the edge that samples ``sleep``.

While ``ready`` is high the array sits on VRAIL, the LDO draws its 1 uA sleep bleed and sleep
bias, and the canaries, comparators and VCTRL string are off. Taking ``sleep`` low wakes the
array. act_sw closes before hold_sw opens, so VARRAY never floats, and ``array_ok`` rises one
cycle after act_sw is on. The SoC must not access the array before ``array_ok`` is high.

Later sleeps reuse the stored code without consulting the canaries. The LDO settles to the
stored code for 3 cycles and the switch-over follows, so ``ready`` rises 7 cycles after the
sleep request.

.. image:: datasheet_sequence.png

The figure shows one retention sequence at tt on the nominal die (schematic blocks with the
extracted canary set): the checkerboard written at 1.8 V, the first sleep with its six trials on
VRAIL and the switch-over onto code 1, 20 us of hold, the wake and read, the inverse pattern and
the second sleep, which reuses the code. The run is the nominal tt die of the clean-clone CI
run of ``signoff run signoff/avertbitloss.toml``, whose retention bench writes the waveform
(``sequence.dat``) that ``make plots`` draws. It printed 0 bit errors,
``cal_cycles = 74``, ``reuse_cycles = 7``, a held rail of 313.5 mV and a standby current of
2.75 uA. Its canaries fail below the lowest rail code at its 27 C trim (code 2), so no trial is
flagged and it stores code 1. The code pins show the stored code only, so the trial codes are seen on VRAIL.

Special cases
-------------

Recalibration
~~~~~~~~~~~~~

The stored code is only as good as the temperature at which it was found, because the array's
worst cell rises with temperature and the canaries are no longer consulted once the code is
stored. The array's worst cell rises by up to about 0.9 mV/K, and the rail_margin row leaves at
least 25 mV at the temperature of the search, which lasts about 28 K. The rule is therefore:

* assert ``recal`` whenever the die has warmed by more than 25 K since the last search;
* ``recal`` takes effect at the next sleep entry, so a die that warms during one long sleep must
  be woken and put to sleep again to search anew.

The rule rests on rail_margin, which is not met at every corner yet (``signoff/pending``). The
record behind it is in ``recalibration.rst``.

Error
~~~~~

When the trial at code 63 fails, no code is safe. The controller raises ``error`` 70 cycles after
the sleep request (logic bench, ``controller.rst``), turns the LDO off and leaves the array on VDD with ``array_ok`` high, so the
array keeps its data but the sleep saves no current. ``error`` stays high after ``sleep`` falls,
until the next search starts.

Abandoned search
~~~~~~~~~~~~~~~~

If ``sleep`` falls during a search, the search is abandoned with the array still on VDD, no code
is stored, and the next sleep searches again. A code from an earlier completed search stays
valid. Sleep falling after the switch-over has begun goes through the normal wake.

The floor of code 1
~~~~~~~~~~~~~~~~~~~

When no trial of the search is flagged, the search stores code 1 (0.31 V), the lowest code that
held in a trial. At ss_cold every die does this. The canaries' stress load there is about 1 pA
(``canary_map.rst``, schematic), far too little to pull a canary down within HOLD, so no trial is flagged, and the rail is the
floor of the search rather than a voltage that the canaries found. In CI's ``signoff run``
(extracted canary set, three mismatch samples) the ss_cold dice kept their data because the held
rail lay 64 to 79 mV above their worst cells. A die whose worst cell lies above 0.31 V at ss_cold
is not protected by the canaries and will lose data.

At tt and sf_hot the search no longer stops at the floor. Each comparator's fall stage flags a
canary that keeps falling after the RESET kick, so a canary two LSB below its failure is flagged
5.50 us (tt) and 5.80 us (sf_hot) into HOLD on the canary_trial bench, whose trial is the second
after CAL rises (``canary_map.rst``, extracted set). Later trials of a search decide more slowly,
and at sf_hot a trial two LSB below failure was flagged only after FLIP's sample, so a search can
store a code two LSB below the canaries' failure. The tt dice of ``signoff sim
signoff/avertbitloss.toml retention --corner tt`` stored codes 4 to 10 and held 53 to 89 mV above
their worst cells. Only ss_cold, where the load is about 1 pA, still stores the floor.

Standby current by block
------------------------

``make standby`` runs ``benches/standby.sp`` through ``signoff sim benches/standby.toml standby
--corner tt --samples 0``. The bench sets every block in its sleep state at tt (the bias, the rail
DAC at code 1, which the nominal tt die stores, the LDO with the 1 uA bleed and sleep bias, the
VCTRL string and the comparators off, the canaries, hold_sw closed and act_sw open, the interface
cells with the controller's HELD levels on their inputs and the clock running, and the array at
the held rail with its wordlines and bitlines at 0 V). Each block's VDD and VREF come through an
ammeter of their own, and each current is averaged over 10 clock periods after the operating
point. The blocks are schematic, with the extracted canary set.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18

   * - block in sleep
     - current (nA)
     - plan's budget (nA)
   * - bias branch (VREF and VDD)
     - 199.9
     - 200
   * - rail_dac string at code 1 (VREF)
     - 250.4
     - 250
   * - ldo: OTA, 1 uA bleed and feedback divider
     - 2,081.2
     - 2,100
   * - vctrl_dac, string off and VCTRL parked at VDD
     - 0.05
     - 50 for these four together
   * - canary_set, comparators off, replica branch of the load bias on
     - 213.3
     -
   * - hold_sw and act_sw
     - 0.00
     -
   * - interface cells, clock running at 1 MHz
     - 18.6
     -
   * - array at the held rail (313.5 mV)
     - 0.69
     - 10
   * - total, VDD plus VREF
     - 2,764.2
     - 2,610

The figures come from ``make standby`` (tt, nominal die, extracted
canary set, other blocks schematic), run with the fourth attempt's canary set. The block currents
add up to the total drawn from the VDD and VREF sources, and the total lies within 12 nA of the
2.75 uA that the retention bench measured over its second hold on the same die (``signoff sim
signoff/avertbitloss.toml retention --corner tt``). The canary set's row is the replica branch of
its load bias, a copy of the 0.2 uA bias current that now stays on in sleep so that the load gate
is settled when a search starts (``failures.rst``, "Canary bench faster than the search"). It
takes the canary set from 0.15 nA to 213 nA, over the plan's 50 nA for the VCTRL string, the canary
set, the switches and the logic together, and the total 154 nA over the plan's sum, within the
5 uA of the specification. The plan's budget is shown
beside each figure for comparison. It is an estimate, not a measurement. The LDO figure holds the OTA, the bleed and the feedback divider together, since
the LDO is one netlist. act_sw is off but leaks about 1.5 nA from VDD into VARRAY. That current
supplies the array's own 0.7 nA, and the rest flows back through hold_sw into VRAIL, where the
bleed takes it, so the switches' row comes out near zero and the LDO draws that much less. The
controller is logic in d_cosim and has no transistors in ngspice. The plan puts its leakage at
about 0.01 uA from the kit's Liberty data, which was not run here.

Specification rows
------------------

The table lists every row of the specification and the project's own rows, with the limit and
the least, typical and greatest figure over the corners and mismatch samples that were run. The
typical figure is the nominal die at tt, or the median of the tt samples when no nominal tt run
was made. "netlist" is signoff's label of each run. "schematic" means that at least one block of the
bench was simulated from its schematic. The canary and retention benches take the extracted
canary set beside schematic blocks, and the ldo_loop and cell_margin benches are schematic
throughout. "layout" marks the canary set's own configuration, whose bench simulates the
extracted set alone, and "configured" the logic bench, which runs the controller RTL inside the
real-number model. "not run" marks a row for which the runs gave no figure.

.. include:: datasheet_table.rst

``scripts/datasheet_table.py`` made the table from the spec tables of the runs named above it,
and ``make datasheet-table TABLE_RUNS="..."`` makes it again from other runs. The present table
comes from a whole ``.ci/run`` on a clean clone of the project: ``signoff run`` on
``signoff/avertbitloss.toml`` (the nominal tt die, three mismatch samples at every corner for the
retention and cell_margin rows, the nominal die at every corner for the others) and on
``signoff/canary_set.toml``. Rows marked "in signoff/pending" are not met, and
``signoff/pending`` gives the reason for each. leak_ratio is a stretch row, gates nothing, and
is missed (0.18 on the nominal tt die). bit_errors, rail_margin and cal_cycles read "not run"
because signoff judges a row whole and one of their fifteen runs, ss_cold sample 1, stopped at
its 45-minute limit. The other fourteen runs of that CI run gave 0 to 48 bit errors (0 at
sf_hot and ss_cold, 0, 0 and 34 at tt, 15 to 48 at ff_hot, 0 to 1 at fs_hot), a rail margin of
6.8 to 105.4 mV (missed on fs_hot samples 1 and 2) and 74 calibration cycles.

Canary failure voltage
----------------------

.. image:: datasheet_canary.png

The canary set's failure voltage rises with the trim code at each of CI's five corners, by 8 to 24
mV a code. The failure voltage is the rail at which the set's first comparator flags in HOLD, from
a downward DC sweep with the comparators on and a gmin of 1e-18 S. At the lowest codes the
comparator flags before a canary cell loses its data, so the cells' own failure voltages step
further apart there. Code 0 fails at 184 mV (ss_cold) to 265 mV (ff_hot) and code 15 at 517 mV
(fs_hot) to 554 mV (ff_hot). The figures come from the canary bench of the same CI run at each
corner, with the extracted canary set and the bias and VCTRL DAC from their schematics. The bench
finds each code's failure with a 5 mV and then a 1 mV sweep of VRAIL.

LDO loop
--------

.. image:: datasheet_ldo_loop.png

The loop gain and phase of the LDO, broken at its feedback input with the array as load, at rail
codes 0, 31 and 63, in sleep (1 uA bleed) and with CAL (10 uA bleed and fourfold OTA bias). At tt
the loop crosses over near 108 kHz in sleep with at least 67.9 degrees of phase margin, and near
445 kHz with CAL with at least 96.6 degrees. The curves come from the ldo_loop bench of the same
CI run at tt (schematic), whose deck writes them as ``loop_<mode>_<code>.dat``.

Rail DAC transfer
-----------------

.. image:: datasheet_rail_dac.png

The rail DAC divides VREF into 64 taps from 0.150 to 0.465 V (VSET, 5 mV a code), and the LDO
doubles VSET onto VRAIL, which gives 0.30 to 0.93 V in 10 mV steps. The taps come from a DC sweep
of the rail DAC over every code, and the gain and offset from a straight line fitted to the LDO's
static rail against VSET with the calibration bleed. At tt the fit is VRAIL = 1.9997 VSET +
2.3 mV, and every code's step lies between 9.998 and 9.999 mV. The figures come from the model
bench's block runs at tt in the same CI run (schematic), which write them to ``params.txt`` for
the real-number model. The ldo_loop run above puts VRAIL in sleep at 303.5, 613.4 and 933.3 mV for codes 0, 31 and 63,
3.3 to 3.5 mV above the ideal rail.

Canary set layout
-----------------

.. image:: canary_set_layout.png

The drawn canary set holds the six canaries, their comparators and the replica branch of the
stress load, the sample timer of the comparators' fall stage and their hold capacitors in
33,614 um2. It passes DRC and LVS in ``signoff run signoff/canary_set.toml``, and
every bench here simulates its extracted netlist (``canary_layout.rst``).
