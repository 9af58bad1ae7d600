# Phase step settles slowly and overshoots

## Seen

The first cut settled in 23 cycles at typ and slow_cold and 21 at fast_hot after a 50 ps
reference step, against 20, with half its nominal K_PD. With the isolation inverters'
gain restored (second attempt), the last whole sign-off (commit 22f8f8a) read 51.9 to
57.4% of overshoot against 30%.

## Cause

The first cut's ring nodes swing 0 V to about 0.9 V, so K_PD was about half of nominal.
The second attempt's overshoot came from the VCO's switched-capacitor reference, which
measures every reference period: a 50 ps step makes one period long, the reference reads
that as too much ring current and moves the ring's phase by about 0.65 x 50 ps within a
few periods, ahead of the sampling loop. With the VCO's ref_clk taken from an unstepped
copy of the reference, the same step overshot 27% at typ (forced code 29, step at
cycle 80).

## Fix

Third attempt: the reference loop slows by about two decades once cp_en rises (see the
note on the reference's feedforward). vco_ref_step reads 36 ps of ring phase at full
speed and -2 ps slowed, at typ.

## Prediction

nascent_clock/model.py with the blocks' factors at typ (K_PD 0.312 V/rad, Gm 102.6 uA/V
and the 1.45 ns pulse from pulse_crossing, 49.5 fC/rad; R 37 kohm, C1 5.4 pF; Kvco
60.6 MHz/V from vco_sweep; the pulse 4.8 ns after the sample) gives 15 cycles and 16.8%
with C2 alone (0.27 pF), and 15 cycles and 19.5 to 21.8% with the tuning cell's 80 to
124 fF and the wiring on vctrl (C2 of 0.37 to 0.45 pF). slow_cold (about 38 fC/rad) gives
16 cycles and 21.6 to 23.4%, and fast_hot (about 50 fC/rad, Kvco 58 MHz/V) 15 cycles and
19.3 to 21.6%. The unstepped-copy run's 27% at typ is 5 to 7 points above the prediction,
so a lag that the model leaves out (the tuning path from vctrl to the ring current is the
first candidate) is still to be found.

## Result

In the clean-clone run of commit 9c7b1a8, phase_step (the search alone with the loop held
open, then the step at the found code, cycle 100 of 144) read 29.5% of overshoot at
slow_cold (code 28) with a final shift of 50.97 ps, against the predicted 21.6 to 23.4%,
and the response had not settled within 2% 44 cycles after the step (settle_cycles 39,
step_settled 0). At typ and fast_hot the bench refused a figure, since the output drifted 0.28 and 2.54 ps over
the 8 quiet cycles. Both follow the slowed reference's creep (see the note on the slowed
reference's drift), which keeps moving the lock point by a fraction of a picosecond a
cycle, while the 2% band is 1 ps. step_settle and step_overshoot stay on signoff/pending.

With the slow reference's mirror mended (commit f20bd3a, clean-clone run), the drift
before the step fell to 0.32 ps at typ, 0.25 ps at slow_cold and 0.34 ps at fast_hot over
the 8 cycles, still over the 0.2 ps the reading allows, so the bench gave no figure. Read
by hand without that check, the response peaked at 63.8, 64.8 and 64.6 ps (28 to 30%) and
stood at 52.2 ps 44 cycles after the step, creeping on by about 0.04 ps a cycle at every
corner. The creep is no longer the reference's walk at the switch-over, which the VCO
alone now holds within 0.03% over 50 cycles at typ. Its source, and the 2 ps excess of the
final shift, are not found yet.
