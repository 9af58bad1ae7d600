# Weak dummy follower adds charge

## Seen

With a 3.5 uA follower holding the dummy node, the charge per pulse near the zero crossing was 48% above Gm * V_held * T_pulse (sscore_pulse at typ, charge difference between -20 ps and 0 ps of 3.29 fC against 2.22 fC expected). In the phase sweep the negative half of the held waveform also came out about 22% small at fast_hot (sampler_sweep, held samples from -0.31 V to +0.39 V).

## Cause

While the output switch is off, the transconductor's current flows into the dummy node, and a follower with output conductance g lets that node sit Iout / g away from vctrl. When the pulse connects the output to vctrl, the output node's capacitance (about 20 fF) hands over C_out * Iout / g, which is in proportion to the signal and adds to it. At large signals the output current exceeded the follower's tail, the dummy node ran to a rail, the input device of that side went into triode, and its gate charge pulled the hold cap down until the pulse brought the node back.

## Fix

The follower has a 19 uA tail with 8 um / 0.5 um inputs (about 200 uS), and the dummy switch is a twin of the output switch. The added charge is now 6 to 7% (q_error_pct 7.2, 5.7 and 7.0 at typ, slow_cold and fast_hot), and the pedestal stays under 2.2 fC. Above about 19 uA of output current the follower still lets go. That affects only large phase errors, where it adds charge in the direction of the error, and the end-of-hold waveform keeps some asymmetry (held_asym_pct 5.0% at typ and 8.0% at fast_hot).
