# Controller in d_cosim

The controller (`rtl/controller.sv`) runs inside ngspice as an XSPICE `d_cosim` instance, compiled by Verilator through ngspice's `vlnggen` script. `vlnggen` reorders the ports of the top module, so the wrapper `controller_cosim.v` has one input vector and one output vector. `d_cosim` maps the nodes of each bracketed list to the vector from the most significant bit down, so the first node is `din[9]` and `dout[19]`.

| din bit | signal | | dout bit | signal |
|---|---|---|---|---|
| 9 | clk | | 19 | ready |
| 8 | rst_n | | 18 | error |
| 7 | sleep | | 17:12 | code[5:0] |
| 6 | recal | | 11:6 | rail_code[5:0] |
| 5:0 | fail[5:0] | | 5 | ldo_en |
| | | | 4 | cal_en |
| | | | 3 | canary_rst |
| | | | 2 | canary_hold |
| | | | 1 | to_rail |
| | | | 0 | array_ok |

## Building

`make cosim` writes `build/cosim/controller_cosim.so` and `build/cosim/controller_cosim.model`. The code offset of the controller is a Verilator parameter, so `make -B cosim COSIM_CODE_OFFSET=2` rebuilds the library with an offset of 2.

`d_cosim` opens its library with `dlopen`, relative to the working folder of ngspice and then to ngspice's own library folder, and the `.model` line takes no variables. A plain run starts in the project root while a sign-off run starts in a folder of its own, so no relative path serves both. The generated `.model` file therefore holds the absolute path of the library, and decks include it by a path relative to the root:

```
.include build/cosim/controller_cosim.model
actrl [dclk drst_n dsleep drecal dfail5 dfail4 dfail3 dfail2 dfail1 dfail0]
+ [dready derror dcode5 ... dcode0 drail5 ... drail0
+ dldo_en dcal_en dcanary_rst dcanary_hold dto_rail darray_ok] controller_cosim
```

A plain run resolves the include from the root, and sign-off finds it through the project root in its `sourcepath`. The library must be rebuilt after the working copy moves.

## Timing

Every output is a flip-flop on the rising edge of clk. The search takes 74 cycles from the edge that first samples `sleep` high to the edge that raises `ready`: 4 start cycles, six trials of 11 cycles (RESET 1, HOLD 9, FLIP 1) and 4 finish cycles. A later sleep entry that reuses the stored code takes 7 cycles, because the LDO is off while awake and gets 4 cycles at the calibration bias (3 start cycles and the first finish cycle) before the switch-over. The comparator flags pass through a two-stage synchronizer, so FLIP decides on the flags as they stood at the end of HOLD.

| state | cycles | ldo_en | cal_en | canary_rst | canary_hold | to_rail | array_ok | rail_code |
|---|---|---|---|---|---|---|---|---|
| IDLE | | 0 | 0 | 0 | 0 | 0 | 1 | code |
| START | 4 | 1 | 1 | 1 | 0 | 0 | 1 | 32 |
| RESET | 1 | 1 | 1 | 1 | 0 | 0 | 1 | trial |
| HOLD | 9 | 1 | 1 | 0 | 1 | 0 | 1 | trial |
| FLIP | 1 | 1 | 1 | 0 | 1 | 0 | 1 | trial |
| REUSE | 3 | 1 | 1 | 0 | 0 | 0 | 1 | code |
| FINISH_CODE | 1 | 1 | 1 | 0 | 0 | 0 | 0 | code |
| FINISH_SWITCH, FINISH_FAST | 2 | 1 | 1 | 0 | 0 | 1 | 0 | code |
| FINISH_BIAS | 1 | 1 | 0 | 0 | 0 | 1 | 0 | code |
| HELD (ready = 1) | | 1 | 0 | 0 | 0 | 1 | 0 | code |
| WAKE | 1 | 1 | 0 | 0 | 0 | 0 | 0 | code |
| FAILED (error = 1) | | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

`array_ok` falls one cycle before `to_rail` rises and rises one cycle after `to_rail` falls, so the make-before-break switch-back in the interface has a full cycle to finish. It is also low during reset. When `sleep` falls in FINISH_CODE the array has not left VDD, and the controller goes straight back to IDLE. In any later finish cycle it passes through WAKE. The stored code is written at the end of the sixth trial, so a wake in a finish cycle keeps it, while a wake before then leaves no code and the next sleep searches again.

`sleep` and `recal` are taken to be synchronous to clk. `recal` is remembered until a search completes.

## Smoke test

`make cosim-smoke` runs `benches/cosim_smoke.sp`, a logic check with no transistors: every canary fails below code 23 and reads as failed while `cal_en` is low. It prints `cal_cycles = 74`, `reuse_cycles = 7`, `code = 23`, `error = 0` and `smoke_failures = 0`.
