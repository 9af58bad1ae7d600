vco_sweep: band ends, band codes around 384 MHz, fine tuning, reference ripple and power

.param ramp=100n release=150n

* the VCO has a source of its own, so i(vsup) is the VCO alone
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* reference buffer on a 32 MHz sine through 50 ohm, charge pump held off
vsine ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
xrefbuf vdd_bench 0 ref_in ck ckb pulse ref_clk cp_en refbuf
xbuf_cp 0 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
xlogic_ref ref_clk 0 0 vdd_bench vdd_bench ref_clk_logic sky130_fd_sc_hd__buf_1

* band code, one DC source a bit, changed between windows by the control section
vb0 i0 0 0
vb1 i1 0 0
vb2 i2 0 0
vb3 i3 0 0
vb4 i4 0 0
vb5 i5 0 0
xbuf0 i0 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_1
xbuf1 i1 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_1
xbuf2 i2 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_1
xbuf3 i3 0 0 vdd_bench vdd_bench band3 sky130_fd_sc_hd__buf_1
xbuf4 i4 0 0 vdd_bench vdd_bench band4 sky130_fd_sc_hd__buf_1
xbuf5 i5 0 0 vdd_bench vdd_bench band5 sky130_fd_sc_hd__buf_1

* kick held through the supply ramp
vkick ik 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+0.1n} 0)
xbufk ik 0 0 vdd_bench vdd_bench kick sky130_fd_sc_hd__buf_1

* fine control through a filter-like source impedance
vctl vcs_ramp 0 pwl(0 0 {ramp} {vdd/2})
vtune vcs vcs_ramp 0
xrctl vcs vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=20

xdut vdd 0 vctrl band0 band1 band2 band3 band4 band5 kick cp_en ref_clk vco_p vco_n clk_out pre_clk vco

* sampling core as the vco_p and vco_n load, clocked, its output switch off
xcore vdd_bench 0 vco_p vco_n ck ckb pulse vctrl sscore

* wire, as estimated for the analog top
cwire_ck ck 0 6f
cwire_ckb ckb 0 6f
cwire_pulse pulse 0 6f
cwire_vctrl vctrl 0 8f
cwire_p vco_p 0 5f
cwire_n vco_n 0 5f
cwire_ref ref_clk 0 4f
cwire_cp cp_en 0 5f
cwire_b0 band0 0 5f
cwire_b1 band1 0 5f
cwire_b2 band2 0 5f
cwire_b3 band3 0 5f
cwire_b4 band4 0 5f
cwire_b5 band5 0 5f
cwire_kick kick 0 5f

* clock tree input and wire
cclk_tree clk_out 0 100f
cwire_clk clk_out 0 3f

* prescaler, stopped, as the pre_clk load
cwire_pre pre_clk 0 3f
xbufen 0 0 0 vdd_bench vdd_bench pre_en sky130_fd_sc_hd__buf_1
cwire_en pre_en 0 4f
xpre vdd_bench 0 pre_clk pre_en clk_div prescaler
cwire_div clk_div 0 4f
xdiv_load clk_div 0 0 vdd_bench vdd_bench div_buf sky130_fd_sc_hd__buf_1

.save v(vco_p) v(vco_n) v(clk_out) v(ref_clk) v(vdd) i(vsup)
+ @m.xdut.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xshift_pp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xshift_pn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xdrive_p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xout_p.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpre_p.msky130_fd_pr__pfet_01v8[id]
.tran 20p 3u 0 50p

.control
set bad_ends = 0
set bad_range = 0
set bad_tune = 0
set bad_ripple = 0
set bad_stop = 0

* A stop on "time = t" needs a time point within a few ulps of t, and a resumed
* run can step past it, so every window stops on "time ge t" and is checked.
* Stops stay armed, so each one is deleted before the next is set; the running
* transient keeps its saved vectors.

* the reference settles from the supply ramp at code 0, mid control
stop when time ge 750n
run
let tnow = time[length(time) - 1]
if tnow < 750n - 1p | tnow > 750n + 0.1n
  set bad_stop = 1
  echo "the stop at 750 ns was not taken; the run stands at $&tnow"
end
meas tran vsupply find v(vdd) at=740n
set vs = "$&vsupply"
let vhalf = vsupply/2

* Every frequency is read over the whole number of ring cycles nearest one
* reference period. The sampling core's clocks and the reference's switching
* move the ring edges within each period, and windows of a few cycles read
* that as steps of up to 0.7 MHz between neighbouring codes.

* band ends: code 0 is read at the end of the settling, then code 63
let vd = v(vco_p) - v(vco_n)
meas tran ta when vd=0 rise=1 td=712n
meas tran tb when vd=0 rise=9 td=712n
let cycles = floor(8/(tb - ta)*31.25n + 0.5)
let edges = cycles + 1
meas tran tb when vd=0 rise=$&edges td=712n
let f0 = cycles/(tb - ta)/1e6
if tb > 750n
  set bad_ends = 1
  echo "the code 0 window overran"
