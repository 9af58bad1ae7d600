vco_sweep: band codes around 384 MHz, band ends and fine tuning

.param first=63 window=30n start=12n edge=100p dv1=0 dv2=0 dv3=0 step=30n

vsup vdd 0 {vdd}
* drivers and loads have their own source, so i(vsup) is the VCO alone
vbench vdd_bench 0 {vdd}

* Band bits count up from code "first", one code a window. A bit that starts
* at 1 is an inverted pulse. Code 64 wraps to 0.
.param td0={start + (1 - first%1)*window}
.param td1={start + (2 - first%2)*window}
.param td2={start + (4 - first%4)*window}
.param td3={start + (8 - first%8)*window}
.param td4={start + (16 - first%16)*window}
.param td5={start + (32 - first%32)*window}
.param lo0={vdd*(floor(first/1)%2)} hi0={vdd - lo0}
.param lo1={vdd*(floor(first/2)%2)} hi1={vdd - lo1}
.param lo2={vdd*(floor(first/4)%2)} hi2={vdd - lo2}
.param lo3={vdd*(floor(first/8)%2)} hi3={vdd - lo3}
.param lo4={vdd*(floor(first/16)%2)} hi4={vdd - lo4}
.param lo5={vdd*(floor(first/32)%2)} hi5={vdd - lo5}
vb0 i0 0 pulse({lo0} {hi0} {td0} {edge} {edge} {1*window-edge} {2*window})
vb1 i1 0 pulse({lo1} {hi1} {td1} {edge} {edge} {2*window-edge} {4*window})
vb2 i2 0 pulse({lo2} {hi2} {td2} {edge} {edge} {4*window-edge} {8*window})
vb3 i3 0 pulse({lo3} {hi3} {td3} {edge} {edge} {8*window-edge} {16*window})
vb4 i4 0 pulse({lo4} {hi4} {td4} {edge} {edge} {16*window-edge} {32*window})
vb5 i5 0 pulse({lo5} {hi5} {td5} {edge} {edge} {32*window-edge} {64*window})
xbuf0 i0 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_1
xbuf1 i1 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_1
xbuf2 i2 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_1
xbuf3 i3 0 0 vdd_bench vdd_bench band3 sky130_fd_sc_hd__buf_1
xbuf4 i4 0 0 vdd_bench vdd_bench band4 sky130_fd_sc_hd__buf_1
xbuf5 i5 0 0 vdd_bench vdd_bench band5 sky130_fd_sc_hd__buf_1

* kick released after the supply is up
vkick ik 0 pwl(0 {vdd} 4n {vdd} {4n+edge} 0)
xbufk ik 0 0 vdd_bench vdd_bench kick sky130_fd_sc_hd__buf_1

* fine control, one level a window, through a filter-like source impedance
vctl vcs 0 pwl(0 {vdd/2+dv1} {start+step} {vdd/2+dv1} {start+step+edge} {vdd/2+dv2}
+ {start+2*step} {vdd/2+dv2} {start+2*step+edge} {vdd/2+dv3})
xrctl vcs vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=20

xdut vdd 0 vctrl band0 band1 band2 band3 band4 band5 kick vco_p vco_n clk_out pre_clk vco

* wire on the control pins, as estimated for the analog top
cwire_b0 band0 0 5f
cwire_b1 band1 0 5f
cwire_b2 band2 0 5f
cwire_b3 band3 0 5f
cwire_b4 band4 0 5f
cwire_b5 band5 0 5f
cwire_kick kick 0 5f
cwire_vctrl vctrl 0 8f

* sampler inputs: wire, and a copy of the isolation inverter's input
* (38 k into a 2 x 2 um MIM, capacitive feedback, lvt inverter)
cwire_p vco_p 0 5f
cwire_n vco_n 0 5f
xrin_p vco_p iso_a_p 0 sky130_fd_pr__res_high_po w=0.35 l=40
xcin_p iso_a_p iso_x_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcf_p iso_out_p iso_x_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xrf_p iso_out_p iso_x_p 0 sky130_fd_pr__res_high_po w=0.35 l=107
xison_p iso_out_p iso_x_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xisop_p iso_out_p iso_x_p vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xrin_n vco_n iso_a_n 0 sky130_fd_pr__res_high_po w=0.35 l=40
xcin_n iso_a_n iso_x_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcf_n iso_out_n iso_x_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xrf_n iso_out_n iso_x_n 0 sky130_fd_pr__res_high_po w=0.35 l=107
xison_n iso_out_n iso_x_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xisop_n iso_out_n iso_x_n vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

* clock tree input and wire
cclk_tree clk_out 0 100f
cwire_clk clk_out 0 3f

* prescaler, stopped, as the pre_clk load
cwire_pre pre_clk 0 3f
ven ien 0 0
xbufen ien 0 0 vdd_bench vdd_bench pre_en sky130_fd_sc_hd__buf_1
cwire_en pre_en 0 4f
xpre vdd_bench 0 pre_clk pre_en clk_div prescaler
cwire_div clk_div 0 4f
xdiv_load clk_div 0 0 vdd_bench vdd_bench div_buf sky130_fd_sc_hd__buf_1

.save v(vco_p) v(vco_n) v(clk_out) v(vdd) i(vsup)
+ @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 20p 80n

.control
set bad_ends = 0
set bad_range = 0
set bad_tune = 0

