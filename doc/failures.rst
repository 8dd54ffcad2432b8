Design failures
===============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix.
Figures are schematic figures.

Canary low node undershoot
--------------------------

A collapsing high node coupled the canary's low node 60 to 120 mV below ground through the gates
of the opposite inverter, so a collapsed canary read "hold" for more than 20 us.
Fix: a stress load of the same size on the low node holds it at 0 V.

Long-channel canary header out of range
---------------------------------------

A header pfet with l=4 carries only 0.1 pA at Vsg = 0.4 V, so VCTRL would have had to go below 0 V
to reach the lowest rail codes.
Fix: a short-channel header (w=2, l=0.15).

Comparator offset of 166 mV at fs_hot
-------------------------------------

The second-stage NMOS of the comparator ran at another current density than the load diode, which
added a systematic offset that grew to 166 mV at fs_hot.
Fix: the second-stage NMOS is w=1.26, l=2, which gives 38 to 57 mV over the corners.

Canary drift against the array over temperature
-----------------------------------------------

At a constant 3 nA load the header's threshold moves the canary's failure voltage by 125 to 140 mV
between 27 C and 70 C, while the array's worst cell moves by less than 35 mV.
Fix: the load is mirrored from replica pull-ups at a fixed Vsg, and the header is built from
pull-up units, so the canary moves by -10 to +22 mV between 27 C and the corners (third attempt in
``canary_map.rst``).

Comparator offset lost at low common mode
-----------------------------------------

With 0.42/0.15 input devices, the comparator read "hold" for a collapsed canary at fs_hot once
both canary nodes were below about 0.1 V, so DC sweeps of the canary set at fs_hot found no flag
at any VCTRL. At fs the fast pfet's Vsg is smaller than the slow nfet mirror's Vgs, and the input
devices left saturation.
Fix: the inputs stay at 0.42/0.3.

Comparator chatter read as an early flag
----------------------------------------

At tt a comparator near its threshold toggled for about 0.15 us and kicked both canary nodes up by
about 30 mV, which undid its own decision. The canary bench took the first rise of the sum of the
six flags, which six identical comparators pushed over half the supply, and printed a decision
time of 0.75 us.
Fix: the bench takes the highest of the six flags, requires it at FLIP, and times its last rise
before FLIP.

Slow droop at tt missed HOLD
----------------------------

With the replica load at 0.23 nA, the high node of a canary one LSB below failure at tt sags at
about 25 mV/us, and a comparator that flags below 40 mV had not flagged it after 9 us (two LSB
below: 8.3 us, canary bench at tt).
Fix: the comparator mirror is twelve units against one, for an offset of 150 to 195 mV, which
flagged the same canary after 5.7 us (one LSB) and 3.6 us (two LSB). With the final load of
0.16 nA the bench gives 2.9 and 2.05 us, because the lower failure voltages lie closer to the
comparator's threshold.

Mismatch sweeps losing the written state
----------------------------------------

With the kit's mismatch, a DC sweep of the canary set sometimes started with a canary in the
wrong state, because its nodeset was lost in gmin stepping, and a RESET released within the sweep
sometimes landed all six canaries on their metastable point.
Fix: the canary map runs each seed both ways and counts each canary in the sweep that starts with
it unflagged.

Butterfly lobe reads zero below retention
-----------------------------------------

For a symmetric cell below its retention voltage the two curves cross on the diagonal, so the
closed lobe measures exactly zero and a plain interpolation put the retention voltage at the lower
supply step, up to 10 mV low.
Fix: when the closed size is within 0.1 mV of zero, the two open steps above it are extrapolated,
and the result is kept between the steps.

Skewed cell shows an open lobe after losing a state
---------------------------------------------------

Below retention the single crossing of a skewed cell lies off the diagonal, and the lobe on its
far side still has a positive size.
Fix: only the smaller lobe is used, and it is signed negative in that case.

array_ok high during the switch-back after reset
------------------------------------------------

An asynchronous reset while the array was held dropped to_rail at once and raised array_ok while
the make-before-break switch-back was still in progress.
Fix: array_ok resets low and rises one clock after reset.

Verilator build failed without notice
-------------------------------------

The d_cosim wrapper had no timescale while the RTL did, so Verilator stopped on TIMESCALEMOD, but
ngspice's vlnggen still exited 0.
Fix: the wrapper has the same timescale, and the Makefile checks that the library exists.

