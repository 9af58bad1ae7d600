known 50 ps phase step for the phase-step reading tests: a 384 MHz clock whose delay follows a second-order response
* The delay starts at the reference edge of cycle 20 and rings with zeta 0.4 over about eight cycles.
.param fvco={12*32e6} tstep={20/32e6} zeta=0.4 wn={6.283185307179586*32e6/8}
.param wd={wn*sqrt(1 - zeta*zeta)}
Vsupply vdd 0 1.8
Rload vdd 0 1.8k
Bdelay delay 0 V={time >= tstep ? 50e-12*(1 - exp(-zeta*wn*(time - tstep))*(cos(wd*(time - tstep)) + zeta*wn/wd*sin(wd*(time - tstep)))) : 0}
Bclock clk_out 0 V={0.9 + 0.9*tanh(8*sin(2*pi*fvco*(time - v(delay) - 0.3e-9)))}
Vctrl xdut.xpll.vctrl 0 0.85
.tran 5p {70/32e6}
.control
set filetype=binary
run
write known_step.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(delay)
.endc
.end
