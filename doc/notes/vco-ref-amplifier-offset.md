# VCO reference: loop amplifier offset that moved with the corner

## What was seen

At balance the sampled capacitor voltage cs should equal vref. It sat 26 mV above vref at typ, 44 mV below at ss and -40 C, and 72 mV above at ff and 85 C. That is -8% to +12% of V_ref, all of it in the ring current, and it moved the code-0 frequency the wrong way at both ends.

## Cause

The loop amplifier is heavily degenerated (about 4 uS from 11 uA tails), so any current imbalance at its output appears at its input divided by that small Gm. Its 1 um NMOS mirrors had their diodes near 0.5 V while the outputs sat at pbias (0.8 to 1.4 V over the corners), and the channel-length modulation of that difference was a few percent of the tail current.

## Fix

The NMOS mirrors went to l = 4 um and the load was made symmetrical, so that both NMOS mirror outputs sit one PMOS gate-source voltage below vdd: the PMOS mirror diode runs at the same current density as the ring copy, so its voltage tracks pbias. Smaller tails (2.2 uA a side, see the note on the reference settling) also shrink whatever imbalance is left. At balance cs now sits within 5 mV of vref (-1.6 mV at typ, -4.5 mV at slow_cold, +1.7 mV at fast_hot), under 1% of V_ref.

## Run

A hand-run VCO deck with an ideal buffered 32 MHz clock, reading vref and cs at typ, slow_cold, fast_hot and their crossings, and after the fix a hand-run deck of the reference with the 42-unit ring mirror into 0.9 V at the three corners.