Retention bench too slow with separate decks
--------------------------------------------

The first retention bench ran the trim, the sequence and the corner butterflies as three ngspice
decks. Each deck paid about two minutes to expand the kit's mismatch, and each of the 94 butterfly
sweeps started with a fresh operating point of the whole circuit (8 to 13 s with gmin stepping),
so the butterflies alone took about 50 minutes. Splitting off an array-only deck was no way out,
because the mismatch draw of the array changed with the instances around it.
Fix: one ngspice process in pipe mode runs every step of the bench on one netlist, the butterflies
are two-dimensional DC sweeps with the forced node scaled to the supply, a coarse pass finds the
worst cell before a 10 mV pass around it, and KLU solves the matrix.

Sequence transient crawling at 11 Newton iterations a time point
----------------------------------------------------------------

With the array, the periphery and the IP in one deck, every time point of the sequence took about
11 Newton iterations, against 4 for the array with its periphery alone and 4 for the IP alone, so
20 us of the sequence took 440 s (plain ngspice runs of the retention netlist at tt, schematic). ngspice also lowers trtol to 1 whenever XSPICE devices are
present. The cause is the nearly floating nodes of the canaries and the switch trees, which at
a gmin of 1e-18 S converge only slowly.
Fix: the sequence transient runs with a shunt of 1e15 Ohm on every node (`option rshunt`), and
`xtrtol` is set back to ngspice's usual trtol of 7. The same 20 us then take 135 s at 4 iterations a
time point. The butterflies run without the shunt. On one cell at ss and 0 C, a shunt of 1e15 Ohm
moves the butterfly curve by at most 0.5 mV.

Bit errors in one mismatch sample at tt
---------------------------------------

In the retention bench at tt, sample 3 read 4 of 512 bits wrong with a held rail of 447 mV and a
worst cell of 308 mV at 27 C (schematic, `signoff sim signoff/avertbitloss.toml retention --corner
tt`). Three are cells of the inverse pattern that still held the first pattern, and one is a cell
of the first pattern that read back flipped, so the cell's write and read margins under mismatch
seemed the likely cause rather than the hold. The cell margin bench (``cell_margin.rst``) has
since found wide margins at every corner in three samples of 32 cells (no error, wordline write
margin at least 385 mV, N-curve read margin at least 315 mV, schematic), so the cell's margins do
not explain these errors. The errors do not look random either. The four cells are (row, column)
(5, 10), (5, 14), (10, 14) and (15, 10), each reads the same value in both patterns, and rows 5, 10
and 15 are, with row 0, the rows whose write and read times fall on multiples of 100 ns, the
maximum time step of the sequence transient. Not fixed yet: the sequence timing and time step are the next
suspects, and the bit_errors row stays pending.

Cell margin bench on the whole array too slow
---------------------------------------------

The first cell margin bench wrote and read all 256 cells of the array through the full periphery.
Its 4.5 us transient ran past 3.5 CPU minutes without finishing (schematic, tt, stopped), against
a budget of about one minute a run.
Fix: the bench holds two columns of 16 rows, with the other 14 cells of each row as wordline load,
and the periphery generator now writes the wordline and column drivers as subcircuits, so the bench
instantiates only the drivers it needs.

DC sweeps through a flip point under the sign-off settings
----------------------------------------------------------

The static margins were first DC sweeps of the wordline and of the forced storage node. Plain
ngspice ran them in about 2 s, but under the front-end settings of a signoff run
(``ngbehavior=hsa``) the sweep fell back to gmin stepping at most points once the cells began to
flip, and one run had not finished after 3 minutes.
Fix: the wordline and the storage nodes are ramped in a 200 ns transient instead. The ramp gives
the same N-curve margin within 1 mV and a wordline margin about 30 mV lower at tt.

Butterfly operating points failing in source stepping
-----------------------------------------------------

At fs_hot, and in one ff_hot and one ss_cold sample, the 27 C butterfly analyses of the retention
bench ended in a failed source stepping, so the run gave no figure. Each of the 26 analyses of a
run started a fresh operating point of the whole circuit with every storage node forced through a
resistor, and Newton had no good start.
Fix: one DC analysis covers every supply of a pass. Bench sources step the array supply, the
forced node and two forcing conductances from one swept index, so Newton follows one branch from
one operating point. Operating points skip the plain Newton start and go to gmin stepping in
steps of 1000. tt, fs_hot and the failing ff_hot and sf_hot samples then completed (schematic,
``signoff sim signoff/avertbitloss.toml retention``).

