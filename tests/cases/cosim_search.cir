band search through d_cosim with a behavioural oscillator, for the logic and bridge tests
* The oscillator's frequency falls by fstep for each band code from fcode0 at code 0.
* The test fills in the product's bridge and logic model cards where the marker stands.
.param vdd=1.8
.param fcode0=420e6 fstep=1.0e6 force=0 code_level=0
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 0 100p 100p 15.5n 31.25n)
Vrst rst_n 0 pwl(0 0 300n 0 300.2n {vdd})
Vopen open_loop 0 0
Vforce band_force 0 {force*vdd}
Vcode band_in 0 {code_level*vdd}
Cphase phase 0 1
Rphase phase 0 1e12
Gphase 0 phase value={(fcode0 - fstep*(32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))/vdd)*1e-9*v(pre_en)/vdd}
Bdivided divided 0 V={vdd/2 + vdd/2*tanh(20*sin(pi*v(phase)*1e9))}
abridge_in [ref divided rst_n open_loop band_force band_in band_in band_in band_in band_in band_in]
+ [d_ref d_div d_rst d_open d_force d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] to_logic
alogic [d_ref d_div d_rst d_open d_force d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_preset d_cp_en d_pre_en d_kick d_done] bandsearch_logic
abridge_out [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_preset d_cp_en d_pre_en d_kick d_done]
+ [b5 b4 b3 b2 b1 b0 preset cp_en pre_en kick done] to_analog
*MODELS*
.tran 50p 4.6u
.control
run
meas tran t_done when v(done)={vdd/2} rise=1
let done_cycles = t_done/31.25n
let code = (v(b5)[length(time)-1] * 32 + v(b4)[length(time)-1] * 16 + v(b3)[length(time)-1] * 8 + v(b2)[length(time)-1] * 4 + v(b1)[length(time)-1] * 2 + v(b0)[length(time)-1]) / v(vdd)[length(time)-1]
echo "done_cycles = $&done_cycles"
echo "code = $&code"
meas tran t_band when v(b0)={vdd/2} rise=1
let band_cycles = t_band/31.25n
echo "band_cycles = $&band_cycles"
.endc
.end
