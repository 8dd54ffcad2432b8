Recalibration record
====================

The controller searches once, at the first sleep after reset or after ``recal``. Later sleeps
reuse the stored code, and the canaries play no part in them, so a die that was calibrated cold
and later sleeps warm keeps a rail chosen for the cold array. The array's worst cell rises with
temperature, and the margin left at the search is all that protects it.

The record behind the README's rule is ``make recal``. It runs the retention bench on two dice
types, each searched at 0 C:

* the fs process at 1.98 V (``--corner fs_hot --at temp=0``), whose dice have the highest worst
  cells of the five processes;
* the ss_cold corner (ss, 1.62 V, 0 C).

After the sequence at 0 C the bench measures the worst cell again from butterflies at 0 C plus the
stated rise (25 C) and at 70 C, with the same mismatch draw, and prints the stored rail less that
worst cell (``rail_margin_25c_mv``, ``rail_margin_70c_mv``). The rail is taken as the held VARRAY
of the 0 C sequence. The LDO holds its rail within a few millivolts of the code's value over
temperature (ldo_loop at every corner), so this is the rail the array would see after warming.
The hold at the warmer temperature is judged by the butterflies, not by a second transient.

Results
-------

The figures come from ``make recal`` (schematic array with the extracted canary set). Each row is
one die: the nominal die and the three mismatch samples of signoff's fixed seeds.

fs searched at 0 C (``signoff sim signoff/avertbitloss.toml retention --corner fs_hot --at temp=0
--samples 3``, with ``RETENTION_HOLD_TEMPS=25,70``):

=========  ====  ========  =================================  ==============================  ==========
die        code  rail      worst cell at 0 / 25 / 70 C (mV)   margin at 0 / 25 / 70 C (mV)    bit errors
           (mV)            
=========  ====  ========  =================================  ==============================  ==========
nominal    4     344       367 / 380 / 400                    -23 / -36 / -57                 0
sample 1   1     308       490 / 503 / none                   -182 / -196 / none              none
sample 2   8     392       488 / 500 / 520                    -96 / -108 / -128               1
sample 3   1     315       485 / 496 / 515                    -170 / -181 / -200              53
=========  ====  ========  =================================  ==============================  ==========

Sample 1, the fs die with the highest worst cell, reached its 35-minute limit in the 70 C pass,
so the bench printed nothing for it. Its row is read from the run folder: the held rail and code
from the sequence's measures in ``retention.log``, and the worst cells at 0 C and 25 C from its
butterfly files with ``avertbitloss.butterfly``. It has no 70 C figure and no bit count.

ss_cold, searched at 0 C (``signoff sim signoff/avertbitloss.toml retention --corner ss_cold
--samples 3``, with ``RETENTION_HOLD_TEMPS=25,70``):

=========  ====  ========  =================================  ==============================  ==========
die        code  rail      worst cell at 0 / 25 / 70 C (mV)   margin at 0 / 25 / 70 C (mV)    bit errors
           (mV)
=========  ====  ========  =================================  ==============================  ==========
sample 1   1     308       244 / 265 / 300                    64 / 43 / 8                     0
sample 3   1     315       248 / 269 / 304                    67 / 46 / 11                    0
=========  ====  ========  =================================  ==============================  ==========

The nominal ss die and sample 2 have no row. Sample 2 was still in its 0 C butterfly pass, the
slow cold pass that also cost it its figures in CI, and the nominal die still in its sequence,
when their 35-minute limit came.

What the record shows
---------------------

The fs dice already sit below their worst cell at the temperature of the search, for the reasons
that keep rail_margin and bit_errors open at fs_hot (``signoff/pending``): the trim test at 27 C
picks code 0 or 9, and the search stores codes 1 to 8. The record therefore cannot show a die
losing its margin by warming, only the worst cell's drift. On these fs dice it is 11 to 13 mV from
0 C to 25 C and 30 to 34 mV from 0 C to 70 C, 0.45 to 0.55 mV/K, about half the 0.9 mV/K that the
plan assumed. With the 25 mV that rail_margin leaves at the least, a die would keep its data for
about 45 K of warming at that rate. On the ss die the drift is 21 mV over the first 25 K and
56 mV over 70 K, 0.8 mV/K, close to the plan's figure: its 64 mV at 0 C shrink to 43 mV at 25 C
and to 8 mV at 70 C. A die searched with the least margin of 25 mV would lose it after about
30 K at that rate, so the README asks for ``recal`` after 25 K of warming. The rule stands to be
checked again on dice whose search meets rail_margin.