* run 1: codes 63 and 0
alterparam first=63
reset
tran 20p 80n
let vd = v(vco_p) - v(vco_n)
let k = 0
let fw = vector(2)
while k < 2
  let tk = 12n + 30n*k + 4n
  set tks = "$&tk"
  meas tran ta when vd=0 rise=1 td=$tks
  meas tran tb when vd=0 rise=7 td=$tks
  let fw[k] = 6/(tb - ta)/1e6
  if ta < tk | tb > tk + 26n
    set bad_ends = 1
    echo "window $&k of the band ends overran"
  end
  let k = k + 1
end
let f63 = fw[0]
let f0 = fw[1]
set f63s = "$&f63"
set f0s = "$&f0"

* codes expected between 360 and 408 MHz, from f = f0/(1 + u*code)
* The bank is not exactly linear in 1/f, so two more codes are taken at
* each end; codes outside the band are swept but not judged.
let u = (f0/f63 - 1)/63
let ca = floor((f0/408 - 1)/u) - 2
let cb = ceil((f0/360 - 1)/u) + 2
if ca < 0
  let ca = 0
end
if cb > 63
  let cb = 63
end
let n = cb - ca + 1
set cas = "$&ca"
set cbs = "$&cb"
set ns = "$&n"
let tend = 12n + 20n*n + 2n
set tends = "$&tend"

* run 2: codes ca to cb, 20 ns each
alterparam first=$cas
alterparam window=20n
reset
tran 20p $tends
let vd = v(vco_p) - v(vco_n)
let n = $ns
let ca = $cas
let cb = $cbs
let fc = vector($ns)
let k = 0
while k < n
  let tk = 12n + 20n*k + 3n
  set tks = "$&tk"
  meas tran ta when vd=0 rise=1 td=$tks
  meas tran tb when vd=0 rise=5 td=$tks
  let fc[k] = 4/(tb - ta)/1e6
  if ta < tk | tb > tk + 17n
    set bad_range = 1
    echo "window $&k of the code range overran"
  end
  let k = k + 1
end

* steps inside 360..408 MHz, monotonicity, code nearest 384 MHz
let monotonic = 1
if ca > 0 & fc[0] >= $f0s
  let monotonic = 0
end
if cb < 63 & fc[n-1] <= $f63s
  let monotonic = 0
end
let max_step = 0
let best = 0
let best_error = 1e9
let k = 0
while k < n
  let fk = fc[k]
  if abs(fk - 384) < best_error
    let best_error = abs(fk - 384)
    let best = k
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
let in_band = 0
let k = 0
while k < n
  if fc[k] >= 360 & fc[k] <= 408
    let in_band = in_band + 1
  end
  let k = k + 1
end
if fc[0] < 408 | fc[n-1] > 360
  set bad_range = 1
  echo "the code range does not span 360 to 408 MHz"
end
let code384 = ca + best
set code384s = "$&code384"
set in_bands = "$&in_band"
set maxsteps = "$&max_step"
set monos = "$&monotonic"

* run 3: nearest code at vdd/2 - 0.3, vdd/2, vdd/2 + 0.3, and power at vdd/2
* Ring power is xmp1, xmp3 and xm1 (ring, reference and tuning); the rest
* of i(vsup) is the level shifter and the two drivers.
alterparam first=$code384s
alterparam window=1
alterparam dv1=-0.3
alterparam dv3=0.3
reset
tran 20p 110n
let vd = v(vco_p) - v(vco_n)
let ft = vector(3)
let k = 0
while k < 3
  let tk = 12n + 30n*k + 6n
  set tks = "$&tk"
  meas tran ta when vd=0 rise=1 td=$tks
  meas tran tb when vd=0 rise=7 td=$tks
  let ft[k] = 6/(tb - ta)/1e6
  if ta < tk | tb > tk + 24n
    set bad_tune = 1
    echo "window $&k of the tuning run overran"
  end
  let k = k + 1
end
meas tran iring1 avg @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] from=48n to=72n
meas tran iring3 avg @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] from=48n to=72n
meas tran iref avg @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] from=48n to=72n
meas tran itotal avg i(vsup) from=48n to=72n
meas tran vsupply avg v(vdd) from=48n to=72n
let vhalf = vsupply/2
set vhalfs = "$&vhalf"
meas tran clk_r1 when v(clk_out)=$vhalfs rise=1 td=48n
meas tran clk_r9 when v(clk_out)=$vhalfs rise=9 td=48n
let clk_high = v(clk_out) gt vhalf
meas tran clk_high_share avg clk_high from=clk_r1 to=clk_r9
let clk_duty = clk_high_share*100
let ring_power = vsupply*(iring1 + iring3 + iref)*1e3
let vco_power = -vsupply*itotal*1e3
let kvco = (ft[2] - ft[0])/0.6
let tune_up = ft[2] - ft[1]
let tune_down = ft[1] - ft[0]
let fmid = ft[1]

* a figure whose windows did not hold their cycles is withheld, so its row fails
if $bad_ends = 0
  echo "f0_mhz = $f0s"
  echo "f63_mhz = $f63s"
end
if $bad_range = 0
  echo "max_step_mhz = $maxsteps"
  echo "monotonic = $monos"
  echo "codes_in_band = $in_bands"
  echo "code_384 = $code384s"
end
if $bad_tune = 0
  echo "f_code_384_mhz = $&fmid"
  echo "kvco_mhz_per_v = $&kvco"
  echo "tune_up_mhz = $&tune_up"
  echo "tune_down_mhz = $&tune_down"
  echo "ring_power_mw = $&ring_power"
  echo "total_power_mw = $&vco_power"
  echo "clk_duty_pct = $&clk_duty"
end
.endc
.end
