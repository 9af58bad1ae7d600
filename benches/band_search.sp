nascent-clock band search from reset, loop held open, for the code that phase_step forces
.include ../spice/pll.spice
.include ../spice/nascent_clock.spice

* The search decides its last bit 126 cycles after reset.
.param band_code=0 force=0 open_hold=1 trelease=1 treset=300n step_cycle=1e6 step_s=0
.include whole_circuit.inc

.save v(clk_out) v(xdut.xpll.vctrl) v(done) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
* Only the code is read here, so the run takes 50 ps steps and the usual trtol.
.param tmax=50p
.tran {tmax} 4.4u

.control
set filetype=binary
* The XSPICE bridges would cut trtol to 1 for the whole circuit.
set xtrtol=7
run
write band_search.raw v(clk_out) v(xdut.xpll.vctrl) v(done) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
