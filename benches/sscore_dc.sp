sscore_dc: transconductor DC transfer around the hold-cap common mode

* The held swing is found first with the sampler_sweep stimulus, then the hold caps are forced.
.param fvco = 386e6
.param tref = 31.25n
.param tedge = 0.35n
.param vring = 0.9
.param tfirst = 2n
.csparam tref = {tref}
.csparam tfirst = {tfirst}
.csparam vsupply = {vdd}

vdd vdd 0 {vdd}

* ring-like drive from 0 to the ring's own rail, 0.2 to 0.6 V in about 160 ps, through 2 k
vsrcp srcp 0 pulse(0 {vring} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrcn srcn 0 pulse({vring} 0 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
rsrcp srcp vco_p 2k
rsrcn srcn vco_n 2k

* clocks and pulse, whose DC levels are changed for the sweeps
vckin ckin 0 dc 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2-100p} {tref})
vckbin ckbin 0 dc {vdd} pulse({vdd} 0 {tfirst} 100p 100p {tref/2-100p} {tref})
xinvck ckin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xinvckb ckbin 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
vpulsein pulsein 0 dc 0 pulse(0 {vdd} {tfirst+5n} 100p 100p 1.4n {tref})
xbufpulse pulsein 0 0 vdd vdd pulse sky130_fd_sc_hd__buf_2

vctrl vctrl 0 {vdd/2}

* The hold caps are forced through resistors that stay open during the transient.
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

xdut vdd 0 vco_p vco_n ck ckb pulse vctrl sscore

.control
save v(xdut.holdp) v(xdut.holdn) i(vctrl)

* held swing, as in sampler_sweep
let tstop = tfirst + 18*tref
tran 10p $&tstop 0 20p

* held value just before each track starts, two warm-up cycles skipped
let hold_diff = v(xdut.holdp) - v(xdut.holdn)
let hold_cm = (v(xdut.holdp) + v(xdut.holdn))/2
let held = unitvec(16)*0
let cm_sum = 0
let k = 0
while k < 16
  let tk = tfirst + (k + 2)*tref + tref/2 - 0.2n
  meas tran vsample find hold_diff at=$&tk
  let held[k] = vsample
  meas tran cm_sample find hold_cm at=$&tk
  let cm_sum = cm_sum + cm_sample
  let k = k + 1
end
let phase = vector(16)*2*pi/16

* Fourier series to the seventh harmonic, evaluated on a fine grid
let grid = vector(256)*2*pi/256
let offset = mean(held)
let wave = grid*0 + offset
let n = 1
while n < 8
  let an = 2*mean(held*cos(n*phase))
  let bn = 2*mean(held*sin(n*phase))
  let wave = wave + an*cos(n*grid) + bn*sin(n*grid)
  let n = n + 1
end
let held_peak_v = vecmax(abs(wave))

let cm_mean = cm_sum/16

* hold, pulse high, caps forced
alter rforcep = 1m
alter rforcen = 1m
alter vckin dc = $&vsupply
alter vckbin dc = 0
alter vpulsein dc = $&vsupply
alter vcm dc = $&cm_mean

* Results are kept in shell variables, because every dc sweep opens a new plot.
let span = 1.5*held_peak_v
let step = span/30
let start = -span
let stop = span + step/4
set held_peak = $&held_peak_v
set hold_cm = $&cm_mean
set step = $&step
set start = $&start
set stop = $&stop
set linear_range = 10
set gm_mid = 0
set gm_min = 1
set gm_max = 0
foreach level 0.55 0.85 1.15
  alter vctrl dc = $level
  dc vdiff $start $stop $step
  let iout = i(vctrl)
  let gm = (iout[31] - iout[29])/(2*$step)
  if $level = 0.85
    set gm_mid = $&gm
  end
  if gm < $gm_min
    set gm_min = $&gm
  end
  if gm > $gm_max
    set gm_max = $&gm
  end

  * widest range around zero where the current stays within 5% of the local fit
  let reach = 0
  let j = 1
  while j < 31
    let vhigh = j*$step
    let vlow = -j*$step
    let errhigh = abs(iout[30 + j] - iout[30] - gm*vhigh)/abs(gm*vhigh)
    let errlow = abs(iout[30 - j] - iout[30] - gm*vlow)/abs(gm*vlow)
    if errhigh > 0.05
      break
    end
    if errlow > 0.05
      break
    end
    let reach = vhigh
    let j = j + 1
  end
  if reach < $linear_range
    set linear_range = $&reach
  end
  let gm_ua = gm*1e6
  echo "vctrl $level: gm $&gm_ua uA/V, linear to $&reach V"
end

let hold_cm_v = $hold_cm
let held_peak_v = $held_peak
let gm_ua_per_v = $gm_mid*1e6
let gm_spread_pct = 100*($gm_max - $gm_min)/$gm_mid
let linear_range_v = $linear_range
let linear_ratio = linear_range_v/held_peak_v
echo "hold_cm_v = $&hold_cm_v"
echo "held_peak_v = $&held_peak_v"
echo "gm_ua_per_v = $&gm_ua_per_v"
echo "gm_spread_pct = $&gm_spread_pct"
echo "linear_range_v = $&linear_range_v"
echo "linear_ratio = $&linear_ratio"
.endc
.end
