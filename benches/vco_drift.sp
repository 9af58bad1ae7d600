vco_drift: free-running frequency at one band code and mid control, -40 C against 85 C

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

.save v(vco_p) v(vco_n) v(vdd)
.tran 20p 900n 0 50p

.control
set bad = 0

* -40 C: band ends, then the code nearest 384 MHz from f = f0/(1 + u*code).
* Each frequency is read over the whole number of ring cycles nearest one
* reference period, over which the ring's movement within the period averages out.
* A stop on "time = t" needs a time point within a few ulps of t, and a resumed
* run can step past it, so every window stops on "time ge t" and is checked.
* Stops stay armed, so each one is deleted before the next is set.
option temp=-40
stop when time ge 750n
tran 20p 900n 0 50p
let tnow = time[length(time) - 1]
if tnow < 750n - 1p | tnow > 750n + 0.1n
  set bad = 1
  echo "the stop at 750 ns was not taken; the run stands at $&tnow"
end
meas tran vsupply find v(vdd) at=740n
set vs = "$&vsupply"
let vd = v(vco_p) - v(vco_n)
meas tran ta when vd=0 rise=1 td=712n
meas tran tb when vd=0 rise=9 td=712n
let cycles = floor(8/(tb - ta)*31.25n + 0.5)
let edges = cycles + 1
meas tran tb when vd=0 rise=$&edges td=712n
let f0 = cycles/(tb - ta)/1e6
if tb > 750n
  set bad = 1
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
  set bad = 1
  echo "the stop at 800 ns was not taken; the run stands at $&tnow"
end
let vd = v(vco_p) - v(vco_n)
let cycles = floor(f0*1e6/1.5*31.25n + 0.5)
let edges = cycles + 1
meas tran ta when vd=0 rise=1 td=758n
meas tran tb when vd=0 rise=$&edges td=758n
let f63 = cycles/(tb - ta)/1e6
if tb > 800n
  set bad = 1
  echo "the code 63 window overran"
end
let u = (f0/f63 - 1)/63
let code = floor((f0/384 - 1)/u + 0.5)
if code < 0
  let code = 0
end
if code > 63
  let code = 63
end
set codes = "$&code"
let bits = vector(6)
let rest = code
let k = 0
while k < 6
  let bits[k] = (rest - 2*floor(rest/2))*vsupply
  let rest = floor(rest/2)
  let k = k + 1
end
let level = bits[0]
alter vb0 dc = $&level
let level = bits[1]
alter vb1 dc = $&level
let level = bits[2]
alter vb2 dc = $&level
let level = bits[3]
alter vb3 dc = $&level
let level = bits[4]
alter vb4 dc = $&level
let level = bits[5]
alter vb5 dc = $&level
delete all
stop when time ge 845n
resume
let tnow = time[length(time) - 1]
if tnow < 845n - 1p | tnow > 845n + 0.1n
  set bad = 1
  echo "the stop at 845 ns was not taken; the run stands at $&tnow"
end
let vd = v(vco_p) - v(vco_n)
meas tran ta when vd=0 rise=1 td=806n
meas tran tb when vd=0 rise=13 td=806n
let f_cold = 12/(tb - ta)/1e6
if tb > 845n
  set bad = 1
  echo "the -40 C window overran"
end
set f_colds = "$&f_cold"

* 85 C: the same code from the start, read after the same settling
delete all
save v(vco_p) v(vco_n) v(vdd)
option temp=85
stop when time ge 790n
tran 20p 900n 0 50p
let tnow = time[length(time) - 1]
if tnow < 790n - 1p | tnow > 790n + 0.1n
  set bad = 1
  echo "the stop at 790 ns was not taken; the run stands at $&tnow"
end
let vd = v(vco_p) - v(vco_n)
meas tran ta when vd=0 rise=1 td=752n
meas tran tb when vd=0 rise=13 td=752n
let f_hot = 12/(tb - ta)/1e6
if tb > 790n
  set bad = 1
  echo "the 85 C window overran"
end
let drift = f_hot - $f_colds
if $bad = 0
  echo "drift_code = $codes"
  echo "f_cold_mhz = $f_colds"
  echo "f_hot_mhz = $&f_hot"
  echo "drift_mhz = $&drift"
end
.endc
.end
