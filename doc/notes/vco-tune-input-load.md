# VCO tuning cell: a shorter input pair starves its tails

## What was seen

The tuning cell's input pair (w = 80 um, l = 0.5 um) puts its gate on vctrl, which is the loop filter's node, and its gate area is about 0.34 pF. A pair of w = 30 um, l = 0.18 um (the same W/L, a seventh of the area) read Kvco = 91 MHz/V and Kvco/f = 0.238/V at slow_cold transistors with low passives, with 17 MHz of range up and 38 MHz down from vdd/2, against 69 MHz/V and 0.180/V with the long pair.

## Cause

The short lvt device has a higher threshold (the kit's halo implants raise it at short lengths), so at vctrl = 0.55 V, ss and -40 C its sources sit at 18 mV, and the 7.7 uA tails leave saturation. The split then no longer follows (vctrl - vmid) / (R_d * I_R), and the low half of the range is stretched. A DC run of the cell alone at ss, -40 C and low passives put the sources at 50 mV with the long pair, 39 mV at w = 56 um, l = 0.35 um and 18 mV at w = 30 um, l = 0.18 um.

## Fix

The long pair stays. The same run gave the load it actually puts on vctrl: 80 to 124 fF over vctrl = 0.55 to 1.15 V, not its 0.34 pF of gate area, because the sources follow the gates through the degeneration and the pair is in weak inversion. The 0.35 um pair would have cut that to 45 to 82 fF for 11 mV less headroom. A smaller load needs a lower tail current or another input stage, which we have not tried.

## Run

vco_sweep by hand at slow_cold transistors with low passives, and an AC and DC run of vco_bias and three copies of vco_tune with pbias, pcas and the rail held by sources, at ss, -40 C, 1.7 V and low passives.
