# Real ring swings 0.9 V, not the supply

## Seen

Driven from the VCO itself (band code 32, vctrl held at vdd / 2, 42 sampling phases read against the ring's own crossings), the detector gain was 0.139 V/rad at typ, 0.115 V/rad at slow_cold and 0.163 V/rad at fast_hot, about half of what sampler_sweep reads with a full-swing drive (0.282 V/rad at typ). The third harmonic was 4.2 to 4.5%.

## Cause

vco_p and vco_n are ring nodes below the ring's current-fed rail, which sits at 0.89 V at typ (0.95 V at slow_cold, 0.84 V at fast_hot), so the isolation inverters see about half the input they were sized for.

## Fix

Not applied, because the testbenches follow the full-swing drive that the block was specified for, and the choice belongs with the VCO. Doubling the input capacitor (two units) and halving the input resistor (19 k) brings the gain back: 0.261 V/rad at typ with the real ring, third harmonic 2.8%. The ring then ran 1.5% slower (369.9 against 375.6 MHz) because of the larger load on its node. The runs were development decks with the vco cell, about 150 CPU seconds each, not in CI.
