canary set: decision in the search's conditions at code 8, and reset recovery
.include spice/bias.spice
.include spice/vctrl_dac.spice
.include spice/canary_bias.spice
.include spice/canary_one.spice
.include spice/canary_zero.spice
.include spice/comparator.spice
.include spice/sample_timer.spice
.include spice/canary_set.spice
.include spice/rail_dac.spice
.include spice/ldo.spice
* A shunt of 10 fS on every node lets Newton converge at each point of the static sweeps. Without
* it every point at ff_hot went through gmin stepping, which left the canaries on their metastable
* point (canary_map.rst). It carries 3 fA at 0.3 V, 0.3 % of the load at ss_cold.
.option gmin=1e-18 abstol=1e-17 rshunt=1e14

.param b0=0 b1=0 b2=0 b3=1
* rail codes of a search trial: the trial before it, the trial and the one after it
.param prev=8 trial=6 next=10
* 0 for the static sweeps on the ideal rail, 1 for the search trials on the LDO's rail
.param search=0
.param probe=1e15
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* supplies
* The rail DAC's string and the LDO have supplies of their own, off in the static sweeps. An idle
* LDO on VDD sent every sweep point into gmin stepping, which lost the written canaries, and the
* string made each point twice as dear. The code cells stay on VDD, since a tree left floating
* at fs_hot solved the first point of each sweep to the canary's saddle.
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VDDL vddl 0 {vdd*search}
VREFL vrefl 0 {vref*search}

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

* controller outputs, 1 ns edges on the 1 MHz clock
* A search trial starts idle with the load bias off. START at 0.5 us raises CAL and the LDO at
* the previous trial's code, its HOLD starts at 5.5 us, RESET at 15.5 us steps the rail to the
* trial's code, its HOLD starts at 16.5 us, and at 26.5 us RESET returns with the next code.
VCCAL ccal 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd})
VCRST crst 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd} 5.5u {vdd} 5.501u 0 15.5u 0 15.501u {vdd} 16.5u {vdd} 16.501u 0 26.5u 0 26.501u {vdd} 27.5u {vdd} 27.501u 0)
VCHOLD chold 0 dc 0 pwl(0 0 5.5u 0 5.501u {vdd} 15.5u {vdd} 15.501u 0 16.5u 0 16.501u {vdd} 26.5u {vdd} 26.501u 0 27.5u 0 27.501u {vdd})
VCR0 cr0 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd*bit(prev,0)} 15.5u {vdd*bit(prev,0)} 15.501u {vdd*bit(trial,0)} 26.5u {vdd*bit(trial,0)} 26.501u {vdd*bit(next,0)})
VCR1 cr1 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd*bit(prev,1)} 15.5u {vdd*bit(prev,1)} 15.501u {vdd*bit(trial,1)} 26.5u {vdd*bit(trial,1)} 26.501u {vdd*bit(next,1)})
VCR2 cr2 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd*bit(prev,2)} 15.5u {vdd*bit(prev,2)} 15.501u {vdd*bit(trial,2)} 26.5u {vdd*bit(trial,2)} 26.501u {vdd*bit(next,2)})
VCR3 cr3 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd*bit(prev,3)} 15.5u {vdd*bit(prev,3)} 15.501u {vdd*bit(trial,3)} 26.5u {vdd*bit(trial,3)} 26.501u {vdd*bit(next,3)})
VCR4 cr4 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd*bit(prev,4)} 15.5u {vdd*bit(prev,4)} 15.501u {vdd*bit(trial,4)} 26.5u {vdd*bit(trial,4)} 26.501u {vdd*bit(next,4)})
VCR5 cr5 0 dc 0 pwl(0 0 0.5u 0 0.501u {vdd*bit(prev,5)} 15.5u {vdd*bit(prev,5)} 15.501u {vdd*bit(trial,5)} 26.5u {vdd*bit(trial,5)} 26.501u {vdd*bit(next,5)})

* The static sweeps take their controls from ideal sources through 1 kOhm, and the search trials
* from the interface cells. Driven by the cells, the first point of each sweep solved to the
* canary's saddle at fs_hot and no code was flagged.
VRST rsts 0 {vdd}
VRSTB rstbs 0 0
VHOLD holds 0 0
VHOLDB holdbs 0 {vdd}
VCAL cals 0 {vdd}
VCALB calbs 0 0
RRST rsts rst {1k + search*1e15}
RRSTB rstbs rstb {1k + search*1e15}
RHOLD holds hold {1k + search*1e15}
RHOLDB holdbs holdb {1k + search*1e15}
RCAL cals calen {1k + search*1e15}
RCALB calbs calenb {1k + search*1e15}
RIRST rst_cell rst {1 + (1-search)*1e15}
RIRSTB rstb_cell rstb {1 + (1-search)*1e15}
RIHOLD hold_cell hold {1 + (1-search)*1e15}
RIHOLDB holdb_cell holdb {1 + (1-search)*1e15}
RICAL calen_cell calen {1 + (1-search)*1e15}
RICALB calenb_cell calenb {1 + (1-search)*1e15}

