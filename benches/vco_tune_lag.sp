vco_tune_lag: gain and lag from vctrl to the tuning current, the ring's rail and the ring frequency

* Three small tones on vctrl, once with each sign. Both runs are the same deck up
* to the tone start, so their difference carries the tones alone: the reference's
* 32 MHz ripple, the start-up settling and the even-order terms cancel.
.param ramp=100n release=150n tpreset=600n tclose=720n tone=760n amplitude=20m polarity=1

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

* the VCO's reference loop slows at tclose, as it does when the sampling loop closes
vloop il 0 pwl(0 0 {tclose} 0 {tclose+0.1n} {vdd})
xbufl il 0 0 vdd_bench vdd_bench loop_en sky130_fd_sc_hd__buf_1

* vdd/2 and the tones through a source impedance near the filter's own
vctl vcs_mid 0 pwl(0 0 {ramp} {vdd/2})
vtone_a vcs_a vcs_mid sin(0 {polarity*amplitude} 3.2meg {tone} 0 0)
vtone_b vcs_b vcs_a sin(0 {polarity*amplitude} 10meg {tone} 0 0)
vtone_c vcs vcs_b sin(0 {polarity*amplitude} 32meg {tone} 0 0)
xrctl vcs vctrl_in 0 sky130_fd_pr__res_high_po w=0.69 l=20
vsense vctrl_in vctrl 0

* loop filter, preset through the ramp, so that vctrl's admittance gives R, C1 and C2
vpreset ip 0 pwl(0 0 {ramp} {vdd} {tpreset} {vdd} {tpreset+0.1n} 0)
xbufp ip 0 0 vdd_bench vdd_bench preset sky130_fd_sc_hd__buf_1
xlpf vdd 0 vctrl preset lpf
cwire_preset preset 0 5f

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

.save v(vctrl) v(vco_p) v(vco_n) v(xdut.rail) v(xlpf.zero) i(vsense)
+ @m.xdut.xtune.xo2.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 20p 1200n 0 50p

.control
foreach sign 1 -1
  alterparam polarity = $sign
  reset
  tran 20p 1200n 0 50p
  let tune = @m.xdut.xtune.xo2.msky130_fd_pr__nfet_01v8_lvt[id]
  if $sign > 0
    write tune_plus.raw v(vctrl) v(vco_p) v(vco_n) v(xdut.rail) v(xlpf.zero) i(vsense) tune
  else
    write tune_minus.raw v(vctrl) v(vco_p) v(vco_n) v(xdut.rail) v(xlpf.zero) i(vsense) tune
  end
end
.endc
.end
