follower break: the transconductor's dummy follower, broken at xb2's gate

* The follower's loop is inside tiacp, so the bench carries a copy of tiacp with xb2's gate
* brought out; every other device is the block's own. The copy must follow
* spice/tiacp.spice. It checks follower_loop, which reads the drawn core closed, by hand.
.include ../spice/isoinv.spice
.include ../spice/sampler.spice
.include ../spice/lpf.spice

.subckt tiacp_split vdd vss inp inn pulse vctrl dummy gate
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=355
xnb nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1 s1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9
xt2 s2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9
xm1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 out inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrd s1 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpi pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd pulsed pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd pulsed pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn out pulsed vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp out pulseb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn out pulseb dummy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp out pulsed dummy vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1 bm vctrl bs vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2 dummy gate bs vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb3 bm bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 dummy bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt bs nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends tiacp_split

.csparam vsupply = {vdd}
vdd vdd 0 {vdd}

* sampler front end in hold, as in sscore
vring_p ring_src_p 0 0.45
vring_n ring_src_n 0 0.45
rring_p ring_src_p vco_p 2k
rring_n ring_src_n vco_n 2k
vckin ckin 0 {vdd}
xinvck ckin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xinvckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
xisop vdd 0 vco_p bufp biasp biasp isoinv
xison vdd 0 vco_n bufn biasn biasn isoinv
xsampler vdd 0 bufp bufn ck ckb holdp holdn sampler
xbalancep vdd 0 bufp ckb ck balance
xbalancen vdd 0 bufn ckb ck balance

* pulse off
vpulsein pulsein 0 0
xbufpulse pulsein 0 0 vdd vdd pulse sky130_fd_sc_hd__buf_2

* transconductor, follower split at xb2's gate
xtiacp vdd 0 holdp holdn pulse vctrl dummy gate tiacp_split
vprobe gate dummy dc 0 ac 1
iprobe 0 gate dc 0 ac 0

* loop filter, preset released
vpreset preset_in 0 0
xbufpreset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
xlpf vdd 0 vctrl preset lpf

* vctrl has no DC path of its own with the pulse off, so 10 Gohm from mid supply sets its
* operating point; its pole sits far below the loop's band.
vmid mid 0 {vdd/2}
rhold mid vctrl 10g
iinject 0 vctrl dc 0 ac 0

cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_ck ck 0 11f
cwire_ckb ckb 0 11f
cwire_pulse pulse 0 11f
cwire_vctrl vctrl 0 6f

.control
* Middlebrook's double injection, as in the stability deck
ac dec 20 1k 100g
let tv = -v(dummy)/v(gate)
set voltage_run = $curplot

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 100g
let ti = i(vprobe)/(1 - i(vprobe))
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(loop)
let phase = 180*cph(loop)/pi

* worst margin over every unity crossing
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
if abs(phase[0]) > 90
  let pm = 360
end

* peaking that the loop gain predicts for the closed follower
let predicted = mag(loop/(1 + loop))
let predicted_low = predicted[0]
let predicted_peak = 20*log10(vecmax(predicted)/predicted_low)
set predicted_peak = $&predicted_peak
set pm = $&pm
set fu = $&fu
let gain_low = gain[0]
set dc_gain = $&gain_low

* closed-loop check, probes at zero, a small current into vctrl
alter @iprobe[acmag] = 0
alter @iinject[acmag] = 1u
ac dec 20 1k 100g
let closed = mag(v(dummy)/v(vctrl))
let closed_low = closed[0]
let follower_closed_peak_db = 20*log10(vecmax(closed)/closed_low)
let follower_predicted_peak_db = $predicted_peak
let follower_pm_deg = $pm
let follower_unity_mhz = $fu/1e6
let follower_dc_gain_db = 20*log10($dc_gain)
echo "follower_dc_gain_db = $&follower_dc_gain_db"
echo "follower_predicted_peak_db = $&follower_predicted_peak_db"
echo "follower_closed_peak_db = $&follower_closed_peak_db"
if follower_pm_deg < 360
  echo "follower_pm_deg = $&follower_pm_deg"
  echo "follower_unity_mhz = $&follower_unity_mhz"
end

op
let follower_offset_mv = 1000*(v(dummy) - v(vctrl))
echo "follower_offset_mv = $&follower_offset_mv"
.endc
.end
