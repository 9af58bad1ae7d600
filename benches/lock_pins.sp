nascent-clock lock with the band code on pins
.include ../spice/pll.spice
.include ../spice/nascent_clock.spice

.param band_code=33 force=1 open_hold=0 trelease=0 treset=300n step_cycle=1e6 step_s=0
.include whole_circuit.inc

.save v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
* largest time step, checked against 20 ps (see the document on bench cost)
.param tmax=50p
.tran {tmax} 2.75u

.control
set filetype=binary
* The XSPICE bridges would cut trtol to 1 for the whole circuit.
set xtrtol=7
run
write lock_pins.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
.endc
.end
