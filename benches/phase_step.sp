nascent-clock 50 ps reference phase step with the band code forced
.include ../spice/pll.spice
.include ../spice/nascent_clock.spice

* The loop closes near cycle 13 and must have stopped drifting before the step.
.param band_code=27 force=1 open_hold=0 trelease=0 treset=300n step_cycle=72 step_s=50p
.param run_cycles=116
.include whole_circuit.inc

.save v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
.tran 20p {run_cycles/32e6}

.control
set filetype=binary
run
write phase_step.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
.endc
.end
