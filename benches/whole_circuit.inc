* Stimulus and loads of the whole-circuit benches
* The deck sets band_code, force, open_hold, trelease, treset, step_cycle and step_s.

* KLU takes the same time points as ngspice's default solver in about 17% less CPU time
* (the document on bench cost has the comparison).
.option klu

* supply through the package
Vsupply supply_pin 0 pwl(0 0 100n {vdd})
Rpackage supply_pin package 1
Lpackage package vdd 1n

* 32 MHz sine, 1.0 Vpp open-circuit from 50 ohm
* The step delays every rising zero crossing from cycle step_cycle on by step_s. It is
* applied at the sine's peak a quarter cycle earlier, where the waveform barely moves.
.param step_at={(step_cycle - 0.75)/32e6}
Bref ref_src 0 V=0.5*sin(2*pi*32e6*(time - step_s*(time >= step_at)))
Rref ref_src ref_in 50

* pins, each through 1 kohm
Vrst rst_src 0 pwl(0 0 {treset} 0 {treset+200p} {vdd})
Rrst rst_src rst_n 1k
Vforce force_src 0 {vdd*force}
Rforce force_src band_force 1k
Vopen open_src 0 pwl(0 {vdd*open_hold} {trelease} {vdd*open_hold} {trelease+200p} 0)
Ropen open_src open_loop 1k
Vin0 in0 0 {vdd*(band_code - 2*floor(band_code/2))}
Vin1 in1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vin2 in2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vin3 in3 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
Vin4 in4 0 {vdd*(floor(band_code/16) - 2*floor(band_code/32))}
Vin5 in5 0 {vdd*floor(band_code/32)}
Rin0 in0 band_in0 1k
Rin1 in1 band_in1 1k
Rin2 in2 band_in2 1k
Rin3 in3 band_in3 1k
Rin4 in4 band_in4 1k
Rin5 in5 band_in5 1k

xdut vdd 0 ref_in rst_n band_force band_in0 band_in1 band_in2 band_in3 band_in4 band_in5
+ open_loop clk_out band0 band1 band2 band3 band4 band5 done nascent_clock

* clock tree and pin loads
Cclock clk_out 0 100f
Cdone done 0 5f
Cband0 band0 0 5f
Cband1 band1 0 5f
Cband2 band2 0 5f
Cband3 band3 0 5f
Cband4 band4 0 5f
Cband5 band5 0 5f
