known clock for the whole-run measurement tests: 12 x 32 MHz with a control ripple
* The node names copy the full top's, so the measurement reads this run as it reads a bench's.
.param period={1/(12*32e6)} vctrl_dc=0.85
Vsupply vdd 0 1.8
Rload vdd 0 1.8k
Vclock clk_out 0 pulse(0 1.8 0.3n 50p 50p {period/2 - 50p} {period})
Vctrl xdut.xpll.vctrl 0 sin({vctrl_dc} 3m 32meg 0 0 0)
.tran 10p 1.5u
.control
set filetype=binary
run
write known_clock.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
.endc
.end
