sscore_load: ring-node capacitance with the sampler held in track and in hold

* Two cores run side by side on one time grid, one with ck held high (track) and one with
* ck held low (hold). Each ring node's capacitance is read from its fundamental admittance
* at 384 MHz, so a load that changes with the sampler's phase shows as their difference.
.param fvco = 384e6
.param tedge = 0.35n
.param vring = 0.9
.csparam fvco = {fvco}
.csparam vsupply = {vdd}

vdd vdd 0 {vdd}

* ring-like drive from 0 to the ring's own rail through 2 k, one source a ring node
vsrcp_track srcp_track 0 pulse(0 {vring} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrcn_track srcn_track 0 pulse({vring} 0 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrcp_hold srcp_hold 0 pulse(0 {vring} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrcn_hold srcn_hold 0 pulse({vring} 0 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
rsrcp_track srcp_track vco_p_track 2k
rsrcn_track srcn_track vco_n_track 2k
rsrcp_hold srcp_hold vco_p_hold 2k
rsrcn_hold srcn_hold vco_n_hold 2k

* ck and ckb held by the same cells as in the core's other benches
vhigh high 0 {vdd}
xinvck_track 0 0 0 vdd vdd ck_track sky130_fd_sc_hd__inv_2
xinvckb_track high 0 0 vdd vdd ckb_track sky130_fd_sc_hd__inv_2
xinvck_hold high 0 0 vdd vdd ck_hold sky130_fd_sc_hd__inv_2
xinvckb_hold 0 0 0 vdd vdd ckb_hold sky130_fd_sc_hd__inv_2
xbufpulse_track 0 0 0 vdd vdd pulse_track sky130_fd_sc_hd__buf_2
xbufpulse_hold 0 0 0 vdd vdd pulse_hold sky130_fd_sc_hd__buf_2
vctrl_track vctrl_track 0 {vdd/2}
vctrl_hold vctrl_hold 0 {vdd/2}

* wire: 1 fF plus 0.1 fF/um, 50 um to the ring and the filter, 100 um to the reference buffer
cwire_vco_p_track vco_p_track 0 6f
cwire_vco_n_track vco_n_track 0 6f
cwire_ck_track ck_track 0 11f
cwire_ckb_track ckb_track 0 11f
cwire_pulse_track pulse_track 0 11f
cwire_vco_p_hold vco_p_hold 0 6f
cwire_vco_n_hold vco_n_hold 0 6f
cwire_ck_hold ck_hold 0 11f
cwire_ckb_hold ckb_hold 0 11f
cwire_pulse_hold pulse_hold 0 11f

xtrack vdd 0 vco_p_track vco_n_track ck_track ckb_track pulse_track vctrl_track sscore
xhold vdd 0 vco_p_hold vco_n_hold ck_hold ckb_hold pulse_hold vctrl_hold sscore

* known answer: 2 k into 30 fF and into 30.5 fF read by the same method must differ by 0.5 fF
vsrc_known_a src_known_a 0 pulse(0 {vring} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
vsrc_known_b src_known_b 0 pulse(0 {vring} 0 {tedge} {tedge} {0.5/fvco-tedge} {1/fvco})
rknown_a src_known_a known_a 2k
rknown_b src_known_b known_b 2k
cknown_a known_a 0 30f
cknown_b known_b 0 30.5f

.control
save v(srcp_track) v(vco_p_track) v(srcn_track) v(vco_n_track)
+ v(srcp_hold) v(vco_p_hold) v(srcn_hold) v(vco_n_hold)
+ v(src_known_a) v(known_a) v(src_known_b) v(known_b)

* 12 ring periods to settle the inverters' bias, then 24 read
let period = 1/fvco
let tstart = 12*period
let tstop = 36*period
tran 2p $&tstop $&tstart 10p
linearize
let w = 2*pi*fvco
let c = cos(w*time)
let s = sin(w*time)

* Im(I/V)/w from the fundamentals of the node voltage and the current through the 2 k
let vr = 2*mean(v(vco_p_track)*c)
let vi = -2*mean(v(vco_p_track)*s)
let ir = 2*mean((v(srcp_track) - v(vco_p_track))/2k*c)
let ii = -2*mean((v(srcp_track) - v(vco_p_track))/2k*s)
let cp_track_ff = 1e15*(ii*vr - ir*vi)/(vr^2 + vi^2)/w
let vr = 2*mean(v(vco_p_hold)*c)
let vi = -2*mean(v(vco_p_hold)*s)
let ir = 2*mean((v(srcp_hold) - v(vco_p_hold))/2k*c)
let ii = -2*mean((v(srcp_hold) - v(vco_p_hold))/2k*s)
let cp_hold_ff = 1e15*(ii*vr - ir*vi)/(vr^2 + vi^2)/w
let vr = 2*mean(v(vco_n_track)*c)
let vi = -2*mean(v(vco_n_track)*s)
let ir = 2*mean((v(srcn_track) - v(vco_n_track))/2k*c)
let ii = -2*mean((v(srcn_track) - v(vco_n_track))/2k*s)
let cn_track_ff = 1e15*(ii*vr - ir*vi)/(vr^2 + vi^2)/w
let vr = 2*mean(v(vco_n_hold)*c)
let vi = -2*mean(v(vco_n_hold)*s)
let ir = 2*mean((v(srcn_hold) - v(vco_n_hold))/2k*c)
let ii = -2*mean((v(srcn_hold) - v(vco_n_hold))/2k*s)
let cn_hold_ff = 1e15*(ii*vr - ir*vi)/(vr^2 + vi^2)/w
let vr = 2*mean(v(known_a)*c)
let vi = -2*mean(v(known_a)*s)
let ir = 2*mean((v(src_known_a) - v(known_a))/2k*c)
let ii = -2*mean((v(src_known_a) - v(known_a))/2k*s)
let known_a_ff = 1e15*(ii*vr - ir*vi)/(vr^2 + vi^2)/w
let vr = 2*mean(v(known_b)*c)
let vi = -2*mean(v(known_b)*s)
let ir = 2*mean((v(src_known_b) - v(known_b))/2k*c)
let ii = -2*mean((v(src_known_b) - v(known_b))/2k*s)
let known_b_ff = 1e15*(ii*vr - ir*vi)/(vr^2 + vi^2)/w

let load_step_p_ff = cp_track_ff - cp_hold_ff
let load_step_n_ff = cn_track_ff - cn_hold_ff
let known_step_ff = known_b_ff - known_a_ff
echo "cp_track_ff = $&cp_track_ff"
echo "cp_hold_ff = $&cp_hold_ff"
echo "cn_track_ff = $&cn_track_ff"
echo "cn_hold_ff = $&cn_hold_ff"
echo "known_a_ff = $&known_a_ff"
echo "known_step_ff = $&known_step_ff"
echo "load_step_p_ff = $&load_step_p_ff"
echo "load_step_n_ff = $&load_step_n_ff"
.endc
.end
