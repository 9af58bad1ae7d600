# Phase step read against its own unsettled tail

## Seen

The first cut's phase_step printed 25.8% overshoot at typ and 29.7% at fast_hot. Read against the known 50 ps, the typ response peaked at 66.8 ps (33.5%) and fast_hot at 69.4 ps (39%), and both still read 52.5 to 53.8 ps 29 cycles after the step.

## Cause

The step came at cycle 56, while the lock transient was still drifting, and the response was normalised to the mean of its own last cycles, which still carried that drift. A response that settles to the wrong value, or that has not settled, then reads as settled.

## Fix

The response is now normalised to the known 50 ps, from the mean of the 8 cycles before the step, and the bench refuses to print a figure when the mean of their last 4 cycles differs from that of their first 4 by more than 0.2 ps. (The VCO's reference charges two plates in turn, which leaves a pattern of about 0.4 ps that repeats every other cycle; a comparison of halves lets that through and still catches a trend.) The band search now runs in a deck of its own with the loop held open, the step deck forces the code it found, the loop closes at cycle 27, the step comes at cycle 100 and the run goes on 44 cycles after it, and step_ps (the shift over the last 8 cycles) is held at 49 to 51 ps by the project row step_reading. tests/test_measure.py and tests/test_phase_step.py read known second-order responses (a synthetic one, and one from an ngspice clock whose delay follows the formula), a tail that ends 6% off the step, a response of the wrong sign and a drifting lock, which must not pass.

## Runs

`signoff sim signoff/nascent_clock.toml phase_step --corner typ` on the first cut's circuit (commit 8b5461f) stopped with "the output drifted 0.685 ps over the 8 cycles before the step", so the first cut's loop, at about half of its nominal gain, had still not settled 59 cycles after it closed. Read from the same run with the drift limit lifted, the step overshot by 28.7% (peak 64.1 ps) and settled to 2% in 21 cycles, with a final shift of 50.04 ps. The plan's sampled-loop arithmetic (nascent_clock/model.py, charge impulses 5 ns after each sample into R, C1 and C2, a sine detector, Kvco 64 MHz/V) gives 27.5% and 33 cycles at the 17 fC/rad that the plan fitted to the first cut. The overshoot agrees, so the 33 to 39% printed before came from the reading, not from a lag the arithmetic misses. The settling differs because the transistors' slow tail (49.0 to 49.9 ps over the last 20 cycles) sits just inside the 2% band there, and the model's sits just outside it.