end
alter vb0 dc = $vs
alter vb1 dc = $vs
alter vb2 dc = $vs
alter vb3 dc = $vs
alter vb4 dc = $vs
alter vb5 dc = $vs
delete all
stop when time ge 800n
resume
let tnow = time[length(time) - 1]
if tnow < 800n - 1p | tnow > 800n + 0.1n
  set bad_stop = 1
  echo "the stop at 800 ns was not taken; the run stands at $&tnow"
end
let vd = v(vco_p) - v(vco_n)
let cycles = floor(f0*1e6/1.5*31.25n + 0.5)
let edges = cycles + 1
meas tran ta when vd=0 rise=1 td=758n
meas tran tb when vd=0 rise=$&edges td=758n
let f63 = cycles/(tb - ta)/1e6
if tb > 800n
  set bad_ends = 1
  echo "the code 63 window overran"
end

* codes expected between 360 and 408 MHz, from f = f0/(1 + u*code), with two
* more codes below and three above, because the bank is not exactly linear in 1/f
let u = (f0/f63 - 1)/63
let ca = floor((f0/408 - 1)/u) - 2
let cb = ceil((f0/360 - 1)/u) + 3
if ca < 0
  let ca = 0
end
if cb > 63
  let cb = 63
end
let n = cb - ca + 1
let fc = vector(n)
let tstart = 800n
let fprev = f0/(1 + u*ca)
let k = 0
while k < n
  let code = ca + k
  let rest = code
  let b = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = b*vsupply
  alter vb0 dc = $&level
  let b = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = b*vsupply
  alter vb1 dc = $&level
  let b = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = b*vsupply
  alter vb2 dc = $&level
  let b = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = b*vsupply
  alter vb3 dc = $&level
  let b = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level = b*vsupply
  alter vb4 dc = $&level
  let b = rest - 2*floor(rest/2)
  let level = b*vsupply
  alter vb5 dc = $&level
  let tend = tstart + 42n
  delete all
  stop when time ge $&tend
  resume
  let tnow = time[length(time) - 1]
  if tnow < tend - 1p | tnow > tend + 0.1n
    set bad_stop = 1
    echo "the stop at $&tend was not taken; the run stands at $&tnow"
  end
  let vd = v(vco_p) - v(vco_n)
  let tw = tstart + 6n
  let cycles = floor(fprev*1e6*31.25n + 0.5)
  let edges = cycles + 1
  meas tran ta when vd=0 rise=1 td=$&tw
  meas tran tb when vd=0 rise=$&edges td=$&tw
  let fc[k] = cycles/(tb - ta)/1e6
  let fprev = fc[k]
  if tb > tend
    set bad_range = 1
    echo "window $&k of the code range overran"
  end
  let tstart = tend
  let k = k + 1
end

* steps inside 360..408 MHz, monotonicity, code nearest 384 MHz
let monotonic = 1
if ca > 0 & fc[0] >= f0
  let monotonic = 0
end
if cb < 63 & fc[n-1] <= f63
  let monotonic = 0
end
let max_step = 0
let best = 0
let best_error = 1e9
let in_band = 0
let k = 0
while k < n
  let fk = fc[k]
  if abs(fk - 384) < best_error
    let best_error = abs(fk - 384)
    let best = k
  end
  if fk >= 360 & fk <= 408
    let in_band = in_band + 1
  end
  if k > 0
    let fp = fc[k-1]
    if fk >= fp
      let monotonic = 0
    end
    if fk >= 360 & fk <= 408 & fp >= 360 & fp <= 408 & fp - fk > max_step
      let max_step = fp - fk
    end
  end
  let k = k + 1
end
if fc[0] < 408 | fc[n-1] > 360
  set bad_range = 1
  echo "the code range does not span 360 to 408 MHz"
end
let code384 = ca + best

* nearest code at vdd/2, vdd/2 - 0.3 and vdd/2 + 0.3, 45 ns each, and power at vdd/2
let rest = code384
let b = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let level = b*vsupply
alter vb0 dc = $&level
let b = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let level = b*vsupply
alter vb1 dc = $&level
let b = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let level = b*vsupply
alter vb2 dc = $&level
let b = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let level = b*vsupply
alter vb3 dc = $&level
let b = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let level = b*vsupply
alter vb4 dc = $&level
let b = rest - 2*floor(rest/2)
let level = b*vsupply
alter vb5 dc = $&level
let ft = vector(3)
let levels = vector(3)
let levels[0] = 0
let levels[1] = -0.3
let levels[2] = 0.3
let k = 0
while k < 3
  let level = levels[k]
  alter vtune dc = $&level
  let tend = tstart + 45n
  delete all
  stop when time ge $&tend
  resume
  let tnow = time[length(time) - 1]
  if tnow < tend - 1p | tnow > tend + 0.1n
    set bad_stop = 1
    echo "the stop at $&tend was not taken; the run stands at $&tnow"
  end
  let vd = v(vco_p) - v(vco_n)
  let tw = tstart + 8n
  let cycles = floor(fc[best]*1e6*(1 + 0.16*level)*31.25n + 0.5)
  let edges = cycles + 1
  meas tran ta when vd=0 rise=1 td=$&tw
  meas tran tb when vd=0 rise=$&edges td=$&tw
  let ft[k] = cycles/(tb - ta)/1e6
  if tb > tend
    set bad_tune = 1
    echo "window $&k of the tuning run overran"
  end
  let tstart = tend
  let k = k + 1
