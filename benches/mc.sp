nascent-clock band search with mismatch, residual, then lock and spur
.include ../spice/pll.spice
.include ../spice/nascent_clock.spice

.param band_code=0 force=0 open_hold=1 trelease=4.45u treset=300n step_cycle=1e6 step_s=0
.include whole_circuit.inc

.save v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
* largest time step, checked against 20 ps (see the document on bench cost)
.param tmax=50p
.tran {tmax} 5.8u

.control
set filetype=binary
* The XSPICE bridges would cut trtol to 1 for the whole circuit.
set xtrtol=7
run
write mc.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
