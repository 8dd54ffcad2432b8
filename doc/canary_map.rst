Canary map
==========

The canary set in the repository is the fourth attempt. It keeps the canaries, the replica pull-up
load and the trim of the third attempt, and gives each comparator a second stage that flags a
canary whose high node keeps falling after the RESET kick, so that a canary two LSB below failure
is flagged within HOLD at tt and sf_hot on the canary_trial bench; later trials of a search decide
more slowly (datasheet, "The floor of code 1"). The fourth attempt is described first. The records
of the third attempt follow (its design, map, drift, mismatch, the decision budget that led to the
fourth attempt, and its grid of the range), then those of the first cut and the second attempt.
Each table names its run and says whether its figures are schematic or extracted-layout figures.

Fourth attempt: a comparator that flags a fall
----------------------------------------------

Why
~~~

The decision budget of the third attempt (below, "Decision budget of the drawn set") did not
close at tt and sf_hot: a canary two LSB below failure needed 8.5 to 14 us on the nominal load
and 12 to 18 us on the weakest canary, against the 8 us by which FLIP must see a flag. The level
comparator needs the high node to fall from the rail less the RESET kick to its fixed threshold,
88 to 107 mV at tt, while the load moves the node by only I/C = 0.170 nA / 16.4 fF, about 10
mV/us. R31 of the design review shows that the load, the kick, the threshold and the spare
cycles at their limits barely open that window, and names the first candidate: a threshold that
moves with the canary. That was taken.

Design
~~~~~~

Each comparator keeps its level stage (the twelve-to-one mirror that flags a high node less than
150 to 195 mV above the low node) and gains a fall stage, whose flag is ORed with it
(``spice/comparator.spice``):

- An OTA with the same 0.42/0.3 input device on the high node drives a held node H in unity
  feedback while the sample line S is high. H carries a 130 fF PMOS capacitor, so the switch's
  charge and leakage move it by a few millivolts.
- ``spice/sample_timer.spice`` holds S high through RESET and for a set time into HOLD: a copy of
  the bias current charges a 2/2 NMOS gate from the HOLDB edge through an l=8 PMOS, and three
  inverters, the last one fast, drop S in about a nanosecond. S falls about 1.0 us into HOLD at
  ss_cold, 1.4 us at tt and sf_hot, 1.8 us at ff_hot and 2.4 us at fs_hot (model bench's
  ``canary_sample_us``, extracted set), after the kick and before the load has moved the node
  far.
- A second OTA compares the first one's output with H, with two diode units against one so that
  an unchanged canary reads hold. A device with its gate on S and both ends on H lowers H by its
  channel charge as S falls, which sets the threshold near 17 mV: a canary near its failure that
  still sags slowly toward its equilibrium reads hold, and a failing one is flagged once it has
  fallen about 17 mV further.
- The replica branch of the load bias (``spice/canary_bias.spice``) stays on in sleep, so that
  the load gate stands at its operating point when a search starts (R24, ``failures.rst``). It
  costs 0.2 uA of standby current.
- The VCTRL string's taps reach 0.43 V (0.394 V before), with wider steps at the lowest codes and
  the same resistors in the same order, which lifts code 15 by 20 to 23 mV (R27).

The fall stage needs only a fall of about 17 mV after S falls, so the time two LSB below failure
is about (kick recovery + 17 mV) x C / I_net instead of 90 to 110 mV x C / I_load. Above the
failure the node climbs back toward the rail and never meets the rule.

Steps
~~~~~

Each step ran the set drawn and extracted, the nominal die, settled bias, the rail stepped down
80 mV in RESET, in plain ngspice decks that are not kept in the repository. Four of them failed
and are in ``failures.rst``:

- A sampling switch opened on a slow edge let the loop ring, and H was left 59 mV below the node
  on one sf_hot trial ("Sampling loop ringing as its switch opened"). S now falls in about 1 ns.
