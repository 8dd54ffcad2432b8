Retention bench profile
=======================

The retention bench (``benches/retention.py``) runs one ngspice session in pipe mode, so that
every step sees the same mismatch draw. It finds the array's worst cell at 27 C from butterfly
curves, trims the canary set at 27 C, runs the sequence transient at the corner (write, sleep with
the search, hold 20 us, wake, read, inverse, second sleep, hold 20 us, read), measures the worst
cell again at the corner's temperature, and last measures the array's leakage. Each step prints its
wall time, its DC points, its Newton iterations and its transient time points
(``profile_<step>_s``, ``_dc_points``, ``_iterations``, ``_timepoints``), and leaves the counts of
ngspice in ``rusage_<step>.txt`` in the run folder. ``cpu_s`` is the CPU time of the bench and its
ngspice process together.

Every figure on this page is a schematic figure.

How each step runs
------------------

Butterflies
~~~~~~~~~~~

One DC analysis steps every cell of the array through its butterflies at a whole set of supplies.
Bench sources derive the array supply, the forced voltage and two node conductances from one swept
index. At each supply Q is forced from 0 to the supply through 1 mS, then QB is forced the same way
with Q released. The hand-over happens in the state the cell already holds (Q high, QB low), and the
next supply starts with Q forced to 0 and QB released high, so Newton follows one branch from one
operating point to the end of the sweep. The driver splits the sweep into the ``q_<mV>.dat`` and
``qb_<mV>.dat`` tables that ``avertbitloss.butterfly`` reads.

The forcing conductances are behavioral current sources whose conductance is a bench voltage. They
are exactly zero in the transient and carry no current there.

A coarse pass covers 0.16 to 0.58 V in 60 mV steps with 5 points a half-curve. It brackets every
cell, and its lobe sizes, interpolated between supplies, estimate the worst cell's retention
voltage to within about 10 mV. A fine pass then covers six supplies at 10 mV with 11 points a
half-curve, starting 20 to 30 mV below that estimate. These are the supplies and points that the
old fine pass used, so the worst cell's figure comes from the same curves. When a pass does not
bracket the worst cell (a cell closed at its top supply, or the worst cell open at its lowest), the
pass is extended by two or three supplies. A nominal die at ss_cold or sf_hot (cells near 0.1 V)
would take that path, and it was not run.
At the corner's temperature the coarse pass spans 120 mV below to 180 mV above the 27 C worst cell.

Trim
~~~~

The trim target is 70 mV above the worst cell at 27 C. The lowest code whose canary set fails
there is found by bisection over the 16 codes, in four or five trials (``trim_codes_tried``). Each
trial is one DC analysis of 14 points at its code. The first point is RESET at the target rail.
In the other 13 the canaries are in HOLD, and each canary's high node is held at the rail and its
low node at 0 V through a conductance that falls a decade a point, from 1 mS to 1e-14 S, and is
then gone for the last two points. A canary that the rail cannot hold leaves its written state on
its own branch, and the comparators are read at the last point. The failure voltage rises with the
code, so a code that fails at the target is followed by failing codes only. The canary bench
checks that order (its step_min row).

A plain DC HOLD from RESET, the test before this one, landed Newton on the canary's saddle on most
mismatch dice and read a failure at every code (``failures.rst``).

Sequence
~~~~~~~~

The sequence transient is unchanged in its stimulus, timing and options: a node shunt of 1e15 Ohm,
abstol at 1e-17, no bypass. Bypass with abstol at 1e-12 made each Newton iteration about a fifth
cheaper and left tt sample 1 unchanged, but tt sample 2 then read 6 of 512 bits wrong where the old
bench read none (same held rail and code). Its cells' read and write margins are that thin, so the
bench keeps the old options.

Leakage
~~~~~~~

A 0 V source (``Vcells``) sits between the VARRAY net and the array's supply pin, so the array sits
behind its own ammeter. The leakage step forces VARRAY through 10 Ohm with both switches held off,
holds each cell's low node at 0 V through 1 mS, and reads ``i(Vcells)`` at the held rail and at
1.8 V in one DC analysis. ``leak_ratio`` is their ratio. The forced VARRAY node also carries the
off current of act_sw and the junctions of both switches, which at the held rail exceeds the array's
own current, so the old reading of the forcing source's current gave -0.07 to -0.56.

