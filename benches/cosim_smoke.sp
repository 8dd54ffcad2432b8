Controller d_cosim smoke test: one search against a threshold stand-in for the canaries

.include build/cosim/controller_cosim.model

.param vdd=1.8
.param fail_below=23

* Clock, reset and sleep through 1 kOhm, with 5 ns edges
vclk clk_source 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
vrst rst_source 0 PWL(0 0 2.2u 0 2.205u {vdd})
vsleep sleep_source 0 PWL(0 0 5.2u 0 5.205u {vdd} 90.2u {vdd} 90.205u 0 95.2u 0 95.205u {vdd})
vrecal recal 0 0
rclk clk_source clk 1k
rrst rst_source rst_n 1k
rsleep sleep_source sleep 1k
cclk clk 0 10f
crst rst_n 0 10f
csleep sleep 0 10f

* Canary stand-in: every canary fails below the threshold code, and reads as
* failed while the comparators are disabled
bcode rail_value 0 V = (v(rail5) > {vdd/2} ? 32 : 0) + (v(rail4) > {vdd/2} ? 16 : 0)
+ + (v(rail3) > {vdd/2} ? 8 : 0) + (v(rail2) > {vdd/2} ? 4 : 0)
+ + (v(rail1) > {vdd/2} ? 2 : 0) + (v(rail0) > {vdd/2} ? 1 : 0)
bfail fail_level 0 V = v(cal_en) < {vdd/2} ? {vdd} : (v(rail_value) < {fail_below} - 0.5 ? {vdd} : 0)
bstored code_value 0 V = (v(code5) > {vdd/2} ? 32 : 0) + (v(code4) > {vdd/2} ? 16 : 0)
+ + (v(code3) > {vdd/2} ? 8 : 0) + (v(code2) > {vdd/2} ? 4 : 0)
+ + (v(code1) > {vdd/2} ? 2 : 0) + (v(code0) > {vdd/2} ? 1 : 0)

* Controller
ain [clk rst_n sleep recal fail_level fail_level fail_level fail_level fail_level fail_level]
+ [dclk drst_n dsleep drecal dfail5 dfail4 dfail3 dfail2 dfail1 dfail0] to_digital
.model to_digital adc_bridge in_low={vdd*0.3} in_high={vdd*0.7}
actrl [dclk drst_n dsleep drecal dfail5 dfail4 dfail3 dfail2 dfail1 dfail0]
+ [dready derror dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ drail5 drail4 drail3 drail2 drail1 drail0
+ dldo_en dcal_en dcanary_rst dcanary_hold dto_rail darray_ok] controller_cosim
aout [dready derror dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ drail5 drail4 drail3 drail2 drail1 drail0
+ dldo_en dcal_en dcanary_rst dcanary_hold dto_rail darray_ok]
+ [ready error code5 code4 code3 code2 code1 code0
+ rail5 rail4 rail3 rail2 rail1 rail0
+ ldo_en cal_en canary_rst canary_hold to_rail array_ok] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.option gmin=1e-18 abstol=1e-17

.control
set num_threads=1
save sleep ready error to_rail array_ok cal_en code_value rail_value
tran 10n 110u

* Measures that find nothing keep their old value, so start from flags. The
* expected code repeats fail_below, which the control section cannot read.
let t_sleep = -1
let t_ready = -1
let t_reuse = -1
let code_at_hold = -1
let smoke_failures = 0
let fail_below_code = 23
meas tran t_sleep when v(sleep)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_reuse when v(ready)=0.9 rise=2
meas tran code_at_hold find v(code_value) at=85u
meas tran error_at_hold find v(error) at=85u
meas tran array_ok_at_hold find v(array_ok) at=85u

if t_ready < 0
  echo "cosim_smoke: ready never rose"
  let smoke_failures = smoke_failures + 1
end
if t_reuse < 0
  echo "cosim_smoke: ready never rose on the second sleep"
  let smoke_failures = smoke_failures + 1
end

let cal_cycles = floor((t_ready - t_sleep) / 1u)
let reuse_cycles = floor((t_reuse - 95.2u) / 1u)
let code = floor(code_at_hold + 0.5)
let error = floor(error_at_hold / 0.9)
if cal_cycles <> 74
  let smoke_failures = smoke_failures + 1
end
if code <> fail_below_code
  let smoke_failures = smoke_failures + 1
end
if error <> 0
  let smoke_failures = smoke_failures + 1
end
if array_ok_at_hold > 0.9
  let smoke_failures = smoke_failures + 1
end
if reuse_cycles <> 7
  let smoke_failures = smoke_failures + 1
end

echo "cal_cycles = $&cal_cycles"
echo "reuse_cycles = $&reuse_cycles"
echo "code = $&code"
echo "error = $&error"
echo "smoke_failures = $&smoke_failures"
.endc

.end
