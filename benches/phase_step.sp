nascent-clock 50 ps reference phase step after a lock at a forced band code
.include ../spice/pll.spice
.include ../spice/nascent_clock.spice

* The forced code closes the loop at cycle 28 and it is locked well before the step. The
* command bench runs this deck twice, the second time with step_s=0 as the twin.
.param band_code=0 force=1 open_hold=0 trelease=0 treset=300n step_cycle=64 step_s=50p
.param run_cycles=108
.include whole_circuit.inc

.save v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
* largest time step
.param tmax=20p
.tran {tmax} {run_cycles/32e6}

.control
set filetype=binary
run
write phase_step.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
