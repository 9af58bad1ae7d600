# Switch charge on release

## Seen

With the isolating switch in place, lpf_preset gave release_jump_mv of -1.75 at typ, -1.22 at slow_cold and -2.40 at fast_hot.

## Cause

The channel and overlap charge of the 10 um isolating NMOS and the 2 um bypass NMOS go onto the R-C1 node and vctrl when preset falls, about 10 to 14 fC in all.

## Fix

A 5 fF MIM (1.5 x 1.5 um) from presetb to the R-C1 node returns about the same charge as presetb rises. lpf_preset gives -0.04, 0.57 and -0.78 mV.
