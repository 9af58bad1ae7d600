# Pulse timing at the temperature crossings

## Seen

refbuf_timing run once at slow_cold with 85 C gave pulse_delay_ns 6.39 and pulse_width_ns 1.94, and at fast_hot with -40 C it gave 3.46 and 1.05. Both are outside the 4 to 6 ns and 1.1 to 1.9 ns windows. fast_hot at 1.7 V passed (4.51 and 1.30).

## Cause

res_high_po has a positive temperature coefficient in the kit, so at ss and 85 C the resistor is high from both process and temperature, and at ff and -40 C it is low from both. The RC alone then moves by +29% and -26% (against +21% and -20% at the paired corners). The start delay's |Vtp| compensation also works against it there, because temperature moves Vtp the other way from the process.

## Status

The delay and width rows stay at the three locked corners and are not loosened. The width must follow R_s * C_hold (the design review, DR7), so it cannot be made flat, and no RC-derived time holds a window of plus or minus 20% when the RC spans nearly plus or minus 30%. The loop needs three things of the pulse at the crossings instead, and pulse_crossing holds each with a row at -40 and 85 C and 1.7 and 1.9 V at every corner: the transconductor has recovered when the pulse starts (charge per radian within 2.2% of its value 1 ns later at worst, fast_hot at -40 C and 1.7 V), the pulse ends at least 7.0 ns before the next track (slow_cold at 85 C and 1.7 V), and the loop-gain factor stays within 0.85 to 1.12, since the sampler's own RC moves the same way as the width.
