Canary set layout
=================

The canary set (six canaries, their six comparators and the replica branch of the stress load)
is drawn by ``scripts/canary_layout.py``, a klayout.db script that places devices from layers and
wires them with a fixed pattern. ``make layout`` writes ``build/gds/canary_set.gds``. The GDS is
never committed.

.. image:: canary_set_layout.png

.. image:: canary_set_slice.png

How it is drawn
---------------

Every device is a stack: one diffusion with its gates between contacted source/drain strips.
A stack takes at most two gate nets, one joined by a poly bar below the diffusion and one by a
bar above. Stacks stand side by side in a row, each n-well with its own tap, and every row has a
substrate tap strip along its top. Each pin (a strip or a gate bar) drops a metal1 stub to a
channel of metal2 tracks below its row, one track a net, packed by the left-edge rule. Nets that
both channels need are joined by metal3 links. The string resistor of the load bias is a bank of
six res_high_po_0p35 bars, 100 um each, below the lower channel.

From the top down:

* the canary row: the replica pull-ups and load diodes, a dummy canary, the six canaries
  (each with its comparator's input pair beside it) and a second dummy;
* the channel of the canary row;
* the comparator row: the bias copy of the load, then the rest of each comparator below its
  canary;
* the channel of the comparator row and the resistor bank.

Matching
--------

The six canaries stand side by side in one orientation, each above its own comparator, with a
dummy canary at both ends. Every device of a dummy has all four terminals on VSS, so LVS drops
it. The replica pull-ups sit at the left end of the canary row, beside the canaries they copy,
in the same row and orientation. Each comparator's load mirror is drawn as six output units, the
diode unit, and six more output units, so the diode sits at the centroid of its twelve outputs.

The comparator's input pair is one 0.42/0.3 unit a side, which is the size that keeps the
comparator's built-in offset and the canary node light (``canary_map.rst``). One unit a side
cannot be interdigitated. The two units share their tail diffusion (O1, TAIL, O2) in a well of
their own. A pair of two units a side, drawn ABBA, was tried and dropped: the wider pair lowered
the built-in offset enough that the canary bench at tt gave no flag within HOLD even on the
schematic (``failures.rst``).

Checks
------

``signoff run signoff/canary_set.toml`` passes DRC (KLayout's deck and Magic's full rules, zero
errors) and LVS (Magic and netgen). The set is 13,166 um2. The planted fault
``tests/faults/canary_pulldown_gates.patch`` draws the canary pull-downs with their gates on the
wrong storage nodes, and LVS catches it.

The models configuration gives the set its ``layout`` key, so every bench that uses the set,
the retention bench included, simulates the netlist that Magic extracts (capacitance only). The
set's schematic has no wire estimates any more.

What the extraction costs
-------------------------

The storage nodes of a canary carry much more wiring than the 0.3 fF that the schematic used to
estimate. ``signoff extract signoff/canary_set.toml canary_set`` gives these totals of the
extracted wire capacitance (extracted layout):

==========  =====
net         fF
==========  =====
Q0          6.0
QB0         7.1
Q3          5.6
QB3         7.8
XC0/VVDD    7.9
==========  =====

About a third of it goes to VSS through the substrate, and the rest couples to the neighbouring
stubs and tracks. The tracks of the storage nodes are drawn narrow and keep the tracks on either
side free along their length, which took Q0 from 19 fF in the first drawing down to 6 fF.

The decision time of the canary bench rises with it. The figures below are the canary bench
(``benches/canary.sp``), one LSB (10 mV) below failure at code 8, and two LSB for the second
column.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic, 1 LSB / 2 LSB (us)
     - extracted, 1 LSB / 2 LSB (us)
   * - tt
     - 2.90 / 2.05
     - no flag within HOLD / 7.14
   * - ff_hot
     - 1.75 / 1.50
     - 2.94 / 2.34
   * - fs_hot
     - 2.30 / 2.00
     - 3.12 / 2.65

The schematic column is from ``signoff sim signoff/avertbitloss.toml canary --corner C`` before
the set was drawn, and the extracted one from ``signoff run signoff/canary_set.toml``. At tt the
load is 0.16 nA. A plain ngspice run of the extracted set with HOLD stretched to 40 us (code 8)
flags canary 0 10.5 us after HOLD starts one LSB below failure and 7.1 us after it two LSB below,
against 9 us of HOLD. The speed rule of the plan holds at tt only in its own terms (two LSB, within
HOLD), and it misses the 6 us that the calibration sequence budgets for a flag. The bench's reset
case starts from a trial one LSB below failure, so at tt it reads 0 because that trial is not
flagged, not because RESET fails. The row ``canary_decision`` of ``signoff/canary_set.toml`` holds
one LSB to 6 us at ff_hot and fs_hot, where it binds, and the tt figures stand in
``signoff/pending``. A canary drawn as one compact cell, with its storage nodes wired in local
interconnect instead of through the channel, is the fix we expect to bring the nodes under
2 fF. It is not drawn yet.

On mismatch dice it is slower still. A plain ngspice run of tt sample 1's retention deck, with the
canary set's controls and rail forced (RESET for 1 us at 0.375 V, then HOLD, code 15), shows the
high node of canary 0 at 0.283 V 1 us into HOLD and at 0.253 V 8 us into it, a sag of about
4 mV/us, while on the nominal die this code fails statically at 0.52 V (``canary_map.rst``). The header is off at this code, so the load
discharges the storage node and VVDD together, some 15 to 20 fF of extracted wiring, with a
current of a few tens of picoamperes. The comparator flags once the high node is about 0.17 V
above the low one, which this canary would reach some 20 us into HOLD. A flag within HOLD at tt
therefore needs either storage and VVDD nodes of a few femtofarads (a compact canary cell wired in
local interconnect) or a stress load several times stronger, with the trim range moved to keep
code 0 below 0.31 V.