Array leakage read negative
---------------------------

leak_ratio read -0.07 to -0.56, because the leakage step read the current of the source forcing
VARRAY, which also carries the off current of act_sw and the switches' junctions from VDD.
Fix: a 0 V source between VARRAY and the array's supply pin measures the cells alone. tt now reads
0.21 to 0.22 and fs_hot 0.33 (schematic).

Node shunt stalling the butterflies of the nominal die
------------------------------------------------------

With the 1e15 Ohm node shunt in the DC analyses, every butterfly point of the nominal tt die
failed its Newton start and fell back to gmin stepping (about 165 iterations a point against 12).
Fix: the shunt stays in the sequence transient only. Without it the retention voltage of tt
sample 1 moved by less than 0.01 mV.

Reads that move with the solver settings
----------------------------------------

With bypass and an abstol of 1e-12 A in the sequence transient, tt sample 2 read 6 of 512 bits
wrong where the same die read none before, with the same held rail and code. A reltol of 3e-3 gave
8 wrong reads on tt sample 1. The cell margin bench finds wide margins on the same cell, so the
bench's reads, not the cell, are fragile.
Not fixed: the transient keeps abstol 1e-17 and no bypass, which costs about 1,100 s a run.

Input pair of two units a side
------------------------------

To interdigitate the comparator's input pair, each input was drawn as two 0.42/0.3 units. In the
canary bench at tt (schematic) no canary was then flagged within HOLD even two LSB below failure,
because the wider pair lowers the built-in offset that the twelve-unit mirror sets.
Fix: one unit a side, drawn with a shared tail diffusion.

Heavy canary nodes after drawing
--------------------------------

The first drawing of the canary set put 19 fF of wiring on a canary's high node, where the
schematic had 0.3 fF, and no canary was flagged within HOLD at tt (extracted,
``signoff sim signoff/avertbitloss.toml canary --corner tt``).
Partly fixed: narrow tracks with free neighbours for the storage nodes and the comparator's input
pair beside its canary bring the node to 6 fF. At tt a canary two LSB below failure is then
flagged 7.1 us into HOLD and one LSB below it is not (``canary_layout.rst``).

Resist implant spacing in the resistor bank
-------------------------------------------

Each bar of the load's res_high_po bank had its own resist implant, 0.33 um from the next, and
KLayout's deck asks for 0.84 um (rpm.2).
Fix: one implant covers the whole bank.

Canary bench blind to a falling code
------------------------------------

With the planted fault that crosses the tap wires of codes 6 and 7, the canary bench gave no figure
instead of a negative step (``signoff run signoff/avertbitloss.toml``, fault ``vctrl_taps_crossed``).
Code 6 then fails at 340 mV, 43 mV above code 5, so its coarse sweep, which spans 35 mV above to
30 mV below the last code's failure, started with the flag already up and ran no measure. The
bench then read a result vector that the new sweep's plot did not hold, skipped the full sweep that
was meant as the fallback, and ended in ngspice errors.
Fix: a measure runs only on a sweep that holds the flag's rise, each code's failure voltage is kept
in the constants plot, and a code that the coarse sweep misses above or below gets the full sweep
from 0.95 V. The decision time's measure likewise runs only when the flag is low at some point in
HOLD. With the crossed taps, code 6 fails at 340 mV and code 7 at 318 mV, and the bench prints a
smallest step of -22 mV (schematic, tt, ``signoff sim signoff/avertbitloss.toml canary --corner tt
--samples 0`` on a patched copy). Without the fault it prints the same figures at tt as before.

Trim test landing on the canary's saddle
----------------------------------------

The trim's canary test was a DC analysis: RESET at the target rail, then HOLD. On most mismatch
dice Newton left the RESET state for a point with both storage nodes near the middle (0.14 and
0.15 V at a 0.30 V rail), the cell's unstable saddle, and the comparator read it as a failure at
every code. The trim then came out at code 0, while in the transient the same canary at code 0
held at 0.31 V (tt sample 1, ``signoff sim signoff/avertbitloss.toml retention --corner tt
--samples 2``, canary nodes saved from the sequence).

