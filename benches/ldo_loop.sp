LDO loop gain, settling and sleep current
.include spice/bias.spice
.include spice/rail_dac.spice
.include spice/ldo.spice
.include spice/sram_cell.spice
.include spice/sram_array.spice

.option gmin=1e-18 abstol=1e-15 klu

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* enables and code bits, VDD-level drivers through 1 kOhm
Ven ens 0 dc {vdd}
Ren ens en 1k
Venb enbs 0 dc 0
Renb enbs enb 1k
Vcal cals 0 dc 0
Rcal cals cal 1k
Vcalb calbs 0 dc {vdd}
Rcalb calbs calb 1k
Vd0 d0s 0 dc 0
Rd0 d0s d0 1k
Vd0b d0bs 0 dc {vdd}
Rd0b d0bs d0b 1k
Vd1 d1s 0 dc 0
Rd1 d1s d1 1k
Vd1b d1bs 0 dc {vdd}
Rd1b d1bs d1b 1k
Vd2 d2s 0 dc 0
Rd2 d2s d2 1k
Vd2b d2bs 0 dc {vdd}
Rd2b d2bs d2b 1k
Vd3 d3s 0 dc 0
Rd3 d3s d3 1k
Vd3b d3bs 0 dc {vdd}
Rd3b d3bs d3b 1k
Vd4 d4s 0 dc 0
Rd4 d4s d4 1k
Vd4b d4bs 0 dc {vdd}
Rd4b d4bs d4b 1k
Vd5 d5s 0 dc 0
Rd5 d5s d5 1k
Vd5b d5bs 0 dc {vdd}
Rd5b d5bs d5b 1k

* blocks
xbias vref vbn vdd 0 bias
xdac vref d0 d1 d2 d3 d4 d5 d0b d1b d2b d3b d4b d5b vset 0 rail_dac
xldo vset vrail div fb vdd 0 vbn en enb cal calb ldo

