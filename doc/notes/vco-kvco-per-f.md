# VCO: Kvco/f higher at ss and -40 C

## What was seen

With the tuning current a vctrl-steered share of a copy of the reference current, Kvco/f at the code nearest 384 MHz came out well above typ's at slow_cold and at ss with low passives, against a row of +-15%. The attempts below were all run with vco_sweep (typ and slow_cold) and its deck on ss with low passives and ff with high passives.

| Attempt | Input-pair current I_R | typ (1/V) | slow_cold | ss, low passives | ff, high passives |
|---|---|---|---|---|---|
| 1 | PTAT and CTAT copies, about zero temperature coefficient | 0.105 | 0.139 (+32%) | | |
| 2 | CTAT copy only (Vgs/R), input pair widened for headroom at vctrl = 0.55 V | 0.173 | 0.213 (+23%) | 0.215 (+24%) | 0.152 (-12%) |
| 3 | CTAT copy less a PTAT sink (about 0.3 of it) | 0.154 | 0.176 (+14%) | 0.180 (+17%) | 0.137 (-11%) |
| 4 | as 3 with a larger PTAT sink (about 0.4), final bank and reference | 0.1563 | 0.1784 (+14.1%) | 0.1785 (+14.2%) | 0.1430 (-8.5%) |

Attempt 1 also had the smaller tuning tail (Kvco 45 MHz/V at typ), so its absolute values are lower.

## Cause

The tuning cell fixes the share of ring current per volt, dI/I = k / (R_d * I_R), with the resistor of I_R cancelling R_d. What it cannot fix is how the ring turns current into frequency. At code 0 the ring's frequency goes as I^0.65 at typ, and at ss and -40 C the exponent is higher (about 0.8), because the rail sits nearer the lvt thresholds and the keepers take a smaller share of the current. That alone makes Kvco/f about 20% higher at slow_cold. In the first attempt the input pair's tail also dropped out of saturation at vctrl = 0.55 V, which stretched the lower half of the range.

## Fix

The input tails now carry I_R = I_ctat - 0.4 * I_ptat, which is larger when the transistors are slow and cold, and so lowers the steered share there by about what the ring gains. Kvco/f now stays within +14.2% and -8.5% of typ at every corner, crossing and passive swap that was run. The margin at ss and -40 C is small, and the next step, if one is needed, is a ring whose frequency follows its current more closely (weaker keepers or a larger share of node capacitance in MIM).

## Run

vco_sweep at typ and slow_cold, and its deck in a copy of the slow_cold and fast_hot headers with the passives swapped, for each attempt.
