vco_start: ring start-up from a supply ramp, no initial conditions

.param ramp=100n release=300n pulse_end=320n edge=100p kick_hold=1 code=32

vsup vdd 0 pwl(0 0 {ramp} {vdd})
* drivers and loads ramp with the VCO, from their own source
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* band code on pins, from the ramping supply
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
xbufen 0 0 0 vdd_bench vdd_bench pre_en sky130_fd_sc_hd__buf_1
cwire_en pre_en 0 4f
xpre vdd_bench 0 pre_clk pre_en clk_div prescaler
cwire_div clk_div 0 4f
xdiv_load clk_div 0 0 vdd_bench vdd_bench div_buf sky130_fd_sc_hd__buf_1

.save v(vco_p) v(vco_n)
.tran 20p 400n

.control
* a differential cycle is counted when vco_p - vco_n rises through 0.3 V
* run A
alterparam kick_hold=1
reset
tran 20p 400n
let vd = v(vco_p) - v(vco_n)
meas tran t10a when vd=0.3 rise=10 td=300n
let start = (t10a - 300n)*1e9
set starts = "$&start"

* run B
alterparam kick_hold=0
reset
tran 20p 420n
let vd = v(vco_p) - v(vco_n)
meas tran vd_before pp vd from=250n to=299n
meas tran t10b when vd=0.3 rise=10 td=320n
let start_cm = (t10b - 320n)*1e9
echo "start_ns = $starts"
echo "start_cm_ns = $&start_cm"
echo "swing_before_pulse_v = $&vd_before"
.endc
.end
