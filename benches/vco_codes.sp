vco_codes: all 64 band codes at mid fine control after the reference has settled, run by hand (not in CI)

.param ramp=100n release=150n window=32n start=750n edge=100p

* the VCO has a source of its own, so i(vsup) is the VCO alone
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* reference buffer on a 32 MHz sine through 50 ohm, charge pump held off
vsine ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
xrefbuf vdd_bench 0 ref_in ck ckb pulse ref_clk cp_en refbuf
xbuf_cp 0 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
xlogic_ref ref_clk 0 0 vdd_bench vdd_bench ref_clk_logic sky130_fd_sc_hd__buf_1

* band code counter from 750 ns, one code every 32 ns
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

* kick held through the supply ramp
vkick ik 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+0.1n} 0)
xbufk ik 0 0 vdd_bench vdd_bench kick sky130_fd_sc_hd__buf_1

* fine control through a filter-like source impedance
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

.save v(vco_p) v(vco_n)
.tran 20p 2.8u 0 50p

.control
run
let vd = v(vco_p) - v(vco_n)
let freq = vector(64)
let k = 0
let periods = 6
while k < 64
  let tk = 750n + 32n*k + 4n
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
