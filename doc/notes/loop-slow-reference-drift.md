# Slowed VCO reference drifts at fast_hot after the loop closes

## Seen

In the clean-clone sign-off run of commit 9c7b1a8, the lock from reset at fast_hot
locked its period by cycle 150 (period error under 0.02%), but vctrl kept rising at about
1.3 mV a reference cycle, from 1.03 V at cycle 145 to 1.09 V at cycle 200, so the control
node never settled within 5 mV of its final value (lock_found = 0). At typ the same
creep is about 0.14 mV a cycle (lock_pins, code 33), and lock from reset read 166 cycles
against 131 with the reference at full speed.

## Cause

The first reading put it down to leakage on pbias at 85 C. Runs of the VCO alone showed
that leakage was the smaller part: the slowed amplifier's output mirrors, lvt PMOS at a
few nanoamps, sourced 34 to 76% more than they sank, so the slow loop's balance sat 20 to
50 mV of the sampled voltage away from the fast loop's, and pbias walked towards it once
cp_en rose. The note on the slow reference's balance has the currents and the DC runs.

The same run's mc at fast_hot read a spur of -37.7 dBc in mismatch sample 2 (against -40),
with 11 mV of 32 MHz ripple on vctrl and a pull-in Kvco of 15 MHz/V, so that sample's loop
was not at rest in its spur window either.

## Fix

The output mirror is standard-Vt PMOS and the switches that leaked are hvt (see the note
on the slow reference's balance). The whole-circuit lock from reset at fast_hot then read
143 cycles and a period error of 0.0016% (`signoff sim signoff/nascent_clock.toml lock
--corner fast_hot`).

The same run showed that lock's run had become too short to fail: trimmed to 6.4 us, a
run with no lock read its own length of 195 cycles, inside the 200 allowed. lock is back
at 7.07 us, where a run with no lock reads 216.