* rail: the ideal source for the static sweeps, the rail DAC and the LDO for the search trials
VRAIL vrails 0 dc 0.95
RRAIL vrails vrail {100 + search*1e15}
RLDO vldo vrail {1 + (1-search)*1e15}

* blocks
XBIAS vref vbn vdd 0 bias
XDAC vref t0 t1 t2 t3 t0b t1b t2b t3b calen calenb vctrl vdd 0 vctrl_dac
XSET vrail vctrl vdd 0 vbn rst rstb hold holdb calen calenb f0 f1 f2 f3 f4 f5 canary_set
XRDAC vrefl d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vset 0 rail_dac
XLDO vset vldo div div vddl 0 vbn ldoen ldoenb calen calenb ldo

* interface cells
XIRST crst 0 0 vdd vdd rst_cell sky130_fd_sc_hd__buf_1
XIRSTB crst 0 0 vdd vdd rstb_cell sky130_fd_sc_hd__inv_1
XIHOLD chold 0 0 vdd vdd hold_cell sky130_fd_sc_hd__buf_1
XIHOLDB chold 0 0 vdd vdd holdb_cell sky130_fd_sc_hd__inv_1
XICALEN ccal 0 0 vdd vdd calen_cell sky130_fd_sc_hd__buf_1
XICALENB ccal 0 0 vdd vdd calenb_cell sky130_fd_sc_hd__inv_1
XILDOEN ccal 0 0 vddl vddl ldoen sky130_fd_sc_hd__buf_1
XILDOENB ccal 0 0 vddl vddl ldoenb sky130_fd_sc_hd__inv_1
XID0 cr0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XID0B cr0 0 0 vdd vdd d0b sky130_fd_sc_hd__inv_1
XID1 cr1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XID1B cr1 0 0 vdd vdd d1b sky130_fd_sc_hd__inv_1
XID2 cr2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XID2B cr2 0 0 vdd vdd d2b sky130_fd_sc_hd__inv_1
XID3 cr3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XID3B cr3 0 0 vdd vdd d3b sky130_fd_sc_hd__inv_1
XID4 cr4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
XID4B cr4 0 0 vdd vdd d4b sky130_fd_sc_hd__inv_1
XID5 cr5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
XID5B cr5 0 0 vdd vdd d5b sky130_fd_sc_hd__inv_1

* comparator outputs see the interface buffers
CF0 f0 0 5f
CF1 f1 0 5f
CF2 f2 0 5f
CF3 f3 0 5f
CF4 f4 0 5f
CF5 f5 0 5f

* load probe: load gate and high nodes held, header off; open otherwise
VPLOAD pload 0 0.3
RPLOAD pload xset.vload {probe}
RPCTRL vdd vctrl {probe}
VPNODE pnode 0 0.2
VPQ0 pq0 pnode 0
RPQ0 pq0 xset.q0 {probe}
VPQ1 pq1 pnode 0
RPQ1 pq1 xset.q1 {probe}
VPQ2 pq2 pnode 0
RPQ2 pq2 xset.q2 {probe}
VPQ3 pq3 pnode 0
RPQ3 pq3 xset.qb3 {probe}
VPQ4 pq4 pnode 0
RPQ4 pq4 xset.qb4 {probe}
VPQ5 pq5 pnode 0
RPQ5 pq5 xset.qb5 {probe}

* every canary starts in its written state
.nodeset v(xset.q0)=0.95 v(xset.qb0)=0 v(xset.q1)=0.95 v(xset.qb1)=0 v(xset.q2)=0.95 v(xset.qb2)=0
.nodeset v(xset.q3)=0 v(xset.qb3)=0.95 v(xset.q4)=0 v(xset.qb4)=0.95 v(xset.q5)=0 v(xset.qb5)=0.95

.control
set num_threads=1
save vdd vctrl vrail hold xset.vload f0 f1 f2 f3 f4 f5 xset.q0 xset.qb0 xset.q1 xset.qb1 xset.q2 xset.qb2 xset.q3 xset.qb3 xset.q4 xset.qb4 xset.q5 xset.qb5

