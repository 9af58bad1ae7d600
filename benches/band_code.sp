band_code: binary search for the band code nearest 384 MHz, VCO alone at mid fine control

.param ramp=100n release=150n

* the VCO has a source of its own, as in vco_sweep
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* reference buffer on a 32 MHz sine through 50 ohm, charge pump held off
vsine ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
xrefbuf vdd_bench 0 ref_in ck ckb pulse ref_clk cp_en refbuf
xbuf_cp 0 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
xlogic_ref ref_clk 0 0 vdd_bench vdd_bench ref_clk_logic sky130_fd_sc_hd__buf_1

* band code, one DC source a bit, set by the control section; code 32 while the reference settles
* All six are plain DC sources: alter sets a source's DC value only, and a PWL source
* would keep its waveform and hold its bit whatever the search asks.
vb0 i0 0 0
vb1 i1 0 0
vb2 i2 0 0
vb3 i3 0 0
vb4 i4 0 0
vb5 i5 0 {vdd}
xbuf0 i0 0 0 vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_1
xbuf1 i1 0 0 vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_1
xbuf2 i2 0 0 vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_1
xbuf3 i3 0 0 vdd_bench vdd_bench band3 sky130_fd_sc_hd__buf_1
xbuf4 i4 0 0 vdd_bench vdd_bench band4 sky130_fd_sc_hd__buf_1
xbuf5 i5 0 0 vdd_bench vdd_bench band5 sky130_fd_sc_hd__buf_1

* kick held through the supply ramp
vkick ik 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+0.1n} 0)
xbufk ik 0 0 vdd_bench vdd_bench kick sky130_fd_sc_hd__buf_1

* fine control at mid supply through a filter-like source impedance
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

.save v(vco_p) v(vco_n) v(vdd) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.tran 20p 1.2u 0 50p

.control
set bad_stop = 0
set bad_window = 0

* the reference settles from the supply ramp, as in vco_sweep
stop when time ge 750n
run
let tnow = time[length(time) - 1]
if tnow < 750n - 1p | tnow > 750n + 0.1n
  set bad_stop = 1
  echo "the stop at 750 ns was not taken; the run stands at $&tnow"
end
meas tran vsupply find v(vdd) at=740n

* Each trial sets one more bit, from the top, and keeps it while the ring still runs
* at 384 MHz or above, as the band search does with "count >= 192". The last two windows
* read the found code and the code above it, so that the nearer of the two is taken.
* A window waits 6 ns, then reads twelve ring cycles, about one reference period,
* because the sampling core's clocks move the ring edges within each period.
let code = 0
let tstart = 750n
let trials = 8
let fw = vector(trials)
let k = 0
while k < trials
  if k < 6
    let trial = code + 2^(5 - k)
  end
  if k = 6
    let trial = code
  end
  if k = 7
    let trial = code + 1
    if trial > 63
      let trial = 62
    end
  end
  let bit = 0
  while bit < 6
    let level = vsupply*(floor(trial/2^bit) - 2*floor(trial/2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  let tend = tstart + 52n
  delete all
  stop when time ge $&tend
  resume
  let tnow = time[length(time) - 1]
  if tnow < tend - 1p | tnow > tend + 0.1n
    set bad_stop = 1
    echo "the stop at $&tend was not taken; the run stands at $&tnow"
  end
  * each pin must carry its trial bit, or the window read another code
  let bit = 0
  while bit < 6
    let want = vsupply*(floor(trial/2^bit) - 2*floor(trial/2^(bit + 1)))
    meas tran pin find v(band$&bit) at=$&tend
    if abs(pin - want) > 0.1*vsupply
      set bad_window = 1
      echo "window $&k: band$&bit reads $&pin V where code $&trial sets $&want V"
    end
    let bit = bit + 1
  end
  let vd = v(vco_p) - v(vco_n)
  let tw = tstart + 6n
  meas tran ta when vd=0 rise=1 td=$&tw
  meas tran tb when vd=0 rise=13 td=$&tw
  let fw[k] = 12/(tb - ta)/1e6
  if tb > tend
    set bad_window = 1
    echo "window $&k overran"
  end
  if k < 6
    if fw[k] >= 384
      let code = trial
    end
  end
  if k = 6
    let found = trial
  end
  if k = 7
    let neighbour = trial
  end
  let tstart = tend
  let k = k + 1
end

* a search whose windows did not hold their cycles prints nothing, so the bench fails
if $bad_stop = 0 & $bad_window = 0
  let f_found = fw[6]
  let f_neighbour = fw[7]
  echo "search_code = $&found"
  echo "search_f_mhz = $&f_found"
  echo "neighbour_code = $&neighbour"
  echo "neighbour_f_mhz = $&f_neighbour"
end
.endc
.end
