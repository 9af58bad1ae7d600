follower loop: the transconductor's dummy follower, loop gain from its closed response

* The follower's loop closes inside the drawn core, where no source can be put in series
* with xb2's gate. A unity follower has H = T / (1 + T) from vctrl to dummy, so the loop
* gain is read as T = H / (1 - H) from a small current into vctrl. follower_break reads the
* same loop broken at the gate on a copy of the block's netlist, by hand.

.csparam vsupply = {vdd}
vdd vdd 0 {vdd}

* ring at its common mode, through its output resistance
vring_p ring_src_p 0 0.45
vring_n ring_src_n 0 0.45
rring_p ring_src_p vco_p 2k
rring_n ring_src_n vco_n 2k

* sampler in hold, pulse off
vckin ckin 0 {vdd}
xinvck ckin 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xinvckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
vpulsein pulsein 0 0
xbufpulse pulsein 0 0 vdd vdd pulse sky130_fd_sc_hd__buf_2
xcore vdd 0 vco_p vco_n ck ckb pulse vctrl sscore

* loop filter, preset released
vpreset preset_in 0 0
xbufpreset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
xlpf vdd 0 vctrl preset lpf

* vctrl has no DC path with the pulse off; 10 Gohm from mid supply sets it, with its pole
* far below the loop's band
vmid mid 0 {vdd/2}
rhold mid vctrl 10g
iinject 0 vctrl dc 0 ac 1u

cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_ck ck 0 11f
cwire_ckb ckb 0 11f
cwire_pulse pulse 0 11f
cwire_vctrl vctrl 0 6f

.control
ac dec 20 1k 100g
let closed = v(xcore.xtiacp.dummy)/v(vctrl)
let loop = closed/(1 - closed)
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

let closed_mag = mag(closed)
let closed_low = closed_mag[0]
let follower_closed_peak_db = 20*log10(vecmax(closed_mag)/closed_low)
let gain_low = gain[0]
let follower_dc_gain_db = 20*log10(gain_low)
echo "follower_dc_gain_db = $&follower_dc_gain_db"
echo "follower_closed_peak_db = $&follower_closed_peak_db"
if pm < 360
  let follower_pm_deg = pm
  let follower_unity_mhz = fu/1e6
  echo "follower_pm_deg = $&follower_pm_deg"
  echo "follower_unity_mhz = $&follower_unity_mhz"
end

op
let follower_offset_mv = 1000*(v(xcore.xtiacp.dummy) - v(vctrl))
echo "follower_offset_mv = $&follower_offset_mv"
.endc
.end
