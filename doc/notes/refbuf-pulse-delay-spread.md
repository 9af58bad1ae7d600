# Pulse delay spread over corners

## Seen

The first pulse generator discharged a precharged node through 44 kohm into 100 fF when the reference rose, and sensed it with an NMOS-heavy inverter (1 um NMOS, 0.42 um by 1 um PMOS), hoping that a trip near Vtn would shorten the delay at slow_cold. refbuf_timing gave pulse_delay_ns of 6.73 at typ, 9.70 at slow_cold and 5.07 at fast_hot (+44% and -25%).

## Cause

The RC alone moves by +21% and -20% over the paired corners, which is the whole of the 4 to 6 ns window. On top of that the exponential ramp is slow where it crosses a low trip point (about 0.13 V/ns), and the weak PMOS took up to 0.8 ns to lift the sense output at slow_cold. The trip therefore happened far below the inverter's DC trip point there, and the compensation turned into extra delay. Larger and regenerative variants of the same sense did not change this.

## Fix

The node now charges up from ground when ck falls, and a PMOS-heavy inverter (16 um against 1 um) senses it. Its trip sits at about vdd - |Vtp| - 0.3 V, and |Vtp| rises at slow_cold while vdd falls, so t = RC ln(vdd / (vdd - Vtrip)) shrinks there and grows at fast_hot. The sense node drives only a small inverter, so its weak NMOS stays fast. refbuf_timing now gives 4.75, 5.49 and 4.57 ns at typ, slow_cold and fast_hot.
