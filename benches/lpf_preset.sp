nascent-clock loop filter, preset from a discharged C1 and release
.param tpreset=300n

* supplies
vsupply vdd 0 {vdd}
vfilter vdd vdd_filter 0

* preset through a standard-cell buffer
vpreset preset_src 0 pwl(0 0 100p {vdd} {tpreset} {vdd} {tpreset+100p} 0)
xpreset_drive preset_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1

xdut vdd_filter 0 vctrl preset lpf

* wire
cwire_vctrl vctrl 0 8f
cwire_preset preset 0 5f

* next stages on vctrl: transconductor switch (off) and follower, VCO tuning gate
xhalf_top vdd half 0 sky130_fd_pr__res_high_po w=0.35 l=20
xhalf_bottom half 0 0 sky130_fd_pr__res_high_po w=0.35 l=20
xload_switch_n half 0 vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_switch_p half vdd vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_follower vdd vctrl half 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tune half vctrl half 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C1 and vctrl start discharged
.ic v(vctrl)=0 v(xdut.zero)=0

.save v(vctrl) v(xdut.zero) v(preset) i(vfilter) v(vdd)

.control
tran 50p 500n

* preset edges at vdd/2
let half_supply = v(vdd)[0] / 2
meas tran t_set when v(preset)=$&half_supply rise=1
meas tran t_release when v(preset)=$&half_supply fall=1

* final values under preset
meas tran vctrl_final avg v(vctrl) from=270n to=298n
meas tran zero_final avg v(xdut.zero) from=270n to=298n

* settling: last time either node is more than 2 mV off its final value
let off_vctrl = abs(v(vctrl) - vctrl_final) gt 0.002
let off_zero = abs(v(xdut.zero) - zero_final) gt 0.002
let before_release = time lt 298n
let outside = (off_vctrl + off_zero) * before_release
let last_outside = vecmax(time * (outside gt 0))
let settle_ns = (last_outside - t_set) * 1e9
let vmid_error_mv = (vctrl_final - half_supply) * 1e3

* release: step after the R-C2 transient against before
meas tran vctrl_before avg v(vctrl) from=290n to=299n
meas tran vctrl_after avg v(vctrl) from=350n to=360n
meas tran vctrl_peak max v(vctrl) from=299n to=350n
meas tran vctrl_dip min v(vctrl) from=299n to=350n
let release_jump_mv = (vctrl_after - vctrl_before) * 1e3
let release_peak_mv = max(vctrl_peak - vctrl_before, vctrl_before - vctrl_dip) * 1e3

echo "settle_ns = $&settle_ns"
echo "vmid_error_mv = $&vmid_error_mv"
echo "release_jump_mv = $&release_jump_mv"
echo "release_peak_mv = $&release_peak_mv"

* Divider current with preset low, at DC. The divider's own nodes float after release and
* relax over microseconds, so a transient window would read their charge, not the leakage.
op
let off_current_na = i(vfilter) * 1e9
echo "off_current_na = $&off_current_na"
.endc
.end
