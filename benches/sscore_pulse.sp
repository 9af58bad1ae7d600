sscore_pulse: charge per pulse near the locking zero crossing

.param fvco = 386e6
.param tdelay = 0
.param tref = 31.25n
.param tedge = 0.35n
.param vring = 0.9
.param tfirst = 2n
.param tpulse = 5n
.csparam fsweep = {fvco}
.csparam tref = {tref}
.csparam tfirst = {tfirst}
.csparam vsupply = {vdd}
.csparam vhalf = {vdd/2}

vdd vdd 0 {vdd}
* the core has its own supply, so its current can be read
vddcore vddcore 0 {vdd}

* ring-like drive from 0 to the ring's own rail, 0.2 to 0.6 V in about 160 ps, through 2 k
vsrcp srcp 0 pulse(0 {vring} {tdelay} {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrcn srcn 0 pulse({vring} 0 {tdelay} {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
rsrcp srcp vco_p 2k
rsrcn srcn vco_n 2k

* ck falls and ckb rises at each reference rising edge
vckin ckin 0 dc 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2-100p} {tref})
vckbin ckbin 0 dc {vdd} pulse({vdd} 0 {tfirst} 100p 100p {tref/2-100p} {tref})
xinvck ckin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xinvckb ckbin 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2

* 1.5 ns pulse, tpulse into the hold
vpulsein pulsein 0 dc 0 pulse(0 {vdd} {tfirst+tpulse} 100p 100p 1.4n {tref})
xbufpulse pulsein 0 0 vdd vdd pulse sky130_fd_sc_hd__buf_2

* vctrl is held, and the charge it takes is integrated
vctrl vctrl 0 {vdd/2}

* hold caps forced only for the closing Gm measurement
vcm cm 0 {vdd/2}
vdiff diff 0 0
eforcep forcep 0 vol='v(cm) + v(diff)/2'
eforcen forcen 0 vol='v(cm) - v(diff)/2'
rforcep forcep xdut.holdp 1e12
rforcen forcen xdut.holdn 1e12

* wire: 1 fF plus 0.1 fF/um, 50 um to the ring and the filter, 100 um to the reference buffer
cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_ck ck 0 11f
cwire_ckb ckb 0 11f
cwire_pulse pulse 0 11f
cwire_vctrl vctrl 0 6f

xdut vddcore 0 vco_p vco_n ck ckb pulse vctrl sscore

.control
save v(xdut.holdp) v(xdut.holdn) i(vctrl) i(vddcore) v(pulse)

* pass 1: 16 phases over one VCO period locate the falling zero crossing,
* which is where the loop locks when Kvco is positive
let tstop = tfirst + 19*tref
tran 10p $&tstop 0 50p
let hold_diff = v(xdut.holdp) - v(xdut.holdn)
let held = unitvec(17)*0
let k = 0
while k < 17
  let tk = tfirst + (k + 2)*tref + 4.8n
  meas tran vsample find hold_diff at=$&tk
  let held[k] = vsample
  let k = k + 1
end
let share = -1
let k = 0
while k < 16
  if held[k] > 0
    if held[k + 1] <= 0
      let share = k + held[k]/(held[k] - held[k + 1])
    end
  end
  let k = k + 1
end
if share < 0
  echo "Error: the phase sweep shows no falling zero crossing"
end
let crossing = fsweep*tfirst + (share + 2)/16
let crossing = crossing - floor(crossing)
set crossing = $&crossing

* passes 2 and 3: the phase steps 10 ps a cycle, from -20 ps at cycle 2 to +20 ps at cycle 6,
* each run ending 1 ns after the last charge window of the late pulse
let fslow = 384e6 + 10p*384e6/tref
set fslow = $&fslow
let tstop = tfirst + 6*tref + 10n
set tstop = $&tstop
set late = 0
foreach tp 5n 6n
  let t2 = tfirst + 2*tref
  let target = $crossing - 20p*$fslow
  let cycles = $fslow*t2 - target
  let tdelay = (cycles - floor(cycles))/$fslow
  alterparam fvco = $fslow
  alterparam tdelay = $&tdelay
  alterparam tpulse = $tp
  reset
  * 20 ps steps put the switch spikes unevenly into the charge; 10 ps keep the steps even
  tran 10p $tstop 0 10p

  let hold_diff = v(xdut.holdp) - v(xdut.holdn)
  let hold_cm = (v(xdut.holdp) + v(xdut.holdn))/2
  let charge = unitvec(5)*0
  let held = unitvec(5)*0
  let width = unitvec(5)*0
  let cm_sum = 0
  let k = 0
  while k < 5
    let tk = tfirst + (k + 2)*tref
    let tv = tk + $tp - 0.2n
    let ta = tk + $tp - 1n
    let tb = tk + $tp + 3n
    meas tran vsample find hold_diff at=$&tv
    meas tran cmsample find hold_cm at=$&tv
    meas tran qsample integ i(vctrl) from=$&ta to=$&tb
    meas tran wsample trig v(pulse) val=$&vhalf td=$&tk rise=1 targ v(pulse) val=$&vhalf td=$&tk fall=1
    let held[k] = vsample
    let charge[k] = qsample
    let width[k] = wsample
    let cm_sum = cm_sum + cmsample
    let k = k + 1
  end

  * slope in charge per radian, and Gm seen by each pulse against the zero-offset cycle
  let radians = 40p*2*pi*$fslow
  let q_per_rad = (charge[4] - charge[0])/radians
  if $late = 0
    set q_per_rad = $&q_per_rad
    let kpd = (held[4] - held[0])/radians
    set kpd = $&kpd
    let gm_pulse = (charge - charge[2])/((held - held[2])*width + 1e-30)
    let pick = gm_pulse[0]
    set gm_m20 = $&pick
    let pick = gm_pulse[1]
    set gm_m10 = $&pick
    let pick = gm_pulse[3]
    set gm_p10 = $&pick
    let pick = gm_pulse[4]
    set gm_p20 = $&pick
    let pick = held[2]
    set v_zero = $&pick
    let pick = charge[2]
    set q_zero = $&pick
    let pick = width[2]
    set t_pulse = $&pick
    let pick = charge[0]*1e15
    set q_m20 = $&pick
    let pick = charge[1]*1e15
    set q_m10 = $&pick
    let pick = charge[2]*1e15
    set q_0 = $&pick
    let pick = charge[3]*1e15
    set q_p10 = $&pick
    let pick = charge[4]*1e15
    set q_p20 = $&pick
    let pick = cm_sum/5
    set hold_cm = $&pick
    let tc = tfirst + 3*tref
    let td = tfirst + 4*tref
    meas tran isupply avg i(vddcore) from=$&tc to=$&td
    let pick = -isupply*vsupply*1e3
    set power = $&pick
  else
    set q_per_rad_late = $&q_per_rad
  end
  set late = 1
end

* DC Gm of the same core: hold caps forced, ck low, pulse high
alter rforcep = 1m
alter rforcen = 1m
alter vckin dc = $&vsupply
alter vckbin dc = 0
alter vpulsein dc = $&vsupply
alter vcm dc = $hold_cm
dc vdiff -20m 20m 10m
let iout = i(vctrl)
let gm = (iout[4] - iout[0])/40m

let gm_error = unitvec(4)
let gm_error[0] = abs($gm_m20/gm - 1)
let gm_error[1] = abs($gm_m10/gm - 1)
let gm_error[2] = abs($gm_p10/gm - 1)
let gm_error[3] = abs($gm_p20/gm - 1)
let q_error_pct = 100*vecmax(gm_error)
let q_late_pct = 100*abs($q_per_rad_late/$q_per_rad - 1)
let q_pedestal_fc = ($q_zero - gm*$v_zero*$t_pulse)*1e15
let static_offset_ps = -(q_pedestal_fc*1e-15/$q_per_rad)/(2*pi*$fslow)*1e12
let q_per_rad_fc = $q_per_rad*1e15
let kpd_v_per_rad = $kpd
let gm_ua_per_v = gm*1e6
let t_pulse_ns = $t_pulse*1e9
let power_mw = $power
let q_m20_fc = $q_m20
let q_m10_fc = $q_m10
let q_0_fc = $q_0
let q_p10_fc = $q_p10
let q_p20_fc = $q_p20
echo "q_m20_fc = $&q_m20_fc"
echo "q_m10_fc = $&q_m10_fc"
echo "q_0_fc = $&q_0_fc"
echo "q_p10_fc = $&q_p10_fc"
echo "q_p20_fc = $&q_p20_fc"
echo "kpd_v_per_rad = $&kpd_v_per_rad"
echo "gm_ua_per_v = $&gm_ua_per_v"
echo "t_pulse_ns = $&t_pulse_ns"
echo "q_per_rad_fc = $&q_per_rad_fc"
echo "q_pedestal_fc = $&q_pedestal_fc"
echo "static_offset_ps = $&static_offset_ps"
echo "q_error_pct = $&q_error_pct"
echo "q_late_pct = $&q_late_pct"
echo "power_mw = $&power_mw"
.endc
.end