- S coupled 6.9 fF into the first OTA's output and kicked the canary's high node by 23 mV, so
  trials one and two LSB above failure were flagged ("Sample edge and flags kicking the canary
  through the fall stage"). The output carries 35 fF, and H, the output, the tail and S keep
  free tracks; S now couples 2.6 fF.
- With a threshold of a few millivolts a holding canary's own sag (18 mV at tt and 21 mV at
  sf_hot between 2.5 and 8 us of HOLD one LSB above failure) was read as a fall ("A settling
  canary read as a fall"). The device on H sets the threshold near 17 mV.
- Storage tracks above the row moved VLOAD beside RST, and each RESET release turned the loads
  nearly off ("Storage tracks that moved the load gate beside RST").

With all of them in, the nominal extracted die at tt flagged one and two LSB below failure after
5.39 and 4.85 us, at sf_hot after 5.79 and 6.36 us, at ff_hot after 0.71 and 0.59 us and at
fs_hot after 0.41 us (level stage), and held every trial 10 to 30 mV above failure except one at
sf_hot 10 mV above, flagged after 8.84 us, which costs one step of margin there. ss_cold gave no
flag, as before (the load there is about 1 pA).

Map at the corners
~~~~~~~~~~~~~~~~~~

Static failures come from the canary bench (``signoff sim signoff/avertbitloss.toml canary
--corner C``), the decisions from the canary_trial bench (``signoff sim signoff/canary_set.toml
canary_trial --corner C``), both on the extracted set, the nominal die, with the bias and VCTRL
string from their schematics. The canary_trial bench runs each trial as a search's second trial
after CAL rises: idle start, CAL and the LDO raised at the code that a search tries before it,
then the rail stepped to the trial's code through the rail DAC and the LDO, RESET and HOLD through
the interface's kit cells. Decision times run from the HOLD line's rise to the last rise of any
flag before FLIP, at trim code 8. "load" is the weakest canary's load 4 us into HOLD.

=========  =========  =========  =========  =========  ========  ======  ==========  ==========  ========  =====
corner     code 0 at  code 0 at  code 15    code 15    steps     code 8  decision    decision    load      reset
           27 C (mV)  corner     at 27 C    at corner  (mV)      (mV)    1 LSB (us)  2 LSB (us)  (nA)
=========  =========  =========  =========  =========  ========  ======  ==========  ==========  ========  =====
tt         217        217        542        542        17 to 23  382     6.30        5.50        0.160     yes
ss_cold    194        184        527        532        22 to 24  369     no flag     no flag     0.0052    -
ff_hot     253        265        563        554        10 to 23  398     0.89        0.64        8.84      yes
sf_hot     219        232        560        553        16 to 23  393     7.00        5.80        0.106     yes
fs_hot     221        242        523        517        8 to 23   359     0.47        0.37        12.4      yes
=========  =========  =========  =========  =========  ========  ======  ==========  ==========  ========  =====

The rows of ``signoff/canary_set.toml`` hold two LSB within 8 us at tt and sf_hot
(``canary_decision_2lsb``: 5.50 and 5.80 us) and one LSB within 6 us at ff_hot and fs_hot
(``canary_decision``: 0.89 and 0.47 us). One LSB below failure at tt and sf_hot (6.30 and 7.00
us) is still flagged within HOLD. "reset" means that the trial after the flagged one LSB trial,
at the code a search tries next, reads hold, and that every canary is written back to at least
0.8 of the rail; at ss_cold no trial flags, so it is not judged there.

Against the third attempt (same benches then, canary_trial's figures at the first search
conditions: 7.1 us two LSB below at tt, no flag in the sequence), the steps and code 0 are
unchanged within 1 mV at code 0, and code 15 moved up by 20 to 23 mV with the string. The set
is 33,614 um2 (13,166 before), most of it in the fall stages and their capacitors
(``canary_layout.rst``). The static bench's sweeps keep HOLDB high, so that S stays high and each
held node follows its high node: with HOLDB low, H floats in DC, and the sf_hot sweep of code 0
ran into gmin stepping and stalled. The 10 fS node shunt stays, since without it every point at
ff_hot went through gmin stepping, and each code's coarse sweep starts 60 mV above the last
code's failure (``failures.rst``, "Static sweeps with the fall stage" and "A planted fault that
the canary bench could not run"). A static run takes 2 to 4 minutes of one core.

Grid of the range
~~~~~~~~~~~~~~~~~

The canary_trial bench at the 30 points of rule 3, each process at 0, 27 and 70 C and at 1.62 and
1.98 V, on the corner of its own process (``signoff sim signoff/canary_set.toml canary_trial
--corner C --at temp=0,27,70 --at vdd=1.62,1.98 -j 6``, tables by ``scripts/canary_grid.py``;
extracted set, nominal die). Only the trial bench was run: it finds code 8's static failure itself
and then runs the trials one and two LSB below it as a search's second trial. The static sweeps of
all 16 codes (``make canary-grid`` runs the canary bench as well) were started and stopped,
because at tt, 0 C, 1.62 V they had found 5 codes in 20 minutes, all "missing". A point is late
when no flag comes within 8 us two LSB below failure.

=======  ====  ====  =======  =======  =======  =======  ==========  ==========  =======
process  temp  VDD   code 0   code 8   code 15  steps    decision    decision    late
         (C)   (V)   (mV)     (mV)     (mV)     (mV)     1 LSB (us)  2 LSB (us)
=======  ====  ====  =======  =======  =======  =======  ==========  ==========  =======
tt       0     1.62  not run  missing  not run  not run  missing     missing     unknown
tt       0     1.98  not run  missing  not run  not run  missing     missing     unknown
tt       27    1.62  not run  374      not run  not run  6.14        5.29        no
tt       27    1.98  not run  478      not run  not run  no flag     no flag     late
tt       70    1.62  not run  367      not run  not run  3.07        2.77        no
tt       70    1.98  not run  382      not run  not run  3.63        3.19        no
ss       0     1.62  not run  369      not run  not run  no flag     no flag     late
ss       0     1.98  not run  391      not run  not run  no flag     no flag     late
ss       27    1.62  not run  365      not run  not run  no flag     no flag     late
ss       27    1.98  not run  377      not run  not run  no flag     no flag     late
ss       70    1.62  not run  359      not run  not run  5.52        4.87        no
ss       70    1.98  not run  missing  not run  not run  missing     missing     unknown
ff       0     1.62  not run  390      not run  not run  5.71        4.31        no
ff       0     1.98  not run  412      not run  not run  4.83        4.09        no
ff       27    1.62  not run  384      not run  not run  2.72        2.47        no
ff       27    1.98  not run  406      not run  not run  2.83        2.58        no
ff       70    1.62  not run  376      not run  not run  1.24        0.87        no
ff       70    1.98  not run  398      not run  not run  0.89        0.64        no
sf       0     1.62  not run  missing  not run  not run  missing     missing     unknown
sf       0     1.98  not run  missing  not run  not run  missing     missing     unknown
sf       27    1.62  not run  399      not run  not run  no flag     no flag     late
sf       27    1.98  not run  418      not run  not run  no flag     no flag     late
sf       70    1.62  not run  393      not run  not run  7.00        5.80        no
sf       70    1.98  not run  409      not run  not run  6.45        6.39        no
fs       0     1.62  not run  missing  not run  not run  missing     missing     unknown
fs       0     1.98  not run  missing  not run  not run  missing     missing     unknown
fs       27    1.62  not run  347      not run  not run  2.81        2.55        no
fs       27    1.98  not run  364      not run  not run  3.17        2.78        no
fs       70    1.62  not run  342      not run  not run  0.49        0.48        no
fs       70    1.98  not run  359      not run  not run  0.47        0.37        no
=======  ====  ====  =======  =======  =======  =======  ==========  ==========  =======

Seven points give no figure: code 8's static sweep found no flag at tt and sf and fs at 0 C on
both supplies and at ss, 70 C, 1.98 V. In a copy of the tt, 0 C, 1.62 V deck the sweep went
through gmin stepping 92 times with a gmin of 1e-15 S as well as with the bench's 1e-18 S. At tt,
27 C, 1.98 V the sweep's points went through gmin stepping and all six canaries flipped together
at 478 mV, so that point's failure and its "no flag" are wrong. The same deck with a gmin of
1e-15 S found 390 mV and flagged one and two LSB below it after 7.27 and 5.67 us, and the canary
bench on the schematic set at that point gives the usual figures (code 0 224 mV, steps 17 to 23
mV), so the extracted set and the DC solver together lose the written state there. A gmin of 1e-15
S in the benches was tried and dropped, because the static sweeps at ff_hot then went through gmin
stepping at every point. The static sweeps are thus the open part of R37, now at other points.

Where figures exist: ff flags at every point, 0 C included (late at 0 C for the third attempt),
fs at 27 and 70 C, and tt at 27 C, 1.62 V and at 70 C. ss flags only at 70 C, 1.62 V: its load
is too small below that (R30). sf flags at 70 C, and at 27 C it gives no flag two LSB below
failure on either supply. The retention bench was not run at the late points; they stand in
``signoff/pending`` (canary_grid).

Where the rules are not met
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Rule 3 over the range: late or without figures at the points of the grid above.
- Steps over the range: the step from code 0 to code 1 is 26 mV at ss, 1.98 V, 0 C (202 and 228
  mV; ``signoff sim signoff/avertbitloss.toml canary --corner ss_cold --at vdd=1.98``, extracted
  set, nominal die), over the row's 25 mV, and the static sweeps at the range's other points were
  not run (``signoff/pending``, canary_step_range).
- Reach of code 15 (rule 2, R27): 523 mV at fs and 27 C on the nominal die, 517 mV at fs_hot,
  against the 574 mV that the fs_hot die with the highest worst cell asks (504 mV at 27 C plus 70
  mV). The string's taps to 0.43 V gave 23 mV. Steps of 24 mV at ss_cold (22 to 24 mV over every
  code) leave no room for wider ones, so a further reach needs a canary whose slope at the top
  codes is higher, a fifth trim bit, or a canary that also sees the slow nfet of the fs array. The
  retention bench prints code 15's failure and its reach over the die's worst cell at 27 C on the
  fs process (``code15_reach_mv``).
