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

The table gives the figure of each row and the run behind it. "Schematic" means that every block
is simulated from its hand-written netlist, "extracted" that the drawn canary set is simulated
from the netlist that Magic extracts from its layout while the other blocks stay schematic. The
benches of the main configuration all use the extracted canary set. Rows not yet met, and parts
not yet built, stand in `signoff/pending`.

| row | limit | figure | run |
|---|---|---|---|
| function_tt (bit errors, tt, no mismatch) | 0 | 0 of 512 reads | CI, retention at tt, nominal die, extracted set |
| bit_errors | 0 | 0 at sf_hot; 0, 0 and 34 at tt, 15 to 48 at ff_hot and 0 to 1 at fs_hot (missed, flips at the wake edge that the same die under Gear integration does not show); ss_cold samples 2 and 3 0, sample 1 no figure (run timed out) | CI, retention, three samples a corner, extracted set |
| rail_margin | 25 to 150 mV | 53 to 89 mV at tt, 86 and 101 at ss_cold (sample 1 no figure), 62 to 105 at sf_hot, 42 to 48 at ff_hot and 6.8 to 35.7 at fs_hot (missed on two samples) | CI, retention, three samples a corner, extracted set |
| cal_cycles | at most 80 | 74 at every corner and sample that finished (7 for a later sleep); ss_cold sample 1 no figure | CI, retention, extracted set |
| standby_current | at most 5 uA | 2.75 uA (the load bias's replica branch now stays on in sleep) | CI, retention at tt, nominal die, extracted set |
| leak_ratio (stretch) | at most 0.1 | 0.18 (tt, nominal die) | CI, retention, extracted set |
| canary_step_min | at least 2 mV | 8 (fs_hot) to 22 mV (ss_cold) | CI, canary bench at every corner, extracted set |
| canary_step_max | at most 25 mV | 23 to 24 mV at the five corners; 26 mV, missed at ss, 1.98 V, 0 C, listed | CI, canary bench at every corner, extracted set; `signoff sim` canary bench at ss_cold with vdd=1.98, extracted set |
| canary decision (own rows) | one LSB at most 6 us at ff_hot and fs_hot; two LSB at most 8 us at tt and sf_hot | 0.89 and 0.47 us one LSB below failure at ff_hot and fs_hot; 5.50 and 5.80 us two LSB below at tt and sf_hot | CI, signoff/canary_set.toml, canary_trial bench (the second trial after CAL rises), extracted set |
| ldo_pm_sleep | at least 45 deg | 67.9 (tt) to 69.2 deg (ss_cold) | CI, ldo_loop at every corner, schematic |
| ldo_pm_cal | at least 45 deg | 95.5 (fs_hot) to 96.6 deg (sf_hot) | CI, ldo_loop at every corner, schematic |
| cell write and read (own rows) | no error; 300 / 200 mV of margin; write within 10 ns | no error; at least 385 mV write, 315 mV read; writes in 0.24 to 0.69 ns | CI, cell_margin, three samples a corner, schematic |
| canary set DRC and LVS | clean, match | clean, match; 33,614 um2 | CI, signoff/canary_set.toml, drawn set |
| model_agreement | at most 2 LSB | 1 at tt, 0 elsewhere (transistors store codes 11, 1, 12, 11 and 8 at tt, ss_cold, ff_hot, sf_hot and fs_hot) | CI, model bench at every corner, nominal die, trim code 9, extracted set (`doc/model.rst`) |
| rail step (own rows) | 5 to 15 mV | 9.997 to 9.999 mV | CI, model bench's block runs at every corner, schematic |
| logic_bench | 0 failures | 0 of 93,247 checks in 10 cases | CI, logic bench, controller RTL in the model, Icarus (`doc/controller.rst`) |
| logic_reset | 0 unknowns | 0 | CI, logic bench, Icarus |
| flow_route | 0 violations | 0 | CI, flow script, ORFS sky130hd, 339 cells (`doc/controller.rst`) |
| flow_setup, flow_hold | at least 0 ns | setup 797.8 ns, hold 0.202 ns (worst of slow and fast, 5% derate) | CI, flow script, routed controller with extracted parasitics |

Every figure of the table, but the 26 mV step at ss, 1.98 V, 0 C (a `signoff sim` run of the
canary bench, named in its row), comes from a whole `.ci/run` on a clean clone with an empty HOME
of the fourth attempt of the canary set, which took 3,759 s on 8 cores and 343 CPU minutes (a
first run of the same circuit gave the same figures in 3,922 s and 389 CPU minutes). Its
`signoff run signoff/avertbitloss.toml` (three mismatch samples at each corner for the retention
and cell rows, the nominal die at tt, and the nominal die at every corner for the other benches)
passed 19 of 22 spec items, and the misses and the one run that did not finish (ss_cold sample 1,
at its 45-minute limit) are listed in `signoff/pending`. The canary set's own configuration
(`signoff/canary_set.toml`) passed DRC and LVS and held its decision rows, SIGNOFF PASS.

In that run each comparator's fall stage (`doc/canary_map.rst`) flagged the search on every die
whose canaries fail above the lowest rail code: the tt samples stored codes 4, 9 and 10 and held
53 to 89 mV above their worst cells, where the third attempt stored code 1 on every tt die and
held 3 to 16 mV above. The fs dice whose worst cells lie highest still sit above the reach of
code 15 (`code15_reach_mv` 27 to 54 mV against 70). In plain copies of the tt decks every lost
bit flipped at the wake edge, and the same tt die under Gear integration lost none
(`doc/failures.rst`); the bits lost at ff_hot and fs_hot were not placed.

The thirty-sample run at tt (`make retention-30`, `doc/retention_30.rst`)
stored code 1 on 21 of 30 dice, met rail_margin on 7 and read every bit on 23.

`doc/datasheet.rst` is the page to read first: ports, modes, operation, the standby current by
block and every row's figures. `doc/canary_map.rst` describes the canary and its map at every
corner, `doc/canary_layout.rst` the drawn set, `doc/cell_margin.rst` the bit cell's margins,
`doc/retention_profile.rst` the retention bench and its run time, `doc/retention_30.rst` the
thirty-sample run, `doc/model.rst` the real-number model and its agreement, `doc/controller.rst`
the controller, its logic bench and its flow, `doc/crossings.rst` the runs at the crossings of
the ranges, and `doc/recalibration.rst` the recalibration record.

## Recalibration

The controller searches once, at the first sleep after reset, and later sleeps reuse the stored
code without consulting the canaries. The array's worst cell rises with temperature by up to about
0.9 mV/K, and the rail_margin row leaves at least 25 mV at the temperature of the search, which
lasts about 28 K. Assert `recal` whenever the die has warmed by more than 25 K since the last
search. `recal` takes effect at the next sleep entry, so a die that warms during one long sleep
must be woken and put to sleep again to search anew. The rule rests on rail_margin, which is not
yet met at every corner (`signoff/pending`). The record behind it is `make recal`, in
`doc/recalibration.rst`.

## Setting up and running

The project needs the tools of the `chip` machine image: ngspice 45, Verilator, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its
Python module, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the machine. `signoff` judges every row of the
specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
every failure is listed in `signoff/pending`.

On a fresh machine, the main job (the retention bench at the typical corner) runs with

    make retention

and the tests with

    python3 -m pip install pytest numpy && python3 -m pytest -q tests

On a fresh clone with an empty HOME, `make retention` built everything and ran the nominal tt
die and its three mismatch samples in 9.5 minutes on 8 cores (36 CPU minutes), and the tests
passed (136). `signoff sim` prints each row of the bench as met or missed and exits non-zero while
one misses, as rail_margin at tt and the stretch row leak_ratio do today, so `make` then ends
with an error after the figures; the runs are in `build/signoff/avertbitloss.sim.retention/`.

`make` builds the generated netlists, the d_cosim library of the controller and the canary set's
layout first. A retention run takes 10 to 30 minutes of one core and about 2 GB of memory, and
`signoff sim` runs the three mismatch samples of the corner beside the nominal run, so keep the
number of parallel runs within both the cores and the memory.

| target | what it runs |
|---|---|
| `make retention`, `make canary`, `make ldo`, `make cell-margin` | one bench at `CORNER` (default tt) |
| `make layout` | the canary set's GDS in `build/gds/` |
| `make logic`, `make cosim-smoke` | the controller's testbench, and a d_cosim run of it |
| `make logic-bench` | the controller RTL inside the real-number model against a cycle reference, and the reset test |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd, with its slack and violations |
| `make retention-30` | the retention bench on thirty mismatch samples at tt (long) |
| `make model-records` | the model's stored code over temperature and supply at each process, and both DAC transfers (long) |
| `make standby` | each block's current in sleep at tt |
| `make plots`, `make datasheet-table` | the datasheet's plots and its row table from sign-off run folders (needs matplotlib, `pip install ".[plot]"`) |
| `make canary-map` | the canary map at every corner, with mismatch (long) |
| `make canary-grid` | the canary bench and the canary_trial bench at the 30 points of rule 3 (long; `CANARY_GRID_JOBS` runs at once) |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make recal` | the recalibration record (long) |
| `make signoff` | `signoff run` on the main configuration |

CI runs `.ci/run`, which builds everything, runs the tests, then `signoff run` on every
configuration in `signoff/`, and prints the minutes of each bench, its processor time,
`signoff/pending` and its own wall time.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits (the array and the rail DAC are generated by `scripts/`) |
| `rtl/`, `cosim/` | the controller in SystemVerilog, its testbench and the d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the IP, one block a file, and its calibration run |
| `flow/` | the controller's OpenROAD flow configuration, constraints and script |
| `benches/` | ngspice benches, the retention, model and logic benches' drivers, and the crossings and standby configurations |
| `scripts/` | netlist generators, the canary set's layout script, the canary map |
| `avertbitloss/` | measurement code: retention voltage from butterfly curves, trim choice |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their cases, and the planted faults |
| `doc/` | design pages, the design review table and the design failures |
