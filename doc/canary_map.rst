Canary map
==========

The canary set in the repository is the third attempt. It keeps the replica pull-up load of the
second attempt, widens the trim to reach both ends of the window, and flags a sagging canary
earlier. It is described first, followed by the records of the first cut and the second attempt.
Every figure on this page is a schematic figure. The set has since been drawn, and its extracted
storage nodes carry about 6 fF of wiring, which slows the decisions (``canary_layout.rst``).

Design
------

Each canary is the array cell (copied device for device from ``sram_cell``) with a header of four
pull-up units (0.42/0.15 pfet) between VRAIL and its own supply VVDD, gate at VCTRL. In HOLD a
stress load pulls on both storage nodes. The load comes from four replica pull-ups in
``canary_bias``, whose sources sit at VDD and whose gates sit 0.12 V below it, set by a copy of the
0.2 uA bias current through 600 kOhm of res_high_po. Their current flows into four 0.42/1 nfet
diode units, and each load device (one 0.42/1 unit on each storage node) carries one replica's
current: 0.16 nA at tt, about 1 pA at ss_cold, 0.10 nA at sf_hot, 8.4 nA at ff_hot and 11 nA at
fs_hot (a load unit at 0.2 V drain, code 0, from an exploration deck of the set).

The canary fails where the header and the pull-up can no longer carry the load. Because the load,
the header and the pull-up are all the same pfet, the failure voltage follows the pull-up over
process and temperature, and the fixed Vsg sets where it lies. At code 0 the header is fully on
and the pull-up limits, so code 0 fails near 0.22 V at tt. At the upper codes the header limits
and the failure voltage rises with VCTRL at a slope of 0.9 to 1.0.

The VCTRL string spans 0 to 0.394 V in units of 11.6 mV (one 23 kOhm unit). Tap 1 lies five units
above tap 0 and tap 2 three units above tap 1, because at the lowest codes the failure voltage
moves only 0.2 to 0.5 mV per mV of VCTRL. Every further code is two units (23.2 mV), which keeps
every step under 25 mV at every corner.

