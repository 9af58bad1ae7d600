vco_ref_step: ring phase after a 50 ps reference phase step, reference loop fast and slow

.param ramp=100n release=150n tclose=720n tstep=881.8125n shift=0 closed=1

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* 32 MHz sine through 50 ohm; the phase step is a delay ramped over 2 ns across
* a peak of the sine, so the edge after it comes late and nothing jumps
bsine ref_src 0 v = 0.5*sin(2*pi*32e6*(time - {shift}*min(max((time - {tstep})/2e-9, 0), 1)))
rsource ref_src ref_in 50
xrefbuf vdd_bench 0 ref_in ck_step ckb_step pulse_step ref_clk cp_en refbuf
xbuf_cp 0 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
xlogic_ref ref_clk 0 0 vdd_bench vdd_bench ref_clk_logic sky130_fd_sc_hd__buf_1
cwire_ck_step ck_step 0 6f
cwire_ckb_step ckb_step 0 6f
cwire_pulse_step pulse_step 0 6f

* The sampling core is clocked from an unstepped copy of the reference, so
* that only the VCO's own ref_clk steps. Its kickback on vco_p and vco_n would
* otherwise move with the step.
vsine_core core_src 0 sin(0 0.5 32meg 0 0 0)
rsource_core core_src core_in 50
xrefbuf_core vdd_bench 0 core_in ck ckb pulse ref_core cp_en refbuf
cwire_ref_core ref_core 0 4f

* band code 32
vbh bhi 0 pwl(0 0 {ramp} {vdd})
xbuf0 0 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_1
xbuf1 0 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_1
xbuf2 0 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_1
xbuf3 0 0 0 vdd_bench vdd_bench band3 sky130_fd_sc_hd__buf_1
xbuf4 0 0 0 vdd_bench vdd_bench band4 sky130_fd_sc_hd__buf_1
xbuf5 bhi 0 0 vdd_bench vdd_bench band5 sky130_fd_sc_hd__buf_1

vkick ik 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+0.1n} 0)
xbufk ik 0 0 vdd_bench vdd_bench kick sky130_fd_sc_hd__buf_1

* loop close on the VCO alone; the reference buffer's charge pump stays off
vloop il 0 pwl(0 0 {tclose} 0 {tclose+0.1n} {closed*vdd})
xbufl il 0 0 vdd_bench vdd_bench loop_en sky130_fd_sc_hd__buf_1

* vctrl held at vdd/2 through a filter-like source impedance
vctl vcs 0 pwl(0 0 {ramp} {vdd/2})
xrctl vcs vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=20

xdut vdd 0 vctrl band0 band1 band2 band3 band4 band5 kick loop_en ref_clk vco_p vco_n clk_out pre_clk vco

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
cwire_loop loop_en 0 5f
cwire_b0 band0 0 5f
cwire_b1 band1 0 5f
cwire_b2 band2 0 5f
cwire_b3 band3 0 5f
cwire_b4 band4 0 5f
cwire_b5 band5 0 5f
cwire_kick kick 0 5f
cclk_tree clk_out 0 100f
cwire_clk clk_out 0 3f

* prescaler, stopped
cwire_pre pre_clk 0 3f
xbufen 0 0 0 vdd_bench vdd_bench pre_en sky130_fd_sc_hd__buf_1
cwire_en pre_en 0 4f
xpre vdd_bench 0 pre_clk pre_en clk_div prescaler
cwire_div clk_div 0 4f
xdiv_load clk_div 0 0 vdd_bench vdd_bench div_buf sky130_fd_sc_hd__buf_1

.save v(vco_p) v(vco_n) v(ref_clk)
.tran 20p 1390n 0 50p

.control
* Four runs: the step and its twin without it, with the loop closed (slow
* reference) and open (fast reference). Sixteen reference periods after the
* step, the first rising crossing of vco_p - vco_n in each run is compared with
* the same crossing in its twin, and the difference is wrapped into one ring
* period. A later ring edge counts positive. The frequency just before the
* step, closed against open, gives the step at the switch to the slow
* reference; both runs still carry the same tail of the start-up settling.
* Each tran starts a new plot, so results are carried in variables.
set bad = 0
* loop closed, slow reference
alterparam closed = 1
alterparam shift = 50p
reset
tran 20p 1390n 0 50p
let vd = v(vco_p) - v(vco_n)
let tread = 881.8125n + 16*31.25n
meas tran ts when vd=0 rise=1 td=$&tread
meas tran ts2 when vd=0 rise=2 td=$&tread
meas tran tp1 when vd=0 rise=1 td=840n
meas tran tp2 when vd=0 rise=13 td=840n
let fpre = 12/(tp2 - tp1)
set f_closed = "$&fpre"
let edge = (ts - tread)*1e12
set step_edge = "$&edge"
let period = (ts2 - ts)*1e12
set period = "$&period"
if tp2 > 881n
  set bad = 1
  echo "the window before the step overran"
end
alterparam shift = 0
reset
tran 20p 1390n 0 50p
let vd = v(vco_p) - v(vco_n)
let tread = 881.8125n + 16*31.25n
meas tran tt when vd=0 rise=1 td=$&tread
let d = $step_edge - (tt - tread)*1e12
if d > $period/2
  let d = d - $period
end
if d < -$period/2
  let d = d + $period
end
set slow_ps = "$&d"

* loop open, fast reference
alterparam closed = 0
alterparam shift = 50p
reset
tran 20p 1390n 0 50p
let vd = v(vco_p) - v(vco_n)
let tread = 881.8125n + 16*31.25n
meas tran ts when vd=0 rise=1 td=$&tread
meas tran ts2 when vd=0 rise=2 td=$&tread
meas tran tp1 when vd=0 rise=1 td=840n
meas tran tp2 when vd=0 rise=13 td=840n
let fpre = 12/(tp2 - tp1)
set f_open = "$&fpre"
let edge = (ts - tread)*1e12
set step_edge = "$&edge"
let period = (ts2 - ts)*1e12
set period = "$&period"
if tp2 > 881n
  set bad = 1
  echo "the window before the step overran"
end
alterparam shift = 0
reset
tran 20p 1390n 0 50p
let vd = v(vco_p) - v(vco_n)
let tread = 881.8125n + 16*31.25n
meas tran tt when vd=0 rise=1 td=$&tread
let d = $step_edge - (tt - tread)*1e12
if d > $period/2
  let d = d - $period
end
if d < -$period/2
  let d = d + $period
end
set fast_ps = "$&d"

* The open loop must show most of the step, about 0.65 x 50 ps for a ring that
* goes as the 0.65th power of its current, or the reading is withheld.
let fast_ps = $fast_ps
let close_pct = 100*($f_closed/$f_open - 1)
if fast_ps < 20 | fast_ps > 45
  set bad = 1
  echo "the open-loop step read $&fast_ps ps, outside 20 to 45 ps"
end
echo "fast_excess_ps = $fast_ps"
echo "close_step_pct = $&close_pct"
if $bad = 0
  echo "excess_ps = $slow_ps"
end
.endc
.end
