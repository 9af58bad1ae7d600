# VCO reference: full current without a reference clock

## What was seen

A hand-run copy of vco_start with the 32 MHz sine absent from power-up ran the ring at 1.1 GHz from about 1 us on, with pbias at 0.01 V and the ring mirror fully on. With the sine removed at 800 ns after the reference had settled, the ring instead stayed near its last frequency and crept upward (389.0 MHz to 392.7 MHz over 1.3 us).

## Cause

Without ref_clk the toggle and the sample and reset phases freeze. cs then keeps its last sample, and the loop amplifier keeps integrating whatever error that sample leaves. After power-up cs had never been sampled and sat at 0 V, far below vref, so the amplifier pulled pbias down to vss. After a clean stop the error is small but not zero, so pbias drifts.

## Fix

A clock-loss detector in vco_scl: every ref_clk edge empties a 0.2 pF node through one of two series NMOS pairs, and a weak PMOS charges it between edges. Without edges it passes an inverter's trip point and a PMOS pulls pbias to vdd, so the ring runs on its floor current alone, with clk_out static (the block description has the figures).

The first version reset the node through pairs that overlapped for only three inverter delays and charged it through one l = 20 um PMOS. At ff the overlap was too short to empty the node and the PMOS too strong, so the detector tripped with the clock running: vco_start and vco_drift at fast_hot read a reference current of 0.013 uA. The pairs now overlap for seven inverter delays through 1 um devices. With the clock running the node then peaks at 124 mV at fast_hot, against a trip point near 0.9 V. (Four chargers in series cut that to 21 mV, but stretched the detection after power-up without a clock to about 2 us, with the ring at 1.1 GHz meanwhile, so the single charger stayed.)

## Run

A hand-run copy of vco_start at typ, with the sine stopped at 800 ns and with it absent, before and after the change; vco_start and vco_drift at fast_hot, and a hand-run copy of vco_start at fast_hot and slow_cold reading the detector node, before and after the second change, and the two typ cases again with four chargers in series.