- Reach of code 0 with mismatch: unchanged, since the fourth attempt keeps the canaries, the load
  and tap 0 (349 mV on ff and 314 mV on fs for seed 3, against 0.31 V; map of the third attempt
  below, not run again). In the exploration decks of the string's change (schematic, not kept), a
  Vsg of 0.08 V (400 kOhm) met code 0 on every seed but halved the load, which the decision at tt
  and sf_hot cannot spare.
- Tracking (rule 1): the drift of codes 0 and 15 from 27 C to the corner is -10 and +5 mV at
  ss_cold, +12 and -9 mV at ff_hot, +13 and -7 mV at sf_hot and +21 and -6 mV at fs_hot (static
  runs above), as for the third attempt, so the misses at ff_hot (code 15, -36 mV against the
  array) and sf_hot (code 0, +38 to +43 mV) stand.
- The decision on every retention die: tt sample 2 (trim 8) is flagged at rail codes 2 and 3 and
  not at 4, so it holds 357.9 mV where its trim test places the failure at or above 374.5 mV
  (``signoff/pending``, canary_decision_samples).

Third attempt
-------------

Design
~~~~~~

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
~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Static sweeps that lost the written state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the grid of the range (R37 of the design review) the canary bench found no failure at tt,
70 C, 1.62 V, and at sf, 0 C, 1.62 V it ran for over 20 minutes. A sweep of code 0 from 0.95 V
with the storage nodes saved, on the extracted set (``build/grid/diag``), shows that the bench
lost the written state and the circuit did not. Newton's steps converged at no point of the sweep,
so every point went through gmin stepping, which starts from a large conductance on every node and
leaves a canary wherever the solution lands. At tt, 70 C, 1.62 V the first point landed on the
metastable point of the canaries (both nodes of canaries 0 and 3 at 503 mV on a 0.95 V rail, and
their comparators flagged), and later points jumped between that point and the written state. At
sf, 0 C, 1.62 V all 171 points sat on the metastable point (381 mV on both nodes at 0.95 V), each
through gmin stepping. The RESET operating point before the sweeps holds the written state at
both points.

