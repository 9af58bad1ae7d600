# VCO: ring mirror ratio moved with the corner

## What was seen

With the 1:4 PMOS mirror (xmp1 to xmp3) drawn at l = 0.5 um, the code-0 frequency fell from 510 MHz at typ to 480 MHz at slow_cold, although the reference current xm2 was within 3% at all three corners. Reading the device currents showed the mirror ratio itself at 3.97 (slow_cold), 4.67 (typ) and 5.26 (fast_hot).

## Cause

The diode xmp1 sits at its own Vsg (0.36 V at fast_hot, 0.73 V at slow_cold), while xmp3 sees vdd minus the ring rail (0.99 V at fast_hot, 0.71 V at slow_cold). At l = 0.5 um the lvt PMOS has enough channel-length modulation that this Vds difference alone moved the ratio by 26% over the corners, and in the wrong direction (more ring current where the ring is already fast).

## Fix

Both mirror devices went to l = 1 um (w = 60 um to hold pbias above 0.9 V). The ratio is now 3.94 to 4.33 over the corners, and the code-0 frequency spread fell to a few percent.

## Run

A hand-run deck that saves the drain currents of xmp1, xmp3, xm2 and xmt at codes 0 and 63, run with `signoff sim` at typ, slow_cold and fast_hot.