A 9 us transient trial (RESET 1 us, HOLD 8 us, the window of the controller's search) read at its
end was tried first. On tt samples 1 and 2 no code then flagged at the target, because at code 15,
about 145 mV below the nominal die's static failure, a canary's high node sags by only 4 mV/us on
the extracted set. In the same ngspice session a transient before the sequence also stopped the
controller: after one 9 us trial, the d_cosim controller never raised CAL in the sequence (CAL low
at 16 and 19.5 us, against high without the trial), so its state carries over from one transient
analysis to the next. ngspice's ``reset`` between the two analyses left no circuit to simulate.

Fix: the DC trial holds each canary's high node at the rail and its low node at 0 V through a
conductance that falls a decade a point, from 1 mS to 1e-14 S, and reads the comparators two
points after it is gone (``retention_profile.rst``). The trims of the mismatch dice now come out
at 9 and 7 (tt samples 1 and 2), 8, 7 and 8 (ff_hot) and 4 to 6 (sf_hot) in place of 0, and the
nominal tt die keeps code 2. At ff_hot the search then stores codes 10, 10 and 7 in place of 1, and
the samples read 0, 1 and 6 bits wrong in place of 43 to 56 (``signoff sim
signoff/avertbitloss.toml retention --corner ff_hot --samples 3``, extracted canary set). At tt
and sf_hot the search still stores code 1, because no trial is flagged within HOLD there
(canary_decision_tt in ``signoff/pending``).

No flag in the search at tt with a trimmed canary
-------------------------------------------------

With the released trim test, tt sample 1 is trimmed to code 9, whose canaries fail in DC at the
0.375 V target (the hold on the high node gives way at 1e-11 S, a few pA). The search still
stored code 1. A plain ngspice run of the first 80 us of the sequence on that die's deck (trim 9,
extracted canary set, canary nodes saved) shows why. At HOLD's start the high node drops by about
75 mV and the low node goes 50 mV below ground. In the trials at 0.377 and 0.337 V the high node then climbs back toward
the rail for the whole 9 us of HOLD (0.302 to 0.356 V, and 0.267 to 0.285 V), and at 0.317 and
0.307 V, 55 to 65 mV below the static failure, it falls by only about 2 mV/us. Near its static
failure the canary's net current is a few pA on some 15 to 20 fF, so it decides in hundreds of
microseconds, not in HOLD. On its own mismatch draws the canary bench flags 3.6 to 7.3 us into
HOLD two LSB below failure (``signoff sim signoff/avertbitloss.toml canary --corner tt --samples
3``). Why the set decides so much more slowly in the sequence has not been found yet.
Not fixed: canary_decision_tt stays in ``signoff/pending``.

A cell flipped at wake, and a soft wake that the transient cannot follow
--------------------------------------------------------------------------

With the released trim, ff_hot sample 2 held its rail 50 mV above its worst cell and still read one
bit wrong (row 0, column 4 of the inverse pattern). A plain ngspice run of that die's sequence with
the cell's nodes saved (extracted canary set) shows the cell written, and held at 0.41 and 0.02 V
for the whole hold. It flipped at wake, where act_sw, switched hard, lifts VARRAY from 0.41 to 1.98 V in under a
nanosecond: at 0.82 V its nodes stood at 0.61 and 0.16 V, and the low one won.

