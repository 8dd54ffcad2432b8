Standby current of each block in sleep
.include spice/bias.spice
.include spice/vctrl_dac.spice
.include spice/rail_dac.spice
.include spice/ldo.spice
.include spice/canary_bias.spice
.include spice/canary_one.spice
.include spice/canary_zero.spice
.include spice/comparator.spice
.include spice/sample_timer.spice
.include spice/canary_set.spice
.include spice/act_sw.spice
.include spice/hold_sw.spice
.include spice/sram_cell.spice
.include spice/sram_array.spice
.include spice/interface.spice
* KLU failed the transient's first step on this deck, so the default solver is kept.
.option gmin=1e-18 abstol=1e-17

* Stored rail code and trim of the nominal tt die in the retention bench. Code 1 is what the
* search stores at tt when no trial is flagged, and the trim only matters while CAL is high.
.param code=1 trim=2
.param held={0.30 + code*0.01}

* supplies through their source impedance, as in the retention bench
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref 100

* one ammeter for each block's VDD and VREF feed
Vam_bias_vdd vdd vdd_bias 0
Vam_bias_vref vref vref_bias 0
Vam_vdac_vdd vdd vdd_vdac 0
Vam_vdac_vref vref vref_vdac 0
Vam_rdac_vref vref vref_rdac 0
Vam_ldo_vdd vdd vdd_ldo 0
Vam_can_vdd vdd vdd_can 0
Vam_act_vdd vdd vdd_act 0
Vam_hold_vdd vdd vdd_hold 0
Vam_if_vdd vdd vdd_if 0

* rail currents, so that the LDO's own share excludes its loads
Vam_ldo_out vrail_ldo vrail 0
Vam_can_rail vrail vrail_can 0
Vam_hold_rail vrail vrail_hold 0
Vam_cells varray varray_cells 0

* blocks as the top level connects them
xbias vref_bias vbn vdd_bias 0 bias
xvdac vref_vdac t0 t1 t2 t3 t0b t1b t2b t3b cal calb vctrl vdd_vdac 0 vctrl_dac
xrdac vref_rdac d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vset 0 rail_dac
xldo vset vrail_ldo div div vdd_ldo 0 vbn ldoen ldoenb cal calb ldo
xcan vrail_can vctrl vdd_can 0 vbn rst rstb hold holdb cal calb fail0 fail1 fail2 fail3 fail4 fail5 canary_set
xact vdd_act varray actg act_sw
xhold vrail_hold varray hen henb vdd_hold 0 hold_sw
xif vdd_if 0
+ c_rail0 c_rail1 c_rail2 c_rail3 c_rail4 c_rail5 c_high c_low c_low c_low c_high
+ c_high c_low c_rail0 c_rail1 c_rail2 c_rail3 c_rail4 c_rail5 c_low
+ trim0 trim1 trim2 trim3 clk rst_n sleep recal fail0 fail1 fail2 fail3 fail4 fail5
+ d_clk d_rstn d_sleep d_recal d_fail0 d_fail1 d_fail2 d_fail3 d_fail4 d_fail5
+ d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b t0 t1 t2 t3 t0b t1b t2b t3b
+ ldoen ldoenb cal calb rst rstb hold holdb actg hen henb
+ ready error code0 code1 code2 code3 code4 code5 array_ok interface

* array with wordlines and bitlines at 0 V, as the periphery leaves them in sleep
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 varray_cells 0 sram_array

* controller outputs in HELD (LDO on, CAL off, rail on, ready high, array_ok low), through 100 Ohm
Vc_rail0 c_rail0_s 0 {vdd*(code - 2*floor(code/2))}
Vc_rail1 c_rail1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc_rail2 c_rail2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc_rail3 c_rail3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc_rail4 c_rail4_s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc_rail5 c_rail5_s 0 {vdd*floor(code/32)}
Rc_rail0 c_rail0_s c_rail0 100
Rc_rail1 c_rail1_s c_rail1 100
Rc_rail2 c_rail2_s c_rail2 100
Rc_rail3 c_rail3_s c_rail3 100
Rc_rail4 c_rail4_s c_rail4 100
Rc_rail5 c_rail5_s c_rail5 100
Vc_high c_high_s 0 {vdd}
Rc_high c_high_s c_high 100
Vc_low c_low_s 0 0
Rc_low c_low_s c_low 100

