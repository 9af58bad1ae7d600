# Pulse width grew with gate delay at slow_cold

## Seen

With a neutral sense inverter on the width stage (equal N and P widths) and minimum-size NAND devices, refbuf_timing gave pulse_width_ns of 1.27 at typ, 1.70 at slow_cold and 0.97 at fast_hot. That is +34% and -23% against an RC spread of +23% and -21%, and wider than the 1.1 to 1.9 ns window allows at any centring.

## Cause

About 0.1 to 0.2 ns of the width is gate delay (the startb inverter, the sense inverter reacting to a slow ramp and the NAND and driver), and all of it grows by half at slow_cold. The sense inverter's Miller charge on the ramp node also grew there.

## Fix

The width stage's sense inverter is now large and PMOS-heavy (12 um against 3 um), so its trip point falls slightly at slow_cold and offsets the slower gates, and the NAND and driver are three times stronger. The width follows the RC within 11% and refbuf_timing gives 1.45, 1.79 and 1.26 ns.
