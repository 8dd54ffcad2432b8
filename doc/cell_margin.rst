Bit cell write and read margins
===============================

The array cell (``spice/sram_cell.spice``) is a 6T cell at logic rules. Its devices are:

=============  ==================  ======  ======
device         role                w (um)  l (um)
=============  ==================  ======  ======
XMAL, XMAR     access              0.42    0.15
XMNL, XMNR     pull-down           0.64    0.15
XMPL, XMPR     pull-up             0.42    0.15
=============  ==================  ======  ======

The cell ratio (pull-down against access) is 1.5, and the pull-up is as small as the rules
allow so that the access device wins a write. We checked these sizes against the kit's mismatch
at every corner with the periphery's own timing and drive, and they stay as they are.

The testbench
-------------

``benches/cell_margin.sp`` holds columns 0 and 1 of the array, 16 rows each, so every bitline
carries the 16 cells of a real column. Each wordline carries its two cells plus a capacitor for
the other 14 (0.76 fF a cell, the charge that one cell's access gates take when the wordline
rises to 1.8 V at tt) and the array generator's wire estimates. The wordline drivers (buf_2) and
bitline drivers (ebufn_2) are the periphery's own subcircuits from ``benches/periphery.spice`` on
the corner's VDD, and the array supply comes from VDD through act_sw as in active mode. Every cell
is its own instance, so each one draws its own mismatch. A run is one mismatch sample of 32 cells.

The periphery inputs follow the retention bench's timing, with 1 ns edges through 100 Ohm:

==========  ===========================================================================
operation   timing from the start of the operation
==========  ===========================================================================
write       data on the bitline drivers at 0 ns, wordline input up at 10 ns and down at
            40 ns, data released at 50 ns, next operation at 60 ns
read        bitlines precharged through the drivers from 0 ns, drivers released at 20 ns,
            wordline input up at 25 ns and down at 60 ns, strobe at 55 ns, next at 80 ns
==========  ===========================================================================

The cells start in a checkerboard. Each row in turn is written with the inverse pattern, read,
written back and read again, so every cell is written 0 to 1 and 1 to 0 and read in both states
(4.5 us in all). Before that transient, two static measurements are made on the same cells with
the drivers released and the wordlines and bitlines forced through 1 Ohm:

* Write margin. Both bitlines are set for the write that flips each cell, and every wordline
  ramps from 0 V to VDD in 200 ns. The margin is VDD less the wordline level at which the
  storage nodes cross. We use a slow ramp rather than a DC sweep (see the failures page), and
  the ramp reads about 30 mV low at tt, which errs on the safe side.
* Read margin. With the wordline and both bitlines at VDD, each storage node is forced from
  0 V to VDD through 10 Ohm in 200 ns (the N-curve). The node holds at its read level A until
  the trip point B, where the cell flips. The N-curve margin is B less A. The trip margin is
  B less the highest level that the low node reaches in the transient read, where the bitline
  falls and the disturbance is smaller than with the bitlines held.

The figures are the worst over the 32 cells:

=======================  ==================================================================
figure                   meaning
=======================  ==================================================================
write_errors             writes after which the cell does not hold the new state
read_errors              reads that flip a cell or give less than 0.1 V of bitline split
write_time_max_ns        slowest write, from the wordline input's midpoint to the nodes crossing
write_wl_margin_mv       smallest static wordline margin of a write
read_snm_min_mv          smallest N-curve read margin
read_trip_margin_mv      smallest trip point less transient read level
read_bump_max_mv         highest low-node level in a transient read
read_split_min_mv        smallest bitline split at the strobe
=======================  ==================================================================

A run takes about 1.4 minutes of one core (see Run time). The whole 16 x 16 array would have tested
256 cells a run, but its transient alone ran past 3.5 CPU minutes.

Results
-------

Schematic figures, three mismatch samples at every corner, from
``signoff sim signoff/avertbitloss.toml cell_margin --corner CORNER --samples 3``.
No run gave a write error or a read error. The write times come from the same command run again
with the write time measure of the next section, which left the other figures as they were.

