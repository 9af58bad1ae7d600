# VCO: band step above 4 MHz at slow_cold

## What was seen

Once the bank switches were moved to the ring side, the all-code run gave code 63 at 290.5 MHz at typ and 260.9 MHz at slow_cold, and the largest step inside 360 to 408 MHz was 4.06 MHz at typ and 5.62 MHz at slow_cold. Code 0 was at 443 MHz at typ. The bank spanned 1.53 to 1 at typ where the frequency plan needs about 1.25.

## Cause

A bank unit was about 1.6% of the period, too heavy for a 4 MHz step once the MIM corner adds 31% and the slower ring at slow_cold puts 384 MHz at a lower code. The fast_hot end had plenty of range left, so the bank could lose weight without losing the 360 MHz end there.

## Fix

Stage 3, which carries the bank, got 1.5 times the drive of the other stages, so the same capacitance adds less delay. All ring transistors got 1.3 times their width, which adds fixed (transistor) capacitance on every node, and the reference current rose to hold code 0 near 445 MHz. With the bank changes in the bit-ratio note, a unit is now 1.2% of the period, and the largest in-band step is 2.5 MHz at typ, 3.1 MHz at slow_cold and 1.9 MHz at fast_hot, with code 63 at 343 MHz at fast_hot.

## Run

vco_codes at the three corners before and after.
