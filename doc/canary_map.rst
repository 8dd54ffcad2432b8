Canary map
==========

The canary is the array's 6T cell with a short-channel PMOS header (w=2, l=0.15) between VRAIL
and its own supply VVDD, gate at VCTRL. In HOLD a stress load of 3 nA pulls on each storage node.
When the header and pull-up can no longer carry the load on the high node, the held state vanishes
and the cell collapses or flips. The comparator flags it once the high node is less than about
45 mV above the low node. All figures below are schematic figures from plain ngspice runs of
``scripts/canary_map.py`` (one canary_one, nominal devices, load forced through a diode replica),
unless a row names ``benches/canary.sp``.

Load and window chosen
----------------------

The load is a copy of the bias current (0.2 uA from VBN into a w=28, l=1 diode in canary_bias, so
each load device carries 3 nA at every corner). It is placed on both storage nodes: the load on the
low node holds it at 0 V after a collapse, because otherwise the falling high node couples the low
node 60 to 120 mV below ground and a collapsed canary reads "hold" for tens of microseconds.
The VCTRL window is 0 to 0.27 V (tap 0 at VSS, 18.3 mV a code), where the failure voltage at tt
runs from 0.40 to 0.60 V.

Static failure voltage
----------------------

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
-------------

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
--------------------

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
----------------------------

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
tt and ss_cold on a work copy. The repository keeps the first cut.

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
