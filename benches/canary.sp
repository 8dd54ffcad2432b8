canary set: failure voltage over the trim codes
.include spice/bias.spice
.include spice/vctrl_dac.spice
.include spice/canary_bias.spice
.include spice/canary_one.spice
.include spice/canary_zero.spice
.include spice/comparator.spice
.include spice/sample_timer.spice
.include spice/canary_set.spice
* A shunt of 10 fS on every node lets Newton converge at each point of the static sweeps. Without
* it every point at ff_hot went through gmin stepping, which left the canaries on their metastable
* point (canary_map.rst). It carries 3 fA at 0.3 V, 0.3 % of the load at ss_cold.
.option gmin=1e-18 abstol=1e-17 rshunt=1e14

.param b0=0 b1=0 b2=0 b3=1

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

* controls, RESET for the operating point, then HOLD for the sweeps
VRST rsts 0 {vdd}
VRSTB rstbs 0 0
VHOLD holds 0 0
VHOLDB holdbs 0 {vdd}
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

* rail, swept in DC
VRAIL vrails 0 dc 0.95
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

.control
set num_threads=1
save vdd vctrl f0 f1 f2 f3 f4 f5 xset.q0 xset.qb0 xset.q1 xset.qb1 xset.q2 xset.qb2 xset.q3 xset.qb3 xset.q4 xset.qb4 xset.q5 xset.qb5

* results that outlive an analysis live in the constants plot
setplot const
let vfail = -1 * unitvec(16)
let vfail27 = -1 * unitvec(2)

op
let vdd_v = v(vdd)
let half_v = vdd_v / 2
set vddv = "$&vdd_v"
set half = "$&half_v"
* HOLDB feeds only the sample timer and stays high in the DC sweeps: S then stays high, so each
* fall stage's held node follows its high node instead of floating, and the sweeps find the
* level stage's static flag. The fall stage's decision belongs to the canary_trial bench.
alter VRST dc = 0
alter VRSTB dc = $vddv
alter VHOLD dc = $vddv

* failure voltage of every code: VRAIL swept down in HOLD until the first comparator flags.
* A coarse sweep from 60 mV above the last code's failure finds the 5 mV interval, a 1 mV sweep
* places the flag in it, and a full sweep from 0.95 V is the fallback when the coarse one misses,
* which it does when a code fails more than 60 mV above or 30 mV below the last one. The sweep
* starts well above the next failure: its first point is a fresh operating point, which at ss_cold
* failed outright (ngspice error) when it fell within a few millivolts of the canaries' failure.
* A meas runs only on a sweep that holds the flag's rise, since a failed meas leaves no vector
* that can be trusted.
set bad = 0
set prev = -1
set smin = 1000
set smax = -1000
set v0 = -1
set v15 = -1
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

  set top = 0.95
  set stop = 0.1
  set window = 0
  if $prev > 0
    let top_v = $prev + 0.06
    let stop_v = $prev - 0.03
    set top = "$&top_v"
    set stop = "$&stop_v"
    set window = 1
  end
  foreach pass 1 2 3
    set sweep = 0
    if $pass = 1
      set sweep = 1
      set vstart = $top
      set vstop = $stop
      set vstep = -0.005
    end
    if $pass = 2
      if vfail[$code] < 0.05
        if $window = 1
          set sweep = 1
          set vstart = 0.95
          set vstop = 0.1
          set vstep = -0.005
        end
      end
    end
    if $pass = 3
      if vfail[$code] > 0.05
        let ftop = vfail[$code] + 0.005
        let fstop = vfail[$code] - 0.005
        set sweep = 1
        set vstart = "$&ftop"
        set vstop = "$&fstop"
        set vstep = -0.001
      end
    end
    if $sweep = 1
      dc VRAIL $vstart $vstop $vstep
      let m01 = (v(f0) + v(f1) + abs(v(f0) - v(f1))) / 2
      let m23 = (v(f2) + v(f3) + abs(v(f2) - v(f3))) / 2
      let m45 = (v(f4) + v(f5) + abs(v(f4) - v(f5))) / 2
      let m03 = (m01 + m23 + abs(m01 - m23)) / 2
      let fmax = (m03 + m45 + abs(m03 - m45)) / 2
      if fmax[0] < $half
        if vecmax(fmax) > $half
          meas dc vf when fmax = $half rise = 1
          let vfail[$code] = vf
        end
      end
    end
  end
  let vf = vfail[$code]
  let vf_mv = vf * 1000
  if vf < 0.05
    set bad = 1
    echo "vfail_mv_code$code = missing"
  else
    echo "vfail_mv_code$code = $&vf_mv"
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
    if $code = 0
      set v0 = "$&vf_mv"
    end
    if $code = 15
      set v15 = "$&vf_mv"
    end
  end
