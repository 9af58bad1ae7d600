# Real ring swings 0.9 V, not the supply

## Seen

Driven from the VCO itself (band code 32, vctrl held at vdd / 2, 42 sampling phases read against the ring's own crossings), the detector gain was 0.139 V/rad at typ, 0.115 V/rad at slow_cold and 0.163 V/rad at fast_hot, about half of what sampler_sweep read with a full-swing drive (0.282 V/rad at typ). The third harmonic was 4.2 to 4.5%. The runs were development decks with the vco cell, about 150 CPU seconds each, not in CI.

## Cause

vco_p and vco_n are ring nodes below the ring's current-fed rail, which sits at 0.89 V at typ (0.95 V at slow_cold, 0.84 V at fast_hot), so the isolation inverters saw about half the input they were sized for.

## Fix

The isolation inverter's input capacitor is now two units, like its feedback capacitor, and its input resistor is 15 kohm. The same development deck with two units and 19 kohm gave 0.261 V/rad at typ with the real ring (third harmonic 2.8%), and the ring ran 1.5% slower (369.9 against 375.6 MHz) because of the larger load on its node. The final 15 kohm is explained in the note on the isolation inverter's input resistor.

sampler_sweep, sscore_dc and sscore_pulse now drive the core with a trapezoid from 0 to 0.9 V with 0.35 ns ramps through 2 kohm, which rises from 0.2 to 0.6 V in about 160 ps, as the ring does. With it, sampler_sweep gives 0.301 V/rad at typ, 0.212 at slow_cold and 0.388 at fast_hot.
