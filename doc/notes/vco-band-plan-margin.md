# VCO: code 0 below 408 MHz with slow transistors and low passives

## What was seen

In the last full sign-off, vco_passives at slow_cold with low passives read f(0) = 394.3 MHz against at least 408. At fast_hot with high passives f(63) was 346.0 MHz (at most 360), and the largest step was 3.43 MHz. vco_sweep at typ, -40 C and 1.9 V read a largest step of 3.87 MHz against at most 4.

## Cause

The plan had been centred on figures from before the last resizing and had no margin left at the slow end. f(0) from slow_cold with low passives to fast_hot with high passives spreads by a factor of about 1.29 (the reference plate moves 12 to 13% with the MIM corner, and the ring goes as about the 0.65th power of its current), so covering 408 MHz at one end and 360 MHz at the other needs a bank ratio f(0)/f(63) of at least 1.52 at fast_hot with high passives. The bank had 1.47, and it could not simply be made stronger, because the steps near 408 MHz were already close to 4 MHz. Much of that step was not the bank's mean step but bit 0 being too heavy and short readings (see the notes on bit 0 and on the step reading).

## Fix

Once bit 0 was at half weight and the steps were read over whole reference periods, the largest step was about 2.9 MHz at typ, against a mean near 408 MHz of about 2.7. That left room for a stronger bank. The bank unit grew from 1.15 to 1.26 um (about 14% more weight per unit with the switch load), and the ring mirror from 42 to 45 copy units (7% more current, about 5% more frequency, with the V_ref change below). The tuning tail went from 13 to 14 units to hold the share of tuning current per volt, and Kvco/f.

## Run

vco_sweep by hand at typ, at slow_cold transistors with low passives (-40 C, 1.7 V) and at fast_hot transistors with high passives (85 C, 1.9 V), then the sign-off runs listed in the block document.