The bench now puts a shunt of 10 fS on every node (``rshunt=1e14`` on its ``.option`` line). A
shunt of 1 fS was enough for those two sweeps to converge without gmin stepping and hold every
canary down to its failure. The 10 fS shunt is kept because it also converges at the cold points
tried (tt and ss at 0 C and 1.62 V, fs at 0 C and 1.98 V). It carries 3 fA at 0.3 V, 0.3 % of the
load at ss_cold. At tt, 27 C, 1.8 V the bench gives the same failure voltage at every code with
and without the shunt, and its two-LSB decision moves from 7.142 to 7.141 us (``build/grid/ab``).
Over the grid below, the first point of some sweeps still goes through gmin stepping, and every
point of the grid keeps its written state.

Decision budget of the drawn set
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This section works the decision budget of the plan's canary section on the set as drawn. Every
figure in it is an extracted-layout figure. They come from plain ngspice decks in
``build/grid/budget``, built on the netlist of a ``make canary-grid`` run folder (the extracted
canary set, with the bias and the VCTRL string), at each corner's process, supply, temperature and
res/cap corner, with the canary bench's gmin, abstol and node shunt.

The load is the drain current of each canary's high-node load device at a HOLD operating point,
code 0, 0.45 V rail, where every canary of every die holds. On the nominal die the six loads agree
to 0.1 %. With the kit's mismatch and ``.option seed`` of 1 to 4 (the seeds of the mismatch map),
seed 4 holds the weakest canary on every process, at 0.73 to 0.78 of the nominal load. The
capacitances are those of canary 0 (``nominal_C.sp``), from an AC run at 1 MHz at a HOLD
operating point (code 8, 0.45 V rail) in which the node is driven by a source and the other
storage and VVDD nodes of canaries 0 and 3 are held at their operating points. They count the
extracted wiring and every device on the node. The last column drives Q and VVDD together, as
they fall at header-limited codes.

