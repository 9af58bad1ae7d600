# Follower too weak for the drawn output node

## Seen

Once the hold feedthrough was cancelled (see the note on hold feedthrough), the charge per pulse on the extracted core came out 10.4% above Gm * K_PD * T_pulse at fast_hot and 9.4% at slow_cold (sscore_pulse, q_error_pct, limit 10). Before the fix the same figure read 1.8% and 2.5%. These first runs added the dummy gates' 3.76 fF as two capacitors to the netlist of an sscore_pulse run, with nothing else changed.

## Cause

This is the charge described in the note on the weak dummy follower. While the output switch is off, the output node is parked on the dummy node, which sits Iout / gm away from vctrl. When the pulse opens, the output node's capacitance hands C_out * Iout / gm to vctrl, in proportion to the signal. The drawn output node carries 20.6 fF of wiring on top of its devices, which the schematic does not have. With the output node's wiring capacitors taken out of the same netlist, the figure fell to 5.1% at fast_hot.

On the drawn core before the fix, the feedthrough ripple happened to offset this excess at the phases the bench uses, so the row looked comfortable.

## Fix

The follower's input pair (xb1, xb2) went from 8 um to 24 um at l = 0.5 um, on the same 19 uA tail, so its gm rises towards the weak-inversion limit without more current. We tried these in the same fast_hot netlist:

| Follower inputs | q_error_pct, fast_hot | Notes |
|---|---|---|
| 8 um / 0.5 um (before) | 10.4 | |
| 16 um / 0.5 um | 8.2 | 6.7 at slow_cold |
| 16 um / 0.35 um | 8.3 | 7.0 at slow_cold |
| 24 um / 0.35 um | 7.1 | 7.4 at typ |
| 24 um / 0.5 um | 6.4 | chosen |
| 16 um / 0.5 um, tail 1.5x | 6.9 | 23 uW more at fast_hot |

With the finished core, sscore_pulse on the extracted core reads q_error_pct 6.9 at typ, 5.2 at slow_cold and 6.6 at fast_hot. Note that the wider xb1 loads vctrl with 23 fF instead of 9 fF (an AC run of the transconductor alone at typ, pulse low), beside the filter's 0.27 pF C2.
