# Preset release moved C1 by 4 mV

## Seen

In the first preset, the divider's rail switches (PMOS on presetb, NMOS on preset) fed the R-C1 node directly. lpf_preset at typ gave release_jump_mv of 4.1, and the R-C1 node itself rose by 4.5 mV when preset fell.

## Cause

presetb follows preset by an inverter delay, so for about 85 ps the NMOS leg was already off while the PMOS leg still pulled the node up. With about 285 uA in the divider that puts 24 fC on C1.

## Fix

The divider's midpoint now reaches C1 through a 10 um lvt NMOS gated by preset itself, which opens before either rail switch on the falling edge. The skew then only reaches the isolated midpoint. release_jump_mv dropped to -1.8 mV at typ, which the next note deals with.
