Canary set layout
=================

The canary set (six canaries, their six comparators, the sample timer of the comparators' fall
stage and the replica branch of the stress load) is drawn by ``scripts/canary_layout.py``, a klayout.db script that places devices from layers and
wires them with a fixed pattern. ``make layout`` writes ``build/gds/canary_set.gds``. The GDS is
never committed.

.. image:: canary_set_layout.png

.. image:: canary_set_slice.png

The pictures are drawn from the GDS by ``scripts/layout_plot.py`` (``make layout-plots``): the
whole set, and its left end with the resistor bank, the replica load, the sample timer and the
first canary and comparator.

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

* short tracks of the canaries' storage nodes (Q, QB and VVDD of each canary), above their own
  row, so that their stubs stay clear of every other net's stubs;
* the canary row: the replica pull-ups and load diodes, a dummy canary, the six canaries
  (each with both input pairs of its comparator beside it) and a second dummy;
* the channel of the canary row;
* the comparator row: the bias copy of the load, the sample timer, then the rest of each
  comparator below its canary, with the hold capacitor of its fall stage;
* the channel of the comparator row and the resistor bank.

The load gate VLOAD, and in each comparator the held level H, the fall stage's output O2S and its
tail, and the sample line S, keep free tracks on both sides in the channels. Packed side by side,
VLOAD took 12.6 fF from RST, S 6.9 fF into O2S, and O2S 6.4 fF from the level stage's output,
each enough to lose a decision (``failures.rst``).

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
errors) and LVS (Magic and netgen). The set is 33,614 um2. The planted fault
``tests/faults/canary_pulldown_gates.patch`` draws the canary pull-downs with their gates on the
wrong storage nodes, and LVS catches it.

The models configuration gives the set its ``layout`` key, so every bench that uses the set,
the retention bench included, simulates the netlist that Magic extracts (capacitance only). The
set's schematic has no wire estimates any more.

What the extraction costs
-------------------------

``signoff extract signoff/canary_set.toml canary_set`` gives these totals of the extracted wire
capacitance (extracted layout, the drawing of this revision against the one before it):

==========  ===========  ==========
net         before (fF)  now (fF)
==========  ===========  ==========
Q0          6.0          6.3
QB0         7.1          6.7
Q3          5.6          5.0
QB3         7.8          8.4
XC0/VVDD    7.9          5.5
VLOAD       91           66
XK0/H                    17, with 130 fF of hold capacitor
XK0/O2S                  15, with 35 fF of capacitor
==========  ===========  ==========

The storage tracks above the row took VVDD from 7.9 to 5.5 fF. The storage nodes gained little
otherwise, since most of their wiring lies in the strips, stubs and gate bars of the canary's
own devices. The set is 33,614 um2 (13,166 um2 before), most of it in the comparators' fall
stages and their capacitors.

The decision times of the set are in ``canary_map.rst``. The canary bench's decision trials now
run as a search's second trial after CAL rises (``benches/canary_trial.sp``), and the rows
``canary_decision`` (one LSB at ff_hot and fs_hot) and ``canary_decision_2lsb`` (two LSB at tt and
sf_hot) of ``signoff/canary_set.toml`` hold them.