=========  ==========  ===========  ======  ======  ======  =========
corner     load        weakest      Q (fF)  QB      VVDD    Q + VVDD
           nominal     load, seeds          (fF)    (fF)    (fF)
           (nA)        1 to 4 (nA)
=========  ==========  ===========  ======  ======  ======  =========
tt         0.170       0.125        8.7     11.6    10.2    16.4
ss_cold    0.0015      0.0012       8.7     11.2    10.2    16.4
ff_hot     9.04        6.76         8.8     12.0    10.4    16.6
sf_hot     0.111       0.087        8.7     11.5    10.3    16.3
fs_hot     12.2        9.21         9.0     12.3    10.7    17.2
=========  ==========  ===========  ======  ======  ======  =========

Canary 3, which holds 1 on QB, reads within 0.5 fF of canary 0 (16.8 fF for QB and VVDD together
at tt). Against the extracted wiring alone (``canary_layout.rst``), the devices add about 2.7 fF
to Q and 2.3 fF to VVDD. Q and VVDD together carry 2.5 fF less than their sum, because the
capacitance between them does not count when they move together.

The trials below are transients of the same decks at code 8, two LSB below its static failure in
the same deck and at 0.31 V (``trial_C_V.sp``). They run as the canary bench does: every node
starts at 0 V, RESET lasts 1 us, then HOLD. The kick is the rail minus the lowest high node in the
first 0.1 us after RESET is released. The threshold is the high input at which a comparator flags
in a DC sweep with its low input at 0 V. The fall needed is the high node after the kick minus
the threshold, and the time at I/C is that fall on Q and VVDD together at the load of the second
and third columns above. Ranges run over the six canaries.

