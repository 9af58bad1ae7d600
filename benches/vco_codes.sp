vco_codes: all 64 band codes at mid fine control, run by hand (not in CI)

.param window=32n start=12n edge=100p

vsup vdd 0 {vdd}
* drivers and loads have their own source, so i(vsup) is the VCO alone
vbench vdd_bench 0 {vdd}

* band code counter, one code every 32 ns
vb0 i0 0 pulse(0 {vdd} {start+window} {edge} {edge} {window-edge} {2*window})
vb1 i1 0 pulse(0 {vdd} {start+2*window} {edge} {edge} {2*window-edge} {4*window})
vb2 i2 0 pulse(0 {vdd} {start+4*window} {edge} {edge} {4*window-edge} {8*window})
vb3 i3 0 pulse(0 {vdd} {start+8*window} {edge} {edge} {8*window-edge} {16*window})
vb4 i4 0 pulse(0 {vdd} {start+16*window} {edge} {edge} {16*window-edge} {32*window})
vb5 i5 0 pulse(0 {vdd} {start+32*window} {edge} {edge} {32*window-edge} {64*window})
xbuf0 i0 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_1
xbuf1 i1 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_1
xbuf2 i2 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_1
xbuf3 i3 0 0 vdd_bench vdd_bench band3 sky130_fd_sc_hd__buf_1
xbuf4 i4 0 0 vdd_bench vdd_bench band4 sky130_fd_sc_hd__buf_1
xbuf5 i5 0 0 vdd_bench vdd_bench band5 sky130_fd_sc_hd__buf_1

* kick released after the supply is up
vkick ik 0 pwl(0 {vdd} 4n {vdd} {4n+edge} 0)
xbufk ik 0 0 vdd_bench vdd_bench kick sky130_fd_sc_hd__buf_1

* mid fine control through a filter-like source impedance
vctl vcs 0 {vdd/2}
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

.tran 20p {start+64*window+10n}
.save v(vco_p) v(vco_n)

.control
run
let vd = v(vco_p) - v(vco_n)
let freq = vector(64)
let k = 0
let periods = 6
while k < 64
  let tk = 12n + 32n*k + 4n
  set tks = "$&tk"
  meas tran ta when vd=0 rise=1 td=$tks
  meas tran tb when vd=0 rise=7 td=$tks
  let freq[k] = periods/(tb - ta)/1e6
  let k = k + 1
end

* table and summary
let k = 0
let steps = 0
let monotonic = 1
let max_step = 0
let best = 0
let best_error = 1e9
while k < 64
  let fk = freq[k]
  set ks = "$&k"
  echo "f_code$ks = $&fk"
  if abs(fk - 384) < best_error
    let best_error = abs(fk - 384)
    let best = k
  end
  if k > 0
    let fp = freq[k-1]
    if fk >= fp
      let monotonic = 0
    end
    if fk >= 360 & fk <= 408 & fp >= 360 & fp <= 408
      if fp - fk > max_step
        let max_step = fp - fk
      end
    end
  end
  let k = k + 1
end
let f0 = freq[0]
let f63 = freq[63]
let fbest = freq[best]
echo "f0_mhz = $&f0"
echo "f63_mhz = $&f63"
echo "max_step_mhz = $&max_step"
echo "monotonic = $&monotonic"
echo "code_384 = $&best"
echo "f_code_384_mhz = $&fbest"
.endc
.end
