pulse_crossing: transconductor recovery and pulse end with the reference buffer's own pulse timing

.param fvco = 386e6
.param tdelay = 0
.param tref = 31.25n
.param tedge = 0.35n
.param vring = 0.9
.param tfirst = 2n
.param tpulse = 5n
.param wpulse = 1.4n
.param buffer_on = 1
.csparam fsweep = {fvco}
.csparam tref = {tref}
.csparam tfirst = {tfirst}
.csparam vsupply = {vdd}
.csparam vhalf = {vdd/2}

vdd vdd 0 {vdd}

* reference buffer and its own sampling core, powered for the first run only
vbuffer vdd_buffer 0 {vdd*buffer_on}
vsource ref_src 0 sin(0 {0.5*buffer_on} 32meg 0 0 0)
rsource ref_src ref_in 50
cwire_ref_in ref_in 0 5f
xen_drive vdd_buffer 0 0 vdd_buffer vdd_buffer cp_en sky130_fd_sc_hd__buf_1
xbuffer vdd_buffer 0 ref_in ck_ref ckb_ref pulse_ref ref_clk cp_en refbuf
xref_clk_load ref_clk 0 0 vdd_buffer vdd_buffer ref_clk_buf sky130_fd_sc_hd__buf_1
xvco_clk_n vco_clk ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvco_clk_p vco_clk ref_clk vdd_buffer vdd_buffer sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
vload_p load_src_p 0 pulse(0 {vring*buffer_on} 0 {tedge} {tedge} {0.5/386e6-tedge} {1/386e6})
vload_n load_src_n 0 pulse({vring*buffer_on} 0 0 {tedge} {tedge} {0.5/386e6-tedge} {1/386e6})
rload_p load_src_p load_p 2k
rload_n load_src_n load_n 2k
vfilter filter 0 {vdd/2}
rfilter filter load_vctrl 37k
cfilter load_vctrl 0 0.27p
xload vdd_buffer 0 load_p load_n ck_ref ckb_ref pulse_ref load_vctrl sscore
cwire_ck_ref ck_ref 0 6f
cwire_ckb_ref ckb_ref 0 6f
cwire_pulse_ref pulse_ref 0 6f
cwire_ref_clk ref_clk 0 4f
cwire_cp_en cp_en 0 5f
cwire_vco_clk vco_clk 0 2f
cwire_load_p load_p 0 6f
cwire_load_n load_n 0 6f
cwire_load_vctrl load_vctrl 0 6f