Options of each analysis
~~~~~~~~~~~~~~~~~~~~~~~~

The deck keeps ``.option gmin=1e-18 abstol=1e-17 klu``, and each analysis sets the rest.

=============  ============  =======  ======  ====  ==========================================
analysis       rshunt (Ohm)  abstol   bypass  itl2  reason
=============  ============  =======  ======  ====  ==========================================
butterflies    none          1e-17    off     500   picoamperes in a cell at ss and 0 C
trim           none          1e-17    off     50    as the butterflies, ngspice's own itl2
sequence       1e15          1e-17    off           as before, see above
leakage        none          1e-17    off     50    the array's own current
=============  ============  =======  ======  ====  ==========================================

A butterfly point where many cells flip at once takes up to about 150 Newton iterations at ss and
0 C. Past ngspice's limit of 50 the point is solved again from scratch by gmin stepping, and each
of those steps has the same limit, which is how ss_cold sample 2 spent over half an hour in one
pass. The butterflies therefore allow 500.

Operating points skip ngspice's plain Newton start (``noopiter``), which never converged on these
forced states, and go straight to gmin stepping in steps of 1000 (``gminfactor``). At ff_hot,
sample 1, a trim trial then took 170 to 330 Newton iterations, against 390 to 780 with the default
factor of 10.

The node shunt stays out of the DC analyses. In the butterflies of tt sample 1 it changed no
retention voltage by more than 0.02 mV and saved no iterations, while on the nominal tt die every
butterfly point failed its Newton start and fell back to gmin stepping (about 165 iterations a
point, against 12 without the shunt). The trim trials of that die also took about 40 % more
iterations with it. We did not find out why.

Profile before and after
------------------------

The "before" run is ``signoff sim signoff/avertbitloss.toml retention --corner tt --samples 3 -j 4``
on the bench as it was, the "after" run is ``signoff sim signoff/avertbitloss.toml retention
--corner tt,fs_hot --samples 2 -j 3`` on this bench with bypass and abstol 1e-12 in the transient,
options that were taken out again after it (see Sequence). Both rows are the run folder ``tt_sample_1``
(schematic, the same mismatch draw). Wall times are those the bench prints. Each run had one core,
on a machine shared with other runs, so the times carry some tens of percent of spread.

==============  =========================================  =========================================
step            before                                     after
==============  =========================================  =========================================
load            16.5 s                                     12.1 s
butterfly_27    801 s, 238 DC points in 26 analyses,       59 s, 212 DC points in 2 analyses,
                19,479 iterations                          2,782 iterations
trim            240 s, 48 DC points, 8,114 iterations      28 s, 15 DC points in 5 trials,
                                                           924 iterations
sequence        1,141 s, 10,100 time points,               853 s, 10,102 time points,
                42,485 iterations                          42,696 iterations
leakage         20 s, 2 operating points, 401 iterations   5 s, 2 DC points, 142 iterations
ngspice, total  2,218 s                                    955 s (951 s of CPU)
==============  =========================================  =========================================

Without bypass the sequence costs what it did before, about 1,140 s at tt on this machine, so
the committed bench takes about 20 CPU minutes at tt and 21 at the other corners, against 34 to 45.

The old butterflies ran two DC sweeps a supply, each from its own operating point, and 45 of those
operating points fell back to gmin stepping. The old trim swept all 16 codes in one analysis, and
each flip of a canary failed Newton and fell back to gmin stepping, about 170 iterations a point.

At fs_hot (nominal die, same after run) the corner's butterflies add 42 s for 192 DC points, and
the run took 996 s of CPU.

What the run measures, before and after
---------------------------------------

tt, sample 1, schematic, the two runs named above.

=====================================  ==========  ==========  ==========================
figure                                 before      after       resolution
=====================================  ==========  ==========  ==========================
worst cell at 27 C (vret_max_27_mv)    305.22 mV   305.22 mV   0.1 mV (10 mV supplies,
                                                               interpolated)