* array load in sleep, wordlines and bitlines at 0 V
* Each cell's q is set to a checkerboard. Without it the operating point can land every cell
* on its metastable point, which draws microamperes from the rail.
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrail 0 sram_array
.nodeset v(xarray.xr0c0.q)=0.6 v(xarray.xr0c1.q)=0 v(xarray.xr0c2.q)=0.6 v(xarray.xr0c3.q)=0 v(xarray.xr0c4.q)=0.6 v(xarray.xr0c5.q)=0 v(xarray.xr0c6.q)=0.6 v(xarray.xr0c7.q)=0 v(xarray.xr0c8.q)=0.6 v(xarray.xr0c9.q)=0 v(xarray.xr0c10.q)=0.6 v(xarray.xr0c11.q)=0 v(xarray.xr0c12.q)=0.6 v(xarray.xr0c13.q)=0 v(xarray.xr0c14.q)=0.6 v(xarray.xr0c15.q)=0
.nodeset v(xarray.xr1c0.q)=0 v(xarray.xr1c1.q)=0.6 v(xarray.xr1c2.q)=0 v(xarray.xr1c3.q)=0.6 v(xarray.xr1c4.q)=0 v(xarray.xr1c5.q)=0.6 v(xarray.xr1c6.q)=0 v(xarray.xr1c7.q)=0.6 v(xarray.xr1c8.q)=0 v(xarray.xr1c9.q)=0.6 v(xarray.xr1c10.q)=0 v(xarray.xr1c11.q)=0.6 v(xarray.xr1c12.q)=0 v(xarray.xr1c13.q)=0.6 v(xarray.xr1c14.q)=0 v(xarray.xr1c15.q)=0.6
.nodeset v(xarray.xr2c0.q)=0.6 v(xarray.xr2c1.q)=0 v(xarray.xr2c2.q)=0.6 v(xarray.xr2c3.q)=0 v(xarray.xr2c4.q)=0.6 v(xarray.xr2c5.q)=0 v(xarray.xr2c6.q)=0.6 v(xarray.xr2c7.q)=0 v(xarray.xr2c8.q)=0.6 v(xarray.xr2c9.q)=0 v(xarray.xr2c10.q)=0.6 v(xarray.xr2c11.q)=0 v(xarray.xr2c12.q)=0.6 v(xarray.xr2c13.q)=0 v(xarray.xr2c14.q)=0.6 v(xarray.xr2c15.q)=0
.nodeset v(xarray.xr3c0.q)=0 v(xarray.xr3c1.q)=0.6 v(xarray.xr3c2.q)=0 v(xarray.xr3c3.q)=0.6 v(xarray.xr3c4.q)=0 v(xarray.xr3c5.q)=0.6 v(xarray.xr3c6.q)=0 v(xarray.xr3c7.q)=0.6 v(xarray.xr3c8.q)=0 v(xarray.xr3c9.q)=0.6 v(xarray.xr3c10.q)=0 v(xarray.xr3c11.q)=0.6 v(xarray.xr3c12.q)=0 v(xarray.xr3c13.q)=0.6 v(xarray.xr3c14.q)=0 v(xarray.xr3c15.q)=0.6
.nodeset v(xarray.xr4c0.q)=0.6 v(xarray.xr4c1.q)=0 v(xarray.xr4c2.q)=0.6 v(xarray.xr4c3.q)=0 v(xarray.xr4c4.q)=0.6 v(xarray.xr4c5.q)=0 v(xarray.xr4c6.q)=0.6 v(xarray.xr4c7.q)=0 v(xarray.xr4c8.q)=0.6 v(xarray.xr4c9.q)=0 v(xarray.xr4c10.q)=0.6 v(xarray.xr4c11.q)=0 v(xarray.xr4c12.q)=0.6 v(xarray.xr4c13.q)=0 v(xarray.xr4c14.q)=0.6 v(xarray.xr4c15.q)=0
.nodeset v(xarray.xr5c0.q)=0 v(xarray.xr5c1.q)=0.6 v(xarray.xr5c2.q)=0 v(xarray.xr5c3.q)=0.6 v(xarray.xr5c4.q)=0 v(xarray.xr5c5.q)=0.6 v(xarray.xr5c6.q)=0 v(xarray.xr5c7.q)=0.6 v(xarray.xr5c8.q)=0 v(xarray.xr5c9.q)=0.6 v(xarray.xr5c10.q)=0 v(xarray.xr5c11.q)=0.6 v(xarray.xr5c12.q)=0 v(xarray.xr5c13.q)=0.6 v(xarray.xr5c14.q)=0 v(xarray.xr5c15.q)=0.6
.nodeset v(xarray.xr6c0.q)=0.6 v(xarray.xr6c1.q)=0 v(xarray.xr6c2.q)=0.6 v(xarray.xr6c3.q)=0 v(xarray.xr6c4.q)=0.6 v(xarray.xr6c5.q)=0 v(xarray.xr6c6.q)=0.6 v(xarray.xr6c7.q)=0 v(xarray.xr6c8.q)=0.6 v(xarray.xr6c9.q)=0 v(xarray.xr6c10.q)=0.6 v(xarray.xr6c11.q)=0 v(xarray.xr6c12.q)=0.6 v(xarray.xr6c13.q)=0 v(xarray.xr6c14.q)=0.6 v(xarray.xr6c15.q)=0
.nodeset v(xarray.xr7c0.q)=0 v(xarray.xr7c1.q)=0.6 v(xarray.xr7c2.q)=0 v(xarray.xr7c3.q)=0.6 v(xarray.xr7c4.q)=0 v(xarray.xr7c5.q)=0.6 v(xarray.xr7c6.q)=0 v(xarray.xr7c7.q)=0.6 v(xarray.xr7c8.q)=0 v(xarray.xr7c9.q)=0.6 v(xarray.xr7c10.q)=0 v(xarray.xr7c11.q)=0.6 v(xarray.xr7c12.q)=0 v(xarray.xr7c13.q)=0.6 v(xarray.xr7c14.q)=0 v(xarray.xr7c15.q)=0.6
.nodeset v(xarray.xr8c0.q)=0.6 v(xarray.xr8c1.q)=0 v(xarray.xr8c2.q)=0.6 v(xarray.xr8c3.q)=0 v(xarray.xr8c4.q)=0.6 v(xarray.xr8c5.q)=0 v(xarray.xr8c6.q)=0.6 v(xarray.xr8c7.q)=0 v(xarray.xr8c8.q)=0.6 v(xarray.xr8c9.q)=0 v(xarray.xr8c10.q)=0.6 v(xarray.xr8c11.q)=0 v(xarray.xr8c12.q)=0.6 v(xarray.xr8c13.q)=0 v(xarray.xr8c14.q)=0.6 v(xarray.xr8c15.q)=0
.nodeset v(xarray.xr9c0.q)=0 v(xarray.xr9c1.q)=0.6 v(xarray.xr9c2.q)=0 v(xarray.xr9c3.q)=0.6 v(xarray.xr9c4.q)=0 v(xarray.xr9c5.q)=0.6 v(xarray.xr9c6.q)=0 v(xarray.xr9c7.q)=0.6 v(xarray.xr9c8.q)=0 v(xarray.xr9c9.q)=0.6 v(xarray.xr9c10.q)=0 v(xarray.xr9c11.q)=0.6 v(xarray.xr9c12.q)=0 v(xarray.xr9c13.q)=0.6 v(xarray.xr9c14.q)=0 v(xarray.xr9c15.q)=0.6
.nodeset v(xarray.xr10c0.q)=0.6 v(xarray.xr10c1.q)=0 v(xarray.xr10c2.q)=0.6 v(xarray.xr10c3.q)=0 v(xarray.xr10c4.q)=0.6 v(xarray.xr10c5.q)=0 v(xarray.xr10c6.q)=0.6 v(xarray.xr10c7.q)=0 v(xarray.xr10c8.q)=0.6 v(xarray.xr10c9.q)=0 v(xarray.xr10c10.q)=0.6 v(xarray.xr10c11.q)=0 v(xarray.xr10c12.q)=0.6 v(xarray.xr10c13.q)=0 v(xarray.xr10c14.q)=0.6 v(xarray.xr10c15.q)=0
.nodeset v(xarray.xr11c0.q)=0 v(xarray.xr11c1.q)=0.6 v(xarray.xr11c2.q)=0 v(xarray.xr11c3.q)=0.6 v(xarray.xr11c4.q)=0 v(xarray.xr11c5.q)=0.6 v(xarray.xr11c6.q)=0 v(xarray.xr11c7.q)=0.6 v(xarray.xr11c8.q)=0 v(xarray.xr11c9.q)=0.6 v(xarray.xr11c10.q)=0 v(xarray.xr11c11.q)=0.6 v(xarray.xr11c12.q)=0 v(xarray.xr11c13.q)=0.6 v(xarray.xr11c14.q)=0 v(xarray.xr11c15.q)=0.6
.nodeset v(xarray.xr12c0.q)=0.6 v(xarray.xr12c1.q)=0 v(xarray.xr12c2.q)=0.6 v(xarray.xr12c3.q)=0 v(xarray.xr12c4.q)=0.6 v(xarray.xr12c5.q)=0 v(xarray.xr12c6.q)=0.6 v(xarray.xr12c7.q)=0 v(xarray.xr12c8.q)=0.6 v(xarray.xr12c9.q)=0 v(xarray.xr12c10.q)=0.6 v(xarray.xr12c11.q)=0 v(xarray.xr12c12.q)=0.6 v(xarray.xr12c13.q)=0 v(xarray.xr12c14.q)=0.6 v(xarray.xr12c15.q)=0
.nodeset v(xarray.xr13c0.q)=0 v(xarray.xr13c1.q)=0.6 v(xarray.xr13c2.q)=0 v(xarray.xr13c3.q)=0.6 v(xarray.xr13c4.q)=0 v(xarray.xr13c5.q)=0.6 v(xarray.xr13c6.q)=0 v(xarray.xr13c7.q)=0.6 v(xarray.xr13c8.q)=0 v(xarray.xr13c9.q)=0.6 v(xarray.xr13c10.q)=0 v(xarray.xr13c11.q)=0.6 v(xarray.xr13c12.q)=0 v(xarray.xr13c13.q)=0.6 v(xarray.xr13c14.q)=0 v(xarray.xr13c15.q)=0.6
.nodeset v(xarray.xr14c0.q)=0.6 v(xarray.xr14c1.q)=0 v(xarray.xr14c2.q)=0.6 v(xarray.xr14c3.q)=0 v(xarray.xr14c4.q)=0.6 v(xarray.xr14c5.q)=0 v(xarray.xr14c6.q)=0.6 v(xarray.xr14c7.q)=0 v(xarray.xr14c8.q)=0.6 v(xarray.xr14c9.q)=0 v(xarray.xr14c10.q)=0.6 v(xarray.xr14c11.q)=0 v(xarray.xr14c12.q)=0.6 v(xarray.xr14c13.q)=0 v(xarray.xr14c14.q)=0.6 v(xarray.xr14c15.q)=0
.nodeset v(xarray.xr15c0.q)=0 v(xarray.xr15c1.q)=0.6 v(xarray.xr15c2.q)=0 v(xarray.xr15c3.q)=0.6 v(xarray.xr15c4.q)=0 v(xarray.xr15c5.q)=0.6 v(xarray.xr15c6.q)=0 v(xarray.xr15c7.q)=0.6 v(xarray.xr15c8.q)=0 v(xarray.xr15c9.q)=0.6 v(xarray.xr15c10.q)=0 v(xarray.xr15c11.q)=0.6 v(xarray.xr15c12.q)=0 v(xarray.xr15c13.q)=0.6 v(xarray.xr15c14.q)=0 v(xarray.xr15c15.q)=0.6

