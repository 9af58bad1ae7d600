# VCO reference: slow settling from a supply ramp at slow_cold and fast_hot

## What was seen

vco_start settled the reference current to within 1% of its final value 532 ns after the start of the supply ramp at typ, but at slow_cold and fast_hot it had not settled within the 800 ns run. A hand-run deck of the reference alone showed why: at fast_hot the ring current shot to 1.4 mA (five times its final value) in the third reference period and took about ten periods to come back, and at slow_cold it went to 0.87 mA and then crept up to its final value over another ten periods with a slow tail.

## Cause

Two things. The hold capacitance on pbias was split 0.8 pF to vdd and 1.2 pF to vss, and once the mirror gates were counted the supply ramp left pbias near half the supply, far below its working point (too much current). The loop amplifier, with 6.6 uA tails and 250 kohm of degeneration, then had a linear range of more than a volt, so while the sampled error was large its output was only Gm times that error, and the recovery was slow. Near balance the same low Gm (about 4 uS) gave a loop gain per period of about 0.17 at typ, which is overdamped and leaves a slow tail where the capacitors are high (slow_cold).

## Fix

The split became 1.37 pF to vdd and 0.73 pF to vss, so the ramp leaves pbias near vdd - 0.7 V. The amplifier tails went down to 2.2 uA a side with 135 kohm of degeneration. Gm is now about 5.7 uS, so the loop gain per period is near critical damping at typ, and the largest output current is 4.4 uA, which moves pbias by at most about 40 mV a period, so a bad sample in the first periods cannot throw the current far. The reference alone (ideal clock from 20 ns) now settles to 1% in about 11 periods at typ, 17 at fast_hot and 18 at slow_cold. With the reference buffer's own start-up in front of it, vco_start reads 595 ns at typ, 690 ns at slow_cold and 563 ns at fast_hot. The band search must therefore wait 16 reference cycles after reset instead of 4 before its first count window.

## Run

vco_start at the three corners, and a hand-run deck of the reference with the 42-unit ring mirror into 0.9 V, reading the ring current over each reference period, at the three corners before and after.