end

* steps between adjacent codes
if $bad = 0
  echo "step_min_mv = $smin"
  echo "step_max_mv = $smax"
else
  echo "step_min_mv = missing"
  echo "step_max_mv = missing"
end
if $v0 > 0
  echo "vfail_code0_mv = $v0"
else
  echo "vfail_code0_mv = missing"
end
if $v15 > 0
  echo "vfail_code15_mv = $v15"
else
  echo "vfail_code15_mv = missing"
end

* codes 0 and 15 again at 27 C, same process and supply
option temp = 27
set c27_0 = missing
set c27_15 = missing
foreach code 0 15
  if $code = 0
    alter VT0 dc = 0
    alter VT1 dc = 0
    alter VT2 dc = 0
    alter VT3 dc = 0
    alter VT0B dc = $vddv
    alter VT1B dc = $vddv
    alter VT2B dc = $vddv
    alter VT3B dc = $vddv
  else
    alter VT0 dc = $vddv
    alter VT1 dc = $vddv
    alter VT2 dc = $vddv
    alter VT3 dc = $vddv
    alter VT0B dc = 0
    alter VT1B dc = 0
    alter VT2B dc = 0
    alter VT3B dc = 0
  end
  alter VRST dc = 0
  alter VRSTB dc = $vddv
  alter VHOLD dc = $vddv
  set top = 0.95
  set stop = 0.1
  set window = 0
  if $code = 0
    if $v0 > 0
      let top_v = $v0 / 1000 + 0.1
      let stop_v = $v0 / 1000 - 0.15
      set top = "$&top_v"
      set stop = "$&stop_v"
      set window = 1
    end
  else
    if $v15 > 0
      let top_v = $v15 / 1000 + 0.1
      let stop_v = $v15 / 1000 - 0.15
      set top = "$&top_v"
      set stop = "$&stop_v"
      set window = 1
    end
  end
  set slot = 0
  if $code = 15
    set slot = 1
  end
  foreach pass 1 2 3
    set sweep = 0
    if $pass = 1
      set sweep = 1
      set vstart = $top
      set vstop = $stop
      set vstep = -0.005
    end
    if $pass = 2
      if vfail27[$slot] < 0.05
        if $window = 1
          set sweep = 1
          set vstart = 0.95
          set vstop = 0.1
          set vstep = -0.005
        end
      end
    end
    if $pass = 3
      if vfail27[$slot] > 0.05
        let ftop = vfail27[$slot] + 0.005
        let fstop = vfail27[$slot] - 0.005
        set sweep = 1
        set vstart = "$&ftop"
        set vstop = "$&fstop"
        set vstep = -0.001
      end
    end
    if $sweep = 1
      dc VRAIL $vstart $vstop $vstep
      let m01 = (v(f0) + v(f1) + abs(v(f0) - v(f1))) / 2
      let m23 = (v(f2) + v(f3) + abs(v(f2) - v(f3))) / 2
      let m45 = (v(f4) + v(f5) + abs(v(f4) - v(f5))) / 2
      let m03 = (m01 + m23 + abs(m01 - m23)) / 2
      let fmax = (m03 + m45 + abs(m03 - m45)) / 2
      if fmax[0] < $half
        if vecmax(fmax) > $half
          meas dc vf when fmax = $half rise = 1
          let vfail27[$slot] = vf
        end
      end
    end
  end
  let vf = vfail27[$slot]
  if vf > 0.05
    let vf_mv = vf * 1000
    if $code = 0
      set c27_0 = "$&vf_mv"
    else
      set c27_15 = "$&vf_mv"
    end
  end
end
echo "vfail_code0_27c_mv = $c27_0"
echo "vfail_code15_27c_mv = $c27_15"
.endc
.end
