# VCO reference: a frequency step at the switch to the slow loop

## What was seen

The first two-speed reference cut the amplifier's tails by cp_en and nothing else. In vco_ref_step at typ, the ring frequency just before the phase step, with the loop closed at 720 ns, was 0.98% below the same window of the open-loop run, a step of about 3.8 MHz at the moment the sampling loop closes.

## Cause

The amplifier's sink into pbias is one NMOS mirror from the input branch, and its source is an NMOS mirror and then a PMOS mirror. When both tails drop, the two branch currents fall together, but the PMOS mirror's gate (amp_e, about 20 fF of gates) has to rise by a few hundred millivolts before the source current follows. Until it has, the source delivers more than the sink, and the surplus is the charge of that gate swing, about 6 fC. On the 3.5 pF of pbias that is nearly 2 mV, or 1.5% of ring current.

## Fix

A 3.2 x 3.2 um MIM (about 21 fF) on amp_d1, the gate of the sink mirror, delays the sink by the same charge. Both gates move by a few weak-inversion decades of current, so the balance holds at the corners to first order. The step fell from -0.98% to -0.007% at typ in a hand run, and vco_ref_step at typ reads +0.023% with the final netlist.

## Run

vco_ref_step at typ, with the close step read as the frequency of the closed-loop run against the open-loop run in the same window before the phase step. A first reading against the same run's frequency before the close was wrong by 0.13%, because the reference was still settling from the supply ramp there.