* pins: sleep high, clock running at 1 MHz, trim static through 1 kOhm as in the retention bench
Vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Rclk clk_s clk 100
Vrstn rst_n_s 0 {vdd}
Rrstn rst_n_s rst_n 100
Vsleep sleep_s 0 {vdd}
Rsleep sleep_s sleep 100
Vrecal recal_s 0 0
Rrecal recal_s recal 100
Vtrim0 trim0_s 0 {vdd*(trim - 2*floor(trim/2))}
Vtrim1 trim1_s 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
Vtrim2 trim2_s 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
Vtrim3 trim3_s 0 {vdd*floor(trim/8)}
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rtrim3 trim3_s trim3 1k

* pin loads
* 20 fF, a short route to the SoC's logic
Cready ready 0 20f
Cerror error 0 20f
Carrayok array_ok 0 20f
Ccode0 code0 0 20f
Ccode1 code1 0 20f
Ccode2 code2 0 20f
Ccode3 code3 0 20f
Ccode4 code4 0 20f
Ccode5 code5 0 20f
* 5 fF, the d_cosim bridge's input wire
Cdclk d_clk 0 5f
Cdrstn d_rstn 0 5f
Cdsleep d_sleep 0 5f
Cdrecal d_recal 0 5f

* The LDO loop and the array need a start near their held state, as in ldo_loop.
.nodeset v(vrail_ldo)={held} v(varray)={held} v(div)={held/2} v(vset)={held/2} v(vbn)=0.62
.nodeset v(xldo.pg)={vdd-0.9} v(xldo.c)={vdd-1.08} v(xldo.pb)={vdd-1.08} v(xldo.a)=0.6 v(xldo.b)=0.6 v(xldo.t)=1.2
.nodeset v(xarray.xr0c0.q)={held} v(xarray.xr0c1.q)=0 v(xarray.xr0c2.q)={held} v(xarray.xr0c3.q)=0 v(xarray.xr0c4.q)={held} v(xarray.xr0c5.q)=0 v(xarray.xr0c6.q)={held} v(xarray.xr0c7.q)=0 v(xarray.xr0c8.q)={held} v(xarray.xr0c9.q)=0 v(xarray.xr0c10.q)={held} v(xarray.xr0c11.q)=0 v(xarray.xr0c12.q)={held} v(xarray.xr0c13.q)=0 v(xarray.xr0c14.q)={held} v(xarray.xr0c15.q)=0
.nodeset v(xarray.xr1c0.q)=0 v(xarray.xr1c1.q)={held} v(xarray.xr1c2.q)=0 v(xarray.xr1c3.q)={held} v(xarray.xr1c4.q)=0 v(xarray.xr1c5.q)={held} v(xarray.xr1c6.q)=0 v(xarray.xr1c7.q)={held} v(xarray.xr1c8.q)=0 v(xarray.xr1c9.q)={held} v(xarray.xr1c10.q)=0 v(xarray.xr1c11.q)={held} v(xarray.xr1c12.q)=0 v(xarray.xr1c13.q)={held} v(xarray.xr1c14.q)=0 v(xarray.xr1c15.q)={held}
.nodeset v(xarray.xr2c0.q)={held} v(xarray.xr2c1.q)=0 v(xarray.xr2c2.q)={held} v(xarray.xr2c3.q)=0 v(xarray.xr2c4.q)={held} v(xarray.xr2c5.q)=0 v(xarray.xr2c6.q)={held} v(xarray.xr2c7.q)=0 v(xarray.xr2c8.q)={held} v(xarray.xr2c9.q)=0 v(xarray.xr2c10.q)={held} v(xarray.xr2c11.q)=0 v(xarray.xr2c12.q)={held} v(xarray.xr2c13.q)=0 v(xarray.xr2c14.q)={held} v(xarray.xr2c15.q)=0
.nodeset v(xarray.xr3c0.q)=0 v(xarray.xr3c1.q)={held} v(xarray.xr3c2.q)=0 v(xarray.xr3c3.q)={held} v(xarray.xr3c4.q)=0 v(xarray.xr3c5.q)={held} v(xarray.xr3c6.q)=0 v(xarray.xr3c7.q)={held} v(xarray.xr3c8.q)=0 v(xarray.xr3c9.q)={held} v(xarray.xr3c10.q)=0 v(xarray.xr3c11.q)={held} v(xarray.xr3c12.q)=0 v(xarray.xr3c13.q)={held} v(xarray.xr3c14.q)=0 v(xarray.xr3c15.q)={held}
.nodeset v(xarray.xr4c0.q)={held} v(xarray.xr4c1.q)=0 v(xarray.xr4c2.q)={held} v(xarray.xr4c3.q)=0 v(xarray.xr4c4.q)={held} v(xarray.xr4c5.q)=0 v(xarray.xr4c6.q)={held} v(xarray.xr4c7.q)=0 v(xarray.xr4c8.q)={held} v(xarray.xr4c9.q)=0 v(xarray.xr4c10.q)={held} v(xarray.xr4c11.q)=0 v(xarray.xr4c12.q)={held} v(xarray.xr4c13.q)=0 v(xarray.xr4c14.q)={held} v(xarray.xr4c15.q)=0
.nodeset v(xarray.xr5c0.q)=0 v(xarray.xr5c1.q)={held} v(xarray.xr5c2.q)=0 v(xarray.xr5c3.q)={held} v(xarray.xr5c4.q)=0 v(xarray.xr5c5.q)={held} v(xarray.xr5c6.q)=0 v(xarray.xr5c7.q)={held} v(xarray.xr5c8.q)=0 v(xarray.xr5c9.q)={held} v(xarray.xr5c10.q)=0 v(xarray.xr5c11.q)={held} v(xarray.xr5c12.q)=0 v(xarray.xr5c13.q)={held} v(xarray.xr5c14.q)=0 v(xarray.xr5c15.q)={held}
.nodeset v(xarray.xr6c0.q)={held} v(xarray.xr6c1.q)=0 v(xarray.xr6c2.q)={held} v(xarray.xr6c3.q)=0 v(xarray.xr6c4.q)={held} v(xarray.xr6c5.q)=0 v(xarray.xr6c6.q)={held} v(xarray.xr6c7.q)=0 v(xarray.xr6c8.q)={held} v(xarray.xr6c9.q)=0 v(xarray.xr6c10.q)={held} v(xarray.xr6c11.q)=0 v(xarray.xr6c12.q)={held} v(xarray.xr6c13.q)=0 v(xarray.xr6c14.q)={held} v(xarray.xr6c15.q)=0
.nodeset v(xarray.xr7c0.q)=0 v(xarray.xr7c1.q)={held} v(xarray.xr7c2.q)=0 v(xarray.xr7c3.q)={held} v(xarray.xr7c4.q)=0 v(xarray.xr7c5.q)={held} v(xarray.xr7c6.q)=0 v(xarray.xr7c7.q)={held} v(xarray.xr7c8.q)=0 v(xarray.xr7c9.q)={held} v(xarray.xr7c10.q)=0 v(xarray.xr7c11.q)={held} v(xarray.xr7c12.q)=0 v(xarray.xr7c13.q)={held} v(xarray.xr7c14.q)=0 v(xarray.xr7c15.q)={held}
.nodeset v(xarray.xr8c0.q)={held} v(xarray.xr8c1.q)=0 v(xarray.xr8c2.q)={held} v(xarray.xr8c3.q)=0 v(xarray.xr8c4.q)={held} v(xarray.xr8c5.q)=0 v(xarray.xr8c6.q)={held} v(xarray.xr8c7.q)=0 v(xarray.xr8c8.q)={held} v(xarray.xr8c9.q)=0 v(xarray.xr8c10.q)={held} v(xarray.xr8c11.q)=0 v(xarray.xr8c12.q)={held} v(xarray.xr8c13.q)=0 v(xarray.xr8c14.q)={held} v(xarray.xr8c15.q)=0
.nodeset v(xarray.xr9c0.q)=0 v(xarray.xr9c1.q)={held} v(xarray.xr9c2.q)=0 v(xarray.xr9c3.q)={held} v(xarray.xr9c4.q)=0 v(xarray.xr9c5.q)={held} v(xarray.xr9c6.q)=0 v(xarray.xr9c7.q)={held} v(xarray.xr9c8.q)=0 v(xarray.xr9c9.q)={held} v(xarray.xr9c10.q)=0 v(xarray.xr9c11.q)={held} v(xarray.xr9c12.q)=0 v(xarray.xr9c13.q)={held} v(xarray.xr9c14.q)=0 v(xarray.xr9c15.q)={held}
.nodeset v(xarray.xr10c0.q)={held} v(xarray.xr10c1.q)=0 v(xarray.xr10c2.q)={held} v(xarray.xr10c3.q)=0 v(xarray.xr10c4.q)={held} v(xarray.xr10c5.q)=0 v(xarray.xr10c6.q)={held} v(xarray.xr10c7.q)=0 v(xarray.xr10c8.q)={held} v(xarray.xr10c9.q)=0 v(xarray.xr10c10.q)={held} v(xarray.xr10c11.q)=0 v(xarray.xr10c12.q)={held} v(xarray.xr10c13.q)=0 v(xarray.xr10c14.q)={held} v(xarray.xr10c15.q)=0
.nodeset v(xarray.xr11c0.q)=0 v(xarray.xr11c1.q)={held} v(xarray.xr11c2.q)=0 v(xarray.xr11c3.q)={held} v(xarray.xr11c4.q)=0 v(xarray.xr11c5.q)={held} v(xarray.xr11c6.q)=0 v(xarray.xr11c7.q)={held} v(xarray.xr11c8.q)=0 v(xarray.xr11c9.q)={held} v(xarray.xr11c10.q)=0 v(xarray.xr11c11.q)={held} v(xarray.xr11c12.q)=0 v(xarray.xr11c13.q)={held} v(xarray.xr11c14.q)=0 v(xarray.xr11c15.q)={held}
.nodeset v(xarray.xr12c0.q)={held} v(xarray.xr12c1.q)=0 v(xarray.xr12c2.q)={held} v(xarray.xr12c3.q)=0 v(xarray.xr12c4.q)={held} v(xarray.xr12c5.q)=0 v(xarray.xr12c6.q)={held} v(xarray.xr12c7.q)=0 v(xarray.xr12c8.q)={held} v(xarray.xr12c9.q)=0 v(xarray.xr12c10.q)={held} v(xarray.xr12c11.q)=0 v(xarray.xr12c12.q)={held} v(xarray.xr12c13.q)=0 v(xarray.xr12c14.q)={held} v(xarray.xr12c15.q)=0
.nodeset v(xarray.xr13c0.q)=0 v(xarray.xr13c1.q)={held} v(xarray.xr13c2.q)=0 v(xarray.xr13c3.q)={held} v(xarray.xr13c4.q)=0 v(xarray.xr13c5.q)={held} v(xarray.xr13c6.q)=0 v(xarray.xr13c7.q)={held} v(xarray.xr13c8.q)=0 v(xarray.xr13c9.q)={held} v(xarray.xr13c10.q)=0 v(xarray.xr13c11.q)={held} v(xarray.xr13c12.q)=0 v(xarray.xr13c13.q)={held} v(xarray.xr13c14.q)=0 v(xarray.xr13c15.q)={held}
.nodeset v(xarray.xr14c0.q)={held} v(xarray.xr14c1.q)=0 v(xarray.xr14c2.q)={held} v(xarray.xr14c3.q)=0 v(xarray.xr14c4.q)={held} v(xarray.xr14c5.q)=0 v(xarray.xr14c6.q)={held} v(xarray.xr14c7.q)=0 v(xarray.xr14c8.q)={held} v(xarray.xr14c9.q)=0 v(xarray.xr14c10.q)={held} v(xarray.xr14c11.q)=0 v(xarray.xr14c12.q)={held} v(xarray.xr14c13.q)=0 v(xarray.xr14c14.q)={held} v(xarray.xr14c15.q)=0
.nodeset v(xarray.xr15c0.q)=0 v(xarray.xr15c1.q)={held} v(xarray.xr15c2.q)=0 v(xarray.xr15c3.q)={held} v(xarray.xr15c4.q)=0 v(xarray.xr15c5.q)={held} v(xarray.xr15c6.q)=0 v(xarray.xr15c7.q)={held} v(xarray.xr15c8.q)=0 v(xarray.xr15c9.q)={held} v(xarray.xr15c10.q)=0 v(xarray.xr15c11.q)={held} v(xarray.xr15c12.q)=0 v(xarray.xr15c13.q)={held} v(xarray.xr15c14.q)=0 v(xarray.xr15c15.q)={held}

