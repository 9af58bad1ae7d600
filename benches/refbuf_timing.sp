nascent-clock reference buffer timing from a 50 ohm sine
.param period=31.25n
.param ten={3*period + 22n}

* supplies
vsupply vdd 0 {vdd}
vrefbuf vdd vdd_refbuf 0

* 32 MHz sine, 1.0 Vpp open-circuit, through the source's own 50 ohm
vsource ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
cwire_ref_in ref_in 0 5f

* cp_en from a standard-cell buffer, asserted in the low half of cycle 3
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
xen_drive en_src 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_1

xdut vdd_refbuf 0 ref_in ck ckb pulse ref_clk cp_en refbuf

* wire
cwire_ck ck 0 6f
cwire_ckb ckb 0 6f
cwire_pulse pulse 0 6f
cwire_ref_clk ref_clk 0 4f
cwire_cp_en cp_en 0 5f

* sampling core, ring-like drive, vctrl held through the filter's R and C2
vring_p ring_src_p 0 pulse(0 0.9 0 0.35n 0.35n {0.5/386e6-0.35n} {1/386e6})
vring_n ring_src_n 0 pulse(0.9 0 0 0.35n 0.35n {0.5/386e6-0.35n} {1/386e6})
rring_p ring_src_p vco_p 2k
rring_n ring_src_n vco_n 2k
vfilter filter 0 {vdd/2}
rfilter filter vctrl 37k
cfilter vctrl 0 0.27p
xcore vdd 0 vco_p vco_n ck ckb pulse vctrl sscore
cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_vctrl vctrl 0 6f

* band search's buffer and the VCO reference's clock inverter
xref_clk_load ref_clk 0 0 vdd vdd ref_clk_buf sky130_fd_sc_hd__buf_1
xvco_clk_n vco_clk ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvco_clk_p vco_clk ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_vco_clk vco_clk 0 2f

.save v(ref_in) v(ck) v(ckb) v(pulse) v(ref_clk) v(vdd) i(vrefbuf)

.control
* ends 3.75 ns after the power window, the last thing read
tran 10p 285n

let half_supply = v(vdd)[0] / 2
let supply = v(vdd)[0]

* no pulse while cp_en is low (cycles 0 to 3)
meas tran pulse_max_off max v(pulse) from=5n to=110n
let pulse_off = pulse_max_off lt half_supply

* sampling instant of cycle 7: ck falling and ckb rising
let cycle_start = 7 * 31.25e-9 - 10e-9
meas tran t_ck_fall when v(ck)=$&half_supply fall=1 td=$&cycle_start
meas tran t_ckb_rise when v(ckb)=$&half_supply rise=1 td=$&cycle_start
let t_sample = (t_ck_fall + t_ckb_rise) / 2
let ck_skew_ps = (t_ckb_rise - t_ck_fall) * 1e12

* pulse of cycle 7
meas tran t_pulse_rise when v(pulse)=$&half_supply rise=1 td=$&cycle_start
meas tran t_pulse_fall when v(pulse)=$&half_supply fall=1 td=$&cycle_start
let pulse_delay_ns = (t_pulse_rise - t_sample) * 1e9
let pulse_width_ns = (t_pulse_fall - t_pulse_rise) * 1e9

* ref_clk from the pin's rising zero crossing
meas tran t_zero when v(ref_in)=0 rise=1 td=$&cycle_start
meas tran t_ref_clk when v(ref_clk)=$&half_supply rise=1 td=$&cycle_start
let ref_clk_delay_ns = (t_ref_clk - t_zero) * 1e9

* power over four whole cycles with cp_en high
meas tran i_refbuf avg i(vrefbuf) from=156.25n to=281.25n
let power_mw = i_refbuf * supply * 1e3

echo "ck_skew_ps = $&ck_skew_ps"
echo "pulse_delay_ns = $&pulse_delay_ns"
echo "pulse_width_ns = $&pulse_width_ns"
echo "ref_clk_delay_ns = $&ref_clk_delay_ns"
echo "power_mw = $&power_mw"
echo "pulse_off = $&pulse_off"
.endc
.end