* results that outlive an analysis live in the constants plot
setplot const
let vfail = -1 * unitvec(16)
let vfail27 = -1 * unitvec(2)

op
let vdd_v = v(vdd)
let half_v = vdd_v / 2
set vddv = "$&vdd_v"
set half = "$&half_v"
alter VRST dc = 0
alter VRSTB dc = $vddv
alter VHOLD dc = $vddv
* HOLDB, which feeds only the sample timer, stays high in the DC sweep, so that each fall stage's
* held node follows its high node and the sweep finds the level stage's static flag

* failure voltage of code 8: VRAIL swept down in HOLD until the first comparator flags. The loop
* is the canary bench's; with one code there is no previous failure, so the windowed pass never
* runs, a full 5 mV sweep from 0.95 V finds the interval and a 1 mV sweep places the flag in it.
* A meas runs only on a sweep that holds the flag's rise, since a failed meas leaves no vector
* that can be trusted.
set bad = 0
set prev = -1
set smin = 1000
set smax = -1000
set v0 = -1
set v15 = -1
set lo = -1
foreach code 8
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

  set top = 0.6
  set stop = 0.15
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
    if $code = 8
      set lo = "$&vf"
    end
  end
end

* code 8, search trials on the LDO's rail one and two LSB below failure, each at the rail code
* nearest below its target and after a trial at the code above it that a search tries first
set dec1 = missing
set dec2 = missing
set recovers = missing
set loadmin = missing
set loadmax = missing
set rail1 = missing
set rail2 = missing
if $lo > 0
  foreach lsb 1 2
    let code_v = floor(($lo - 0.01 * $lsb - 0.300) / 0.010 + 1e-6)
    if code_v < 1
      let code_v = 1
    end
    let low_v = 0
    foreach b 1 2 4 8 16 32
      if low_v = 0
        if floor(code_v / $b) - 2 * floor(code_v / (2 * $b)) = 1
          let low_v = $b
        end
      end
    end
    let prev_v = code_v + low_v
    let next_v = code_v + 4
    if prev_v > 63
      let prev_v = 63
    end
    if next_v > 63
      let next_v = 63
    end
    if $lsb = 1
      set c1 = "$&code_v"
      set p1 = "$&prev_v"
      set n1 = "$&next_v"
    else
      set c2 = "$&code_v"
      set p2 = "$&prev_v"
    end
  end
  echo "decision_code = $c1"
  echo "decision_2lsb_code = $c2"

* one LSB below, then the next code after the failed trial
  alterparam prev = $p1
  alterparam trial = $c1
  alterparam next = $n1
  alterparam search = 1
  reset
  tran 5n 36.6u 0 50n
  let m01 = (v(f0) + v(f1) + abs(v(f0) - v(f1))) / 2
  let m23 = (v(f2) + v(f3) + abs(v(f2) - v(f3))) / 2
  let m45 = (v(f4) + v(f5) + abs(v(f4) - v(f5))) / 2
  let m03 = (m01 + m23 + abs(m01 - m23)) / 2
  let fmax = (m03 + m45 + abs(m03 - m45)) / 2

* HOLD starts where the interface's HOLD line crosses half the supply
  let th1 = -1
  let th2 = -1
  meas tran th1 when v(hold) = $half rise = 2
  meas tran th2 when v(hold) = $half rise = 3
  let t_end = th1 + 8.99e-6
  let t_load = th1 + 4e-6
  let t_written = th2 - 0.01e-6
  let t_end2 = th2 + 8.99e-6
  let first_end = -1
  let second_end = 10
  let tflag = -1
  meas tran first_end find fmax at = $&t_end
  meas tran second_end find fmax at = $&t_end2
  meas tran rail_v find v(vrail) at = $&t_load
  meas tran rail_written find v(vrail) at = $&t_written
  meas tran load_gate find v(xset.vload) at = $&t_load
  let rail_mv = rail_v * 1000
  set rail1 = "$&rail_mv"

* the flag counts from its last rise before FLIP, since a comparator near its threshold can chatter
  if first_end > $half
    meas tran hold_low min fmax from = $&th1 to = $&t_end
    if hold_low < $half
      meas tran tflag when fmax = $half rise = last from = $&th1 to = $&t_end
      if tflag > th1
        let d_us = (tflag - th1) * 1e6
        set dec1 = "$&d_us"
      end
    end
  end

