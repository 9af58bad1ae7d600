# Charge integration noise in sscore_pulse

## Seen

With a 20 ps largest step the charge steps between the 10 ps offsets came out irregular (0.97, 1.20, 0.95 and 0.99 fC) and moving the pulse 1 ns later changed the charge per radian by 9.4%, although the held voltages were the same to 10 uV.

## Cause

The switch edges draw current spikes of 10 to 35 uA for tens of picoseconds, about as much charge as the signal itself. Where the solver put its points on those spikes changed from cycle to cycle.

## Fix

The two measuring passes run with a 5 ps largest step. The steps are now even to 1% and q_late_pct fell to under 1%. The bench takes 51 to 80 CPU seconds a corner.