The comparator's load mirror is twelve units against one, which puts its built-in offset at 150
to 195 mV toward "fail" (165 mV at tt, from a DC sweep of one comparator alone). Near failure at
tt the high node of a canary sags at about 25 mV/us, nearly linearly, so a flag at 40 mV (the
first cut's two units against one) came after more than 9 us. With the larger offset the bench
flags a canary one and two LSB below failure at tt after 2.9 and 2.05 us. The plan suggested a
smaller offset instead. That would help a canary
whose nodes meet after a fast fall, but here the fall is slow, so the earlier threshold wins.
The comparator inputs stay at 0.42/0.3. Inputs at 0.42/0.15 would roughly halve the comparator's
gate load on the high node, but at fs_hot they lose the offset once both canary nodes are below 0.1 V (see
``failures.rst``).

In sleep the comparators, the replica branch and the loads are off (CALEN low), and the VCTRL
string is switched off with VCTRL parked at VDD, as before. The canaries, replicas and loads use the
cell's three device sizes and one 0.42/1 nfet unit for the loads and their diode.

Map at the corners
------------------

The figures come from the canary bench, ``signoff sim signoff/avertbitloss.toml canary --corner C
--out build/c3/f_C -j 1`` at each corner (schematic, no mismatch). The bench finds each code's
failure with a 5 mV sweep and then a 1 mV sweep of VRAIL in HOLD, so a step is resolved to about
1 mV. The 27 C figures come from the same deck at 27 C, with the corner's process and supply.
Decision times are at code 8, from the start of HOLD to the last rise of any flag before FLIP.

=========  =========  =========  =========  =========  ========  ==========  ==========  =====
corner     code 0 at  code 0 at  code 15    code 15    steps     decision    decision    reset
           27 C (mV)  corner     at 27 C    at corner  (mV)      1 LSB (us)  2 LSB (us)
=========  =========  =========  =========  =========  ========  ==========  ==========  =====
tt         216        216        519        519        11 to 23  2.90        2.05        yes
ss_cold    193        183        504        508        14 to 23  1.95        1.95        yes
ff_hot     252        264        540        532        8 to 22   1.75        1.50        yes
sf_hot     218        231        537        530        11 to 23  1.58        1.23        yes
fs_hot     220        242        500        494        6 to 22   2.30        2.00        yes
=========  =========  =========  =========  =========  ========  ==========  ==========  =====

"reset" means that the trial after a failed one (1 LSB below failure, then 20 mV above it) reads
"hold", and that every canary is written back to at least 0.8 of VRAIL by the end of RESET (0.9996
or more at every corner). The bench took 109 to 142 s a corner, two runs sharing the machine.

The decision times at ss_cold need a caution. There the load is about 1 pA, far too small to pull
a canary down within HOLD. The flag comes instead from the release of RESET, which kicks the high
node down by about 0.1 V through the access and bypass gates, and at ss_cold the pull-up cannot
restore it in time. The trial 20 mV above failure still holds there, but a trial 10 mV above it
was not run, so at ss_cold a flag may come one step early as well as late.

Drift against the array
-----------------------

The failure voltage at the corner minus the one at 27 C, per code, from the bench run at the
corner and the same deck at 27 C (``ngspice -b run.sp`` in a copy of the corner's run folder,
with ``.temp 27``):

=========  ======  ======  ======  ======  =======  =======  ======================
corner     code 0  code 2  code 4  code 8  code 12  code 15  against the array (mV)
=========  ======  ======  ======  ======  =======  =======  ======================
ss_cold    -10     -2      +2      +3      +4       +4       +13 to +27
ff_hot     +12     +6      -1      -8      -9       -8       -15 to -36
sf_hot     +13     +4      -3      -6      -6       -7       +18 to +43
fs_hot     +22     +16     +8      -5      -5       -6       -3 to -31
=========  ======  ======  ======  ======  =======  =======  ======================

The last column subtracts the array's worst-cell drift from the canary's, over all codes: +27 mV
at ff, -25 to -30 mV at sf and -23 mV at ss (the worst cells of the first circuit's CI samples),
and +25 mV for the nominal cell at fs. Rule 1 allows 35 mV either way. It holds at ss_cold and
fs_hot. At ff_hot it holds to codes 10 and 14 to 15 and misses by 1 mV at codes 11 to 13 (-36 mV),
and against the nominal ff cell (+35 mV) it would miss by up to 9 mV. At sf_hot it misses at codes
0 and 1 (+38 to +43 and +34 to +39 mV) and reaches the limit at code 2. An sf die trims near codes
3 to 6, where the figure is +20 to +29 mV. The two misses pull against each other: the array
rises with temperature at ff and falls at sf, while a load that follows the pull-up moves the
canary the same way on both, so shifting the canary's temperature drift helps one and hurts the
other.

Mismatch
--------

``python3 scripts/canary_map.py C --only-mismatch --out build/c3/mmf`` (``make canary-map`` runs
the same script at every corner, adding the single-canary map) sweeps codes 0 and 15 of the whole
canary set, with its bias and VCTRL string, at 27 C on the corner's process, supply and res/cap
corner, with the kit's mismatch (``MC_MM_SWITCH=1``) and ``.option seed`` of 1 to 4. The set fails
at its first flag in a sweep from 0.95 V down. Only that figure is recorded: once one canary has
flipped, the DC solution often jumps and flips others at the same point, so later flags in the
same sweep say little. A canary that starts flagged in both of the script's sweeps (from nodesets
and from RESET) has no figure, and the set's figure is then a lower bound (marked with >=).
Figures are in mV, from the schematic.

=========  =========  =============================  ==========  =============================
process    code 0     code 0, seeds 1 to 4 (mV)      code 15     code 15, seeds 1 to 4 (mV)
           nominal                                   nominal
=========  =========  =============================  ==========  =============================
tt         216        229, 229, 304, 241             519         529, 534, 576, 536
ff         251        >=264, 266, 349, 274           541         551, 556, 606, 556
ss         194        206, 209, 264, 226             504         514, 516, 554, 521
sf         219        none, 231, 294, 239            536         >=546, 551, 586, 559
fs         221        231, 231, 314, 246             501         514, 516, 569, 516
=========  =========  =============================  ==========  =============================


Code 0 of the set stays at or below 0.31 V for every seed on tt (304 mV worst), ss (264 mV) and
sf (294 mV, seed 1 unknown: none of its canaries started written in either sweep). It does not on
ff and fs with seed 3: 349 mV on ff (39 mV over) and 314 mV on fs (4 mV over). On ff the first
flag is canary 4's, and a sweep of that die from 0.42 V gave the same 0.3495 V for it alone, so
the figure is that canary's and not a jump of the solution. Seed 3 is the worst draw on every
process, since the draws follow netlist order. Code 15 of the set reaches 514 to 569 mV on fs,
against the target of about 540 mV, and the nominal fs figure is 501 mV.

Where the rules are not met
---------------------------

- Reach of code 0 with mismatch: 349 mV on ff and 314 mV on fs for seed 3, against 0.31 V. A
  lower fixed Vsg moves every code down together. In the second step of this attempt, 0.14 V
  (700 kOhm) gave 331 mV on ff for seed 3, and 0.12 V gives 349 mV through a different first
  canary. The limit is the spread of the six canaries of one die, up to 120 mV on ff seed 3.
  Moving code 0 down by another 40 mV would cost code 15 the same 40 mV.
- Reach of code 15: the nominal fs die fails at 500 mV at 27 C, 40 mV short of about 0.54 V,
  and the mismatch dies at 514 to 569 mV. Steps of 23 mV at the top codes leave no room to widen
  the string while every step stays under 25 mV at ss_cold.
- Tracking: at ff_hot codes 11 to 13 miss by 1 mV, and at sf_hot codes 0 and 1 miss by up to 8
  mV, as given above.
- Speed is met at tt (2.05 us at two LSB), ff_hot (1.75 us) and fs_hot (2.30 us). At ss_cold the
  flag comes from the RESET kick, not from the load, as described above.
- Reset is met at every corner.

The mismatch sweeps are DC sweeps, which lose the written state of some canaries. sf seed 1 has
no figure at all, and two canaries of ff seed 1 have none. A transient search per canary would
settle these cases, at some minutes a die.

.. image:: canary_map_codes.png

The plot shows the failure voltage of the set against trim code at every corner, from the bench
runs above (``python3 scripts/canary_map.py --plot build/c3/f_*/spec/canary/*/run.log``).

First cut
---------

The canary is the array's 6T cell with a short-channel PMOS header (w=2, l=0.15) between VRAIL
and its own supply VVDD, gate at VCTRL. In HOLD a stress load of 3 nA pulls on each storage node.
When the header and pull-up can no longer carry the load on the high node, the held state vanishes
and the cell collapses or flips. The comparator flags it once the high node is less than about
45 mV above the low node. All figures below are schematic figures from plain ngspice runs of
``scripts/canary_map.py`` (one canary_one, nominal devices, load forced through a diode replica),
unless a row names ``benches/canary.sp``.

Load and window chosen
~~~~~~~~~~~~~~~~~~~~~~

The load is a copy of the bias current (0.2 uA from VBN into a w=28, l=1 diode in canary_bias, so
each load device carries 3 nA at every corner). It is placed on both storage nodes: the load on the
low node holds it at 0 V after a collapse, because otherwise the falling high node couples the low
node 60 to 120 mV below ground and a collapsed canary reads "hold" for tens of microseconds.
The VCTRL window is 0 to 0.27 V (tap 0 at VSS, 18.3 mV a code), where the failure voltage at tt
runs from 0.40 to 0.60 V.

Static failure voltage
~~~~~~~~~~~~~~~~~~~~~~

Failure voltage of canary_one (V) at a 3 nA load, VRAIL swept down in 5 mV steps.

=========  ========  ==========  ==========  ==========
corner     temp (C)  VCTRL 0 V   VCTRL 0.2   VCTRL 0.4
=========  ========  ==========  ==========  ==========
tt         27        0.391       0.521       0.696
ss_cold    0         0.546       0.681       0.861
ff_hot     70        0.187       0.306       0.476
sf_hot     70        0.401       0.481       0.651
fs_hot     70        0.153       0.306       0.481
ss         27        0.466       0.590       0.770
ff         27        0.311       0.446       0.616
sf         27        0.526       0.621       0.796
fs         27        0.266       0.431       0.606
=========  ========  ==========  ==========  ==========

The canary bench (``benches/canary.sp``, whole canary_set with bias and vctrl_dac) gives at code 0
and code 15: 0.402 and 0.602 V at tt, 0.530 and 0.732 V at ss_cold, 0.235 and 0.414 V at ff_hot,
0.455 and 0.594 V at sf_hot, 0.145 and 0.362 V at fs_hot.

Each factor of three in load current raises the failure voltage by 65 to 80 mV at every corner.
Above VCTRL of about 0.1 V the failure voltage follows VCTRL with a slope of 0.85 to 0.9.

Decision time
~~~~~~~~~~~~~

Time from the start of HOLD to the flag (us), one LSB (10 mV of VRAIL) below failure at
VCTRL = 0.2 V, against the load current.

=========  ======  ======  ======  ======
corner     0.3 nA  1 nA    3 nA    10 nA
=========  ======  ======  ======  ======
tt         18.7    6.4     1.9     0.86
ss_cold    25.0    8.3     2.7     0.89
ff_hot     3.8     2.9     1.0     0.43
sf_hot     13.7    5.0     1.8     0.64
fs_hot     2.4     3.2     1.3     0.55
=========  ======  ======  ======  ======

A trial far below failure (VRAIL = 0.30 V against a canary failing near 0.70 V, so the nodes start
0.40 V apart) is flagged in 0.23 to 0.28 us at 3 nA at every corner, and in 5.9 us at tt with
0.3 nA. With the load on both nodes the high node only has to fall to within the comparator offset
of a low node held at 0 V, so the stored code needs no offset (code offset 0).

Array cell retention
~~~~~~~~~~~~~~~~~~~~

Supply at which the stored state of an ``sram_cell`` is lost (the smaller lobe closes), access
gates and bitlines at 0 V, from a DC sweep of the cell supply in 5 mV steps. These come from
scratch decks of 64 (or 256) ``sram_cell`` instances with the kit's mismatch switched on, one deck
a corner and stored state, and are not yet produced by a project script.

=========  ===============  ===================================
corner     nominal (V)      mismatch, seed 2, worst of 64 (V)
=========  ===============  ===================================
tt         0.185            0.270 (0.290 worst of 256, seed 1)
ss_cold    0.120            0.205
ff_hot     0.245            0.330
sf_hot     0.070            0.195
fs_hot     0.410            0.495
ss, 27 C   0.145
ff, 27 C   0.210
sf, 27 C   0.075
fs, 27 C   0.385
=========  ===============  ===================================

Where the rule does not hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 6 us rule holds at every corner with the 3 nA load (2.7 us worst, at ss_cold).
The trim rule does not. At a constant load the canary's failure voltage falls with temperature
because the header's threshold does, while the array's worst cell rises slightly. Between the
27 C trim and the corner the canary moves by +91 mV (ss, to 0 C), -140 mV (ff), -140 mV (sf) and
-125 mV (fs) at VCTRL = 0.2 V, against -25, +35, -5 and +25 mV for the nominal array cell.
The canary therefore drifts 115 to 175 mV against the array, where the plan allows 35 mV. A canary
trimmed 60 mV above the worst cell at 27 C ends 75 to 115 mV below it at the hot corners, which
would lose data, and about 175 mV above it at ss_cold.

A load with a fixed gate voltage rises with temperature but not fast enough in this range: at
VLOAD = 0.45 V it carries 5.3 nA at tt, 1.2 nA at ss_cold (decision about 7 us) and 25 to 37 nA at
the hot corners, and the drift is still 70 to 110 mV. A load that tracks the header (a replica
PMOS at a fixed Vsg) would keep the canary flat with temperature and leave only the array's own
drift of plus or minus 35 mV. It is not mapped yet.

Second attempt: a load that tracks the header
---------------------------------------------

The second attempt replaced the constant load by the current of four replica pull-ups (0.42/0.15
pfet) held at a fixed Vsg of about 0.19 V below VDD by a copy of the bias current through 920 kOhm
of res_high_po, mirrored into each storage node. The header was built from 0.42/0.15 fingers so
that it shifts over the corners as the pull-up does. The figures come from exploration decks of
one canary_one (schematic, nominal devices, VCTRL from a bench source) and from the canary bench at
tt and ss_cold on a work copy. The repository then kept the first cut.

=========  ===================  =========================================  ===========
corner     load 27 C to corner  drift of failure voltage, 27 C to corner   decision
           (nA)                 at VCTRL 0 / 0.135 / 0.27 V (mV)           (us)
=========  ===================  =========================================  ===========
tt         1.93                                                            5.7
ss_cold    0.21 to 0.03         -18 / -5 / -5                              1.2
ff_hot     12.7 to 74           +17 / +12 / +5                             1.2
sf_hot     0.09 to 1.44         +30 / +12 / +7                             6.5
fs_hot     17.6 to 96           +17 / +10 / +3                             1.9
=========  ===================  =========================================  ===========

Against the nominal array cell's own drift (-25, +35, -5 and +25 mV) the canary now drifts by
+7 to +20, -18 to -30, +12 to +35 and -8 to -22 mV, which is inside the 35 mV that the plan
allows. The attempt still fails in three ways, so it was not adopted:

- At tt code 0 fails at 0.35 to 0.36 V, where the goal is about 0.245 V (60 mV above the nominal
  cell). The low codes are limited by the pull-up, and a load small enough to fail at 0.245 V
  (about 0.3 nA) decides in 12 to 15 us. This is the bound of the plan's canary section in
  numbers.
- The decision time at sf_hot is 6.5 us, above the 6 us rule.
- With a 2-finger header the canary bench shows no reset recovery at tt and ss_cold, for a cause
  not yet found. The 5-finger header recovers at tt, but its smallest step there is 2.29 mV.

A third attempt has to lower the canary's failure voltage at 27 C without a slower decision. One
way is a smaller comparator offset, so that a slower collapse is flagged sooner.