=======  ======  ===============  ====================  ===================  ================  ==============  ==========
corner   sample  write time (ns)  WL write margin (mV)  N-curve margin (mV)  trip margin (mV)  read bump (mV)  errors w/r
=======  ======  ===============  ====================  ===================  ================  ==============  ==========
tt       1       0.39             555                   481                  613               156             0/0
tt       2       0.38             525                   507                  613               148             0/0
tt       3       0.41             561                   490                  623               153             0/0
ss_cold  1       0.69             411                   486                  533               159             0/0
ss_cold  2       0.65             385                   508                  555               150             0/0
ss_cold  3       0.68             414                   493                  551               155             0/0
ff_hot   1       0.24             702                   444                  612               172             0/0
ff_hot   2       0.25             669                   464                  630               160             0/0
ff_hot   3       0.25             703                   453                  636               156             0/0
sf_hot   1       0.41             612                   315                  440               158             0/0
sf_hot   2       0.39             583                   342                  457               155             0/0
sf_hot   3       0.42             617                   324                  464               155             0/0
fs_hot   1       0.40             483                   607                  735               179             0/0
fs_hot   2       0.39             448                   625                  738               176             0/0
fs_hot   3       0.42             479                   614                  731               186             0/0
=======  ======  ===============  ====================  ===================  ================  ==============  ==========

The write is far from failing. The slowest cell crosses 0.69 ns after the wordline input's
midpoint, against a 30 ns pulse, and the static wordline margin is at least 385 mV, both at
ss_cold. The bitlines of a 16-row column are small, and by the strobe the read cell has pulled the
low one to 0 V (split of 1.64 to 1.81 V). As the bitline falls, the low node comes down again, so
its highest level in the transient (at most 186 mV) is below the static read level, and the trip
margin is larger than the N-curve margin.

Over the 96 cells of a corner the per-cell spread (one sigma) is 50 to 60 mV for the wordline
margin and 45 to 130 mV for the N-curve margin, the widest at sf_hot. Extended to 3.2 sigma, about
the worst of the 768 cells in three samples of the array, the wordline margin stays above 340 mV
at every corner. The N-curve margin at sf_hot falls to about 120 mV (mean 547 mV), so the read still
holds there, but this is the corner to watch if the cell or the read timing ever changes.

The limits are the project's own rows ``cell_write_errors``, ``cell_read_errors`` (both 0),
``cell_write_time`` (at most 10 ns), ``cell_write_margin`` (at least 300 mV) and
``cell_read_margin`` (at least 200 mV), with the reasons beside them in the configuration.

Write time
----------

The write time runs from the midpoint of the wordline driver's input edge (10.5 ns and 150.5 ns
into a row's slot) to the point where the storage nodes cross, read by linear interpolation of
their difference. Before the transient, each wordline input is given a corner at the midpoint of
its two write edges, so the transient has a time point there and takes short steps through the
write. The static ramps run before that change and keep their time points and figures.

The bench used to integrate a 0/1 vector, "old state still held", from the midpoint on the
transient's own points, and that did not measure the write. Across the edge those points lay up to
230 ps apart, and on that grid the solver put the cell in its new state at a point where the
wordline was still at 0 V. We saw this in a plain ngspice copy of the deck that
``signoff sim signoff/avertbitloss.toml cell_margin --corner ff_hot`` wrote for sample 1, with the
wordlines and the driver inputs saved (schematic). Every row gave 5.8 ps or 0, and the largest,
5.86 ps, was the write back of cells (14,0) and (14,1). On that write the points lay 300 and
510 ps after the start of the input ramp. At the second one the driver input stood at 1.01 V, the
wordline at -2 mV, and the node difference had already swung from -1.98 V to +1.45 V. The figure
was the sliver of the integral between the input's midpoint and that point. The same measure ran
at every corner. At tt sample 2 the deck placed 9 or 10 points in the 1.5 ns after the ramp's
start, and cell (0,1) crossed 454 ps after it, before the input's midpoint and 320 ps before its
wordline reached half of VDD. The tt figures were thus no write times either, only closer in size
to them.

We checked the new measure against runs with a 5 ps step limit over the first 200 ns, each row
written in the first slot (schematic):

=========  ==========  ============  ===========================  =====================
corner     sample      row           5 ps steps (ps)              bench (ps)
=========  ==========  ============  ===========================  =====================
tt         2           0             333 to 360                   330 to 362
ff_hot     1           0             180 to 183                   176 to 177
ff_hot     1           14            250 to 256                   241 to 244
=========  ==========  ============  ===========================  =====================

The bench thus reads up to 13 ps early at ff_hot. In every row of ff_hot sample 1 and tt sample 2
the nodes now cross after the wordline has reached half of VDD. At ff_hot the driver takes 105 to
170 ps from its input's midpoint to that level, and the cells cross 54 to 96 ps later.

Figures of ``signoff sim signoff/avertbitloss.toml cell_margin --corner CORNER`` with three
samples, before and after the change (schematic). The earlier figures of ss_cold, sf_hot and
fs_hot are those of the results table as it stood, and those corners were not run again with the
old measure:

