known 50 ps phase step on a walking lock, and its twin without the step
* Both clocks walk by 20 ps * (1 - exp(-t / 60 cycles)), about 0.25 ps a cycle at the step,
* which the drift check refuses. The step run adds the second-order delay of known_step.cir
* from the reference edge of cycle 20, with zeta 0.4 over about eight cycles.
.param fvco={12*32e6} tstep={20/32e6} zeta=0.4 wn={6.283185307179586*32e6/8}
.param wd={wn*sqrt(1 - zeta*zeta)} size=50e-12 walk=20e-12 walk_time={60/32e6}
Vsupply vdd 0 1.8
Rload vdd 0 1.8k
Bdelay delay 0 V={size*(time >= tstep ? 1 - exp(-zeta*wn*(time - tstep))*(cos(wd*(time - tstep)) + zeta*wn/wd*sin(wd*(time - tstep))) : 0)}
Bwalk walk 0 V={walk*(1 - exp(-time/walk_time))}
Bclock clk_out 0 V={0.9 + 0.9*tanh(8*sin(2*pi*fvco*(time - v(delay) - v(walk) - 0.3e-9)))}
Vctrl xdut.xpll.vctrl 0 0.85
.tran 5p {70/32e6}
.control
set filetype=binary
run
write step.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(delay) v(walk)
alterparam size=0
reset
run
write twin.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(delay) v(walk)
.endc
.end
