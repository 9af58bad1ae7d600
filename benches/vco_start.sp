vco_start: ring and reference start-up from a supply ramp, no initial conditions

.param ramp=100n release=300n pulse_end=320n edge=100p kick_hold=1

vsup vdd 0 pwl(0 0 {ramp} {vdd})
* drivers and loads ramp with the VCO, from their own source
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* reference buffer on a 32 MHz sine through 50 ohm, charge pump held off
vsine ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
xrefbuf vdd_bench 0 ref_in ck ckb pulse ref_clk cp_en refbuf
xbuf_cp 0 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
xlogic_ref ref_clk 0 0 vdd_bench vdd_bench ref_clk_logic sky130_fd_sc_hd__buf_1

* band code 32 on pins, from the ramping supply
vbh bhi 0 pwl(0 0 {ramp} {vdd})
xbuf0 0 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_1
xbuf1 0 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_1
xbuf2 0 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_1
xbuf3 0 0 0 vdd_bench vdd_bench band3 sky130_fd_sc_hd__buf_1
xbuf4 0 0 0 vdd_bench vdd_bench band4 sky130_fd_sc_hd__buf_1
xbuf5 bhi 0 0 vdd_bench vdd_bench band5 sky130_fd_sc_hd__buf_1

* kick: run A holds it high through the ramp and releases it at 300 ns;
* run B ramps with it low, so a symmetric ring may settle in its
* common-mode state, and pulses it from 300 to 320 ns
vkick ik 0 pwl(0 0 {ramp} {kick_hold*vdd} {release} {kick_hold*vdd} {release+edge} {vdd}
+ {pulse_end} {vdd} {pulse_end+edge} 0)
xbufk ik 0 0 vdd_bench vdd_bench kick sky130_fd_sc_hd__buf_1

* vctrl preset to mid supply through a filter-like impedance
vctl vcs 0 pwl(0 0 {ramp} {vdd/2})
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

.save v(vco_p) v(vco_n) v(ref_clk) @m.xdut.xscl.xcopy.msky130_fd_pr__pfet_01v8_lvt[id]
.tran 20p 1000n 0 50p

.control
* a differential cycle is counted when vco_p - vco_n rises through 0.3 V

* run A: kick held through the ramp
alterparam kick_hold=1
reset
tran 20p 1000n 0 50p
let vd = v(vco_p) - v(vco_n)
meas tran t10a when vd=0.3 rise=10 td=300n
let start = (t10a - 300n)*1e9
set starts = "$&start"

* Reference current, averaged over each reference period from the first rising
* ref_clk edge after the ramp. "Final" is the mean of the last four periods, and
* the reference has settled at the start of the first period from which every
* later one stays within 1% of it.
let icopy = abs(@m.xdut.xscl.xcopy.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran tfirst when v(ref_clk)=0.9 rise=1 td=100n
let periods = floor((980n - tfirst)/31.25n)
let iper = vector(periods)
let k = 0
while k < periods
  let t1 = tfirst + 31.25n*k
  let t2 = t1 + 31.25n
  meas tran ia avg icopy from=$&t1 to=$&t2
  let iper[k] = ia
  let k = k + 1
end
let final = (iper[periods-1] + iper[periods-2] + iper[periods-3] + iper[periods-4])/4
let last_out = -1
let k = 0
while k < periods
  if abs(iper[k]/final - 1) > 0.01
    let last_out = k
  end
  let k = k + 1
end
let settle = (tfirst + 31.25n*(last_out + 1))*1e9
let settled = 1
if last_out > periods - 8
  let settled = 0
  echo "the reference current had not settled eight periods before the end"
end
set settles = "$&settle"
let final_ua = final*1e6
set finals = "$&final_ua"
set settleds = "$&settled"

* run B: kick low through the ramp, then a pulse
alterparam kick_hold=0
reset
tran 20p 420n 0 50p
let vd = v(vco_p) - v(vco_n)
meas tran vd_before pp vd from=250n to=299n
meas tran t10b when vd=0.3 rise=10 td=320n
let start_cm = (t10b - 320n)*1e9
echo "start_ns = $starts"
echo "start_cm_ns = $&start_cm"
echo "swing_before_pulse_v = $&vd_before"
if $settleds = 1
  echo "ref_settle_ns = $settles"
end
echo "ref_current_ua = $finals"
.endc
.end
