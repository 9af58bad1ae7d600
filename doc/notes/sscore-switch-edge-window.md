# Output switch window at slow_cold

## Seen

With the switches driven straight from pulse, the charge per pulse at slow_cold was 17% below Gm * V_held * T_pulse, against 7% at typ (sscore_pulse, parked-output version).

## Cause

At slow_cold only the lvt NMOS of each switch conducts at mid-rail, and it turns on only when its gate passes vctrl + Vt, about 1.55 V of 1.7 V. On the slow input edge the output switch opened well before the 50% point while the dummy side had not yet closed, and the charge collected on the output node in that gap went to the dummy side.

## Fix

Two minimum inverters inside the transconductor regenerate pulse and its complement with sharp edges. Together with a faster mirror in the same step this brought slow_cold to 11%, and a run with a 3 ns pulse (7.1%) showed that most of the rest still scaled as 1 / T_pulse. The final design, with the dummy node held at vctrl and a 1 um / 2 um output switch, reads 5.7% at slow_cold (q_error_pct).
