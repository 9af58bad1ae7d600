# Slowed VCO reference drifts at fast_hot after the loop closes

## Seen

In the clean-clone sign-off run of commit 9c7b1a8, the lock from reset at fast_hot
locked its period by cycle 150 (period error under 0.02%), but vctrl kept rising at about
1.3 mV a reference cycle, from 1.03 V at cycle 145 to 1.09 V at cycle 200, so the control
node never settled within 5 mV of its final value (lock_found = 0). At typ the same
creep is about 0.14 mV a cycle (lock_pins, code 33), and lock from reset read 166 cycles
against 131 with the reference at full speed.

## Cause

Once cp_en rises, the reference's loop amplifier runs on about 3 nA a side. At 85 C and
fast transistors the junction and off-state leakage on pbias is of the same order, so the
slowed amplifier no longer holds pbias, and the ring current walks away from
C_ref * V_ref * f_ref until the amplifier's error is large enough to balance the leakage.
The sampling loop tracks the walk, so the period stays locked while vctrl follows it.
The close-step row (vco_close_step) is read at typ only, where the leakage is small.

The same run's mc at fast_hot read a spur of -37.7 dBc in mismatch sample 2 (against -40),
with 11 mV of 32 MHz ripple on vctrl and a pull-in Kvco of 15 MHz/V, so that sample's loop
was not at rest in its spur window either. We have not shown by a run that the drift is
the cause there.

## Fix, not yet made

The slow mode needs more current than the leakage at fast_hot (tens of nA, a decade
rather than two below the fast mode), with the feedforward row (vco_ref_step) checked
again, or a hold of pbias on a larger capacitor instead of a starved amplifier. Until
then reset_to_lock stays on signoff/pending at fast_hot.

The same run showed that lock's run had become too short to fail: trimmed to 6.4 us, a
run with no lock read its own length of 195 cycles, inside the 200 allowed. lock is back
at 7.07 us, where a run with no lock reads 216.
