# Pulse timing at the temperature crossings

## Seen

refbuf_timing run once at slow_cold with 85 C gave pulse_delay_ns 6.39 and pulse_width_ns 1.94, and at fast_hot with -40 C it gave 3.46 and 1.05. Both are outside the 4 to 6 ns and 1.1 to 1.9 ns windows. fast_hot at 1.7 V passed (4.51 and 1.30).

## Cause

res_high_po has a positive temperature coefficient in the kit, so at ss and 85 C the resistor is high from both process and temperature, and at ff and -40 C it is low from both. The RC alone then moves by +29% and -26% (against +21% and -20% at the paired corners). The start delay's |Vtp| compensation also works against it there, because temperature moves Vtp the other way from the process.

## Status

Open. The width must follow R_s * C_hold (the design review, DR7), so it cannot be made flat, and no RC-derived time holds a window of plus or minus 20% when the RC spans nearly plus or minus 30%. Note that the loop gain product (K_PD times the width) still stays steady there, since the sampler's own RC moves the same way.