worst cell                             xr2c9       xr2c9
trim target (trim_target_mv)           365.2 mV    375.2 mV    target moved from 60 to
                                                               70 mV above the worst cell
trim                                   0           0           one code
held rail (vrail_held_mv)              442.65 mV   442.64 mV   about 1 mV
stored code                            12          12          one code
bit_errors                             0           0
standby_ua                             2.6196      2.6197
leak_ratio                             -0.0700     0.2227      now the array's own current
=====================================  ==========  ==========  ==========================

The trim did not move with its target because at tt every code of the present canary set still
fails at 0.38 V. The nominal tt die of the same runs gives the same held rail (403.49 mV), code (10)
and standby current (2.567 uA) before and after, and its worst cell moved from 168.29 to 168.33 mV
because its fine pass now starts 20 mV lower.

Convergence at the corners
--------------------------

In CI the old bench failed at fs_hot in every sample and at ff_hot sample 1 and ss_cold sample 3,
all in the source stepping of the 27 C butterflies, and two hot runs hit the 45-minute limit. The
new bench has one operating point a butterfly pass, from a forced state, and the trim trials start
in RESET.

==========================  ==========================================  =========================
run                         what completed                              worst cell (27 C / corner)
==========================  ==========================================  =========================
tt nominal, samples 1, 2    every step                                  168.3, 305.2, 304.6 mV
fs_hot nominal              every step                                  380.0 / 400.0 mV
fs_hot samples 1, 2         every step                                  504.3 / 526.3, 500.4 /
                                                                        520.0 mV
ff_hot sample 1             27 C and 70 C butterflies, trim, leakage    329.2 / 358.6 mV
ss_cold sample 3            27 C butterflies, trim, leakage             269.7 mV
sf_hot sample 1             27 C and 70 C butterflies, leakage          249.5 / 222.7 mV
==========================  ==========================================  =========================

The first three rows are the after run named above (every figure printed, leak_ratio 0.21 to 0.33).
The last three are the bench's own functions run on the netlists that signoff wrote for those
samples, without the sequence. At sf_hot the coarse pass had to be extended downward once. At
ss_cold sample 3 the 0 C coarse pass had not finished after 6 minutes, against 64 s for the 27 C
pass of the same die, and was stopped. That case is open. The other samples of ff_hot, ss_cold and
sf_hot were not run with this bench.
A nominal die gives round figures such as 380.0 mV:
its cells are symmetric, so the closed lobe is exactly zero and the measurement code keeps the
crossing at the highest closed supply.

Where the time goes now
-----------------------

