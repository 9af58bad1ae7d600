# Sampling core (sscore)

The sampling core is the phase detector and charge pump of the loop. Two isolation inverters buffer the ring nodes vco_p and vco_n, a differential track-and-hold samples their outputs at each rising reference edge, and a degenerated transconductor turns the held differential voltage into current, which a short pulse lets into vctrl. At lock the sample sits on a zero crossing of the held waveform, so the held voltage is the phase error times the detector gain K_PD. The block has 28 MOSFET instances (49 devices counting m copies): 4 in the isolation inverters, 4 in the sampler and 20 in the transconductor.

The architecture plan asked for about 1.4 V of held swing with Gm = 25 uA/V. At slow_cold that swing takes the transconductor's gates to 0.08 V and 1.48 V, and no degenerated pair stays linear there, so we held the swing near 0.3 V peak differential and raised Gm to about 100 uA/V. The product K_PD * Gm * T_pulse, the charge per radian, stays at the plan's 45 fC/rad at typ.

## Design

### Isolation inverters (isoinv)

Each inverter is an lvt pair (1.7 um / 0.15 um NMOS, 2.8 um / 0.35 um PMOS) with capacitive feedback. The ring node drives the inverter's input through 38 kohm and a 9.2 fF MIM (one 2 x 2 um unit), and two such units plus a 100 kohm res_high_po feed back from the output. The resistor sets the bias at the trip point (0.83 V at typ), and the capacitor ratio sets the gain near 1/2 whatever the MIM corner. The loop gain at 384 MHz is only about 1.6, so the closed-loop gain (about 0.21 at typ) still follows the inverter's gm in part. The 38 kohm and 9.2 fF put a pole near 450 MHz, which cuts the ring's third harmonic by half before the sampler cuts it again. The two inverters draw 94 uA each at typ (0.34 mW together).

The input branch also isolates the ring: a ring node sees 9.2 fF through 38 kohm, and the sampler's kickback barely reaches it. The self-bias loop runs from out through the 100 kohm and the feedback capacitor to the input node x, which is where a loop-gain run breaks it.

### Sampler

Each side is a 3.0 kohm res_high_po in series with a transmission gate (8 um lvt NMOS and PMOS) into a 102 fF hold cap (7 x 7 um MIM, the pair drawn common-centroid). The track time constant is about 0.5 ns, so at 384 MHz the sampler passes 0.64 of its input with a 50 degree lag, and the third harmonic relative to the fundamental drops to 0.42 of its input value. The gates are wide because the hold caps sit near 0.8 V, where at slow_cold only the lvt NMOS conducts, and a 3 um gate let the time constant grow to 0.8 ns there (see the note on the sampler gate width). With the input pole, the held amplitude goes roughly as 1 / (R * C) of the kit's resistor and MIM, as the pulse width does.

ck high is track (NMOS gates on ck, PMOS gates on ckb). The hold common mode is 0.80 V at typ and 0.78 V at slow_cold, a little under the inverters' trip point because of the gates' charge injection.

### Transconductor (tiacp)

The lvt input pair (12 um / 0.5 um, drawn interdigitated) has split tails of 28 uA a side at typ, and a 14.7 kohm res_high_po between the two sources. The resistor carries no DC current, which is what leaves the low-side tail sink its headroom at slow_cold. Gm is 102 uA/V at typ, of which the resistor sets about three quarters, so Gm times the filter resistor stays within about 6% over the corners. The tails mirror a (vdd - Vgs) / 330 kohm bias of 3.3 uA, so the tail is 46 uA at slow_cold and 70 uA at fast_hot. The tail is about twice the 30 uA of output current at the held peak, which keeps the output within 5% of the small-signal fit past the held peak. A 12 um / 2 um lvt PMOS mirror makes the output single-ended. Its long channel keeps the output conductance low across the vctrl window.

Two minimum inverters regenerate pulse and its complement. The output switch (1 um lvt NMOS, 2 um lvt PMOS) connects the output to vctrl while pulse is high, and its twin connects the output to a dummy node otherwise. A five-transistor follower with a 19 uA tail holds the dummy node at vctrl, and a 102 fF MIM on that node absorbs the 384 MHz output current while the caps track. Because the output node stays within Iout / 200 uS of vctrl for output currents inside the follower's 19 uA, the pulse delivers Gm * V_held * T_pulse plus about 7% (q_error_pct), and the charge at zero phase error is under 2.2 fC.

Here is the charge budget at typ, with the figures from the schematic runs below.

| Quantity | Value |
|---|---|
| Held peak, differential | 0.30 V |
| K_PD at the zero crossing | 0.28 V/rad |
| Gm | 102 uA/V |
| T_pulse (testbench) | 1.52 ns |
| Charge per radian, K_PD * Gm * T_pulse | 43.6 fC/rad |
| Charge per radian, measured | 46.7 fC/rad |

### Headroom at slow_cold