* The loop has too much gain for Newton from zero, so its nodes start near mid-range.
.nodeset v(vrail)=0.6 v(div)=0.3 v(fb)=0.3 v(vset)=0.3 v(vbn)=0.62 v(xldo.pg)={vdd-0.9}
.nodeset v(xldo.c)={vdd-1.08} v(xldo.pb)={vdd-1.08} v(xldo.a)=0.6 v(xldo.b)=0.6 v(xldo.t)=1.2

* loop break at DIV-FB: the inductor closes the loop for the operating point and the
* capacitor injects the test signal. The transients shrink the inductor to a short and the
* capacitor to an open.
Lbreak div fb 1e9
Cbreak fb inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set units=degrees
set wr_singlescale
set wr_vecnames
save v(vrail) v(div) v(fb) v(vdd) i(vdd) i(vref) v(xarray.xr0c0.q) v(xarray.xr0c0.qb)
let vsupply = @vdd[dc]
set vhigh = "$&vsupply"

set pm_sleep = 1000
set pm_cal = 1000
set fc_sleep = 0
set fc_cal = 0
set err_worst = 0

* loop gain at three codes and both bleeds
foreach mode 0 1
  if $mode > 0
    set name = cal
    alter vcal dc = $vhigh
    alter vcalb dc = 0
  else
    set name = sleep
    alter vcal dc = 0
    alter vcalb dc = $vhigh
  end
  foreach code 0 31 63
    let rest = $code
    foreach bit 0 1 2 3 4 5
      let half = floor(rest / 2)
      let level = (rest - 2 * half) * $vhigh
      let inverse = $vhigh - level
      alter vd$bit dc = $&level
      alter vd{$bit}b dc = $&inverse
      let rest = half
    end

    * static error, and a check that the array holds its state in this operating point
    op
    let err = 1000 * (v(vrail) - 0.30 - $code * 0.01)
    let errabs = abs(err)
    let split = abs(v(xarray.xr0c0.q) - v(xarray.xr0c0.qb)) / v(vrail)
    echo vrail_{$name}_{$code}_v = $&v(vrail)
    echo vrail_err_{$name}_{$code}_mv = $&err
    if errabs > $err_worst
      set err_worst = "$&errabs"
    end

    * A cell may lose its state at code 0 at a hot corner, which is real. From 0.6 V up
    * every cell must hold, so a balanced cell there is a metastable operating point.
    set metastable = 0
    if split < 0.5 & $code > 0
      echo array_metastable_{$name}_{$code} = 1
      set metastable = 1
    end

    ac dec 10 1 100meg
    let gain = -v(div) / v(fb)
    let gain_db = db(gain)
    let gain_ph = cph(gain)
    wrdata loop_{$name}_{$code}.dat gain_db gain_ph
    let fc = -1
    let phase_c = -1000
    meas ac fc when gain_db=0 fall=1
    meas ac phase_c find gain_ph at=fc
    if fc > 0
      let pm = 180 + phase_c
    else
      let pm = -1000
    end
    if $metastable > 0
      let pm = -1000
    end
    let fc_khz = fc / 1000
    echo pm_{$name}_{$code}_deg = $&pm
    echo fc_{$name}_{$code}_khz = $&fc_khz
    if $mode > 0
      if pm < $pm_cal
        set pm_cal = "$&pm"
        set fc_cal = "$&fc_khz"
      end
    else
      if pm < $pm_sleep
        set pm_sleep = "$&pm"
        set fc_sleep = "$&fc_khz"
      end
    end
  end