=========  ========  =======  =========  =======  ==========  ==========  ===========  =========
corner     code 8    trial    kick       thresh-  fall        time at     time at      flag in
           failure   (mV)     (mV)       old      needed      I/C,        I/C, weak-   the trial
           (mV)                          (mV)     (mV)        nominal     est (us)     (us)
                                                              (us)
=========  ========  =======  =========  =======  ==========  ==========  ===========  =========
tt         362.5     342.5    71 to 90   164.5    88 to 107   8.5 to 10   12 to 14     7.0 to 8.8
tt                   310      68 to 88            58 to 77    5.6 to 7.4  7.6 to 10    3.1 to 4.2
ss_cold    348.5     328.5    70 to 81   148.5    99 to 110   1100        1400 to      3.5 to 5.6
                                                              to 1200     1500
ss_cold              310      70 to 80            81 to 92    880 to      1100 to      2.8 to 4.0
                                                              1000        1300
ff_hot     379.5     359.5    76 to 99   189.5    71 to 94    0.13 to     0.17 to      2.4
                                                              0.17        0.23
ff_hot               310      75 to 99            21 to 45    0.04 to     0.05 to      1.5
                                                              0.08        0.11
sf_hot     373.5     353.5    68 to 86   187.5    80 to 98    12 to 14    15 to 18     3.5 to 4.5
sf_hot               310      66 to 84            38 to 57    5.6 to 8.3  7.2 to 11    1.7 to 2.2
fs_hot     340.5     320.5    75 to 91   194.5    35 to 51    0.05 to     0.07 to      2.7
                                                              0.07        0.09
fs_hot               310      75 to 91            25 to 40    0.03 to     0.05 to      2.4
                                                              0.06        0.08
=========  ========  =======  =========  =======  ==========  ==========  ===========  =========

The RESET release also kicks the low node 16 to 40 mV below ground, and it climbs back to within
10 mV of ground by the flag. The fall needed takes the low node at 0 V.

Against the 8 us by which FLIP must see a flag, the budget closes at ff_hot and fs_hot by a
factor of more than 30. At tt and sf_hot it does not close two LSB below failure, even on the
nominal load: 8.5 to 10 us at tt and 12 to 14 us at sf_hot, and 12 to 14 and 15 to 18 us on the
weakest canary. At 0.31 V it closes at tt on the nominal load only, and at sf_hot not on every
canary even there. At ss_cold the load gives about a millisecond, so a flag there within HOLD
cannot come from the load.

The flags in the trials come sooner than the budget allows at tt and sf_hot, because the load in
those trials is not the static load. The trial starts every node at 0 V, and the load gate VLOAD
comes out of the 1 us of RESET high. Its diodes, carrying only the replica current, bring it down
over tens of microseconds. At RESET release VLOAD stands at 0.389 V at tt
and 0.290 V at sf_hot, against 0.306 and 0.169 V at the operating point, and 7 us into HOLD it is
still 12 and 31 mV high. Canary 0's load carries 0.75, 0.38 and 0.24 nA on average over 0 to 1,
1 to 4 and 4 to 7 us of HOLD at tt (0.170 nA static), and 0.90, 0.42 and 0.23 nA at sf_hot
(0.111 nA static), from ``x_trial_tt.sp`` and ``x_trial_sf_hot.sp``. The canary bench's decision
times, and the grid's below, share this start, and at tt and sf_hot they are shorter than a
settled load would give. At ss_cold the trials flag after 2.8 to 5.6 us, where the static load
would take a millisecond, and VLOAD was not examined there. In the search, CALEN enables the replica branch from the idle state,
where VLOAD is held at 0 V, so VLOAD would approach its static level from below during the first
trials. That case was not run here.

At the flag the high node stands 150 to 159 mV above the low node at tt, close to the DC
threshold. At ff_hot and fs_hot it stands 83 to 138 mV above it, well past the threshold, because
the comparator lags a fast fall. The canary bench on the same extracted set flags two LSB below
failure 7.14 us into HOLD at tt (``build/grid/ab``), where the first canary of the table's trial
flags after 7.0 us.

Grid of the range
~~~~~~~~~~~~~~~~~

