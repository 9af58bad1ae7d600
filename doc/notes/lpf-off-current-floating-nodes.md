# Off current read from a transient window

## Seen

lpf_preset first took off_current_na as the mean supply current 100 to 200 ns after release. It read -0.73 nA at fast_hot, which meets the limit only by being negative. Taken as an rms over the same window it read 74 nA at typ and 186 nA at fast_hot.

## Cause

Once the divider switches open, their internal nodes float. presetb kicks them about 160 mV above vdd through the PMOS switch's overlap capacitance, and they relax through junction leakage over microseconds. The supply current in any short window is that charge flowing back, not the divider's leakage.

## Fix

The testbench now reads the supply current from an operating point with preset low, after the transient. It gives 0.007, 0.003 and 0.21 nA at typ, slow_cold and fast_hot.