* core under test, its pulse placed as the buffer's
vddcore vddcore 0 {vdd}
vsrcp srcp 0 pulse(0 {vring} {tdelay} {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrcn srcn 0 pulse({vring} 0 {tdelay} {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
rsrcp srcp vco_p 2k
rsrcn srcn vco_n 2k
vckin ckin 0 dc 0 pulse(0 {vdd} {tfirst} 100p 100p {tref/2-100p} {tref})
vckbin ckbin 0 dc {vdd} pulse({vdd} 0 {tfirst} 100p 100p {tref/2-100p} {tref})
xinvck ckin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xinvckb ckbin 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
vpulsein pulsein 0 dc 0 pulse(0 {vdd} {tfirst+tpulse} 100p 100p {wpulse} {tref})
xbufpulse pulsein 0 0 vdd vdd pulse sky130_fd_sc_hd__buf_2
vctrl vctrl 0 {vdd/2}

* hold caps forced only for the closing Gm measurement
vcm cm 0 {vdd/2}
vdiff diff 0 0
eforcep forcep 0 vol='v(cm) + v(diff)/2'
eforcen forcen 0 vol='v(cm) - v(diff)/2'
rforcep forcep xdut.holdp 1e12
rforcen forcen xdut.holdn 1e12

cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_ck ck 0 11f
cwire_ckb ckb 0 11f
cwire_pulse pulse 0 11f
cwire_vctrl vctrl 0 6f

xdut vddcore 0 vco_p vco_n ck ckb pulse vctrl sscore

.control
save v(ck_ref) v(ckb_ref) v(pulse_ref) v(ck) v(ckb) v(pulse) v(xdut.holdp) v(xdut.holdn) i(vctrl)

* the buffer's own timing in cycle 4
tran 10p 160n 0 20p
let cycle_start = 4*tref - 10n
meas tran t_ck_fall when v(ck_ref)=$&vhalf fall=1 td=$&cycle_start
meas tran t_ckb_rise when v(ckb_ref)=$&vhalf rise=1 td=$&cycle_start
let t_sample = (t_ck_fall + t_ckb_rise)/2
meas tran t_pulse_rise when v(pulse_ref)=$&vhalf rise=1 td=$&t_sample
meas tran t_pulse_fall when v(pulse_ref)=$&vhalf fall=1 td=$&t_sample
meas tran t_ck_rise when v(ck_ref)=$&vhalf rise=1 td=$&t_sample
meas tran t_ckb_fall when v(ckb_ref)=$&vhalf fall=1 td=$&t_sample
let t_track = (t_ck_rise + t_ckb_fall)/2
let pick = t_pulse_rise - t_sample
set delay = $&pick
let pick = t_pulse_fall - t_pulse_rise
set pulse_width = $&pick
let pick = (t_pulse_rise - t_sample)*1e9
set delay_ns = $&pick
let pick = (t_pulse_fall - t_pulse_rise)*1e9
set width_ns = $&pick
let pick = (t_track - t_pulse_fall)*1e9
set margin_ns = $&pick

* 16 phases over one VCO period locate the falling zero crossing, and
* the same run measures where the standard cells put the pulse
alterparam buffer_on = 0
alterparam tpulse = $delay
alterparam wpulse = $pulse_width
reset
let tstop = tfirst + 19*tref
tran 10p $&tstop 0 100p
let hold_diff = v(xdut.holdp) - v(xdut.holdn)
let held = unitvec(17)*0
let k = 0
while k < 17
  let tk = tfirst + (k + 2)*tref + $delay - 0.2n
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

let t2 = tfirst + 2*tref - 1n
meas tran t_ck_fall when v(ck)=$&vhalf fall=1 td=$&t2
meas tran t_ckb_rise when v(ckb)=$&vhalf rise=1 td=$&t2
let t_sample = (t_ck_fall + t_ckb_rise)/2
meas tran t_pulse_rise when v(pulse)=$&vhalf rise=1 td=$&t_sample
meas tran t_pulse_fall when v(pulse)=$&vhalf fall=1 td=$&t_sample
let start_fix = $delay - (t_pulse_rise - t_sample)
let width_fix = $pulse_width - (t_pulse_fall - t_pulse_rise)
let start = $delay + start_fix
let wsource = $pulse_width + width_fix
set wsource = $&wsource
let later = start + 1n

* the phase steps 10 ps a cycle, from -20 ps at cycle 2 to +20 ps at cycle 6,
* with the pulse at the buffer's timing and then 1 ns later, each run ending
* 1.5 ns after the last charge window of the late pulse
let fslow = 384e6 + 10p*384e6/tref
set fslow = $&fslow
let tstop = tfirst + 6*tref + later + $pulse_width + 3n
set tstop = $&tstop
set late = 0
foreach tp $&start $&later
  let t2 = tfirst + 2*tref
  let target = $crossing - 20p*$fslow
  let cycles = $fslow*t2 - target
  let tdelay = (cycles - floor(cycles))/$fslow
  alterparam fvco = $fslow
  alterparam tdelay = $&tdelay
  alterparam tpulse = $tp
  alterparam wpulse = $wsource
  reset
  * the charge needs fine steps: against 5 ps, q_late_pct moved by 0.34% at 10 ps and 0.07% at 7 ps (typ)
  tran 7p $tstop 0 7p

  let hold_diff = v(xdut.holdp) - v(xdut.holdn)
  let hold_cm = (v(xdut.holdp) + v(xdut.holdn))/2
  let charge = unitvec(5)*0
  let held = unitvec(5)*0
  let cm_sum = 0
  let k = 0
  while k < 5
    let tk = tfirst + (k + 2)*tref
    let tv = tk + $tp - 0.2n
    let ta = tk + $tp - 1n
    let tb = tk + $tp + $pulse_width + 1.5n
    meas tran vsample find hold_diff at=$&tv
    meas tran cmsample find hold_cm at=$&tv
    meas tran qsample integ i(vctrl) from=$&ta to=$&tb
    let held[k] = vsample
    let charge[k] = qsample
    let cm_sum = cm_sum + cmsample
    let k = k + 1
  end
  let radians = 40p*2*pi*$fslow
  let q_per_rad = (charge[4] - charge[0])/radians
  if $late = 0
    set q_per_rad = $&q_per_rad
    let kpd = (held[4] - held[0])/radians
    set kpd = $&kpd
    let pick = cm_sum/5
    set hold_cm = $&pick
    let t2 = tfirst + 2*tref - 1n
    meas tran t_ck_fall when v(ck)=$&vhalf fall=1 td=$&t2
    meas tran t_ckb_rise when v(ckb)=$&vhalf rise=1 td=$&t2
    let t_sample = (t_ck_fall + t_ckb_rise)/2
    meas tran t_pulse_rise when v(pulse)=$&vhalf rise=1 td=$&t_sample
    meas tran t_pulse_fall when v(pulse)=$&vhalf fall=1 td=$&t_sample
    let pick = (t_pulse_rise - t_sample)*1e9
    set placed_delay = $&pick
    let pick = (t_pulse_fall - t_pulse_rise)*1e9
    set placed_width = $&pick
  else
    set q_per_rad_late = $&q_per_rad
  end
  set late = 1
end

* DC Gm of the same core, hold caps forced
alter rforcep = 1m
alter rforcen = 1m
alter vckin dc = $&vsupply
alter vckbin dc = 0
alter vpulsein dc = $&vsupply
alter vcm dc = $hold_cm
dc vdiff -20m 20m 10m
let iout = i(vctrl)
let gm = (iout[4] - iout[0])/40m

* Gm * R of the filter tracks, so K_PD * T_pulse alone sets this block's share of the
* loop gain. Its nominal is 47 fC/rad at 100 uA/V.
let q_per_rad_fc = abs($q_per_rad)*1e15
let kpd_v_per_rad = abs($kpd)
let gm_ua_per_v = gm*1e6
let loop_gain_factor = abs($q_per_rad)/gm/0.47n
let q_late_pct = 100*abs($q_per_rad_late/$q_per_rad - 1)
let pulse_delay_ns = $delay_ns
let pulse_width_ns = $width_ns
let pulse_end_margin_ns = $margin_ns
let placed_delay_ns = $placed_delay
let placed_width_ns = $placed_width
echo "pulse_delay_ns = $&pulse_delay_ns"
echo "pulse_width_ns = $&pulse_width_ns"
echo "pulse_end_margin_ns = $&pulse_end_margin_ns"
echo "placed_delay_ns = $&placed_delay_ns"
echo "placed_width_ns = $&placed_width_ns"
echo "kpd_v_per_rad = $&kpd_v_per_rad"
echo "gm_ua_per_v = $&gm_ua_per_v"
echo "q_per_rad_fc = $&q_per_rad_fc"
echo "loop_gain_factor = $&loop_gain_factor"
echo "q_late_pct = $&q_late_pct"
.endc
.end
