stability: bias loops of the reference buffer and the isolation inverter, broken at the gate

* The core will be replaced by its extracted layout, so the isolation inverter's loop is
* built here from the block files, wired as in sscore.
.include ../spice/refbuf.spice
.include ../spice/isoinv.spice
.include ../spice/sampler.spice
.include ../spice/tiacp.spice

.param track = 1
.csparam vsupply = {vdd}

vdd vdd 0 {vdd}

* reference buffer loop, split between feedback and bias
vsource ref_src 0 dc 0 ac 0
rsource ref_src ref_in 50
cwire_ref_in ref_in 0 5f
xen_drive vdd 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_1
xbuffer vdd 0 ref_in ck_ref ckb_ref pulse_ref ref_clk cp_en bias feedback refbuf_core
vprobe_ref bias feedback dc 0 ac 1
iprobe_ref 0 bias dc 0 ac 0
xref_clk_load ref_clk 0 0 vdd vdd ref_clk_buf sky130_fd_sc_hd__buf_1
xvco_clk_n vco_clk ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvco_clk_p vco_clk ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
vload_p load_src_p 0 0.9
vload_n load_src_n 0 0
rload_p load_src_p load_p 2k
rload_n load_src_n load_n 2k
vfilter filter 0 {vdd/2}
rfilter filter load_vctrl 37k
cfilter load_vctrl 0 0.27p
xload vdd 0 load_p load_n ck_ref ckb_ref pulse_ref load_vctrl sscore
cwire_ck_ref ck_ref 0 6f
cwire_ckb_ref ckb_ref 0 6f
cwire_pulse_ref pulse_ref 0 6f
cwire_ref_clk ref_clk 0 4f
cwire_cp_en cp_en 0 5f
cwire_vco_clk vco_clk 0 2f
cwire_load_p load_p 0 6f
cwire_load_n load_n 0 6f
cwire_load_vctrl load_vctrl 0 6f

* isolation inverter loop, split on vco_p's side
vring_p ring_src_p 0 dc 0.45 ac 0
vring_n ring_src_n 0 0.45
rring_p ring_src_p vco_p 2k
rring_n ring_src_n vco_n 2k
vckin ckin 0 {vdd*(1 - track)}
xinvck ckin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xinvckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
vpulsein pulsein 0 0
xbufpulse pulsein 0 0 vdd vdd pulse sky130_fd_sc_hd__buf_2
vctrl vctrl 0 {vdd/2}
xisop vdd 0 vco_p bufp gatep feedbackp isoinv
vprobe_iso gatep feedbackp dc 0 ac 0
iprobe_iso 0 gatep dc 0 ac 0
xison vdd 0 vco_n bufn biasn biasn isoinv
xsampler vdd 0 bufp bufn ck ckb holdp holdn sampler
xbalancep vdd 0 bufp ckb ck balance
xbalancen vdd 0 bufn ckb ck balance
xtiacp vdd 0 holdp holdn pulse vctrl tiacp
cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_ck ck 0 11f
cwire_ckb ckb 0 11f
cwire_pulse pulse 0 11f
cwire_vctrl vctrl 0 6f

