# VCO: band bits heavier than binary at slow_cold

## What was seen

After the switches moved to the ring side, the all-code run at slow_cold gave a largest in-band step of 4.09 MHz at the code 15 to 16 transition, against about 2.7 MHz for its neighbours. From the reciprocal frequencies, the bit weights relative to bit 0 were 1, 1.99, 4.24, 8.71, 17.9 and 37.3, while typ gave an almost exact 1, 2, 4, 8, 16, 32 (with bit 0 a little heavy). An earlier bit 0 built as one unit on node_p only, with a dummy switch on node_n, also drifted against the paired bits from corner to corner.

## Cause

Two effects added up. Each bit used one switch of width 0.42 um times its units, so a wider switch carried less perimeter junction per unit, and the off load grew more slowly than the on load. At slow_cold the regular-Vt switches also ran short of gate drive near the top of the ring swing (about 0.7 V of Vgs with the source near 1 V), so the way each bit loaded the node depended on the edge shape. A capacitor on one node of a pair does not act as half of the same capacitor on both nodes, and that share changes with the keeper strength.

## Fix

Every bit is now built from copies (m=) of one 0.42 um lvt switch and one 1 x 1 um MIM, so on and off loads scale exactly with the units. Bit 0 is a half unit on both nodes, made by a switch that shorts the upper unit of a two-unit divider. The slow_cold weights are now close to binary and the largest in-band step there is 3.05 MHz.

## Run

vco_codes at slow_cold before and after, with the weights taken from the frequencies of codes 0, 1, 2, 4, 8, 16 and 32.