end

* back to mid control for the ripple and power window: four whole reference
* periods from a rising ref_clk edge, Hann weighted, with a synthetic 0.1%
* ripple read the same way as a check of the reading
alter vtune dc = 0
let tend = tstart + 170n
delete all
stop when time ge $&tend
resume
let tnow = time[length(time) - 1]
if tnow < tend - 1p | tnow > tend + 0.1n
  set bad_stop = 1
  echo "the stop at $&tend was not taken; the run stands at $&tnow"
end
let tw = tstart + 10n
meas tran tr1 when v(ref_clk)=$&vhalf rise=1 td=$&tw
let tr2 = tr1 + 4*31.25n
if tr2 > tend
  set bad_ripple = 1
  echo "the ripple window overran"
end
let iring = @m.xdut.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
let phase = 2*pi*32e6*(time - tr1)
let hann = 0.5 - 0.5*cos(phase/4)
let wc = iring*hann*cos(phase)
let ws = iring*hann*sin(phase)
let w0 = iring*hann
meas tran xc integ wc from=$&tr1 to=$&tr2
meas tran xs integ ws from=$&tr1 to=$&tr2
meas tran x0 integ w0 from=$&tr1 to=$&tr2
let ripple = 200*sqrt(xc^2 + xs^2)/abs(x0)
let check = 1 + 1e-3*cos(phase + 1)
let cc = check*hann*cos(phase)
let sc = check*hann*sin(phase)
let c0 = check*hann
meas tran yc integ cc from=$&tr1 to=$&tr2
meas tran ys integ sc from=$&tr1 to=$&tr2
meas tran y0 integ c0 from=$&tr1 to=$&tr2
let ripple_check = 200*sqrt(yc^2 + ys^2)/abs(y0)
if abs(ripple_check/0.1 - 1) > 0.02
  set bad_ripple = 1
  echo "the synthetic 0.1% ripple read $&ripple_check %"
end

* Ring power counts the reference, the tuning cell and the ring; the rest of the
* VCO's supply current is the level shifter and the two drivers.
let idigital = (@m.xdut.xshift_pp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xshift_pn.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdrive_p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xout_p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xpre_p.msky130_fd_pr__pfet_01v8[id])
meas tran itotal avg i(vsup) from=$&tr1 to=$&tr2
meas tran idig avg idigital from=$&tr1 to=$&tr2
let vco_power = -vsupply*itotal*1e3
let driver_power = vsupply*idig*1e3
let ring_power = vco_power - driver_power
let tp1 = tr1
meas tran clk_r1 when v(clk_out)=$&vhalf rise=1 td=$&tp1
meas tran clk_r5 when v(clk_out)=$&vhalf rise=5 td=$&tp1
let clk_high = v(clk_out) gt vhalf
meas tran clk_high_share avg clk_high from=clk_r1 to=clk_r5
let clk_duty = clk_high_share*100
let kvco = (ft[2] - ft[1])/0.6
let kvco_per_f = kvco/ft[0]
let tune_up = ft[2] - ft[0]
let tune_down = ft[0] - ft[1]
let fmid = ft[0]

* a figure whose windows did not hold their cycles is withheld, so its row fails
if $bad_stop = 1
  set bad_ends = 1
  set bad_range = 1
  set bad_tune = 1
  set bad_ripple = 1
end
if $bad_ends = 0
  echo "f0_mhz = $&f0"
  echo "f63_mhz = $&f63"
end
if $bad_range = 0
  echo "max_step_mhz = $&max_step"
  echo "monotonic = $&monotonic"
  echo "codes_in_band = $&in_band"
  echo "code_384 = $&code384"
end
if $bad_tune = 0
  echo "f_code_384_mhz = $&fmid"
  echo "kvco_mhz_per_v = $&kvco"
  echo "kvco_per_f = $&kvco_per_f"
  echo "tune_up_mhz = $&tune_up"
  echo "tune_down_mhz = $&tune_down"
  echo "ring_power_mw = $&ring_power"
  echo "driver_power_mw = $&driver_power"
  echo "clk_duty_pct = $&clk_duty"
end
if $bad_ripple = 0
  echo "ripple_pct = $&ripple"
end
.endc
.end
