# VCO reference: the slow loop's balance sat far from the fast loop's

## What was seen

In the whole-circuit lock from reset at fast_hot, vctrl kept rising by about 1.3 mV a reference cycle after the period had locked, so the control node never settled within 5 mV. The VCO alone shows the same thing. vco_close_drift holds vctrl at vdd/2 and band code 32, closes the loop at 2.6 us and reads the free-running frequency 40 and 90 reference periods later. Before the fix it read -0.700% at fast_hot and -0.175% at typ, against a limit of 0.05%.

## Cause

We saved the currents into pbias in the same runs. Once cp_en rises, the amplifier's sink (xn1m) and source (xpm) should cancel within a fraction of the 3 nA tails, and they did not:

| Reading, 40 periods after the close | typ | fast_hot |
|---|---|---|
| Sink into xn1m (nA) | 4.30 | 14.2 |
| Source from xpm (nA) | 5.17 | 17.8 |
| Leakage of xoff into pbias (nA) | 0.004 | 0.90 |
| Leakage of each off fast-tail switch, xots1 and xots2 (nA) | 0.03 | 6.8 |
| cs - vref (mV) | -4.3 | -13.5 |

The source exceeded the sink although cs sat below vref, where the amplifier should sink. A DC deck of the output stage alone, at equal branch currents of 3 nA, found the source 34% above the sink at typ, 29% at slow_cold and 76% at fast_hot. The lvt PMOS mirror (xpe, xpm) works near Vgs = 0 at these currents. At fast_hot its own leakage is about 2 nA, and at every corner its diode sits 0.2 V from vdd while xpm sits 0.7 V from it. The lvt NMOS mirrors add about 20% of drain-voltage error. With the fast tails the same stage matches within 1%, because the PMOS diode then runs at the ring copy's density and its voltage tracks pbias (see the note on the amplifier offset).

In weak inversion such an error appears at the input as about 2nV_T times the fraction, whatever the tail current, so the slow loop's balance sat 20 to 50 mV of cs away from the fast loop's, 3 to 8% of ring current. The slow loop settles with a time constant of some 15 us, so right after the switch-over it just walks toward that balance at the net current over the hold capacitance, 4.5 nA over 3.5 pF at fast_hot. At fast_hot xoff added 0.9 nA, and the leaking tail switches tripled the slow tails. Leakage was therefore one part of the fault, the mirror's error at nanoamps the larger one. More tail current (tens of nA) would not have cured it, because the error in volts does not fall with the current, while the loop gets faster and passes more of a reference phase step on to the ring.

## Fix

- xpe and xpm are standard-Vt PMOS, 1.3 and 1.4 um by 1 um. They leak a few pA at fast_hot. The wider xpm makes up for xn2m working at a lower drain voltage than xn1m, and the output stage's DC deck then matches the source to the sink within 1.7% with the fast tails at the three corners. With the slow tails it matches within 3% at typ and fast_hot, and within 3 to 7% at slow_cold, where the error grows as pbias rises from 0.85 to 1.0 V.
- xoff is hvt, 0.42 by 1 um (1 pA at fast_hot instead of 0.9 nA).
- xots1 and xots2 are hvt, 0.84 by 0.5 um, so the slow tails stay near 3.5 nA at fast_hot.

## Run

vco_close_drift's closed run at fast_hot, a hand copy with the pbias currents saved: the frequency change from 40 to 90 periods after the close is +0.015% (from -0.700%), with pbias moving by 0.03 mV, and xn1m and xpm at 5.5 and 5.2 nA. The whole-circuit lock from reset at fast_hot then settled at cycle 143 with a period error of 0.0016%. vco_ref_step reads -1 ps at typ and 0 ps at fast_hot with the loop closed.

The mirror change moved the frequency step at the switch-over (vco_close_step) from +0.023% to +0.276% at typ, against 0.2%, while fast_hot reads +0.004%. The 21 fF on amp_d1 was sized for the lvt mirror's gate charge and has to be sized again for this one, at all three corners.

The capacitor was then sized again at typ only (vco_ref_step through `signoff sim`): 18 fF read +0.174% and 15 fF +0.075%, with the closed-loop step at -4 and -1 ps, and 15 fF was kept. The clean-clone sign-off of commit f20bd3a read the switch-over step within its 0.2% at typ and locked from reset in 144, 144 and 147 cycles at the three corners. slow_cold and fast_hot have no vco_close_step reading at 15 fF.
