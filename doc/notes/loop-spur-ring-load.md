# Reference spur on the schematic core

## Seen

The whole-circuit benches simulate the sampling core from its extracted layout. Run with
the core's schematic instead (`signoff sim signoff/nascent_clock.toml mc --corner CORNER
--schematic`, commit d772cd1, three mismatch samples a corner), every row of mc holds but
the spur:

| Corner | Spur, schematic core (dBc) | Spur, extracted core (dBc) | Residual, schematic core (MHz) |
|---|---|---|---|
| typ | -37.8 to -36.8 | -41.9 to -41.6 | -1.72 to 0.16 |
| slow_cold | -34.5 to -33.9 | -47.9 to -45.5 | -2.23 to 0.65 |
| fast_hot | -40.5 to -39.3 | -41.1 to -40.8 | -3.07 to -1.68 |

The extracted column is the clean-clone `.ci/run` of the same commit. In every run the spur is the timing spur, read
from the 32 MHz tone in the output edges' phase. The spur that vctrl's ripple would make
through Kvco is -50 to -62 dBc on the schematic core.

## Cause

Not found. The schematic core carries no wiring capacitance at all, since the estimated
wire loads left its netlist when the layout arrived, so it is not the circuit that is
built. The extraction adds capacitance on the ring-facing inputs, on the isolation
inverters' input and output nodes and on the hold nodes, and it lowers the detector gain
(0.196 against 0.282 V/rad at typ, see the note on the detector gain lost to the core's
wiring). Either would soften the kick that each sampling edge gives the ring nodes, which
would move the edges once a cycle whatever vctrl does. That is a guess that no run has
tested.

## Fix

None yet. The product's figure is the extracted one, which meets the spur row at every
corner, but its margin (0.8 dB at fast_hot) rests on capacitance that no schematic device
sets. The next step is to remove the extraction's capacitors by group, as for the detector
gain, and read the timing spur, then to set the capacitance that matters with a drawn
device.
