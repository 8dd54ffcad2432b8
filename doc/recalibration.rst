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

@@RESULTS@@
