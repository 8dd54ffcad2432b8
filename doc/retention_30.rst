Thirty retention samples at tt
==============================

CI judges the retention rows on three mismatch samples a corner, which is a thin guard for a
256-cell array and six canaries. ``make retention-30`` runs the retention bench on thirty fixed-seed
mismatch dice at tt and on the nominal die, with the extracted canary set and the other blocks
from their schematics:

::

    signoff sim signoff/avertbitloss.toml retention --corner tt --samples 30 -j 5 --out build/retention_30

Each die is trimmed at 27 C by its own butterflies, calibrated by the controller in d_cosim,
held 20 us on the stored code, woken and read, and then held and read again with the inverse
pattern. The seeds are signoff's samples 1 to 30, so samples 1 to 3 are the dice that CI runs.
The make target ends non-zero because rows miss, as below.

Results
-------

The run was made on the bench as it stood before its sequence waveform was added, which changes
no figure. Every run completed. The 31 runs took 352 CPU minutes, 5.5 to 14 minutes each, in 82
minutes of wall time at five runs at a time.

===========================================  ===============================================
figure                                       30 samples
===========================================  ===============================================
worst cell at 27 C (retention voltage)       283.1 to 327.4 mV, mean 305.5, sigma 12.6
trim code                                    7 to 11
stored code                                  1 on 21 dice, 2 on 6, 4 on 3
held rail                                    287.1 to 347.1 mV, sigma 11.8
rail_margin (25 to 150 mV)                   -32.4 to 38.7 mV, median 8.9, met on 7 dice
bit_errors (0)                               0 on 23 dice, 26 to 386 on 7
cal_cycles (at most 80)                      74 on every die
standby_current                              2.32 to 2.72 uA
lowest VARRAY after the first switch-over    275.1 to 335.0 mV, 9 to 15 mV below the held rail
===========================================  ===============================================

The nominal die stored code 1, held 313.5 mV against a worst cell of 168.3 mV, read every bit,
and drew 2.54 uA.

Three things stand out. The search is flagged at no trial on 21 of the 30 dice, so they store
code 1 wherever their worst cell lies, and only 7 dice land inside the 25 to 150 mV window. The
held rail at code 1 is not 0.31 V on every die but 287 to 330 mV, because the LDO's input offset
under mismatch is doubled onto the rail, and that spread alone is as wide as half the margin
window. And the bit errors do not follow the margin. Samples 4 and 24, held 37.7 and 38.7 mV above
their worst cells, read 126 and 51 bits wrong, while samples 10, 18 and 27, held 3 to 10 mV below
theirs, read every bit. The wrong reads are therefore not retention failures alone. The bench
cannot yet tell in which phase a bit was lost (``failures.rst``), so these counts stand as
measured.

Samples
-------

Voltages in mV. The lowest VARRAY is taken from 2 us before ``ready`` rises.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 14 14 14 16 10

   * - sample
     - trim
     - code
     - worst cell
     - held rail
     - margin
     - lowest VARRAY
     - bit errors
   * - 1
     - 9
     - 1
     - 305.2
     - 307.9
     - 2.7
     - 295.3
     - 0
   * - 2
     - 7
     - 1
     - 304.6
     - 320.6
     - 16.1
     - 306.4
     - 0
   * - 3
     - 9
     - 1
     - 308.2
     - 314.8
     - 6.7
     - 303.0
     - 0
   * - 4
     - 8
     - 4
     - 309.4
     - 347.1
     - 37.7
     - 335.0
     - 126
   * - 5
     - 8
     - 2
     - 312.1
     - 320.0
     - 7.9
     - 307.5
     - 0
   * - 6
     - 7
     - 1
     - 296.1
     - 325.9
     - 29.8
     - 310.4
     - 0
   * - 7
     - 10
     - 1
     - 319.5
     - 287.1
     - -32.4
     - 275.1
     - 86
   * - 8
     - 9
     - 1
     - 307.1
     - 327.1
     - 19.9
     - 315.2
     - 0
   * - 9
     - 8
     - 2
     - 285.3
     - 316.2
     - 30.9
     - 304.5
     - 0
   * - 10
     - 9
     - 1
     - 317.5
     - 311.3
     - -6.2
     - 298.2
     - 0
   * - 11
     - 9
     - 1
     - 298.7
     - 306.2
     - 7.5
     - 293.0
     - 0
   * - 12
     - 8
     - 1
     - 299.8
     - 306.1
     - 6.3
     - 294.8
     - 0
   * - 13
     - 9
     - 1
     - 290.4
     - 310.1
     - 19.7
     - 294.1
     - 0
   * - 14
     - 9
     - 2
     - 327.1
     - 327.1
     - -0.0
     - 313.0
     - 0
   * - 15
     - 7
     - 1
     - 283.1
     - 309.7
     - 26.7
     - 296.9
     - 0
   * - 16
     - 7
     - 4
     - 309.7
     - 336.7
     - 26.9
     - 325.2
     - 0
   * - 17
     - 8
     - 1
     - 313.0
     - 323.0
     - 10.0
     - 310.0
     - 0
   * - 18
     - 9
     - 1
     - 317.0
     - 313.6
     - -3.4
     - 301.4
     - 0
   * - 19
     - 8
     - 2
     - 319.5
     - 324.8
     - 5.3
     - 310.0
     - 0
   * - 20
     - 7
     - 1
     - 311.3
     - 312.9
     - 1.6
     - 301.0
     - 0
   * - 21
     - 7
     - 2
     - 297.1
     - 301.4
     - 4.3
     - 290.4
     - 386
   * - 22
     - 7
     - 2
     - 291.4
     - 307.4
     - 16.1
     - 295.9
     - 0
   * - 23
     - 8
     - 1
     - 286.1
     - 305.1
     - 19.0
     - 291.2
     - 26
   * - 24
     - 7
     - 1
     - 285.8
     - 324.4
     - 38.6
     - 314.3
     - 51
   * - 25
     - 9
     - 4
     - 327.4
     - 327.9
     - 0.5
     - 317.8
     - 36
   * - 26
     - 11
     - 1
     - 323.6
     - 309.0
     - -14.7
     - 299.0
     - 153
   * - 27
     - 9
     - 1
     - 318.6
     - 308.1
     - -10.5
     - 296.5
     - 0
   * - 28
     - 8
     - 1
     - 296.6
     - 319.4
     - 22.7
     - 305.2
     - 0
   * - 29
     - 9
     - 1
     - 305.8
     - 320.8
     - 15.0
     - 308.5
     - 0
   * - 30
     - 7
     - 1
     - 298.9
     - 329.9
     - 31.1
     - 315.8
     - 0
