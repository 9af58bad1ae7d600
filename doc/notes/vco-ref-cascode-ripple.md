# VCO reference: 32 MHz ripple through the shared cascode bias

## What was seen

The first vco_sweep at typ with the switched-capacitor reference read a 32 MHz ripple of 0.124% on the ring mirror current, six times the 0.02% row. A saved run gave the 32 MHz amplitude node by node: 32 uV on pbias (0.003%), but 5.2 mV on pcas and 4.2 mV on the mirror drain.

## Cause

The two steering cascodes that send the copy current to ca or cb switch their gates between vdd and pcas. Each toggle pulled the gate charge of one cascode (about 15 fF over 1 V) out of pcas, a step of about 20 mV on its 0.8 pF once per reference period. pcas also biased the ring mirror's cascode, so the step reached the ring current through the mirror's drain voltage.

## Fix

The steering drivers got a twin of the cascode bias (pcas_sw, its own diode, sink and 0.2 pF), and pcas now feeds only the ring mirror and tuning cascodes. The sample capacitor also grew from 53 fF to 200 fF, which cut the 3.2 mV injection step on cs. The ripple fell to 0.0067% at typ.

## Run

vco_sweep at typ before and after, and a hand-run copy of its deck that saves pbias, pcas, the mirror drain and cs and takes their 32 MHz amplitude over eight reference periods.
