nascent-clock lock from reset, band search included
.include ../spice/pll.spice
.include ../spice/nascent_clock.spice

.param band_code=0 force=0 open_hold=0 trelease=0 treset=300n step_cycle=1e6 step_s=0
.include whole_circuit.inc

.save v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
* largest time step, checked against 20 ps (see the document on bench cost)
.param tmax=50p
* 216 cycles after reset: a run with no lock then reads its own length, past the 200 allowed.
.tran {tmax} 7.07u

.control
set filetype=binary
* The XSPICE bridges would cut trtol to 1 for the whole circuit.
set xtrtol=7
run
write lock.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
