nascent-clock lock with the band code on pins
.include ../spice/pll.spice
.include ../spice/nascent_clock.spice

.param band_code=34 force=1 open_hold=0 trelease=0 treset=300n step_cycle=1e6 step_s=0
.include whole_circuit.inc

.save v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
* largest time step
.param tmax=20p
.tran {tmax} 3.75u

.control
set filetype=binary
run
write lock_pins.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply)
.endc
.end
