# Bias start-up with the reference running

## Seen

With a 150 kohm feedback resistor and a 1 pF coupling capacitor, a development deck (supply ramp of 100 ns, sine running, bias averaged over each reference cycle) took until about 400 ns at typ and 460 ns at slow_cold to bring the bias within 10 mV of its final value. The specification's start-up row allows 250 ns after the supply ramp. Without the sine it settled within 125 ns of the ramp's end.

## Cause

While the sine drives the inverter into saturation, the loop gain seen by the average bias is only the change of duty cycle with offset, about 1.2, not the small-signal gain of 11. The average then settles with about R * C / 2.2, which was 70 to 90 ns.

## Fix

The feedback resistor is now 75 kohm. The same deck gives 125 to 190 ns after the ramp with the sine, and 17 to 69 ns without it, while the loop keeps 92 to 96 degrees of phase margin. The startup testbench, with the sampling core as the load, now reads 133, 165 and 101 ns after the ramp at typ, slow_cold and fast_hot, and the stability testbench 93.6, 91.9 and 95.6 degrees.