A gate driver for act_sw was then tried, a long NMOS (0.42/20) pulling the switch's gate into a
0.4 pF MIM cap, with a strong PMOS for turn-off. In a plain ngspice deck of the switch alone with
2 pF on VARRAY (schematic) it lifted VARRAY in 35 ns at tt and 32 ns at ff_hot, after 110 and
50 ns in which the array floats. In the retention bench (``signoff sim signoff/avertbitloss.toml
retention --corner ff_hot --samples 3`` and ``--corner tt --samples 2``, extracted canary set) the nominal ff_hot die then read every bit inverted, the ff_hot samples 3 to 313
bits wrong and the tt samples 98 and 134. A probe of the nominal ff_hot die showed why. The slow
climb falls between breakpoints, where the transient's steps had grown to 25 ns, and the interface
nodes rang from step to step (about 40 mV of alternating sign, the trapezoidal rule's ringing).
Within one step VARRAY fell from 1.95 to 1.30 V and every cell landed near mid-rail. A cell's
storage nodes carry less charge than chgtol (1e-14 C), so the truncation error never limits the
step on them, and only the breakpoints of the stimulus keep the steps short.
Not fixed: act_sw is back to the hard-switched gate. Before a soft wake can be judged, the
sequence transient needs its steps held on the cell nodes (a smaller chgtol, or Gear
integration), which costs time points that CI does not have yet.

Cold butterflies solved again from scratch
------------------------------------------

At ss_cold, sample 2's 0 C coarse butterfly pass (60 DC points) ran past the run's 35-minute limit
twice, while sample 1 took 74 s for all of its 0 C butterflies. The point was at 0.21 V, where QB is
forced to the supply and 57 cells flip together, and Newton needs up to about 150 iterations there. ngspice allows 50 (itl2), then solves the
point again from scratch by gmin stepping, and each of those steps has the same limit, so one
point could take tens of minutes.
Fix: the butterfly analyses allow 500 iterations a point, and the trim and leakage keep ngspice's
50. In the clean-clone CI run the 0 C butterflies of ss_cold samples 1, 2 and 3 took 113, 197 and
226 s, and every sample gave its figures (worst cells 243.81, 242.23 and 247.77 mV, extracted
canary set). Sample 3 still finished only two minutes inside the limit, because its 27 C
butterflies and its sequence took 247 and 1,427 s with eight runs sharing the machine, so the
retention bench's limit is now 45 minutes. Sample 3 has three early sweep points that no iteration
limit brings to converge from the previous point, and they now spend 500 iterations each before
their restart, which is most of its longer 27 C pass. Forcing the canary set during the butterflies
removed those points but made the first solve of every sweep three to four times dearer (plain
runs of the bench's functions on that die's netlist), so it was left out.


Decision trials run at the wrong trim code
------------------------------------------

The first cut of the model bench's canary deck set the trim pins and the VCTRL string's enable
with ``alter`` and then ran its transients after ``reset``, which restores every source to its
netlist value. The header-off run and the decision trials therefore ran at trim code 0 with VCTRL
at 0 V, where no trial lies below the failure voltage and no high node falls.
Fix: the trim bits and the enable are deck parameters, set with ``alterparam`` before each
``reset``.

LDO static transfer as one DC sweep
-----------------------------------

A DC sweep of the LDO's VSET, or of the rail code through bench sources, needed about 430 Newton
iterations a point at tt (66 points in 40 s), and the first settling transient of the rail DAC
and LDO, in the same deck as the 1,536 devices of the array, ran for several minutes.
Fix: each LDO point is its own operating point (0.3 s each), the settling runs in a deck of its
own with an abstol of 1e-15 A, and the array's leakage in another (13, 2 and 9 to 27 s at the
corners run).

KLU and the canary set at ss_cold
---------------------------------

With ``.option klu`` the canary deck of the model bench found no flag at trim codes 0 and 1 at
ss_cold and spent over 6 minutes on them, and the whole bench ran past its 10-minute limit. The
same deck without KLU gave 183 and 197 mV and finished codes 0 to 7 in 25 s.
Fix: the canary deck runs without KLU. The search and leakage decks keep it.

Cell margin write time read before the write
--------------------------------------------

The cell margin bench integrated a 0/1 vector of the old state from the midpoint of the wordline
input edge on the transient's own time points. These lay up to 230 ps apart across the edge, and
the solver placed each ff_hot cell in its new state at a point where the wordline was still at
0 V, so ``write_time_max_ns`` read 0.006 to 0.038 ns at ff_hot. At tt a cell also crossed before
its wordline had risen, and the figures there were not write times either.
Fix: before the transient the wordline inputs take a corner at the midpoint of each write edge,
which forces a time point there and short steps through the write, and the write time is the
interpolated crossing of the node difference less that midpoint. The ff_hot figures became 0.244
to 0.253 ns and the tt figures 0.379 to 0.408 ns (schematic, ``doc/cell_margin.rst``).

Bit errors that do not follow the margin
----------------------------------------

In the thirty-sample run at tt (``retention_30.rst``, extracted canary set) samples 4 and 24 held
their arrays 37.7 and 38.7 mV above the worst cell and read 126 and 51 bits wrong, while samples
10, 18 and 27, held 3 to 10 mV below their worst cells, read every bit. The lowest VARRAY after
the switch-over stayed above the worst cell on samples 4 and 24. A retention failure alone
cannot give that pattern, and it matches the reads that move with the solver settings (above).
Not fixed. The bench must read each cell's own nodes at the end of each phase, so that every
wrong read is placed in the write, the hold, the wake or the read.

No failure at trim code 0, ss_cold at 1.71 V
--------------------------------------------

