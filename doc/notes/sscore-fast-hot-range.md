# Linear range short at fast_hot

## Seen

linear_ratio was 0.85 to 0.95 at fast_hot (sscore_dc), with the range ending at 0.34 to 0.40 V against a held peak of 0.40 to 0.42 V, at vctrl = 1.15 V.

## Cause

The held swing grows about as 1 / (R * C), 1.3x typical at fast_hot, while the tail current times the degeneration resistor grows only as vdd - Vgs. At vctrl = 1.15 V a 1 um PMOS in the output switch also dropped enough to take the mirror output out of saturation at large currents.

## Fix

The output switch PMOS (and its dummy twin) is 2 um, and the degeneration resistor went from 12.7 k to 14.7 k. Gm at typ fell from 111 to 102 uA/V, which also brought the charge per radian back to 47 fC from 52 fC. linear_ratio is now 1.40, 1.50 and 1.15 at typ, slow_cold and fast_hot.
