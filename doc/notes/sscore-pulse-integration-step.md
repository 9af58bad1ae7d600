# Charge integration noise in sscore_pulse

## Seen

With a 20 ps largest step the charge steps between the 10 ps offsets came out irregular (0.97, 1.20, 0.95 and 0.99 fC) and moving the pulse 1 ns later changed the charge per radian by 9.4%, although the held voltages were the same to 10 uV.

## Cause

The switch edges draw current spikes of 10 to 35 uA for tens of picoseconds, about as much charge as the signal itself. Where the solver put its points on those spikes changed from cycle to cycle.

## Fix

The two measuring passes ran with a 5 ps largest step. The steps were then even to 1% and q_late_pct fell to under 1%. To cut CI time the passes later moved to 10 ps, where every figure a row reads agreed with the 5 ps runs to within a tenth of its margin at typ and fast_hot (the side-by-side runs are in the document on block bench cost).
