# Held peak taken from tracking

## Seen

sscore_dc first took the held peak from the tracked waveform with ck held high. That gave 0.286 V at typ, while the phase sweep read 0.322 V, so the linearity ratio looked 12% better than it was (1.3 against 1.16) and passed at fast_hot when it should have failed.

## Cause

The held value is the tracked value plus the gates' charge injection at the sampling instant, and that part grows with the signal.

## Fix

sscore_dc now runs the same 16-phase sweep as sampler_sweep and takes the peak of the sampled waveform.