At 1.7 V and -40 C the held peak is 0.20 V, so the gates stay within 0.78 +- 0.10 V. The lvt pair needs 0.65 V of gate-source voltage there, and the sources sit at 0.13 V with no input. At the held peak the low side's source falls to 75 mV, and at 1.5 times the peak to 60 mV. The tail sinks are in weak inversion, where about four thermal voltages (80 mV at -40 C) keep them saturated, so this is the tightest point of the block, and sscore_dc still finds the current within 5% of the tangent out to 1.5 times the held peak. On the drain side the mirror diode sits at 0.63 to 0.87 V and the output at 0.51 to 0.60 V with vctrl = 0.55 V, which leaves the input devices at least 0.27 V of drain-source voltage. These node voltages come from an operating-point run with the hold caps forced. The note on slow_cold headroom shows the same transconductor with the plan's 1.4 V swing.

### Over the corners

The held swing moves more than R * C alone, because the inverter's loop gain follows its gm and the drive follows vdd: K_PD is 0.65x of typ at slow_cold and 1.39x at fast_hot. The reference buffer's pulse width is 1.23x and 0.87x of typ at those corners (the reference buffer's block description, Results), so the charge per radian with its pulses is 0.78x and 1.32x of typ, and with the filter resistor's own spread (1.10x and 0.88x) the loop-gain factor of this block is about 0.85x and 1.16x. The kpd rows allow 0.75x to 1.5x of the loop gain at each corner, with the other blocks' factors at their nominal values.

### Known limits

- The real ring's nodes swing from 0 to 0.89 V (0.95 V at slow_cold, 0.84 V at fast_hot), not rail to rail, which halves K_PD in the loop (0.139 V/rad at typ). Doubling the input capacitor and halving the input resistor restores it (0.261 V/rad). This is open, because it depends on how the ring's outputs end up (see the note on the real ring's swing).
- Above about 19 uA of output current the follower can no longer hold the dummy node. This happens only for phase errors beyond about 0.65 rad. The output node then runs towards a rail, the pulse adds that node's charge in the direction of the error, and the input device's gate charge pulls its hold cap until the pulse restores it. The end-of-hold waveform keeps an even-order asymmetry of 5% at typ and 8% at fast_hot (held_asym_pct).
- The block draws 0.48 mW at typ, against 0.45 mW for these two lines of the plan's power budget. The isolation inverters are within their 0.35 mW (0.34 mW), and the transconductor takes 0.14 mW (57 uA of tail for linearity, 19 uA for the follower, 3.3 uA of bias) against about 0.10 mW.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vco_p, vco_n | in | ring nodes, through 38 kohm and 9.2 fF each |
| ck | in | high while tracking; two 8 um / 0.15 um NMOS gates, about 25 fF |
| ckb | in | complement of ck; two 8 um / 0.35 um PMOS gates, about 50 fF |
| pulse | in | active high, about 1.5 ns, 4 to 6 ns into the hold; one minimum inverter of load |
| vctrl | out | loop filter node, 0.55 to 1.15 V |

Charge flows into vctrl when v(holdp) > v(holdn), and the held difference falls as the VCO phase at the sampling instant advances past the zero crossing the benches use. With a positive Kvco that crossing is the one the loop locks on.

## Results

All figures come from the schematic, at the three corners, from the testbenches below run with `signoff sim`. The drive is a trapezoid between 0 and vdd with 0.4 ns 10-90 ramps through 3 kohm for each ring node, ck and ckb come from two sky130_fd_sc_hd__inv_2, and pulse from a sky130_fd_sc_hd__buf_2, 5 ns into the hold. Every external net carries its wire capacitance (6 fF for the ring nodes and vctrl, 11 fF for the clocks and pulse).

| Figure | Testbench | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| kpd_v_per_rad | sampler_sweep | per corner, see below | 0.282 | 0.185 | 0.390 |
| h3_pct | sampler_sweep | at most 10 | 1.21 | 1.88 | 3.77 |
| held_peak_v | sampler_sweep | | 0.303 | 0.202 | 0.397 |
| linear_rad | sampler_sweep | | 6.28 | 6.28 | 6.28 |
| held_asym_pct | sampler_sweep | | 5.0 | 0.72 | 8.0 |
| hold_cm_v | sscore_dc | | 0.797 | 0.782 | 0.801 |
| gm_ua_per_v | sscore_dc | | 102.2 | 98.4 | 112.6 |
| gm_spread_pct | sscore_dc | | 2.1 | 3.0 | 1.4 |
| linear_range_v | sscore_dc | | 0.424 | 0.303 | 0.457 |
| linear_ratio | sscore_dc | at least 1 | 1.40 | 1.50 | 1.15 |
| q_m20_fc, q_m10_fc, q_0_fc, q_p10_fc, q_p20_fc | sscore_pulse | | 2.60, 1.46, 0.33, -0.79, -1.91 | 0.78, 0.06, -0.65, -1.36, -2.08 | 4.62, 2.89, 1.19, -0.49, -2.17 |
| q_per_rad_fc | sscore_pulse | | -46.7 | -29.6 | -70.4 |
| q_pedestal_fc | sscore_pulse | | 0.87 | -0.33 | 2.17 |
| static_offset_ps | sscore_pulse | | 7.7 | -4.6 | 12.8 |
| q_error_pct | sscore_pulse | at most 10 | 7.2 | 5.7 | 7.0 |
| q_late_pct | sscore_pulse | at most 5 | 0.78 | 0.58 | 0.66 |
| power_mw | sscore_pulse | at most 0.45 at typ | 0.482 | 0.240 | 0.784 |

The kpd windows are 0.22 to 0.43 V/rad at typ, 0.176 to 0.353 V/rad at slow_cold and 0.25 to 0.50 V/rad at fast_hot. Each is 0.75 to 1.5 of 0.29 V/rad divided by that corner's pulse width against typ (1.23 and 0.87), and they need revisiting if the reference buffer's width moves. power_mw misses its row at typ (0.482 against 0.45), as described above.

An operating-point run in track mode gave these currents.

| Current | typ | slow_cold | fast_hot |
|---|---|---|---|
| Isolation inverters, both (uA) | 189 | 75 | 318 |
| Transconductor tail, both sides (uA) | 57 | 46 | 70 |
| Follower tail (uA) | 19 | 16 | 24 |
| Bias (uA) | 3.3 | 2.8 | 4.1 |

### Testbenches

sampler_sweep runs the ring drive at 384 MHz + 32 MHz / 16, so each reference cycle samples 1/16 of a VCO period later. It reads the held differential voltage 0.2 ns before each track starts, over 16 cycles after two warm-up cycles, and fits a Fourier series to the seventh harmonic. kpd_v_per_rad is the mean slope at the two zero crossings, h3_pct is the third harmonic against the fundamental, held_peak_v is the largest magnitude of the series, and linear_rad is the phase range around the crossings where the waveform stays within 10% of the fundamental's amplitude from its sine fit (2 pi means everywhere). held_asym_pct is |max + min| / (max - min) of the 16 samples. It takes 13 to 24 CPU seconds a corner.

sscore_dc first runs the same sweep for the held peak and the hold common mode. It then holds ck low and pulse high and forces the hold caps through resistors that stay at 1 Tohm during the transient. At vctrl = 0.55, 0.85 and 1.15 V it sweeps the differential input over +-1.5 times the held peak in 61 points. gm_ua_per_v is the slope at zero with vctrl = 0.85 V, and linear_range_v is the smallest, over the three levels, of the largest input for which the output current stays within 5% of the tangent at zero on both sides. The range is capped at 1.5 times the held peak, so linear_ratio = 1.5 means the whole sweep passed. It takes 15 to 23 CPU seconds a corner.

sscore_pulse holds vctrl with a source and integrates its current from 1 ns before to 3 ns after each pulse. A 16-phase sweep first finds the falling zero crossing. Two runs at 384 MHz plus 122.9 kHz then step the sampling instant by 10 ps a cycle from -20 ps to +20 ps around it, with the pulse 5 ns and then 6 ns into the hold, at a 5 ps largest step. Closing the hold caps onto forced sources gives the DC Gm of the same core. q_error_pct compares each offset's charge, less that at zero offset, with Gm times the held voltage's change times the pulse width at vdd/2, and takes the worst of the four. The charge at zero offset, less Gm * V_held * T_pulse, is q_pedestal_fc, and static_offset_ps is the phase at which the loop cancels it. q_late_pct is the change in charge per radian when the pulse starts 1 ns later. power_mw is the core's own supply current over one reference cycle, near lock, times vdd. It takes 51 to 80 CPU seconds a corner.

### Other runs

These ran once during design and are not part of CI.

| Run | typ | slow_cold | fast_hot |
|---|---|---|---|
| Ripple on a 37 kohm, 5.4 pF and 0.27 pF filter at the static offset, 32 MHz fundamental (mV) | 0.57 | 0.43 | 0.84 |
| Same, peak-to-peak within a cycle (mV) | 5.7 | 2.1 | 12.3 |
| Real ring, band code 32, vctrl = vdd/2: ring frequency (MHz) | 375.6 | 357.1 | 379.5 |
| Real ring: K_PD (V/rad) | 0.139 | 0.115 | 0.163 |
| Real ring: third harmonic (%) | 4.4 | 4.2 | 4.5 |
| Real ring with the input capacitor doubled and 19 kohm: K_PD (V/rad), third harmonic (%) | 0.261, 2.8 | | |

The ripple runs read the fundamental over one reference cycle after removing the slow drift. The real-ring runs read 42 samples against the ring's own zero crossings and fit five harmonics by least squares.

Not run yet: mismatch samples, the corner crossings (ss at 85 C, ff at -40 C and at 1.7 V), the extracted layout, and the .noise estimates of kT/C and transconductor noise. The project's stability and startup benches judge the isolation inverter's loop and its start-up.