The sequence transient is now about nine tenths of the run, and its cost is set by the stimulus. It
takes 10,100 time points at about 4.2 Newton iterations each, before and after, because time
points come from edges: after each breakpoint ngspice cuts the step to a tenth and then at most
doubles it, so each 2 ns clock edge costs 15 to 18 points and each row access of the write and read
bursts about 60. In plain ngspice runs of the first 10 us of the sequence (tt, sample 1) an idle
clock half period took 18 or 19 points and the 16-row write burst about 970. The 140 clock cycles
thus account for about half of the points and the four bursts for about 40 %. A relative tolerance
of 3e-3 cut the points by 15 % but gave 8 bit errors in place of 0 on tt sample 1 (the bench driver
run outside signoff on that sample's netlist), so reltol stays at 1e-3. A larger maximum step would
save a few percent at most.

The 4 and 5 CPU minutes of the budget are therefore not reached. Getting there needs fewer
transient time points, which means a change to the stimulus (a clock stopped during the holds, or a
shorter sequence) or a smaller netlist in the transient, and those are decisions for the plan, not
for the bench. Bypass would be worth its fifth again once the bit cell's margins are settled.

Where an iteration goes
~~~~~~~~~~~~~~~~~~~~~~~

A second set of plain ngspice runs took the deck of the nominal tt die (extracted canary set) from
``signoff sim signoff/avertbitloss.toml retention --corner tt --samples 0`` and ran the first 4 or
12 us of the sequence with ``rusage all``. Loading the devices is three quarters of the analysis
time (130 of 172 s over 12 us, 6,524 iterations), factoring 18 s and solving 5 s. An iteration
costs about 20 ms with the array and about 10 ms without it (the same 12 us with ``xarr`` taken out),
so the 1,536 array transistors and the rest of the netlist (IP, interface cells, periphery) cost
about the same. Each change below was run on the same window and compared with the plain run:

===============================================  ==========================================
change                                           effect
===============================================  ==========================================
bypass on, abstol 1e-17                          load time -17 % over 12 us, same points
maximum step 1 us in place of 100 ns             points -2 % (17 in place of 18 a half period)
abstol 1e-12                                     no change in points or iterations
Gear integration                                 points +54 %, time +61 %
cell forcing sources taken out                   time -5 % (not possible in one session)
clock from a smooth behavioural source           5 points a half period, but the 2 ns edge
                                                 then falls between time points, so it was
                                                 not kept
===============================================  ==========================================

Bypass was then tried on whole runs. ``signoff sim signoff/avertbitloss.toml retention --corner
tt --samples 2`` on the committed bench and on a copy with bypass in the sequence (extracted
canary set, the same three dice) gave:

==============  =================================  =================================
die             committed bench                    bypass in the sequence
==============  =================================  =================================
nominal         0 errors, rail 313.53 mV, 1,109 s  0 errors, rail 313.52 mV, 904 s
sample 1        0 errors, rail 307.95 mV, 1,133 s  0 errors, rail 307.95 mV, 973 s
sample 2        0 errors, rail 320.64 mV, 1,151 s  24 errors, rail 320.64 mV, 987 s
==============  =================================  =================================

The code (1), cal_cycles (74), standby current and leak_ratio agree to their last digit, but
sample 2, whose rail sits 16 mV above its worst cell, reads 24 bits wrong with bypass. Bypass
stays off until the rail margins are met.

Without the array the 12 us still took 98 s, so even a transient of the IP alone would not meet
the budget with this stimulus.

Edges and breakpoints
~~~~~~~~~~~~~~~~~~~~~

Every corner of an independent source's waveform is a breakpoint. After a breakpoint ngspice takes
a tenth of the shorter of its last step and the time to the next breakpoint, and then at most
doubles the step. A 2 ns clock edge thus starts at 0.2 ns, leaves its end at about 0.1 ns and needs
ten steps to reach the 100 ns limit again. The truncation error limits none of these steps in an
idle half period. We tried to make edges cheaper, first in a small deck (a pulse into a resistor,
10 us) and then in the first 12 us of the sequence (plain ngspice, tt, nominal die, extracted
canary set, one write burst and twelve clock cycles):

======================================================  ===========  ==========  =======
change                                                  time points  iterations  CPU
======================================================  ===========  ==========  =======
none                                                    1,428        6,524       161 s
clock edges of 10 ns in place of 2 ns                   1,390        6,268       162 s
periphery edges of 5 ns in place of 1 ns                1,370        7,368       173 s
bitlines keep their data from one written row to next   1,265        6,040       140 s
all three                                               1,163        6,012       145 s
======================================================  ===========  ==========  =======

In the small deck, ``.option minbreak`` of 2.5 ns and 30 ns left the time points unchanged (69).
XSPICE's ``square`` oscillator, whose corners are temporary breakpoints, took 536 time points
where the pulse source took 375, because the step after each corner restarts near 10 ps. A clock
from a behavioural source has no breakpoints, and a 100 ns step then went over a whole 2 ns edge,
even with 50 fF on the pin.

The fourth change, with the bitlines also kept precharged from one read to the next, then ran on
whole runs (``signoff sim signoff/avertbitloss.toml retention --corner tt --samples 2``, three runs
at once beside four others, extracted canary set). It took the sequence from about 10,100 to 9,100
to 9,300 time points, but its CPU time stayed at 1,008 to 1,018 s, within the spread of a loaded
machine. That run also had the trim test above. The nominal die and sample 1 gave the same held
rail, code, bit errors, standby current and leak_ratio as the CI run to the last digit, while
sample 2, whose rail sits 16 mV above its worst cell, read 58 bits wrong against none. That die's
reads move with any change to the transient, as they did with bypass, so the stimulus was left as
it was.

With breakpoints on every edge, the sequence is bounded below by its 280 clock edges and 64 row
accesses. At 14 to 18 time points an edge that is about 8,000 points, or some 800 s of CPU, against
10,100 points and about 1,000 s now. The 74 calibration cycles alone, with HOLD 9 of every 12
cycles because the canary decides slowly, take about 2,700 points. A run of 4 or 5 minutes would
need the clock to stop while the controller waits (the holds and the bursts, about a fifth of the
clock's points) and a canary that decides in fewer HOLD cycles, which also shortens the search.
Both are changes to the plan.

In CI
-----

In the last clean-clone CI run of ``.ci/run`` (``signoff run signoff/avertbitloss.toml``,
schematic array with the extracted canary set) every one of the 16 retention runs gave its
figures. They took 1,297 to 1,816 s of CPU, one core a run, against 1,076 to 1,508 s in the run
before. The nominal tt die, whose trim, code and time points did not change, went from 1,076 to
1,327 s, so most of the rise is the machine's load (eight runs at once, and other runs beside them
for the first ten minutes), not the bench. ss_cold sample 3 was the slowest and finished two
minutes inside the old limit of 35 minutes, which is why the limit is now 45. Each run holds about
2 GB of memory, so a machine of 24 GB runs at most about ten of them at once, and signoff runs as
many as there are cores.

The retention bench's 16 runs spanned 401 minutes of run time, and the whole of CI took 456 CPU
minutes (bash ``times``) and 3,950 s of wall time on 8 cores. On 2 cores it would take well over
three hours. This stands in ``signoff/pending`` as ``retention_time``.

The ss_cold sample 2 run that ran past its limit in the run before spent its time in one 0 C
coarse butterfly pass, where points were solved again from scratch by gmin stepping after 50
Newton iterations (``failures.rst``). With 500 allowed, its 0 C butterflies took 197 s.

The clean-clone CI run of the state that added the real-number model, the logic bench and the
flow gave the same figures on every retention die (codes, held rails, margins and bit counts to
the last digit) in half the time: 625 to 907 CPU s a run, the sequence transient 527 to 689 s of
it, and 183.6 minutes of run time for the 16 runs. The nominal tt die took 631 s against 1,327 s.
The bench did not change between the two runs apart from a ``wrdata`` of the sequence waveform,
so the halving is the machine, not the bench, and the cost of a run must be read against the
machine it ran on. A second clean-clone run, after the benches' shared settings moved into one
module, gave the same figures in 620 to 841 CPU s a run. The whole of CI took 242 and 235 CPU
minutes, and 2,204 and 2,189 s on 8 cores, within the plan's 385 CPU minutes, and would still
take about two hours on 2 cores.

With the fourth attempt of the canary set (fall stages, sample timer and hold capacitors in
every comparator) the clean-clone CI run's finished retention runs took 924 to 1,204 CPU s
against 620 to 907 s for the third attempt, the sequence transient 937 to 1,016 s on the ss_cold
samples that finished. ss_cold sample 1 did not finish within its 45 minutes (``failures.rst``,
"A cold retention run that did not finish"). The 16 retention runs spanned 281 minutes, and the
whole of ``.ci/run`` took 389 CPU minutes and 3,922 s on 8 cores. A second clean-clone run of
the same circuit (the canary bench's sweep window changed only) gave the same figures on every
die in 751 to 1,021 CPU s a finished run, 242 minutes for the 16 retention runs, and 343 CPU
minutes and 3,759 s for the whole of ``.ci/run``. The bisection of code 15's
failure at 27 C, about four CPU minutes a run, now runs only on the fs process, where R27 asks
for it; in a ``signoff sim`` run at tt that still bisected code 15 first, tt sample 2 read 121
bits wrong, against none in CI with the same trim, code and held rail, so the preceding DC
analyses move the wake flips of ``failures.rst`` ("Cells flipped at wake from a calibrated
rail") as R26 describes.