* every canary written back by the end of the next trial's RESET
  let w0 = -1
  let w1 = -1
  let w2 = -1
  let w3 = -1
  let w4 = -1
  let w5 = -1
  let d0 = v(xset.q0) - v(xset.qb0)
  let d1 = v(xset.q1) - v(xset.qb1)
  let d2 = v(xset.q2) - v(xset.qb2)
  let d3 = v(xset.qb3) - v(xset.q3)
  let d4 = v(xset.qb4) - v(xset.q4)
  let d5 = v(xset.qb5) - v(xset.q5)
  meas tran w0 find d0 at = $&t_written
  meas tran w1 find d1 at = $&t_written
  meas tran w2 find d2 at = $&t_written
  meas tran w3 find d3 at = $&t_written
  meas tran w4 find d4 at = $&t_written
  meas tran w5 find d5 at = $&t_written
  let wmin = w0
  if w1 < wmin
    let wmin = w1
  end
  if w2 < wmin
    let wmin = w2
  end
  if w3 < wmin
    let wmin = w3
  end
  if w4 < wmin
    let wmin = w4
  end
  if w5 < wmin
    let wmin = w5
  end
  let written = wmin / rail_written
  echo "reset_written_fraction = $&written"
* the reset is judged only after a flagged trial; without a flag it stays missing
  if first_end > $half
    set recovers = 0
    if second_end < 0.1
      if second_end > -0.5
        if written > 0.8
          set recovers = 1
        end
      end
    end
  end

* Stress load of each canary at the load gate's level 4 us into HOLD, its drain held at 0.2 V
* and the header off. The extracted set renumbers its devices, so the load's current is read
* in the probe sources rather than by device name.
  alter VCCAL dc = $vddv
  alter VCRST dc = 0
  alter VCHOLD dc = $vddv
  alter VDDL dc = 0
  alter RLDO = 1e15
  alter RRAIL = 100
  alter VRAIL dc = $&rail_v
  alter VPLOAD dc = $&load_gate
  alter RPLOAD = 1
  alter RPCTRL = 1
  alter RPQ0 = 1
  alter RPQ1 = 1
  alter RPQ2 = 1
  alter RPQ3 = 1
  alter RPQ4 = 1
  alter RPQ5 = 1
  op
  let iload = abs(vector(6))
  let iload[0] = abs(i(vpq0))
  let iload[1] = abs(i(vpq1))
  let iload[2] = abs(i(vpq2))
  let iload[3] = abs(i(vpq3))
  let iload[4] = abs(i(vpq4))
  let iload[5] = abs(i(vpq5))
  let imin_na = vecmin(iload) * 1e9
  let imax_na = vecmax(iload) * 1e9
  set loadmin = "$&imin_na"
  set loadmax = "$&imax_na"

* two LSB below
  alterparam prev = $p2
  alterparam trial = $c2
  alterparam next = $c2
  reset
  tran 5n 25.6u 0 50n
  let m01 = (v(f0) + v(f1) + abs(v(f0) - v(f1))) / 2
  let m23 = (v(f2) + v(f3) + abs(v(f2) - v(f3))) / 2
  let m45 = (v(f4) + v(f5) + abs(v(f4) - v(f5))) / 2
  let m03 = (m01 + m23 + abs(m01 - m23)) / 2
  let fmax = (m03 + m45 + abs(m03 - m45)) / 2
  let th1 = -1
  meas tran th1 when v(hold) = $half rise = 2
  let t_end = th1 + 8.99e-6
  let t_load = th1 + 4e-6
  let first_end = -1
  let tflag = -1
  meas tran first_end find fmax at = $&t_end
  meas tran rail_v find v(vrail) at = $&t_load
  let rail_mv = rail_v * 1000
  set rail2 = "$&rail_mv"
  if first_end > $half
    meas tran hold_low min fmax from = $&th1 to = $&t_end
    if hold_low < $half
      meas tran tflag when fmax = $half rise = last from = $&th1 to = $&t_end
      if tflag > th1
        let d_us = (tflag - th1) * 1e6
        set dec2 = "$&d_us"
      end
    end
  end
end
echo "decision_us = $dec1"
echo "decision_2lsb_us = $dec2"
echo "reset_recovers = $recovers"
echo "decision_rail_mv = $rail1"
echo "decision_2lsb_rail_mv = $rail2"
echo "load_min_na = $loadmin"
echo "load_max_na = $loadmax"

* back to the ideal rail
alterparam search = 0
reset

.endc
.end