In the model record (``make model-records`` at ss_cold, ``--at vdd=1.71``) the model bench's
canary deck found no rising comparator flag at trim code 0 in its sweep from 0.95 to 0.1 V, so the bench
stopped without a parameter file. The same deck found 183 and 190 mV at 1.62 and 1.80 V. Which
part of the sweep lost the flag was not looked into.
Not fixed: the point stands as failed in ``doc/model_records.rst``.

Canary bench faster than the search
-----------------------------------

At tt the canary bench flagged its dice 3.6 to 7.3 us into HOLD two LSB below failure, while the
sequence of tt sample 1 (trim code 9, failure at the 0.375 V target) flagged no trial at 0.337,
0.317 or 0.307 V. Both were run on that die, in plain ngspice copies of the retention deck of
tt sample 1 from the CI run (extracted canary set), because mismatch is drawn in netlist order and
the canary bench's own deck draws other dice. One copy ran the sequence to 75 us with the canary
nodes, the rail, VCTRL and each canary's load current saved. The other ran the canary bench's
trial on the same die, with the controller idle, the rail at 0.355 V through 100 Ohm, ideal RESET
and HOLD edges and every node starting at 0 V.

The node capacitance, VCTRL and the RESET kick were alike in both. VCTRL rose to 0.68 V at each
RESET release and was back at 0.261 V within 0.5 us, and the release dropped the high node by 66
to 90 mV. The LDO's rail was 2 to 4 mV above its level at the release and settled within 1 us.
The load current differed by one to two decades, because the stress load's gate (VLOAD) is fed
by the replica current alone and moves over tens of microseconds.

* In the canary bench the replica pull-ups start fully on, and VLOAD overshoots to 0.45 V. At the
  RESET release it was still 0.381 V, and the six loads carried 0.82 to 1.21 nA, then 0.24 to
  0.35 nA 3 us into HOLD and 0.13 to 0.18 nA at its end. The canary with the strongest load fell
  by 16 mV/us from 1 to 5 us into HOLD and was flagged 4.1 us into HOLD, after the comparators, whose bias was
  still rising too, had chattered 1.6 and 4.0 us into HOLD.
* In the sequence the disabled load bias holds VLOAD at 0 V until CAL rises at 4.5 us, and it
  then stood at only 0.21 V at the start of the first HOLD and 0.24, 0.26 and 0.28 V at the
  fourth to sixth, against 0.294 V at the operating point. The step from 0.616 to 0.472 V at the second
  RESET also pulled it down by 38 mV. Three microseconds into HOLD the loads carried 0.030 to
  0.045 nA at 0.337 V, 0.050 to 0.075 nA at 0.317 V and 0.070 to 0.103 nA at 0.307 V, against
  0.094 to 0.140 nA at the operating point, and from 2 to 8 us into HOLD the fastest high node
  fell by 0.8, 3.7 and 5.8 mV/us.
* On the same die with the biases settled for 20 us and the rail stepped down from 0.395 V at the
  start of RESET, 0.355 V was not flagged either. The loads carried 0.067 to 0.123 nA and the
  fastest high node fell by 3.9 mV/us.

The canary bench thus timed its decision on a load that its own start left five to ten times too
strong, while the search runs on a load still charging from 0 V.
Fix: the canary bench's decision trials run as the search does. Each starts idle, raises CAL and
the LDO as START does at the code that a search tries before it, holds there, then steps the rail
to the trial's code through the rail DAC and the LDO, with RESET and HOLD through the interface's
kit cells. The static sweeps keep their ideal rail and controls. The bench prints its weakest load
4 us into HOLD (``load_min_na``). In the circuit, the replica branch of the load bias is now on
in sleep as well, so VLOAD stands at its operating point when a search starts. It costs the bias
copy's 0.2 uA of standby current.

Storage tracks that moved the load gate beside RST
--------------------------------------------------

The storage nodes were first given short tracks of their own above the canary row, to cut their
wiring (Q0 from 6.0 to 5.3 fF and VVDD from 7.9 to 5.5 fF, extracted). The channel then packed
VLOAD beside RST, and the extraction gave them 12.6 fF of coupling on 74.5 fF. Each RESET
release pulled VLOAD down by some 0.24 V, the loads turned nearly off, and a canary 40 mV below
its failure held through the whole of HOLD at tt and sf_hot.
Fix: VLOAD keeps free tracks on both sides. Its coupling to RST is now 0.7 fF and to VRAIL 2.2 fF,
of 66 fF (``signoff extract``, drawn set).

