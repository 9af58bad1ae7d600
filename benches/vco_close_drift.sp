vco_close_drift: free-running frequency drift after the reference loop slows, against the fast loop

.param ramp=100n release=150n closed=1

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* reference buffer on a 32 MHz sine through 50 ohm, charge pump held off
vsine ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
xrefbuf vdd_bench 0 ref_in ck ckb pulse ref_clk cp_en refbuf
xbuf_cp 0 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
xlogic_ref ref_clk 0 0 vdd_bench vdd_bench ref_clk_logic sky130_fd_sc_hd__buf_1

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

* loop close on the VCO alone at 2.6 us, after the fast reference has settled;
* the reference buffer's charge pump stays off
vloop il 0 pwl(0 0 2.6u 0 2.6001u {closed*vdd})
xbufl il 0 0 vdd_bench vdd_bench loop_en sky130_fd_sc_hd__buf_1

* vctrl held at vdd/2 through a filter-like source impedance
vctl vcs 0 pwl(0 0 {ramp} {vdd/2})
xrctl vcs vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=20

xdut vdd 0 vctrl band0 band1 band2 band3 band4 band5 kick loop_en ref_clk vco_p vco_n clk_out pre_clk vco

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

.save v(vco_p) v(vco_n)
.tran 20p 5.55u 0 50p

.control
* Frequency over 48 ring cycles (about four reference periods) from 40 and
* from 90 reference periods after the close, in a run with the loop closed and
* in its twin with cp_en held low. The twin is the known answer: the fast loop
* holds the ring there, so it must read near zero, or the reading is withheld.
* Each tran starts a new plot, so results are carried in variables.
set bad = 0
let t40 = 2.6u + 40*31.25n
let t90 = 2.6u + 90*31.25n

alterparam closed = 0
reset
tran 20p 5.55u 0 50p
let vd = v(vco_p) - v(vco_n)
meas tran ta when vd=0 rise=1 td=$&t40
meas tran tb when vd=0 rise=49 td=$&t40
meas tran tc when vd=0 rise=1 td=$&t90
meas tran te when vd=0 rise=49 td=$&t90
let drift = 100*((tb - ta)/(te - tc) - 1)
set open_pct = "$&drift"

alterparam closed = 1
reset
tran 20p 5.55u 0 50p
let vd = v(vco_p) - v(vco_n)
meas tran ta when vd=0 rise=1 td=$&t40
meas tran tb when vd=0 rise=49 td=$&t40
meas tran tc when vd=0 rise=1 td=$&t90
meas tran te when vd=0 rise=49 td=$&t90
let drift = 100*((tb - ta)/(te - tc) - 1)
let f_mhz = 48/(tb - ta)/1e6

let open_pct = $open_pct
if abs(open_pct) > 0.01
  set bad = 1
  echo "the loop held open drifted $&open_pct %, more than 0.01 %"
end
echo "open_drift_pct = $&open_pct"
echo "close_freq_mhz = $&f_mhz"
if $bad = 0
  echo "close_drift_pct = $&drift"
end
.endc
.end