end

echo pm_sleep_deg = $pm_sleep
echo pm_cal_deg = $pm_cal
echo fc_sleep_khz = $fc_sleep
echo fc_cal_khz = $fc_cal

* one transient with the loop closed: sleep at code 10 up to 5 us, then CAL with
* code 32, a step to 16 at 9 us and back at 13 us, the largest steps of a search
alter lbreak = 1e-9
alter cbreak = 1e-18
alter @vcal[pwl] = [ 0 0 5u 0 5.005u $vhigh 1 $vhigh ]
alter @vcalb[pwl] = [ 0 $vhigh 5u $vhigh 5.005u 0 1 0 ]
alter @vd0[pwl] = [ 0 0 1 0 ]
alter @vd0b[pwl] = [ 0 $vhigh 1 $vhigh ]
alter @vd1[pwl] = [ 0 $vhigh 5u $vhigh 5.005u 0 1 0 ]
alter @vd1b[pwl] = [ 0 0 5u 0 5.005u $vhigh 1 $vhigh ]
alter @vd2[pwl] = [ 0 0 1 0 ]
alter @vd2b[pwl] = [ 0 $vhigh 1 $vhigh ]
alter @vd3[pwl] = [ 0 $vhigh 5u $vhigh 5.005u 0 1 0 ]
alter @vd3b[pwl] = [ 0 0 5u 0 5.005u $vhigh 1 $vhigh ]
alter @vd4[pwl] = [ 0 0 9u 0 9.005u $vhigh 13u $vhigh 13.005u 0 1 0 ]
alter @vd4b[pwl] = [ 0 $vhigh 9u $vhigh 9.005u 0 13u 0 13.005u $vhigh 1 $vhigh ]
alter @vd5[pwl] = [ 0 0 5u 0 5.005u $vhigh 9u $vhigh 9.005u 0 13u 0 13.005u $vhigh 1 $vhigh ]
alter @vd5b[pwl] = [ 0 $vhigh 5u $vhigh 5.005u 0 9u 0 9.005u $vhigh 13u $vhigh 13.005u 0 1 0 ]
tran 50n 17u