Sampling loop ringing as its switch opened
------------------------------------------

The fall stage first opened its sampling switch on a slow edge (an l=1 inverter), meant to let
the OTA take back the switch's charge. While the switch's resistance grew, the held node H sat
behind it as a second pole in the unity-gain loop, the loop rang, and H was left wherever the
ringing stood when the switch went off: 59 mV below the high node on one trial at sf_hot, so
that a canary two LSB below failure was never flagged.
Fix: S falls in about a nanosecond, so the loop has no time to ring, and the switch's charge is
a fixed few millivolts.

Sample edge and flags kicking the canary through the fall stage
---------------------------------------------------------------

With the fast edge, S coupled 6.9 fF into the fall stage's output O2S and the level stage's output
6.4 fF, from tracks that the channel packed side by side. O2S dropped from 0.34 to 0.10 V as S
fell, its tail followed by 0.2 V, and through the input device's gate capacitance the canary's
high node dropped 23 mV. Later flag edges kicked it again by 7 to 30 mV, so trials one and two
LSB above failure were flagged at tt and sf_hot.
Fix: O2S carries a 35 fF capacitor, and H, O2S, the fall stage's tail and S keep free tracks
beside them. S now couples 2.6 fF into O2S, and the high node no longer moves at the edge.

A settling canary read as a fall
--------------------------------

With a threshold of a few millivolts, the fall stage flagged trials one and two LSB above failure
at tt and sf_hot. Near its failure a holding canary still sags toward its equilibrium after the
sample, by 18 mV at tt and 21 mV at sf_hot between 2.5 and 8 us of HOLD one LSB above failure,
while one LSB below it falls 36 and 32 mV (nominal extracted die, load settled, rail stepped down
80 mV in RESET).
Fix: a device with its gate on S and both ends on H lowers H by its channel charge as S falls,
which sets the threshold near 17 mV. One LSB above failure at sf_hot is still flagged late (8.8
us), which costs one step of margin there.

Static sweeps with the fall stage
---------------------------------

The canary bench's static sweeps first ran with HOLDB low, as in the search, and without the
node shunt. With HOLDB low, S is low in DC and each fall stage's held node H is joined to nothing
but gates and an open switch. At sf_hot the sweep of code 0 then sat in gmin stepping for over
12 minutes. With HOLDB high and no shunt, every point of the ff_hot sweeps went through gmin
stepping (172 in the sweep of code 0 alone), which left the six canaries on their metastable
point (508 mV on a 0.95 V rail), so no code had a failure voltage.
Fix: HOLDB stays high in the static sweeps, so S is high and H follows its node through the
first OTA, and the 10 fS node shunt is back. The ff_hot sweep of code 0 then needs no gmin
stepping and fails at 265 mV (264 mV for the third attempt). tt and sf_hot give the same failure
at every code with and without the shunt (``signoff sim`` canary bench, extracted set). Each
corner's static run takes 2 to 4 minutes.

Model trials on an overshooting load gate
-----------------------------------------

The model bench's canary deck ran its five decision trials from 0 V (``uic``). The replica
pull-ups then start fully on and the load gate overshoots, the same start that made the canary
bench faster than the search (R24). At ss_cold, where the static load is 1.6 pA, the trials 10 mV
above and 10 mV below the failure at trim code 9 flagged after 4.65 and 7.69 us, while the
transistor search flagged no trial. The model took those flags and stored code 6, against code
1 for the transistors (5 LSB).
Fix: the trials start from the operating point, where the load gate stands as the search finds
it. At ss_cold no trial flags within 14 us, and the model stores code 1 as the transistors do.

Cells flipped at wake from a calibrated rail
--------------------------------------------

