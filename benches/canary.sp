canary set: failure voltage over the trim codes, decision time and reset recovery
.include spice/bias.spice
.include spice/vctrl_dac.spice
.include spice/canary_bias.spice
.include spice/canary_one.spice
.include spice/canary_zero.spice
.include spice/comparator.spice
.include spice/canary_set.spice
.option gmin=1e-18 abstol=1e-17

.param b0=0 b1=0 b2=0 b3=0
.param vlow=0.4 vhigh=0.5

* supplies
VDD vdd 0 {vdd}
VREF vref 0 {vref}

* trim pins, static levels through the driver's output resistance
VT0 t0s 0 dc {b0*vdd}
VT1 t1s 0 dc {b1*vdd}
VT2 t2s 0 dc {b2*vdd}
VT3 t3s 0 dc {b3*vdd}
VT0B t0bs 0 dc {(1-b0)*vdd}
VT1B t1bs 0 dc {(1-b1)*vdd}
VT2B t2bs 0 dc {(1-b2)*vdd}
VT3B t3bs 0 dc {(1-b3)*vdd}
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT0B t0bs t0b 1k
RT1B t1bs t1b 1k
RT2B t2bs t2b 1k
RT3B t3bs t3b 1k

* controls: two trials, RESET 1 us then HOLD 9 us each, 0.2 ns edges
VRST rsts 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 10u 0 10.0002u {vdd} 11u {vdd} 11.0002u 0)
VRSTB rstbs 0 pwl(0 0 1u 0 1.0002u {vdd} 10u {vdd} 10.0002u 0 11u 0 11.0002u {vdd})
VHOLD holds 0 pwl(0 0 1.001u 0 1.0012u {vdd} 9.998u {vdd} 9.9982u 0 11.001u 0 11.0012u {vdd})
VHOLDB holdbs 0 pwl(0 {vdd} 1.001u {vdd} 1.0012u 0 9.998u 0 9.9982u {vdd} 11.001u {vdd} 11.0012u 0)
VCAL cals 0 {vdd}
VCALB calbs 0 0
RRST rsts rst 1k
RRSTB rstbs rstb 1k
RHOLD holds hold 1k
RHOLDB holdbs holdb 1k
RCAL cals calen 1k
RCALB calbs calenb 1k
VEN en 0 {vdd}
VENB enb 0 0

* rail: swept in DC, two trial levels in the transient
VRAIL vrails 0 dc 0.95 pwl(0 {vlow} 9.9u {vlow} 10u {vhigh})
RRAIL vrails vrail 100

* blocks
XBIAS vref vbn vdd 0 bias
XDAC vref t0 t1 t2 t3 t0b t1b t2b t3b en enb vctrl vdd 0 vctrl_dac
XSET vrail vctrl vdd 0 vbn rst rstb hold holdb calen calenb f0 f1 f2 f3 f4 f5 canary_set

* comparator outputs see the interface buffers
CF0 f0 0 5f
CF1 f1 0 5f
CF2 f2 0 5f
CF3 f3 0 5f
CF4 f4 0 5f
CF5 f5 0 5f

* every canary starts in its written state
.nodeset v(xset.q0)=0.95 v(xset.qb0)=0 v(xset.q1)=0.95 v(xset.qb1)=0 v(xset.q2)=0.95 v(xset.qb2)=0
.nodeset v(xset.q3)=0 v(xset.qb3)=0.95 v(xset.q4)=0 v(xset.qb4)=0.95 v(xset.q5)=0 v(xset.qb5)=0.95
.ic v(xset.q0)=0 v(xset.qb0)=0 v(xset.q1)=0 v(xset.qb1)=0 v(xset.q2)=0 v(xset.qb2)=0
.ic v(xset.q3)=0 v(xset.qb3)=0 v(xset.q4)=0 v(xset.qb4)=0 v(xset.q5)=0 v(xset.qb5)=0

.control
set num_threads=1
save vdd vctrl f0 f1 f2 f3 f4 f5
set bad = 0
set prev = -1
set top = 0.95
set smin = 1000
set smax = -1000

* failure voltage of each trim code: rail swept down in HOLD, first flag of any comparator
op
let vdd_v = v(vdd)
let half_v = vdd_v / 2
set vddv = "$&vdd_v"
set half = "$&half_v"
alter VRST dc = 0
alter VRSTB dc = $vddv
alter VHOLD dc = $vddv
alter VHOLDB dc = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c3 = floor($code / 8)
  let c2 = floor($code / 4) - 2 * c3
  let c1 = floor($code / 2) - 2 * floor($code / 4)
  let c0 = $code - 2 * floor($code / 2)
  let t0 = c0 * $vddv
  let t1 = c1 * $vddv
  let t2 = c2 * $vddv
  let t3 = c3 * $vddv
  let t0b = $vddv - t0
  let t1b = $vddv - t1
  let t2b = $vddv - t2
  let t3b = $vddv - t3
  alter VT0 dc = $&t0
  alter VT1 dc = $&t1
  alter VT2 dc = $&t2
  alter VT3 dc = $&t3
  alter VT0B dc = $&t0b
  alter VT1B dc = $&t1b
  alter VT2B dc = $&t2b
  alter VT3B dc = $&t3b

* each sweep starts 150 mV above the last code's failure, so a fall between codes still shows
  dc VRAIL $top 0.05 -0.0025
  let flags = v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5)
  let vc = v(vctrl)[0]
  echo "vctrl_code$code = $&vc"
  let vf = -1
  meas dc vf when flags = $half rise = 1
  echo "vfail_code$code = $&vf"
  if vf < 0.05
    set bad = "1"
  else
    if $prev > 0
      let st = 1000 * (vf - $prev)
      if st < $smin
        set smin = "$&st"
      end
      if st > $smax
        set smax = "$&st"
      end
    end
    set prev = "$&vf"
    let next_top = vf + 0.15
    if next_top > 0.95
      let next_top = 0.95
    end
    set top = "$&next_top"
    if $code = 8
      let lo_v = vf - 0.010
      let hi_v = vf + 0.020
      set lo = "$&lo_v"
      set hi = "$&hi_v"
    end
  end
end

* steps between adjacent codes
if $bad = 0
  echo "step_min_mv = $smin"
  echo "step_max_mv = $smax"
else
  echo "failed_codes = 1"
end

* decision one LSB below failure at code 8, then a trial 20 mV above it
if $bad = 0
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 1
  alterparam vlow = $lo
  alterparam vhigh = $hi
  reset
  tran 2n 20u 0 20n uic
  let flags = v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5)
  let tflag = -1
  meas tran tflag when flags = $half rise = 1 from = 1.0012u
  let first_trial = -1
  let second_trial = -1
  meas tran first_trial find flags at = 9.99u
  meas tran second_trial find flags at = 19.99u
  if tflag > 0
    let decision = (tflag - 1.0012u) * 1e6
    echo "decision_us = $&decision"
  else
    echo "decision_flag_missing = 1"
  end
  let rec = 0
  if first_trial > $half
    if second_trial < 0.1
      if second_trial > -0.5
        let rec = 1
      end
    end
  end
  echo "reset_recovers = $&rec"
  echo "trial_low_v = $lo"
  echo "trial_high_v = $hi"
end
.endc
.end