=========  ======================  ======================
corner     before (ns)             after (ns)
=========  ======================  ======================
tt         0.319, 0.431, 0.293     0.394, 0.379, 0.408
ss_cold    0.74, 0.68, 0.72        0.688, 0.653, 0.680
ff_hot     0.0059, 0.0059, 0.038   0.244, 0.247, 0.253
sf_hot     0.20, 0.21, 0.36        0.412, 0.386, 0.420
fs_hot     0.42, 0.42, 0.42        0.396, 0.392, 0.416
=========  ======================  ======================

At tt and ff_hot every other printed figure came out the same before and after, to 1 uV.

Run time
--------

The profile is of tt sample 1 (schematic): the deck that ``signoff sim signoff/avertbitloss.toml
cell_margin --corner tt,ff_hot --samples 2`` writes, run again in plain ngspice with ``rusage``
after each analysis, the bench before and after the change side by side on a shared machine. Time
points and Newton iterations do not depend on the machine's load; CPU seconds move by 10 to 20 %
from run to run.

=====================  ======================  ======================
analysis               before                  after
                       points, iterations, s   points, iterations, s
=====================  ======================  ======================
write ramps, 2 passes  697, 5517, 18.0         697, 5517, 14.9
N-curves, 2 passes     1176, 4092, 12.3        1176, 4092, 11.5
transient, 4.5 us      7542, 28440, 74.5       5691, 22462, 57.0
whole run (CPU)        105.9 s                 84.7 s
=====================  ======================  ======================

Netlist loading, the operating point and the measures take about 1 s together. ngspice limits a
transient's step to its print step unless told otherwise, so the 4.5 us transient placed a point
every nanosecond even where nothing moved. Every input edge is a breakpoint, after which ngspice
cuts the step to a tenth of the distance to the next breakpoint, so the steps stay short wherever a
cell switches. The transient now allows steps of up to 2 ns. Other levers were tried on tt samples 1
and 2 and left out:

* A limit of 3 or 5 ns gave about 5200 or 4800 points, but a cell's bitline split at the strobe
  moved by 20 to 40 mV.
* A limit of 2 or 5 ns on the static ramps moved the wordline and N-curve margins by up to 14 mV, so
  the ramps keep 1 ns.
* KLU took 8.3 Newton iterations a point in the transient against 3.8, and bypass saved nothing.
* A truncation tolerance (trtol) of 1 or 3 instead of 7 gave many more points and raised the
  transient read bump from 148 to 207 mV. The transient read figures thus depend on the truncation
  tolerance more than on the step limit. The bench keeps ngspice's default.

A run still takes more than a minute of one core.

Figures from ``signoff sim signoff/avertbitloss.toml cell_margin --corner tt,ff_hot --samples 2
-j 2`` before and after the change (schematic):

=======================  ===========  ===========  ===============  ===============
figure                   tt 1 before  tt 1 after   ff_hot 1 before  ff_hot 1 after
=======================  ===========  ===========  ===============  ===============
write_errors             0            0            0                0
read_errors              0            0            0                0
write_time_max_ns        0.355        0.319        0.145            0.006
write_wl_margin_mv       554.6        554.6        702.3            702.3
read_snm_min_mv          480.9        480.9        444.2            444.2
read_trip_margin_mv      612.61       612.64       612.01           612.03
read_bump_max_mv         155.50       155.50       171.55           171.55
read_split_min_mv        1801.9       1801.5       1974.6           1974.5
=======================  ===========  ===========  ===============  ===============

The ramp margins, read on 1 ns steps (9 mV at tt, 9.9 mV at ff_hot), did not move. The write times
in this table came from the measure that the Write time section replaces, and they are not write
times. The read bump is the highest time point of a sharp peak and moved by up to 4 mV (tt sample
2, 148.1 to 152.1 mV); every other figure of tt sample 2 and ff_hot sample 2 moved by less than 0.4
mV. The results table above comes from the bench with the 1 ns limit. The clean-clone CI run with
the 2 ns limit (three samples at every corner, schematic) gave the same smallest margins, 384.8 mV
for a write and 315.2 mV for a read.

Retention voltage
-----------------

Because the cell is unchanged, so is its retention voltage. We measured it with a small deck of
our own, outside the repository. It places the cell under the same kit header as a signoff run,
with the access gates and bitlines at 0 V, and forces each storage node from 0 V to the supply in
40 steps at supplies 10 mV apart. ``python3 -m avertbitloss.butterfly`` then finds where the
smaller lobe closes. At tt and 27 C the nominal cell retains at 186 mV, and the worst of 256 cells
with the mismatch of seed 1 retains at 301 mV (schematic). With 10 steps a sweep the nominal
figure reads 168 mV, so the step count matters at the 10 mV level.

What was not run
----------------

The bench covers 96 cells a corner, not the 256 of the array, and it runs on the schematic with
wordline and bitline wires as capacitors only. The retention bench was not rerun.