With the fall stage, the tt dice are flagged in the search and held at 358 to 395 mV, 53 to 89
mV above their worst cells. Sample 2 (trim 8, code 4, 357.9 mV held) then read 59 of 256 bits
wrong in the first read and 62 in the second, and sample 3 (trim 7, code 10, 389.4 mV) 31 in the
first; sample 1 (code 9, 394.7 mV) read every bit. A plain copy of the retention bench with every
cell's Q node saved (same dice, same options) read the same 121 and 31 bits wrong. Every wrong
bit's cell flipped at a wake edge, at 99.505 us or 135.505 us, while act_sw lifted VARRAY from
the held rail to 1.8 V in about a nanosecond (0.359 to 1.05 to 1.51 V in two steps of 0.24 ns),
and no cell left its state in the write, the hold or the read. The lowest VARRAY in the holds was
317.3 mV on sample 2 and 352.8 mV on sample 3, at the switch-over (R36), above both worst cells.
The nominal die held at code 1 (313.5 mV) read every bit, as did every tt die held at code 1
before. The same copy of sample 2 with Gear integration in the sequence transient (everything
else alike, same trim, code 4 and 357.89 mV held) read every bit, and no cell left its state at
either wake: Gear took the wake edge in about a dozen steps of 50 to 100 ps, where the
trapezoidal rule took two steps of 0.24 ns and then rang by about 1 mV a step on VARRAY. The
flips are therefore the integration's, not the circuit's. Gear cost 15,008 time points and
1,443 s for the sequence against 10,116 and 858 s (the Gear run shared the machine with CI).
Fix: none in the bench yet. Gear for the whole sequence would cost about 60 % more time, over the
CPU budget; the two-step wake (R25) slows the edge itself, and the error phases of R26 will place
each error. Both belong to the retention bench's next revision.

A planted fault that the canary bench could not run
---------------------------------------------------

In the clean-clone CI run of the fourth attempt the planted fault ``vctrl_unit_long`` (one unit of
the VCTRL string at twice its length, so code 10 fails about 35 mV above code 9) was not caught:
at ss_cold, ff_hot and sf_hot the canary bench ended in ngspice errors and gave no step figure,
while tt and fs_hot gave the expected 34 and 33 mV. The coarse sweep of code 10 started 35 mV
above code 9's failure, on or below code 10's own, so it found no rise, and the fallback sweep
from 0.95 V that followed could not find its first operating point: dynamic gmin stepping, true
gmin stepping, source stepping and the transient operating point all failed after the previous
sweep had left the canaries flipped. An ngspice error voids the run.
Fix: the coarse sweep starts 60 mV above the last code's failure, so a step up to 60 mV is found
without the fallback. With the fault applied to a copy of the project, ss_cold, ff_hot and sf_hot
then give largest steps of 34, 32 and 33 mV and no error, and without it the bench gives the same
figures as before at all five corners (``signoff sim`` canary bench, extracted set).

A cold retention run that did not finish
----------------------------------------

In the same CI run ss_cold sample 1's retention run reached its 45-minute limit. Its trim (code
6) and its sequence were done 17 minutes in, and the 0 C butterflies at the corner, which follow
the sequence, had not returned 28 minutes later; samples 2 and 3 took 112 and 122 s for the same
pass. The cold butterflies have stalled before on single dice (above, "Cold butterflies solved
again from scratch"), and the fourth attempt adds the fall stages and the sample timer to the
deck, whose OTAs are off outside calibration with their outputs held only by leakage. A plain
copy of the run on the same die with a node shunt of 1e16 Ohm in the butterfly analyses (1e30
in the bench) finished the 0 C butterflies in about a minute, with the same 27 C worst cell
(266.44 mV); its next step, the array's leakage at the held rail, then failed gmin and source
stepping before ngspice's transient operating point converged, and the bench stops on the
source-stepping warning. So the deck's cold operating points after the sequence are hard on this
die, and a shunt alone does not mend them.
Fix: none yet; the sample's figures stand open in ``signoff/pending``.

The first VCTRL step at the cold, high-supply corner
----------------------------------------------------

The canary bench at ss, 1.98 V, 0 C with res and cap high (``signoff sim signoff/avertbitloss.toml
canary --corner ss_cold --at vdd=1.98``, extracted set, nominal die) finds code 0 at 202 mV and
code 1 at 228 mV, a step of 26 mV against the row's 25 mV, while every other step there lies at 23
to 24 mV and every step at CI's five corners at 8 to 24 mV (clean-clone CI run). Code 1 lifts
VCTRL by about 76 mV at once, five resistor segments of the string, sized on a slope of 0.1 to 0.4
mV of failure voltage per mV of VCTRL near VCTRL = 0 (the design values in the comments of
``spice/vctrl_dac.spice``; the bench does not print VCTRL, so the tap was not measured at this
point). Over a 76 mV tap a 26 mV step is a slope of 0.34, where 25 mV allows 0.33. CI runs the
canary bench at its five corners only, whose ss_cold point lies at 1.62 V, so the miss did not
show there.
Fix: none yet; the row stands open in ``signoff/pending`` (canary_step_range) until the first tap
is redrawn.
