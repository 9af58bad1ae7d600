# VCO: band steps read with 0.7 MHz of noise

## What was seen

The swept codes in vco_sweep gave steps that jumped between 0.7 and 4.1 MHz from one code to the next at typ, where the bank's weights would give a smooth run between about 2 and 2.9 MHz. The fit of the bit weights left a residual of 2.2 to 2.5 ps rms in the period.

## Cause

Each code was read over four ring cycles (about 10 ns) 4 ns after the code changed. The sampling core is clocked at 32 MHz and loads vco_p and vco_n, and the reference switches on the same clock, so the ring's edges move within each reference period. A window of a few cycles at an arbitrary phase of that period reads the movement as a frequency error of up to about 0.2%. The band search counts over whole reference periods, where the movement averages out, so the short windows overstated the steps that matter for the plan.

## Fix

Every frequency in vco_sweep (code 0, code 63, each swept code and the three tuning points) is now read over the whole number of ring cycles nearest one reference period, starting 6 ns after a code change (8 ns after a change of vctrl). A code window is 42 ns and a tuning window 45 ns, and the swept range keeps two codes below 408 MHz and three above 360 MHz instead of three and four. The fit residual fell to 0.76 ps rms. A run at typ now ends at 2.24 us of simulated time instead of about 1.64 us.

## Run

vco_sweep at typ, before and after, with the swept codes printed.