.control
* Middlebrook's double injection: a voltage run gives Tv = -v(return)/v(forward), a current
* run gives Ti = -i(return)/i(forward), and T = (Tv*Ti - 1)/(Tv + Ti + 2) holds for a
* bilateral loop.
set worst_iso = 360
set refbuf_pm = 360
set refbuf_unity = 0
set iso_unity = 0
foreach mode 1 0
  alterparam track = $mode
  reset

  alter @vprobe_ref[acmag] = 1
  alter @iprobe_ref[acmag] = 0
  alter @vprobe_iso[acmag] = 1
  alter @iprobe_iso[acmag] = 0
  ac dec 20 1k 100g
  let tv_ref = -v(feedback)/v(bias)
  let tv_iso = -v(feedbackp)/v(gatep)
  set voltage_run = $curplot

  alter @vprobe_ref[acmag] = 0
  alter @iprobe_ref[acmag] = 1
  alter @vprobe_iso[acmag] = 0
  alter @iprobe_iso[acmag] = 1
  ac dec 20 1k 100g
  let ti_ref = i(vprobe_ref)/(1 - i(vprobe_ref))
  let ti_iso = i(vprobe_iso)/(1 - i(vprobe_iso))

  let tv_ref = {$voltage_run}.tv_ref
  let tv_iso = {$voltage_run}.tv_iso
  let loop_ref = (tv_ref*ti_ref - 1)/(tv_ref + ti_ref + 2)
  let loop_iso = (tv_iso*ti_iso - 1)/(tv_iso + ti_iso + 2)
  let gain_ref = mag(loop_ref)
  let gain_iso = mag(loop_iso)
  let phase_ref = 180*cph(loop_ref)/pi
  let phase_iso = 180*cph(loop_iso)/pi

  * worst margin over every unity crossing
  let which = 0
  foreach loop ref iso
    let gain = gain_$loop
    let phase = phase_$loop
    let points = length(gain)
    let pm = 360
    let fu = 0
    let m = 1
    while m < points
      let below = gain[m - 1] - 1
      let above = gain[m] - 1
      if below*above <= 0
        let share = below/(below - above)
        let crossing_phase = phase[m - 1] + share*(phase[m] - phase[m - 1])
        if 180 + crossing_phase < pm
          let pm = 180 + crossing_phase
          let fu = real(frequency[m - 1] + share*(frequency[m] - frequency[m - 1]))
        end
      end
      let m = m + 1
    end
    * a loop with no unity crossing, or with positive feedback at low frequency, has no margin to read
    if abs(phase[0]) > 90
      let pm = 360
    end
    let fu_mhz = fu/1e6
    let dc_db = 20*log10(gain[0])
    echo "$loop, track = $mode: unity at $&fu_mhz MHz, margin $&pm deg, low-frequency gain $&dc_db dB"
    if which = 0
      if $mode = 1
        set refbuf_pm = $&pm
        set refbuf_unity = $&fu_mhz
        set refbuf_dc_gain = $&dc_db
      end
    else
      if pm < $worst_iso
        set worst_iso = $&pm
        set iso_unity = $&fu_mhz
      end
    end
    let which = which + 1
  end

  * The reference buffer's loop has one pole, so closed, the input transfer to bias is a
  * high-pass at the loop's pole times (1 + T0).
  if $mode = 1
    let t0 = gain_ref[0]
    let pole_gain = t0/sqrt(2)
    meas ac fp_ref when gain_ref=pole_gain fall=1
    let corner = fp_ref*(1 + t0)/1e6
    set predicted_corner = $&corner
  else
    meas ac gain_384 find gain_iso at=384meg
    meas ac phase_384 find phase_iso at=384meg
    set iso_gain_384 = $&gain_384
    set iso_phase_384 = $&phase_384
  end
end

* closed-loop check, probes at zero so that both loops are whole, sampler in hold
alter @vprobe_ref[acmag] = 0
alter @iprobe_ref[acmag] = 0
alter @vprobe_iso[acmag] = 0
alter @iprobe_iso[acmag] = 0
alter @vsource[acmag] = 1
alter @vring_p[acmag] = 1
ac dec 20 1k 100g
let closed_ref = mag(v(bias)/v(ref_src))
let closed_iso = mag(v(bufp)/v(ring_src_p))
meas ac plateau_ref find closed_ref at=1g
let half_ref = plateau_ref/sqrt(2)
meas ac corner_ref when closed_ref=half_ref rise=1
meas ac mid_iso find closed_iso at=384meg
let refbuf_closed_corner_mhz = corner_ref/1e6
let refbuf_predicted_corner_mhz = $predicted_corner
let isoinv_closed_gain = mid_iso
let isoinv_loop_gain_384m = $iso_gain_384
let isoinv_loop_phase_384m_deg = $iso_phase_384
echo "refbuf_closed_corner_mhz = $&refbuf_closed_corner_mhz"
echo "refbuf_predicted_corner_mhz = $&refbuf_predicted_corner_mhz"
echo "isoinv_closed_gain = $&isoinv_closed_gain"
echo "isoinv_loop_gain_384m = $&isoinv_loop_gain_384m"
echo "isoinv_loop_phase_384m_deg = $&isoinv_loop_phase_384m_deg"

let refbuf_pm_deg = $refbuf_pm
let refbuf_unity_mhz = $refbuf_unity
let refbuf_dc_gain_db = $refbuf_dc_gain
let isoinv_pm_deg = $worst_iso
let isoinv_unity_mhz = $iso_unity
if refbuf_pm_deg < 360
  echo "refbuf_pm_deg = $&refbuf_pm_deg"
  echo "refbuf_unity_mhz = $&refbuf_unity_mhz"
end
echo "refbuf_dc_gain_db = $&refbuf_dc_gain_db"
if isoinv_pm_deg < 360
  echo "isoinv_pm_deg = $&isoinv_pm_deg"
  echo "isoinv_unity_mhz = $&isoinv_unity_mhz"
end
.endc
.end