let supply = -(i(vdd) + i(vref))
let idd_avg = -1
meas tran idd_avg avg supply from=2u to=5u
let idd_ua = 1e6 * idd_avg
echo idd_sleep_ua = $&idd_ua

let v_sleep = -1
let v_high = -1
let v_low = -1
let v_back = -1
meas tran v_sleep find v(vrail) at=4.95u
meas tran v_high find v(vrail) at=8.95u
meas tran v_low find v(vrail) at=12.95u
meas tran v_back find v(vrail) at=16.95u
let err_sleep = 1000 * (v_sleep - 0.40)
let err_high = 1000 * (v_back - 0.62)
let err_low = 1000 * (v_low - 0.46)
echo vrail_err_sleep_10_mv = $&err_sleep
echo vrail_err_cal_32_mv = $&err_high
echo vrail_err_cal_16_mv = $&err_low
let err_worst = $err_worst
if abs(err_sleep) > err_worst
  let err_worst = abs(err_sleep)
end
if abs(err_high) > err_worst
  let err_worst = abs(err_high)
end
if abs(err_low) > err_worst
  let err_worst = abs(err_low)
end
echo vrail_err_mv = $&err_worst

let away_down = abs(v(vrail) - v_low)
let away_up = abs(v(vrail) - v_back)
let t_down = -1
let t_up = -1
meas tran t_down when away_down=3m cross=last from=9u to=13u
meas tran t_up when away_up=3m cross=last from=13u to=17u
if t_down > 0 & t_up > 0
  let settle_down = 1e6 * (t_down - 9u)
  let settle_up = 1e6 * (t_up - 13u)
  let settle = settle_down
  if settle_up > settle
    let settle = settle_up
  end
else
  let settle_down = 1000
  let settle_up = 1000
  let settle = 1000
end
echo settle_down_us = $&settle_down
echo settle_up_us = $&settle_up
echo settle_cal_us = $&settle
.endc
.end
