# VCO: band bank plates that recharge after a code change

## What was seen

With each bank switch between its MIM and vss (MIM from the ring node to the switch drain), the frequency after a code change crept for hundreds of nanoseconds. Holding code 32 after code 31 at fast_hot, it read 384.82 MHz in the first 10 ns and 385.16 MHz after 360 ns, still moving. The 20 ns windows of the code sweep therefore saw a step of 1.84 MHz where the settled step was 1.54 MHz.

## Cause

When a switch opens, its MIM plate is left floating at 0 V and then follows the ring node through the MIM. The negative part of that swing turns the switch on in reverse (drain below its source), so the plate charges slowly through the switch until only the peaks conduct. Until then the bit is partly on, and the off state depends on how long the code has been held.

## Fix

The switch moved to the ring side, with the MIM between the switch and vss. Off, the MIM floats behind an open switch whose terminals never go below vss, and the ring node sees only the switch junction. The same hold test now reads the same frequency from the first 10 ns window to the last. The bank also became stronger (the off load is smaller), which the bank-weight changes in the block description absorb.

## Run

A hand-run deck holding each code for 400 ns and measuring the frequency in 10 ns windows, fast_hot, before and after the change.