.control
set num_threads=1
save v(vrail) v(varray) v(vctrl) v(xarray.xr0c0.q) v(xarray.xr0c0.qb)
+ i(vdd) i(vref) i(vam_bias_vdd) i(vam_bias_vref) i(vam_vdac_vdd) i(vam_vdac_vref) i(vam_rdac_vref)
+ i(vam_ldo_vdd) i(vam_can_vdd) i(vam_act_vdd) i(vam_hold_vdd) i(vam_if_vdd)
+ i(vam_ldo_out) i(vam_can_rail) i(vam_hold_rail) i(vam_cells)

* settle, then average whole clock periods
op
tran 10n 12u

let supply = -(i(vdd) + i(vref))
let bias = i(vam_bias_vdd) + i(vam_bias_vref)
let vctrl_dac = i(vam_vdac_vdd) + i(vam_vdac_vref)
let rail_dac = i(vam_rdac_vref)
let ldo = i(vam_ldo_vdd) - i(vam_ldo_out)
let canary_set = i(vam_can_vdd) + i(vam_can_rail)
let array = i(vam_cells)
let switches = i(vam_act_vdd) + i(vam_hold_vdd) + i(vam_hold_rail) - i(vam_cells)
let interface = i(vam_if_vdd)
let parts = bias + vctrl_dac + rail_dac + ldo + canary_set + array + switches + interface
let act_sw_off = i(vam_act_vdd)

* Each mean is set before its measure, so that a measure that fails shows as -1.
foreach name supply bias vctrl_dac rail_dac ldo canary_set array switches interface parts act_sw_off
  let mean_$name = -1
  meas tran mean_$name avg $name from=2u to=12u
  let na = 1e9 * mean_$name
  echo {$name}_na = $&na
end

let vrail_mean = -1
let varray_mean = -1
meas tran vrail_mean avg v(vrail) from=2u to=12u
meas tran varray_mean avg v(varray) from=2u to=12u
let vrail_mv = 1000 * vrail_mean
let varray_mv = 1000 * varray_mean
let split_mv = 1000 * (v(xarray.xr0c0.q)[length(v(varray)) - 1] - v(xarray.xr0c0.qb)[length(v(varray)) - 1])
echo vrail_held_mv = $&vrail_mv
echo varray_held_mv = $&varray_mv
echo cell_split_mv = $&split_mv
.endc
.end
