# VCO: clk_out duty cycle near 35%

## What was seen

At code 27 and mid control, clk_out was high for 37.5% of the period at typ, 34% at slow_cold and 41% at fast_hot.

## Cause

The level shifter pulls each output down through its lvt input, which is fast, but pulls it up only once the other side has fallen and turned its latch PMOS on. With that PMOS at l = 0.35 um the rising edge of shift_p lagged its falling edge by a few hundred picoseconds, and the driver chain passed the lag on.

## Fix

The latch PMOS went to l = 0.15 um, and the first driver stage was skewed to a low trip point (NMOS 1 um, PMOS 0.84 um) so it answers early on the slow rising edge. clk_out is now high for 49% (typ), 46% (slow_cold) and 51% (fast_hot) of the period. The same first stage drives pre_clk, which keeps the two shifter outputs equally loaded.

## Run

A hand-run deck measuring the clk_out and pre_clk duty cycle at code 27, three corners.
