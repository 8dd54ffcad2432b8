# avertbitloss

avertbitloss is a self-calibrating standby-retention supply for a 16x16 6T SRAM on SKY130.
Six canary cells, each an array cell weakened by a PMOS header whose gate sits at a trimmed
voltage VCTRL, lose their data a few tens of millivolts above the array's worst cell. At sleep
entry a controller runs a successive-approximation search on the standby rail code while the
array stays on VDD, stores the lowest code at which every canary holds, and moves the array onto
that rail through an LDO. The headline limit is the standby current including the array, at most
5 uA at the typical corner.

```
 VREF (1.2 V) --+-------------------+---------------------+
                |                   |                     |
             [bias]           [vctrl_dac]            [rail_dac] <-- code[5:0]
             0.2 uA            4-bit string          6-bit string, taps 0.150..0.465 V
                |                   | VCTRL               | VSET
                |                   v                     v
                |            [canary_set] <-- rst     [ldo] --> VRAIL --[hold_sw]--+--> VARRAY --> [sram_array]
                |            6 canary cells            OTA, pass,       (2:1 fb)   |            16 x 16 6T
                |            6 comparators             10 pF, bleed 1/10 uA    [act_sw] <-- VDD
                |                   | fail[5:0]
                +-------------> [controller] <-- clk 1 MHz, rst_n, sleep, recal, trim[3:0]
```

## Results

Every figure below is from the schematic (no block is drawn yet). The run that made each figure
is named beside it. The full list of rows that are not yet met is `signoff/pending`.

| row | limit | figure | run |
|---|---|---|---|
| function_tt (bit errors, tt, no mismatch) | 0 | 0 of 512 reads | retention, tt nominal, schematic |
| cal_cycles | at most 80 | 74 (7 for a later sleep) | retention, tt nominal and 3 samples, schematic |
| standby_current | at most 5 uA | 2.57 uA (2.56 to 2.62 over the samples) | retention, tt nominal and 3 samples, schematic |
| rail_margin | 25 to 150 mV | 235 mV nominal (403 mV held, worst cell 168 mV); 137, 87 and 139 mV over the samples | retention, tt, schematic |
| bit_errors with mismatch | 0 | 0, 0 and 4 of 512 over the three tt samples | retention, tt samples, schematic |
| canary_step_min | at least 2 mV | 2.29 (sf_hot) to 7.29 mV (fs_hot) | canary, every corner, schematic |
| canary_step_max | at most 25 mV | 17.29 mV at every corner | canary, every corner, schematic |
| canary decision time (own row of the plan) | at most 6 us | 0.75 (tt) to 2.84 us (sf_hot) | canary, every corner, schematic |
| ldo_pm_sleep | at least 45 deg | 67.9 (tt) to 69.2 deg (ss_cold) | ldo_loop, every corner, schematic |
| ldo_pm_cal | at least 45 deg | 95.5 (fs_hot) to 96.6 deg (tt) | ldo_loop, every corner, schematic |
| LDO settling in calibration (3 mV) | about 2 us | 1.27 (ff_hot) to 2.05 us (ss_cold) | ldo_loop, every corner, schematic |

The retention figures come from one `make retention` run. Its nominal and sample runs stopped at
the array leakage step after the sequence, because of a bench fault fixed since (the save list of
the sequence thinned out the later operating points), so leak_ratio has no figure from this
session and the figures above were read from the measurements in the runs' logs. The held rail
lies 3.5 mV (nominal) to 23 mV (sample 1) above the code's rail of 0.30 V + code x 10 mV, the
lowest VARRAY after each switch-over is 11 to 16 mV below the held rail, and every read of the nominal run is a full-swing bitline difference.

The canary and ldo_loop figures come from `signoff sim signoff/avertbitloss.toml canary --corner <c>`
and `... ldo_loop --corner <c>`, one run at each corner. The retention figures come from
`make retention` (`signoff sim signoff/avertbitloss.toml retention --corner tt`), which also runs
the three mismatch samples of the typical corner. The other corners of the retention bench, the
model, the logic bench and the flow run only in CI; their state is in `signoff/pending`.

The first-cut canary does not yet meet the plan. Its lowest trim code fails at 0.40 V at tt, well
above the array's worst cell (0.19 V nominal), and between the 27 C trim and the hot corners it
drifts by 115 to 175 mV against the array. `doc/canary_map.rst` has the map and a second attempt.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45, Verilator, Icarus Verilog,
Yosys, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. `signoff` judges every row of the specification; only its last line `SIGNOFF PASS` means
signed off, and `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

On a fresh machine, the main job (the retention bench at the typical corner) runs with

    make retention

and the tests with

    python3 -m pip install pytest numpy && python3 -m pytest -q tests

`make` builds the d_cosim library of the controller and the generated netlists first. The
retention bench takes about 35 minutes of one core at tt, and `signoff sim` also runs the three
mismatch samples of the corner beside the nominal run.
CI runs `.ci/run`, which builds everything, runs the tests and then `signoff run` on every
configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits (the array and the rail DAC are generated by `scripts/`) |
| `rtl/`, `cosim/` | the controller in SystemVerilog, its testbench and the d_cosim wrapper |
| `benches/` | ngspice benches and the retention bench's driver |
| `avertbitloss/` | measurement code: retention voltage from butterfly curves, trim choice |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | canary map, design review table, design failures |
