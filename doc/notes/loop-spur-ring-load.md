# Reference spur from the ring's load

## Seen

mc reads the spur as the worse of two figures, the 32 MHz ripple on vctrl through Kvco
and the 32 MHz tone in the output edges' own timing. On the first drawn core the timing
tone set it everywhere. At ff with low passives, -40 C and 1.7 V (`signoff sim
signoff/nascent_clock.toml mc --corner fast_hot --at temp=-40 --at vdd=1.7 --samples 3`,
commit 4d5a66e, extracted core) it read -38.9 to -36.7 dBc over three mismatch samples,
while the ripple alone gave -68.7 to -48.0 dBc. The row spur_fast_cold was written for that
point and failed there. The schematic core, which carries no wiring, missed the spur row
at every locked corner (-37.8 to -33.9 dBc on commit d772cd1), and the extracted core met
it at fast_hot by 0.8 dB.

## Cause

Each isolation inverter's input capacitance follows its output load through its loop
gain. While the sampler tracked, the inverter drove 2.5 kohm into a hold node of about
100 fF, and while it held, the series node alone, and its loop gain at 384 MHz moved with
that load (about 3 in hold, and a unity-gain frequency near 700 MHz in track, from the
stability bench at typ on the schematic). So each ring node's capacitance stepped at the
reference rate, and the ring's frequency with it (about 0.3%/fF). sscore_load reads the step on the core alone: both cores are driven from the
same ring-like sources, one with ck held high and one with ck held low, and each ring
node's capacitance is the imaginary part of its fundamental admittance at 384 MHz over
omega. On commit 4d5a66e it read, track less hold on vco_p:

| Point | Schematic core (fF) | Extracted core (fF) |
|---|---|---|
| typ | -1.14 | -0.23 |
| slow_cold | -0.79 | +0.41 |
| fast_hot | -1.07 | -0.61 |
| ff, low passives, -40 C, 1.7 V | -1.15 | -0.75 |
| ff, low passives, -40 C, 1.9 V | -1.02 | -0.76 |
| ff, low passives, 85 C, 1.7 V | -1.14 | -0.57 |

The extraction's wiring offset part of the step, and by chance, since the offset changed
sign between typ and slow_cold. The same deck reads a 30 fF and a 30.5 fF capacitor behind
2 kohm 0.500 fF apart, which is the check on the reading.

## Fix

A balance sampler. Each inverter output also drives one side of the sampler again, with
its gates on ckb and ck swapped, so each inverter drives one tracking and one holding
branch in both phases. The balance side copies the sampler side's series resistor,
transmission gate, off gates and two hold halves, and a third 3 x 3 um unit stands for the
transconductor's gate and the tracks on the real hold node. In the schematic that unit
moved the step at fast_hot from -0.045 fF (2 x 2 um) to -0.008 fF (3 x 3 um).

Three things needed mending on the way, each seen in a `signoff sim` run of the extracted
core at the three locked corners:

- The first drawing gave the balance side its own tracks at the foot of the channel. Its
  long stubs coupled its series and hold nodes by 13.1 fF, twice what the sampler side's
  series node sees (3.35 fF to each hold node). Sharing the sampler's tracks beyond their
  ends brought it to 6.7 fF.
- The balance's holding branch loads the inverter while the sampler tracks, and K_PD fell
  to 0.289, 0.197 and 0.347 V/rad (typ, slow_cold, fast_hot), against 0.312, 0.219 and
  0.373 before and a floor of 0.197 at slow_cold. The feedback capacitors went from two
  1.8 um to two 1.6 um units, which gives 0.323, 0.220 and 0.385.
- ck and ckb now carry the same gates, and the longer ck track added load, so the ck skew
  at fast_hot read -21.7 ps against +-20 ps. The ck driver went from 2 um / 4 um to the
  ckb driver's 2.5 um / 5 um, which reads +3.6, +5.5 and -4.9 ps in the clean-clone CI run
  of commit 6e6eda2.

With these, sscore_load reads the step within -0.036 to -0.003 fF on the schematic and
+0.001 to +0.070 fF on the extracted core, over the three corners at -40, 27 and 85 C and
1.7, 1.8 and 1.9 V. In the clean-clone CI run of commit 6e6eda2, mc on the extracted core
read -60.7 to -52.9 dBc at typ, -71.8 to -52.6 dBc at slow_cold, -59.7 to -50.9 dBc at
fast_hot and -53.8 to -47.3 dBc at ff with low passives, -40 C and 1.7 V (spur_fast_cold),
three samples each. On the schematic core (`--schematic`) mc read -63.5 to
-53.8 dBc at typ, -60.1 to -54.8 dBc at slow_cold, -57.1 to -49.3 dBc at fast_hot and -60.9
to -49.8 dBc at ff, -40 C and 1.7 V.

The core grew from 99.7 um to 164.3 um wide (19,582 um2), because the balance sides stand
outboard of the inverters' capacitor stacks.

## Seen on the way

In the first drawing's mc run at ff, -40 C and 1.7 V, one of the three samples slipped
cycles for about 30 reference cycles after open_loop was released (residual -1.5 MHz),
with 100 to 145 mV of ripple inside each cycle, and its last 16 cycles read a period error
of 0.069% and a spur of -33.1 dBc. K_PD was 10% low in that drawing. The mismatch draws
follow the order of the devices, which the balance sampler changed, so no sample of that
run is the same draw as a sample of another netlist, and the slip was not traced further.

With the balance sampler on the ring nodes, the VCO's bit 0 weighs about 0.43 of bit 1 at
slow_cold against about 0.47 before, and the largest band step read at slow_cold rose from
3.53 to 3.88 MHz against the row's 4 MHz (vco_sweep, commits 4d5a66e and 6e6eda2). The bank
itself did not change, and why bit 0's weight follows the core's load was not traced. It was
left as it is, with 0.12 MHz to spare.
