# Linear range short at ff and -40 C

## Seen

sscore_dc run at fast_hot with -40 C and 1.9 V gave linear_ratio 0.95: the transconductor's output stayed within 5% of its tangent only to 0.415 V, against a held peak of 0.437 V. The held waveform there is also 10% asymmetric (sampler_sweep, held_asym_pct 10.3), and the third harmonic is 6.9%. At the three locked corners the ratio is 1.25 to 1.35, and at ss, 85 C and 1.7 V it is 1.5.

## Cause

Cold ff devices give the isolation inverter its highest gm, so the held swing is largest there (K_PD 0.456 V/rad against 0.388 at fast_hot), while the tail current, set by (vdd - Vgs) / 330 kohm, does not grow with it.

## Status

Open, and listed with the other crossings on the pending list. One more tail unit a side (m = 10 against 9) gave linear_ratio 1.0 with Gm 5% higher (136 against 130 uA/V) and about 6 uA more current, which leaves no margin and adds to the power that already misses its share.
