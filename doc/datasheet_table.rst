.. Made by scripts/datasheet_table.py from build/signoff/avertbitloss, build/signoff/canary_set; do not edit.

Runs: ``build/signoff/avertbitloss``, ``build/signoff/canary_set``.

.. list-table::
   :header-rows: 1
   :widths: 16 10 6 8 8 8 6 10 28

   * - row
     - limit
     - unit
     - min
     - typ
     - max
     - figures
     - netlist
     - status
   * - function\_tt
     - 0
     -
     - 0
     - 0
     - 0
     - 1
     - schematic
     - met on the schematic
   * - bit\_errors
     - 0
     -
     -
     -
     -
     - 0
     -
     - not run, in signoff/pending
   * - rail\_margin
     - 25 to 150
     - mV
     -
     -
     -
     - 0
     -
     - not run, in signoff/pending
   * - cal\_cycles
     - at most 80
     - cycles
     -
     -
     -
     - 0
     -
     - not run, in signoff/pending
   * - canary\_step\_min
     - at least 2
     - mV
     - 8
     - 17
     - 22
     - 5
     - schematic
     - met on the schematic
   * - canary\_step\_max
     - at most 25
     - mV
     - 23
     - 23
     - 24
     - 5
     - schematic
     - met on the schematic
   * - ldo\_pm\_sleep
     - at least 45
     - deg
     - 67.92
     - 67.92
     - 69.2
     - 5
     - schematic
     - met on the schematic
   * - ldo\_pm\_cal
     - at least 45
     - deg
     - 95.5
     - 96.58
     - 96.63
     - 5
     - schematic
     - met on the schematic
   * - standby\_current
     - at most 5
     - uA
     - 2.752
     - 2.752
     - 2.752
     - 1
     - schematic
     - met on the schematic
   * - model\_agreement
     - at most 2
     - LSB
     - 0
     - 1
     - 1
     - 5
     - schematic
     - met on the schematic
   * - leak\_ratio
     - at most 0.1
     -
     - 0.1847
     - 0.1847
     - 0.1847
     - 1
     - schematic
     - missed on the schematic (stretch)
   * - logic\_bench
     - 0
     -
     - 0
     - 0
     - 0
     - 1
     - configured
     - met
   * - logic\_reset
     - 0
     -
     - 0
     - 0
     - 0
     - 1
     - configured
     - met
   * - flow\_route
     - 0
     -
     - 0
     - 0
     - 0
     - 1
     - configured
     - met
   * - flow\_setup
     - at least 0
     - ns
     - 797.8
     - 797.8
     - 797.8
     - 1
     - configured
     - met
   * - flow\_hold
     - at least 0
     - ns
     - 0.202
     - 0.202
     - 0.202
     - 1
     - configured
     - met
   * - cell\_write\_errors
     - 0
     -
     - 0
     - 0
     - 0
     - 15
     - schematic
     - met on the schematic
   * - cell\_read\_errors
     - 0
     -
     - 0
     - 0
     - 0
     - 15
     - schematic
     - met on the schematic
   * - cell\_write\_time
     - at most 10
     - ns
     - 0.244
     - 0.394
     - 0.688
     - 15
     - schematic
     - met on the schematic
   * - cell\_write\_margin
     - at least 300
     - mV
     - 384.8
     - 554.6
     - 702.5
     - 15
     - schematic
     - met on the schematic
   * - cell\_read\_margin
     - at least 200
     - mV
     - 315.2
     - 489.8
     - 625.1
     - 15
     - schematic
     - met on the schematic
   * - rail\_step\_min
     - at least 5
     - mV
     - 9.997
     - 9.998
     - 9.998
     - 5
     - schematic
     - met on the schematic
   * - rail\_step\_max
     - at most 15
     - mV
     - 9.999
     - 9.999
     - 9.999
     - 5
     - schematic
     - met on the schematic
   * - canary\_decision
     - at most 6
     - us
     - 0.4689
     -
     - 0.8901
     - 2
     - layout
     - met
   * - canary\_decision\_2lsb
     - at most 8
     - us
     - 5.499
     - 5.499
     - 5.796
     - 2
     - layout
     - met