These are the canary bench's figures at the 30 points of rule 3: each process at 0, 27 and 70 C and
at 1.62 and 1.98 V, on the corner of its own process, from ``make canary-grid``
(``build/canary_grid``, tables by ``scripts/canary_grid.py``). They are extracted-layout figures of
the canary set, with the bias and the VCTRL string from their schematics, on the nominal die. The
bench is the one with a 100 Ohm rail and ideal RESET and HOLD edges, with the node shunt described
above. A point took 39 to 126 s of wall time (62 s on average), with up to three grid runs at once.
The decision columns are at code 8, from the start of HOLD to the last rise of any flag before FLIP,
and "no flag" means that none came within HOLD. A point is late when no flag comes within 8 us two
LSB below failure.

=======  ====  ====  ======  ======  =======  ========  ==========  ==========  ====
process  temp  VDD   code 0  code 8  code 15  steps     decision    decision    late
         (C)   (V)   (mV)    (mV)    (mV)     (mV)      1 LSB (us)  2 LSB (us)
=======  ====  ====  ======  ======  =======  ========  ==========  ==========  ====
tt       0     1.62  199     359     516      14 to 23  7.09        5.69        no
tt       0     1.98  214     375     533      14 to 23  8.79        6.93        no
tt       27    1.62  210     355     511      10 to 23  no flag     6.50        no
tt       27    1.98  223     371     527      11 to 23  no flag     8.12        late
tt       70    1.62  229     347     503      8 to 23   8.94        6.16        no
tt       70    1.98  240     363     519      8 to 23   8.26        5.91        no
ss       0     1.62  183     349     508      15 to 23  4.14        3.51        no
ss       0     1.98  201     372     531      17 to 23  5.05        4.37        no
ss       27    1.62  193     345     504      12 to 23  3.32        2.74        no
ss       27    1.98  202     358     517      12 to 23  3.73        3.06        no
ss       70    1.62  214     339     498      8 to 23   4.52        2.84        no
ss       70    1.98  220     351     509      9 to 23   6.26        3.95        no
ff       0     1.62  223     371     525      12 to 22  no flag     no flag     late
ff       0     1.98  246     393     547      11 to 22  no flag     no flag     late
ff       27    1.62  231     365     519      10 to 22  no flag     7.41        no
ff       27    1.98  252     387     540      11 to 22  no flag     6.86        no
ff       70    1.62  246     357     510      8 to 22   3.27        2.57        no
ff       70    1.98  264     379     532      8 to 22   2.94        2.34        no
sf       0     1.62  216     389     546      19 to 24  5.62        5.07        no
sf       0     1.98  252     426     583      19 to 25  7.15        6.37        no
sf       27    1.62  218     380     537      15 to 23  4.18        3.69        no
sf       27    1.98  234     398     555      16 to 23  4.32        3.76        no
sf       70    1.62  231     374     530      11 to 23  4.45        3.61        no
sf       70    1.98  243     389     546      12 to 23  4.74        3.70        no
fs       0     1.62  197     332     488      9 to 23   no flag     no flag     late
fs       0     1.98  211     349     505      10 to 23  no flag     no flag     late
fs       27    1.62  209     328     483      7 to 23   no flag     6.53        no
fs       27    1.98  220     345     500      9 to 23   8.57        6.12        no
fs       70    1.62  233     324     477      6 to 22   3.26        2.76        no
fs       70    1.98  242     340     494      6 to 22   3.12        2.65        no
=======  ====  ====  ======  ======  =======  ========  ==========  ==========  ====

The late points are tt at 27 C and 1.98 V (8.12 us) and ff and fs at 0 C on both supplies, where
neither trial flags. One LSB below failure gives no flag at tt, 27 C, on both supplies, at ff,
27 C, on both, and at fs, 27 C, 1.62 V, and fs at 27 C and 1.98 V flags only after 8.57 us. At ff
and fs the speed rule asks for a flag one LSB below failure, and that holds only at 70 C.

