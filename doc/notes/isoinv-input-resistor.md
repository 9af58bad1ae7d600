# Isolation inverter input resistor

## Seen

With the input capacitor doubled and a 19 kohm input resistor, sampler_sweep with the ring-like 0.9 V drive gave K_PD = 0.277 V/rad at typ. With Gm = 102 uA/V and the reference buffer's 1.45 ns pulse that is about 41 fC/rad, 13% short of the plan's 47 fC/rad.

## Cause

The input resistor and capacitor form a pole near 450 MHz, which passes only about 0.76 of the ring's 384 MHz fundamental.

## Fix

The input resistor is 15 kohm (pole near 570 MHz, about 0.83 of the fundamental). sampler_sweep now gives 0.301 V/rad at typ, 0.212 V/rad at slow_cold and 0.388 V/rad at fast_hot, and sscore_pulse measures 49.9 fC/rad with its 1.52 ns pulse (47.6 fC/rad with the buffer's own pulse in pulse_crossing). The third harmonic rose from 2.7% to 3.3% at typ and from 3.8% to 6.1% at fast_hot, still under the 10% row. At fast_hot K_PD fell slightly (0.394 to 0.388 V/rad), because the larger input starts to compress the inverter's output there, which narrows the spread over the corners.
