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

### Fifth attempt: what the drift is

A hand run of phase_step's deck at typ without the step (the twin), with the VCO's and the
sampling core's internal nodes saved, read the output's phase against the ideal grid at
-4.1, -2.3, 0, +1.9 and +3.0 ps at cycles 60, 80, 100, 120 and 140. Over the same cycles
the reference buffer's bias and the sampler clock's crossings held within 0.3 ps, vref
within 0.01 mV and the isolation inverters' bias within 0.001 mV. What moved was the VCO's
slow reference loop: pbias walked down by 0.42 mV from the close at cycle 27 to cycle 124
and then turned back, and vctrl followed, 6.8 mV down to cycle 124 and 0.15 mV back up by
cycle 140, while the held sample difference rose by 1.2 mV from cycle 100 to 140.

A type-II loop holds a frequency ramp of the free-running VCO with a constant phase error,
so a ramp that changes moves the phase. From the twin's vctrl, the ramp went from
-0.11 mV a cycle near cycle 70 to about +0.01 mV a cycle near cycle 130, and the phase
moved by about 59 ps for each millivolt a cycle of change, which with the plan's loop gain
is a natural frequency near 1.5 MHz. That accounts for the drift before the step and for
the creep after it, including the last 1.1 ps from cycle 120 to 140, when the ramp turned.
The creep is the sampling loop tracking the slowed reference's settling after the switch.

Three changes were tried against it, each read from a hand run of the step deck at 20 ps
(drift over the 8 cycles before the step, limit 0.2 ps):

| Change | typ | slow_cold | fast_hot |
|---|---|---|---|
| Clean-clone run of f20bd3a, for reference | 0.32 | 0.25 | 0.34 |
| Slow tails on their own diode, so vref no longer walks (xsp 4 um, `signoff sim`) | 0.485 | 0.294 | |
| The same at xsp 5 um | 0.426 | | |
| And a forced band code applied from the start of the wait, not at the close | 0.370 | | 0.501 |
| And xcomp 18 fF, which zeroes vco_close_step at typ (+0.006%) | 0.628 | 0.446 | 0.679 |

The clean-clone `.ci/run` of commit 5c19c1a (slow tails on their own diode, xsp 5 um, xcomp 15 fF, forced code from the start of the wait) read 0.355 ps (typ), 0.290 ps (slow_cold) and 0.518 ps (fast_hot), and with the check lifted 28.8%, 29.8% and 30.4% of overshoot and 53.3, 52.3 and 53.3 ps over the last 8 cycles. None brought the drift under 0.2 ps, and the last made it worse, so xcomp stays at 15 fF. The clean-clone run of commit d772cd1 (the same VCO netlist, the whole circuit on KLU) read 0.401, 0.325 and 0.528 ps, and with the check lifted 28.7%, 29.6% and 30.3% and 53.3, 52.4 and 53.3 ps. The slow tails stay on their own diode, which was taken out for one commit and put back once the VCO sweep's missed stop was found (see the note on vref's walk after the supply ramp), and the forced code from the start of the wait stays.
The step deck's own switch-over (vctrl pulled 25 mV from its preset at the close, the
tuning cell's current with it) is not what vco_ref_step reads with vctrl held, and the
walk that follows it is set by the slowed loop's response, some 100 cycles long. With the
drift check lifted, the responses at 20 ps peaked at 28.6% (typ) and 30.5% (fast_hot),
the shift over the last 8 cycles was 53.3 to 53.4 ps, and none settled within 2% of 50 ps
by the end of the run. What would cure it, and was not done: a switch-over that leaves
the slowed loop at its balance whatever vctrl does at the close (for example, the slow
mode's gain cut by gating the amplifier's output rather than its tails, so that both
modes balance at the same input), or a step applied some 100 cycles later, which costs
40% more transient.

### Sixth attempt: the step read against its twin

The walk after the switch-over is the same with or without the step, so phase_step now
runs its deck twice side by side, once with step_s=0 (the twin), and reads the step from
the difference of the two runs' per-cycle output timing. The drift check stays, on the
difference. With the walk cancelled, the step can come as soon as the loop is locked, so
it moved from cycle 100 of 144 to cycle 64 of 108. At typ the same pair of decks read
14 cycles, 27.19% and 50.005 ps with the step at cycle 100, and 15 cycles, 27.53% and
49.988 ps at cycle 64, within the cycle and the point we allowed the move. The band code
now comes from a VCO-only binary search in the same bench (benches/band_code.sp), and the
bench fails when the code's free-running frequency is more than one band step from
384 MHz.

The clean-clone CI run of commit b0667a4 (sampling core extracted, 20 ps, one thread a
run) read:

| Corner | Code | Twin's drift before the step | Drift of the difference | Settle to 2% | Overshoot | Final shift |
|---|---|---|---|---|---|---|
| typ | 33 | 0.489 ps | 0.024 ps | 15 cycles | 27.53% | 49.973 ps |
| slow_cold | 29 | 0.450 ps | 0.025 ps | 15 cycles | 29.08% | 49.963 ps |
| fast_hot | 33 | 0.025 ps | 0.014 ps | 12 cycles | 28.66% | 49.999 ps |

Hand runs of the same decks (`signoff sim signoff/nascent_clock.toml phase_step --corner C`)
read the same at slow_cold and fast_hot, and at typ within 0.015 ps (49.988 ps, 0.028 ps).
Every step row is met (at most 20 cycles, at most 30%, 49 to 51 ps), but the overshoot
keeps under a point of margin at slow_cold, and the 22% we aimed for is not reached at any
corner.

### Prediction with the tuning lag

The tuning path's lag (vco_tune_lag, in the VCO's document) went into
nascent_clock/model.py as a pole and a delay between vctrl and the ring frequency. With
each corner's factors (K_PD from sampler_sweep, Gm and the pulse from pulse_crossing, the
pulse's delay after the sample, Kvco from vco_sweep, and R, C1 and C2 read from vctrl's
admittance in vco_tune_lag), the model gives, as settling cycles and overshoot:

| Corner | Without the lag | Single pole | Pole and delay | Transistors, step at 100 | Transistors, step at 64 |
|---|---|---|---|---|---|
| typ | 15, 18.7% | 15, 22.7% | 15, 21.7% | 14, 27.2% | 15, 27.5% |
| slow_cold | 17, 21.2% | 17, 24.4% | 17, 24.0% | 17, 28.7% | 15, 29.1% |
| fast_hot | 13, 21.5% | 12, 30.2% | 13, 26.8% | 12, 28.9% | 12, 28.7% |

The factors at typ were K_PD 0.3116 V/rad, Gm 103.0 uA/V, a 1.449 ns pulse 4.76 ns after
the sample and Kvco 60.23 MHz/V; at slow_cold 0.2197 V/rad, 103.2 uA/V, 1.790 ns, 5.51 ns
and 66.82 MHz/V; at fast_hot 0.3724 V/rad, 112.5 uA/V, 1.266 ns, 4.58 ns and
61.98 MHz/V. The transistors' columns are the twin readings of commit 9eb0cb1 (step at
cycle 100) and of the CI run above. The lag closes half of the gap at fast_hot and
about a third at typ and slow_cold, and the model still settles in about the same number of
cycles as the transistors. Some 4 to 5 points of overshoot at typ and slow_cold are not
yet accounted for. Cutting the lag waits for the core's next drawing.