The decision times at tt and sf are shorter than a settled load would give, because the bench's
trial starts with the load gate high (see the decision budget above). That is why the tt and sf
points pass here while the budget at the static load does not close at tt and sf_hot. At ss the
trial's start was not examined. A "no" in the last column at those processes therefore does not show that rule 3 holds
there. The retention bench was not run at the late points.

Every point keeps its written state through the static sweeps, and the failure voltages of all
16 codes follow below. Code 0 fails at 193 to 252 mV at 27 C on every process. Code 15 reaches
483 and 500 mV at fs and 27 C, short of the 575 mV of rule 2. Every step lies within 6 to 25 mV,
and the 25 mV step is at sf, 0 C, 1.98 V.

Static failure voltage (mV) of each trim code:

=======  ====  ====  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===
process  temp  VDD   0    1    2    3    4    5    6    7    8    9    10   11   12   13   14   15
=======  ====  ====  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===
tt       0     1.62  199  213  232  250  271  293  315  337  359  382  404  426  449  471  494  516
tt       0     1.98  214  228  248  266  287  309  331  353  375  398  420  443  465  488  510  533
tt       27    1.62  210  220  235  249  268  289  310  332  355  377  399  422  444  467  489  511
tt       27    1.98  223  234  250  265  284  305  326  348  371  393  415  438  460  482  505  527
tt       70    1.62  229  237  246  255  268  285  304  326  347  369  391  414  436  458  481  503
tt       70    1.98  240  248  258  269  282  300  320  341  363  385  407  430  452  474  496  519
ss       0     1.62  183  198  218  237  259  281  304  326  349  372  394  417  440  463  486  508
ss       0     1.98  201  218  240  260  282  304  327  349  372  395  417  440  463  485  508  531
ss       27    1.62  193  205  220  236  256  277  300  322  345  367  390  413  436  458  481  504
ss       27    1.98  202  214  232  248  269  290  313  335  358  380  403  426  448  471  494  517
ss       70    1.62  214  222  232  242  256  274  295  317  339  362  384  407  430  452  475  498
ss       70    1.98  220  229  240  251  267  285  307  328  351  373  396  418  441  464  486  509
ff       0     1.62  223  235  250  266  285  306  328  349  371  393  415  437  459  481  503  525
ff       0     1.98  246  257  273  288  307  328  350  371  393  415  437  459  481  503  525  547
ff       27    1.62  231  241  253  265  282  301  322  344  365  387  409  431  453  475  497  519
ff       27    1.98  252  263  275  287  304  324  344  366  387  409  431  453  475  497  518  540
ff       70    1.62  246  254  263  271  282  297  316  336  357  379  400  422  444  466  488  510
ff       70    1.98  264  272  281  290  303  319  338  358  379  401  423  444  466  488  510  532
sf       0     1.62  216  235  259  279  300  322  344  367  389  411  434  456  479  501  524  546
sf       0     1.98  252  271  296  316  337  359  381  404  426  448  471  493  515  538  560  583
sf       27    1.62  218  233  253  271  292  313  335  358  380  402  425  447  469  492  514  537
sf       27    1.98  234  250  271  289  310  332  354  376  398  421  443  465  488  510  533  555
sf       70    1.62  231  242  256  270  288  308  330  352  374  396  418  441  463  485  508  530
sf       70    1.98  243  255  270  285  303  324  345  367  389  412  434  456  479  501  523  546
fs       0     1.62  197  206  217  230  247  267  288  310  332  354  377  399  421  444  466  488
fs       0     1.98  211  221  233  246  264  284  305  327  349  371  393  416  438  460  483  505
fs       27    1.62  209  216  225  235  248  265  285  306  328  350  372  394  416  439  461  483
fs       27    1.98  220  229  239  249  263  281  301  323  345  367  389  411  433  456  478  500
fs       70    1.62  233  239  245  251  259  270  285  303  324  345  367  389  411  433  455  477
fs       70    1.98  242  248  255  262  271  284  300  319  340  362  384  406  428  450  472  494
=======  ====  ====  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===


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
