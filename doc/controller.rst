Controller
==========

The controller (``rtl/controller.sv``) runs the calibration on the 1 MHz clock. At the first sleep
request after reset it turns on the LDO, the calibration bleed, the comparators and the VCTRL
string, and searches the rail code by successive approximation while the array stays on VDD. Each
of the six trials rewrites the canaries at the trial's rail, releases them into HOLD, and samples
their ORed flags through a two-flop synchronizer. The code one above the highest failing trial is
stored (code 1 when no trial failed), the array is switched onto the rail, and ``ready`` rises.
Later sleep requests reuse the stored code without a search until ``recal`` is asserted. When the
trial at code 63 fails, ``error`` is raised and the array stays on VDD.

Ports
-----

==============  =========  ==============================================================
port            direction  function
==============  =========  ==============================================================
clk             input      1 MHz clock
rst_n           input      asynchronous reset, active low
sleep           input      request to hold the array on the rail, asynchronous
recal           input      a new search at the next sleep entry, asynchronous
fail[5:0]       input      comparator flags, 1 = failed or disabled, asynchronous
ready           output     the array is held on the rail at the stored code
error           output     every code failed, the array stays on VDD
code[5:0]       output     stored rail code, 0 until a search completes
rail_code[5:0]  output     rail DAC code: the trial during a search, else the stored code
ldo_en          output     LDO on
cal_en          output     calibration bias, comparators and VCTRL string on
canary_rst      output     canaries rewritten at the trial rail
canary_hold     output     stress load on, canaries judged
to_rail         output     hold_sw on and act_sw off
array_ok        output     the array is on VDD and may be accessed
==============  =========  ==============================================================

Every output is registered, so the analog interface sees no decode glitch.

States
------

=============  ======  =======================================================  ==================================
state          cycles  action                                                   outputs high
=============  ======  =======================================================  ==================================
IDLE                   awake, array on VDD                                      array_ok
START          4       LDO settles to the first trial with the canaries reset   ldo_en cal_en canary_rst array_ok
RESET          1       canaries rewritten at the trial rail                     ldo_en cal_en canary_rst array_ok
HOLD           9       stress load on, a failing canary flags                   ldo_en cal_en canary_hold array_ok
FLIP           1       synchronized flag sampled, the next trial chosen         ldo_en cal_en canary_hold array_ok
REUSE          3       LDO settles to the stored code                           ldo_en cal_en array_ok
FINISH_CODE    1       rail at the stored code, array_ok low before the switch  ldo_en cal_en
FINISH_SWITCH  1       array onto the rail with the calibration bias            ldo_en cal_en to_rail
FINISH_FAST    1       calibration bias kept for the switch-over                ldo_en cal_en to_rail
FINISH_BIAS    1       sleep bias                                               ldo_en to_rail
HELD                   array held, ``ready`` high                               ldo_en to_rail ready
WAKE           1       array back on VDD, array_ok still low                    ldo_en
FAILED                 no safe code, array on VDD until sleep falls             array_ok error
=============  ======  =======================================================  ==================================

RESET, HOLD and FLIP repeat for each of the six trials. A search thus raises ``ready`` 74 clock
edges after the edge that samples ``sleep``, and a reuse 7. ``error`` rises 70 edges after it.

Sleep falling in START, RESET, HOLD or FLIP abandons the search. The array is still on VDD, no
code is stored, and the next sleep searches again. Falling in FINISH_CODE it returns straight to
IDLE, since the array has not yet left VDD, and in any later state it goes through WAKE. A code
stored by a completed search stays valid over a wake. A ``recal`` pulse, seen at any edge, makes
the next sleep entry search again, and the pending request is cleared only when a search
completes. ``error`` stays high after a failed search until the next search starts. A reset
clears the stored code and holds ``array_ok`` low, because the array may still be switching back
from the rail.

Logic bench
-----------

