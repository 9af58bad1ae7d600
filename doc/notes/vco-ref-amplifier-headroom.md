# VCO reference: loop amplifier tails in triode at V_ref 0.6 V

## What was seen

With V_ref lowered from 0.93 V to 0.63 V, the reference loop no longer settled. The ring current swung between 145 and 280 uA with a period of about four reference cycles and never damped out. At 0.93 V the same loop had settled in about 30 cycles, overdamped.

## Cause

The loop amplifier was an lvt NMOS pair with split tails and a 250 kohm degeneration resistor between the sources. At V_ref = 0.63 V the sources sat near 0.15 V, so the tail sinks left saturation and acted as resistors to vss. The input side then behaved as a source follower into that resistance, and the transconductance rose about tenfold (a 0.15 V input step moved 6 uA instead of 0.6 uA), which put the loop gain per cycle well above 1.

## Fix

The pair became PMOS with tails from vdd, with a symmetrical load of long NMOS mirrors and a PMOS mirror onto the held gate. Its output now swings from about 0.2 V to vdd - 0.2 V, which covers pbias from 0.8 V (ss, cold) to 1.4 V (ff, hot). The tails and the degeneration were later changed again for start-up (see the note on the reference settling).

## Run

A hand-run deck of the reference alone (bias, switched-capacitor loop and a 32-unit ring mirror into 0.9 V) at typ, from a supply ramp, reading the ring current over each reference period.
