# lock_pins stuck 19 MHz low with the wrong band code

Seen: the first whole-circuit run of lock_pins at typ, with the band code on pins at 32,
ran at 363 to 366 MHz for all of its 120 cycles, with vctrl wandering between 0.84 and
0.90 V, and printed a period error of 5.8%.

Cause: code 32 put the free-running VCO about 19 MHz under 384 MHz. That is more than
the fine control covers (about 18 MHz either way from mid supply), and far outside what a
sub-sampling loop pulls in. With no frequency detector, the sampled error beats through
every phase and averages to almost nothing.

Fix: the code on pins is the code nearest 384 MHz at typ from the VCO sweep (28 with
the present VCO), and the phase_step bench finds its code at each corner by short
open-loop runs, as the search logic would. With code 27 and the VCO of that day the same
bench locked in 56 cycles at a period error of 0.003%.
