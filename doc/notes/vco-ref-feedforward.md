# VCO reference: a reference phase step fed forward into the ring

## What was seen

In the whole-circuit phase_step bench, a 50 ps step of the reference phase overshot 52 to 57% at the three corners, against a limit of 30%. The same step at typ with the VCO's ref_clk taken from an unstepped copy of the reference overshot 27%.

## Cause

The switched-capacitor reference measures the ring current over each reference period. A 50 ps phase step makes one period of ref_clk 50 ps long, the plate charges 0.16% further, and the loop reads that as 0.16% too much current. It corrects pbias within a few periods, and the ring then runs slow for those periods, so its phase moves by about 0.65 x 50 ps (the ring goes as about the 0.65th power of its current). Whatever the loop speed, the reference loop always moves the ring phase by this amount in the end, because it holds the mean current to C_ref * V_ref * f_ref. A fast loop does it within a few reference periods, which is far inside the sampling loop's response time, so the sampling loop cannot correct it and it adds directly to the step.

## Fix

The reference loop runs at two speeds. The amplifier's two 2.2 uA tails pass through PMOS switches gated by cp_en, and a stack of four 0.42 x 20 um devices on each side stays on. With cp_en high the tails drop to about 3 nA, the input pair goes deep into weak inversion, and Gm falls from about 5.7 uS to well under 0.1 uS, so the loop's time constant grows from a few periods to hundreds. The same phase then comes out over many microseconds, slow enough for the sampling loop to track. With cp_en low (reset and band search) the loop is as fast as before, so the start-up figures do not change.

A new bench, vco_ref_step, holds vctrl at vdd/2 and reads the ring phase 16 reference periods after the step, against a twin run without the step. It runs both with the loop open (cp_en low) and closed.

## Run

vco_ref_step at typ, schematic, read to the nearest picosecond. With the loop open the ring phase 16 reference periods after the step is 36 ps (32 ps in a hand run with the sampling core on the stepped reference), the known answer of about 0.65 x 50 ps. With the loop closed it is -2 ps, and the frequency step at the switch-over is +0.023%. A hand run with the sampling core on the stepped reference read 4 ps closed, with two and with four slow tail devices alike, so that floor was the core's kickback moving with its clock, which the bench now keeps unstepped. vco_ref_step was not run at slow_cold and fast_hot.
