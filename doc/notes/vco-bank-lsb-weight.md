# VCO: band bit 0 too heavy, then too light

## What was seen

vco_sweep at typ gave a largest in-band step of 3.33 MHz, and at typ, -40 C and 1.9 V 3.87 MHz, against a mean step near 408 MHz of about 2.6 MHz. A least-squares fit of the reciprocal frequencies of the swept codes to the six bits gave a bit 0 weight of 0.573 of bit 1 (ideal 0.5), so every step that sets bit 0 was about 15% larger than the mean and every carry that clears it smaller.

## Cause

Bit 0 is a two-unit divider whose switch shorts the upper unit. On, the node sees the lower unit with the switch's channel and source junction, like every other bit. Off, it sees the two units in series, and the lower one still carries that junction, so the off load is less than half of the on load and the step is more than half a bit 1 step. A first repair with a two-unit upper capacitor went too far (0.366).

## Fix

The upper capacitor of the divider is one MIM of 1.26 x 1.67 um, about 1.3 units, where the fit of the two earlier cases put a weight of 0.5. The fit now gives bit weights of 0.508, 1, 2.003, 4.029, 8.025 and 16.09 at typ, and the largest in-band step at typ is 2.91 MHz with the bank unit grown to 1.26 um.

## Run

vco_sweep at typ, with the frequency of every swept code printed and fitted by hand. The fit was only useful once every code was read over one whole reference period (see the note on the step reading).