``benches/logic.py`` (the ``logic`` bench, ``make logic-bench``) simulates the controller RTL
inside the real-number model (``model/``) in Icarus. For each case it writes a parameter file and
a stimulus file with one row of ``rst_n``, ``sleep``, ``recal`` and ``trim`` for each clock cycle.
``benches/logic/logic_tb.sv`` applies the rows and writes ``ready``, ``error``, ``array_ok``,
``code`` and VARRAY after every clock edge. The Python side steps a reference of the calibration
sequence, written from the sequence table above and not from the RTL, through the same rows, and
checks every output at every cycle. VARRAY must also be on VDD whenever ``array_ok`` is expected
high, and on the stored code's rail whenever ``ready`` is.

The cases are about the controller rather than the canary's speed, so their parameter files give
the canary a load a thousand times the transistors' and a 1 mV RESET kick. A trial below the
canaries' failure voltage is then flagged in the first 10 ns of HOLD, one above it never is, and
the outcome of each trial follows from the failure table alone. The failure voltages sit half a
rail step between rail codes, and the reference refuses a trial closer than 2 mV to one.

====================  ==============================================================================
case                  what it runs
====================  ==============================================================================
edges_0 to edges_48   trims 0 to 15 of each file fail below codes 0 to 63 in turn, so every code's edge
                      (and no failure at all) is searched once after a reset, then reused
edges_64              every code fails: ``error``, array on VDD
stuck_08, stuck_20    one comparator stuck at "fail" with the others holding: ``error``, twice
abandon_search        sleep held for 1 to 80 cycles (each state of the search, the finish and the
                      hold), then a full sleep that must search again or reuse
abandon_reuse         sleep held for 1 to 10 cycles of a reuse, then a full sleep that reuses
recal_and_reset       a changed trim not seen until ``recal``; ``recal`` during a hold and in the
                      cycle that raises sleep; an abandoned recalibration; an error kept while
                      awake and cleared by the next search; reset while held and while searching
====================  ==============================================================================

The reset test runs in every case. The stimulus starts with ``rst_n`` high, so every register is
unknown until the first reset row, and from that row on any X or Z on ``ready``, ``error``,
``array_ok`` or ``code`` (or a NaN on the model's rails) counts in ``reset_unknowns``. The bench
prints ``failures`` (failed checks), ``reset_unknowns``, and the counts of cases, cycles and
checks, and exits non-zero when a simulation, a trace or a parameter file fails.

With ``signoff sim signoff/avertbitloss.toml logic`` the bench ran 10 cases of 18,955 cycles in
total, made 93,247 checks with no failure, and saw no unknown output. It takes about 25 s of one
core.

The planted fault ``tests/faults/code_not_above_failure.patch`` stores the highest failing trial
instead of the code above it. Applied to a copy of the project, the bench counted 6,641 failed
checks. The first came in ``edges_0`` at trim 2, the first search there in which a trial fails,
where code 1 was stored against the expected 2.

Flow
----

``flow/run.sh`` (the ``flow`` bench, ``make flow``) takes the controller RTL unchanged through
the stock OpenROAD flow on sky130hd. It builds in a folder of its own, reads the routed database,
the flow's extracted parasitics and the slow and fast Liberty in OpenROAD, and prints the
violations and the worst slack over both corners.

============  =====================================
corner        Liberty
============  =====================================
slow          ``sky130_fd_sc_hd__ss_100C_1v60``
fast          ``sky130_fd_sc_hd__ff_n40C_1v95``
============  =====================================

The constraints (``flow/controller.sdc``) give a 1 MHz clock with 0.25 ns of uncertainty, a
derate of 0.95 early and 1.05 late, and a fifth of the period as output delay. The flow repairs
hold at both corners with a 0.2 ns margin. ``fail``, ``sleep``, ``recal`` and the release of
``rst_n`` have no relation to the clock and are not timed. The route count is the detailed
router's violations plus the nets that ``check_antennas`` flags on the routed wires.

The figures below come from ``signoff sim signoff/avertbitloss.toml flow`` on the routed layout
with the flow's extracted parasitics.

============================  ===========
figure                        result
============================  ===========
cells (without taps, fill)    339
of which registers            50
cell area                     3,455 um2
die                           95.8 x 95.8 um
route violations              0
antenna nets                  0
setup slack, slow             797.8 ns
setup slack, fast             799.1 ns
hold slack, slow              1.13 ns
hold slack, fast              0.20 ns
============================  ===========

A run takes 3.5 to 6 minutes of wall time on two cores, about 5.5 CPU minutes.
