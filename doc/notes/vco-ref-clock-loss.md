# VCO reference: full current without a reference clock

## What was seen

A hand-run copy of vco_start with the 32 MHz sine absent from power-up ran the ring at 1.1 GHz from about 1 us on, with pbias at 0.01 V and the ring mirror fully on. With the sine removed at 800 ns after the reference had settled, the ring instead stayed near its last frequency and crept upward (389.0 MHz to 392.7 MHz over 1.3 us).

## Cause

Without ref_clk the toggle and the sample and reset phases freeze. cs then keeps its last sample, and the loop amplifier keeps integrating whatever error that sample leaves. After power-up cs had never been sampled and sat at 0 V, far below vref, so the amplifier pulled pbias down to vss. After a clean stop the error is small but not zero, so pbias drifts.

## Fix

A clock-loss detector in vco_scl: every ref_clk edge empties a 0.2 pF node through one of two short series NMOS pairs, and a weak PMOS (l = 20 um) charges it between edges. Without edges it passes an inverter's trip point and a PMOS pulls pbias to vdd, so the ring runs on its floor current alone (about 18 MHz at typ in both cases above, with clk_out static). With the clock running, the node never rises by more than a few tens of millivolts between edges.

## Run

A hand-run copy of vco_start at typ, 2.2 us, with the sine stopped at 800 ns and with it absent, before and after the change.
