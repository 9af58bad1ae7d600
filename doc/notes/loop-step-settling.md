# Phase step settles in 21 to 23 cycles

Seen: in the whole sign-off run from a fresh clone, phase_step gave 23 cycles at typ and
slow_cold and 21 at fast_hot to settle within 2% after a 50 ps reference step, against
20, with overshoots of 25.8, 24.2 and 29.7%. At typ and slow_cold the response was
still outside 2% within the run's last 8 cycles, so those two figures are lower bounds
(step_settled = 0).

Cause: the ring's nodes swing from 0 V to its rail of about 0.9 V, not rail to rail,
while the isolation inverters were sized for a full-swing drive. K_PD in the loop is
then about 0.14 V/rad at typ instead of 0.28, and the loop gain is about half of
nominal. The architecture plan's sampled-loop table gives slower settling and larger
overshoot below nominal gain, which matches.

Fix, not yet made: double the isolation inverter's input capacitor and halve its
38 kohm input resistor, which the sampling core's note on the real ring's swing
measured to restore 0.26 V/rad at typ, and drive the sampling core's own benches with
the ring's swing. This is the first attempt at the row; it stays on signoff/pending.
