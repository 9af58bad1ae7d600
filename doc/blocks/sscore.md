# Sampling core (sscore)

The sampling core is the phase detector and charge pump of the loop. Two isolation inverters buffer the ring nodes vco_p and vco_n, a differential track-and-hold samples their outputs at each rising reference edge, and a degenerated transconductor turns the held differential voltage into current, which a short pulse lets into vctrl. At lock the sample sits on a zero crossing of the held waveform, so the held voltage is the phase error times the detector gain K_PD. A balance sampler, a copy of one sampler side on each inverter output clocked in anti-phase, keeps the ring's load the same in track and hold. The block has 40 MOSFET instances (61 devices counting m copies): 4 in the isolation inverters, 8 in the sampler, 8 in the balance sampler and 20 in the transconductor.

The architecture plan asked for about 1.4 V of held swing with Gm = 25 uA/V. At slow_cold that swing takes the transconductor's gates to 0.08 V and 1.48 V, and no degenerated pair stays linear there, so we held the swing near 0.3 V peak differential and raised Gm to about 100 uA/V. The product K_PD * Gm * T_pulse, the charge per radian, is close to the plan's 47 fC/rad at typ with the reference buffer's own pulse (48 fC/rad by the product, 51.7 fC/rad measured).

## Design

### Isolation inverters (isoinv)

Each inverter is an lvt pair (1.7 um / 0.15 um NMOS, 2.8 um / 0.35 um PMOS) with capacitive feedback. The ring node drives the inverter's input through 15 kohm and 18.5 fF of MIM (two 2 x 2 um units), and two 1.6 x 1.6 um units (12.3 fF) plus a 100 kohm res_high_po feed back from the output. The drawing adds about 2 fF from the gate to the output, so the inverter sees about 14.5 fF in feedback against the input's 18.5 fF. The resistor sets the bias at the trip point (0.83 V at typ), and the capacitor ratio sets the gain a little above 1 whatever the MIM corner. The extra gain makes up for the balance sampler's load (see below). The ring's nodes swing only from 0 V to the ring's own rail (0.89 V at typ, 0.95 V at slow_cold and 0.84 V at fast_hot), so a gain of 1 gives the inverter output the same swing as the first cut's gain of 1/2 did from a full-swing drive. With a tracking branch always on its output, the loop gain at 384 MHz is about 0.9, so the closed-loop gain follows the inverter's gm in part. The 15 kohm and 18.5 fF put a pole near 570 MHz, which cuts the ring's third harmonic before the sampler cuts it again. The two inverters draw 94 uA each at typ (0.34 mW together).

The input branch also isolates the ring: a ring node sees 18.5 fF through 15 kohm, and the sampler's kickback barely reaches it. Note that the extra unit loads the ring node, and a development run with the real VCO showed the ring 1.5% slower for it (see the note on the real ring's swing).

The self-bias loop runs from out through the 100 kohm and the feedback capacitor to the gate. The subcircuit has the gate and the far end of the feedback network as two ports (gate and feedback), and sscore joins them (nodes biasp and biasn). The stability bench builds the core from the block files and splits that port for its loop-gain run, so it keeps working when the whole-circuit benches take the extracted core.

### Sampler

Each side is a 2.5 kohm res_high_po in series with a transmission gate (8 um lvt NMOS and PMOS) into a hold cap drawn as two 3 x 3 um MIM halves (about 40 fF, the pair drawn common-centroid). The drawn tracks, both gates on the node and the transconductor's input bring each hold node to about 100 fF in hold. The resistor and the hold node set the track bandwidth, which filters the inverter's output towards a sine and sets K_PD. The gates are wide because the hold caps sit near 0.8 V, where at slow_cold only the lvt NMOS conducts, and a 3 um gate let the on-resistance grow to 2.5 kohm there (see the note on the sampler gate width). About half of each hold node is now wiring, which does not follow the MIM corner, so the held amplitude tracks the pulse width's R * C only in part. The loop-gain rows at the crossings hold it.

While the gate is off, the series node (ap, an) keeps following its inverter through the resistor, and the drawn gate couples it to its own hold node by about 3.3 fF. The two series nodes move in opposite directions, so on the first drawn core this put a differential ripple of +-15 mV at the ring frequency on the held voltage, and the charge per radian depended on when the pulse came. Each side therefore also has a dummy gate of the same size and drawing, always off (NMOS gate on vss, PMOS gate on vdd), from its series node to the other hold node (xdnp and xdpp from ap to outn, xdnn and xdpn from an to outp). Each hold node then sees the same coupling from both series nodes, and the differential part cancels to about 1% (see the note on hold feedthrough).

ck high is track (NMOS gates on ck, PMOS gates on ckb). The hold common mode is 0.80 V at typ and 0.77 V at slow_cold, a little under the inverters' trip point because of the gates' charge injection.

### Balance sampler

An isolation inverter's input capacitance follows its output load through its loop gain. With the sampler alone on its output, the inverter drove 2.5 kohm into a hold node of about 100 fF while the sampler tracked and the series node alone while it held, and its loop gain at 384 MHz moved with that load (about 3 in hold, and a unity-gain frequency near 700 MHz in track, from the stability bench at typ on the schematic). Each ring node's capacitance then stepped by about 1 fF at the reference rate, which frequency-modulates the ring by about 0.3%/fF and puts a 32 MHz tone on the output edges. On the first drawn core this tone set the reference spur, and it missed -40 dBc at ff, -40 C and 1.7 V (see the note on the spur from the ring's load).

The balance sampler removes the step. Each inverter output also drives one side of the sampler again (subcircuit balance in sampler.spice), with its gates on ckb and ck swapped, so it holds while the sampler tracks and tracks while it holds. Each inverter therefore drives one tracking branch and one holding branch in both phases. The balance side has the same series resistor, transmission gate, off gates and two 3 x 3 um hold halves as a sampler side, and a third 3 x 3 um unit that stands for the transconductor's gate and the tracks on the real hold node. Its off gates join its series node to its own hold node, because no feedthrough needs cancelling there. The balance hold nodes go nowhere else.

sscore_load reads the track-minus-hold capacitance of each ring node at 384 MHz. It must stay within 0.13 fF at every corner and at -40, 27 and 85 C with 1.7, 1.8 and 1.9 V, which keeps that tone under about -54 dBc (scaled from the first drawn core, whose -0.61 fF at fast_hot gave -41 dBc). The balance's holding branch loads the inverter while the sampler tracks, which cost 10% of K_PD at slow_cold with the first feedback capacitors (1.8 um units). The smaller feedback capacitors above restore it.

### Transconductor (tiacp)

The lvt input pair (12 um / 0.5 um, drawn interdigitated) has split tails of 28 uA a side at typ, and a 14.7 kohm res_high_po between the two sources. The resistor carries no DC current, which is what leaves the low-side tail sink its headroom at slow_cold. Gm is 103 uA/V at typ, of which the resistor sets about three quarters, so Gm times the filter resistor stays within about 6% over the corners. The tails mirror a (vdd - Vgs) / 330 kohm bias of 3.3 uA, so the tail is 46 uA at slow_cold and 70 uA at fast_hot. The tail is about twice the 30 uA of output current at the held peak, which keeps the output within 5% of the small-signal fit past the held peak. A 12 um / 2 um lvt PMOS mirror makes the output single-ended. Its long channel keeps the output conductance low across the vctrl window.

Two minimum inverters regenerate pulse and its complement. The output switch (1 um lvt NMOS, 2 um lvt PMOS) connects the output to vctrl while pulse is high, and its twin connects the output to a dummy node otherwise. A five-transistor follower with a 19 uA tail holds the dummy node at vctrl, and a 102 fF MIM on that node absorbs the 384 MHz output current while the caps track. The parked output sits Iout / gm away from vctrl, and when the pulse opens the output node hands that charge to vctrl. The drawing adds about 20 fF to the output node, so the follower's inputs are 24 um / 0.5 um, near weak inversion on the same tail. The pulse then delivers Gm * V_held * T_pulse plus 5 to 7% (q_error_pct), and the pedestal at zero phase error is under 3.5 fC (see the note on the follower and the drawn output node).

Here is the charge budget at typ, with the figures from the extracted core's runs below.

| Quantity | Value |
|---|---|
| Held peak, differential | 0.35 V |
| K_PD at the zero crossing | 0.32 V/rad |
| Gm | 103 uA/V |
| T_pulse (sscore_pulse's own buffer) | 1.51 ns |
| Charge per radian, K_PD * Gm * T_pulse | 50.1 fC/rad |
| Charge per radian, measured in sscore_pulse | 53.7 fC/rad |
| Charge per radian with the reference buffer's 1.45 ns pulse, measured in pulse_crossing | 51.7 fC/rad |

### Headroom at slow_cold

At 1.7 V and -40 C the held peak is 0.24 V, so the gates stay within 0.77 +- 0.12 V. The lvt pair needs about 0.65 V of gate-source voltage there, and the sources sit near 0.13 V with no input, so the low side's source comes within a few tens of mV of ground at the held peak. The tail sinks are in weak inversion, where about four thermal voltages (80 mV at -40 C) keep them saturated, which makes this the tightest point of the block. sscore_dc finds the current within 5% of the tangent out to 1.05 times the held peak. Note that this range depends on the hold common mode: 11 mV less (2.6 um hold halves, where the gates' charge injection lands on less capacitance) cut it to 1.05 times. The note on slow_cold headroom shows the same transconductor with the plan's 1.4 V swing.

### Over the corners

Gm * R tracks the filter because both are res_high_po, and Kvco / f is held by the VCO, so this block's share of the loop gain is K_PD * T_pulse. Its nominal is the plan's 47 fC/rad at Gm = 100 uA/V, which is 0.47 V ns/rad. The held swing moves more than R * C alone, because the inverter's loop gain follows its gm, the drive follows vdd and half of each hold node is wiring: K_PD is 0.68x of typ at slow_cold and 1.19x at fast_hot. The reference buffer's pulse is 1.45 ns at typ, 1.79 ns at slow_cold and 1.27 ns at fast_hot, so K_PD * T_pulse is 1.00, 0.84 and 1.04 of nominal.

Each corner's kpd row allows 0.75 to 1.5 of 0.47 V ns/rad divided by that corner's pulse width, which gives these windows (K_PD from sampler_sweep on the extracted core).

| Corner | Pulse width (ns) | K_PD window (V/rad) | K_PD (V/rad) | Loop-gain factor |
|---|---|---|---|---|
| typ | 1.45 | 0.243 to 0.486 | 0.323 | 1.00 |
| slow_cold | 1.79 | 0.197 to 0.393 | 0.220 | 0.84 |
| fast_hot | 1.27 | 0.278 to 0.557 | 0.385 | 1.04 |

The windows need revisiting if the reference buffer's width moves. At the crossings of process with temperature and supply the same factor is read directly, as the charge per radian over Gm with the reference buffer's own pulse (pulse_crossing, loop_gain_factor), and a row holds it within 0.75 to 1.5.

### Known limits

- The VCO's rail is not settled yet, so sampler_sweep also reads K_PD with 0.8 and 1.0 V of ring swing. K_PD goes nearly in proportion to the swing. With 0.8 V at slow_cold it reads 0.197 V/rad, at the floor of that corner's window, but the ring's rail is highest at slow_cold.
- Above about 19 uA of output current the follower can no longer hold the dummy node. This happens only for phase errors beyond about 0.6 rad. The output node then runs towards a rail, the pulse adds that node's charge in the direction of the error, and the input device's gate charge pulls its hold cap until the pulse restores it. The end-of-hold waveform keeps an even-order asymmetry of 5.4% at typ and 7.9% at fast_hot (held_asym_pct).
- At the crossings with 1.7 V, and at ff, -40 C and 1.9 V, the transconductor's 5% range ends short of the held peak (sscore_dc, linear_ratio, 0.55 to 0.95 on the extracted core, see the document on corner crossings). On an earlier schematic one more tail unit a side (m = 10 against 9) brought the ff, -40 C, 1.9 V point to exactly 1.0 with Gm 5% higher, which is no margin, so it is left open on the pending list with the other crossings.
- The block draws 0.49 mW at typ, against 0.45 mW for these two lines of the plan's power budget. The isolation inverters are within their 0.35 mW (0.34 mW), and the transconductor takes 0.14 mW (57 uA of tail for linearity, 19 uA for the follower, 3.3 uA of bias) against about 0.10 mW.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vco_p, vco_n | in | ring nodes, 0 V to the ring's rail, through 15 kohm and 18.5 fF each |
| ck | in | high while tracking; two 8 um / 0.15 um NMOS gates of the sampler and two 8 um / 0.35 um PMOS gates of the balance sampler |
| ckb | in | complement of ck; the same four gates, NMOS and PMOS exchanged |
| pulse | in | active high, about 1.5 ns, 4 to 6 ns into the hold; one minimum inverter of load |
| vctrl | out | loop filter node, 0.55 to 1.15 V; the follower's gate loads it with about 23 fF |

Charge flows into vctrl when v(holdp) > v(holdn), and the held difference falls as the VCO phase at the sampling instant advances past the zero crossing the benches use. With a positive Kvco that crossing is the one the loop locks on.

## Results

All figures come from the extracted core (capacitance only), from the testbenches below run with `signoff sim signoff/nascent_clock.toml BENCH --corner CORNER` with the core's layout set, as CI runs them. The stability and startup benches are the exception: they build the core from the block files, so they simulate the schematic. Each ring node is driven by a trapezoid from 0 to 0.9 V with 0.35 ns ramps through 2 kohm, which rises from 0.2 to 0.6 V in about 160 ps like the ring. ck and ckb come from two sky130_fd_sc_hd__inv_2 and pulse from a sky130_fd_sc_hd__buf_2, 5 ns into the hold. Every external net carries its wire capacitance (6 fF for the ring nodes and vctrl, 11 fF for the clocks and pulse). The schematic alone reads far higher, because the sizes count the drawn wiring (see the layout's description).

| Figure | Testbench | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| kpd_v_per_rad (0.9 V swing) | sampler_sweep | per corner, see above | 0.323 | 0.220 | 0.385 |
| kpd_0v8_v_per_rad (0.8 V swing) | sampler_sweep | | 0.289 | 0.197 | 0.347 |
| kpd_1v0_v_per_rad (1.0 V swing) | sampler_sweep | | 0.352 | 0.243 | 0.430 |
| h3_pct | sampler_sweep | at most 10 | 0.82 | 2.23 | 3.19 |
| held_peak_v | sampler_sweep | | 0.348 | 0.239 | 0.408 |
| linear_rad | sampler_sweep | | 6.28 | 6.28 | 6.28 |
| held_asym_pct | sampler_sweep | | 5.4 | 1.0 | 7.9 |
| hold_cm_v | sscore_dc | | 0.796 | 0.768 | 0.808 |
| gm_ua_per_v | sscore_dc | | 103.3 | 105.6 | 112.7 |
| gm_spread_pct | sscore_dc | | 2.4 | 3.6 | 1.7 |
| linear_range_v | sscore_dc | | 0.383 | 0.251 | 0.449 |
| linear_ratio | sscore_dc | at least 1 | 1.10 | 1.05 | 1.10 |
| q_m20_fc, q_m10_fc, q_0_fc, q_p10_fc, q_p20_fc | sscore_pulse | | 3.86, 2.55, 1.26, -0.03, -1.32 | 1.73, 0.83, -0.06, -0.96, -1.87 | 6.08, 4.37, 2.68, 1.00, -0.67 |
| q_per_rad_fc | sscore_pulse | | -53.7 | -37.3 | -69.9 |
| q_pedestal_fc | sscore_pulse | | 2.02 | 0.63 | 3.47 |
| static_offset_ps | sscore_pulse | | 15.6 | 7.0 | 20.5 |
| q_error_pct | sscore_pulse | at most 10 | 7.4 | 5.4 | 7.0 |
| q_late_pct | sscore_pulse | at most 5 | 0.94 | 0.83 | 1.08 |
| power_mw | sscore_pulse | at most 0.45 at typ | 0.488 | 0.252 | 0.789 |
| load_step_p_ff, load_step_n_ff | sscore_load | -0.13 to 0.13 | 0.054, 0.051 | 0.070, 0.070 | 0.023, 0.023 |
| known_step_ff | sscore_load | 0.49 to 0.51 | 0.500 | 0.500 | 0.500 |

power_mw misses its row at typ (0.488 against 0.45), as described above, and stays on the pending list. Before the dummy gates, the extracted core read q_late_pct 4.50, 5.60 and 3.69 at the three corners (see the note on hold feedthrough). sscore_load's rows also run at -40, 27 and 85 C with 1.7, 1.8 and 1.9 V at each corner, where the step reads 0.043 to 0.062 fF at typ, 0.046 to 0.070 fF at slow_cold and 0.001 to 0.034 fF at fast_hot (both ring nodes).

The reference buffer's own pulse is placed on the core at the crossings of process with temperature and supply by pulse_crossing (its rows sscore_recovered and sscore_loop_gain, and the reference buffer's refbuf_pulse_end). Each cell gives q_late_pct, then loop_gain_factor, on the extracted core.

| Corner | -40 C, 1.7 V | -40 C, 1.9 V | 85 C, 1.7 V | 85 C, 1.9 V |
|---|---|---|---|---|
| typ | 1.18, 1.02 | 1.25, 1.13 | 0.81, 1.03 | 0.97, 1.12 |
| slow_cold | 0.78, 0.89 | 0.74, 1.07 | 0.49, 0.93 | 0.31, 1.06 |
| fast_hot | 2.45, 1.05 | 2.36, 1.15 | 1.17, 1.06 | 1.26, 1.14 |

q_late_pct must stay under 5% and loop_gain_factor within 0.75 to 1.5, and both hold at all twelve points. The pulse starts as early as 3.44 ns into the hold (fast_hot at -40 C), where the transconductor has recovered to within 2.5%, and it ends at least 7.0 ns before the next track (slow_cold at 85 C and 1.7 V). At typ, 27 C and 1.8 V the same bench reads K_PD = 0.324 V/rad, Gm = 102.6 uA/V, 51.7 fC/rad with the 1.45 ns pulse, a loop-gain factor of 1.07 and q_late_pct 0.93 (`signoff sim signoff/nascent_clock.toml pulse_crossing --corner typ --at temp=27 --at vdd=1.8` on commit 6e6eda2).

sampler_sweep and sscore_dc were also run at two of the crossings, on the schematic of the earlier core (79 fF hold halves, before the drawn core). They have not been rerun since.

| Figure | ss, 85 C, 1.7 V | ff, -40 C, 1.9 V |
|---|---|---|
| kpd_v_per_rad | 0.197 | 0.456 |
| h3_pct | 3.85 | 6.86 |
| held_peak_v | 0.227 | 0.437 |
| linear_rad | 6.28 | 1.06 |
| gm_ua_per_v | 84.5 | 129.9 |
| linear_ratio | 1.50 | 0.95 |

At ff and -40 C the held waveform was 10% asymmetric (held_asym_pct 10.3), which is why linear_rad reads short there, and the transconductor's range fell just short of the held peak.

An operating-point run of the first cut in track mode gave these currents. The isolation inverters' devices and bias, and every current source, are unchanged since.

| Current | typ | slow_cold | fast_hot |
|---|---|---|---|
| Isolation inverters, both (uA) | 189 | 75 | 318 |
| Transconductor tail, both sides (uA) | 57 | 46 | 70 |
| Follower tail (uA) | 19 | 16 | 24 |
| Bias (uA) | 3.3 | 2.8 | 4.1 |

### Stability and start-up of the isolation inverters

The stability bench splits the isolation inverter's bias loop at its gate and feedback ports and reads the loop gain by Middlebrook's double injection (a voltage run and a current run, which together give the loop gain of a bilateral loop without moving the operating point). The source is the ring-like 2 kohm, and the load is the sampler and transconductor, with the sampler tracking and then holding. The phase margin is read at every unity crossing and the worst is kept. These two benches simulate the schematic.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| isoinv_pm_deg (worse of track and hold) | at least 60 | 130.9 | 128.1 | 126.4 |
| isoinv_unity_mhz | | 342 | 289 | 330 |
| isoinv_loop_gain_384m (hold) | | 0.926 | 0.858 | 0.896 |
| isoinv_loop_phase_384m_deg (hold) | | -44.6 | -41.8 | -49.2 |
| isoinv_closed_gain (at 384 MHz, hold) | | 0.585 | 0.497 | 0.628 |
| isoinv_settle_ns | at most 250 | 0 | 0 | 0 |

As a closed-loop check at typ, the gain with an ideal amplifier is the feedback impedance over the input impedance, 100 kohm in parallel with the schematic's 12.3 fF against 17 kohm (15 kohm and the 2 kohm source) in series with 18.5 fF, which is 1.14 at 384 MHz. With the loop gain of 0.926 at -44.6 degrees, T / (1 + T) is 0.52, so the closed loop should pass 0.59, and the bench's closed-loop run of the whole inverter reads 0.585. The balance sampler tracks while the sampler holds, so the hold case now carries a tracking load too, and its loop gain at 384 MHz is under 1 (before the balance sampler it read 3.04 in hold at typ, with a unity-gain frequency of 3.66 GHz). The reference buffer's description has the same check on its own loop.

The startup bench ramps the supply from zero in 100 ns with the 32 MHz sine running and the ring held stopped (vco_p rising with the supply to 0.9 V, vco_n at 0 V), and reads each bias as its mean over one reference cycle. isoinv_settle_ns is the later of the two inverters. It reads 0 because the bias loop's time constant is a few ns, so the first whole reference cycle after the ramp is already within 10 mV of the final value.

### Testbenches

sampler_sweep runs the ring drive at 384 MHz + 32 MHz / 16, so each reference cycle samples 1/16 of a VCO period later. It reads the held differential voltage 0.2 ns before each track starts, over 16 cycles after two warm-up cycles, and fits a Fourier series to the seventh harmonic. kpd_v_per_rad is the mean slope at the two zero crossings, h3_pct is the third harmonic against the fundamental, held_peak_v is the largest magnitude of the series, and linear_rad is the phase range around the crossings where the waveform stays within 10% of the fundamental's amplitude from its sine fit (2 pi means everywhere). held_asym_pct is |max + min| / (max - min) of the 16 samples. The sweep is repeated with 0.8 and 1.0 V of ring swing for kpd_0v8_v_per_rad and kpd_1v0_v_per_rad.

sscore_dc first runs the same sweep for the held peak and the hold common mode. It then holds ck low and pulse high and forces the hold caps through resistors that stay at 1 Tohm during the transient. At vctrl = 0.55, 0.85 and 1.15 V it sweeps the differential input over +-1.5 times the held peak in 61 points. gm_ua_per_v is the slope at zero with vctrl = 0.85 V, and linear_range_v is the smallest, over the three levels, of the largest input for which the output current stays within 5% of the tangent at zero on both sides. The range is capped at 1.5 times the held peak, so linear_ratio = 1.5 means the whole sweep passed.

sscore_pulse holds vctrl with a source and integrates its current from 1 ns before to 3 ns after each pulse. A 16-phase sweep first finds the falling zero crossing. Two runs at 384 MHz plus 122.9 kHz then step the sampling instant by 10 ps a cycle from -20 ps to +20 ps around it, with the pulse 5 ns and then 6 ns into the hold, at a 5 ps largest step. Closing the hold caps onto forced sources gives the DC Gm of the same core. q_error_pct compares each offset's charge, less that at zero offset, with Gm times the held voltage's change times the pulse width at vdd/2, and takes the worst of the four. The charge at zero offset, less Gm * V_held * T_pulse, is q_pedestal_fc, and static_offset_ps is the phase at which the loop cancels it. q_late_pct is the change in charge per radian when the pulse starts 1 ns later. power_mw is the core's own supply current over one reference cycle, near lock, times vdd.

sscore_load runs two cores side by side on one time grid, each ring node driven by its own copy of the ring-like source, one core with ck held high (track) and the other with ck held low (hold), through the same standard cells. It reads each ring node's capacitance as the imaginary part of its fundamental admittance at 384 MHz over omega, from the node voltage and the current through the 2 kohm over 24 whole ring periods after 12 to settle. load_step_p_ff and load_step_n_ff are track less hold. The same reading on 30 fF and 30.5 fF behind 2 kohm must differ by 0.5 fF (known_step_ff), and 30 fF reads 30.001 fF.

pulse_crossing first runs the reference buffer from its 50 ohm sine, loaded by its own sampling core, and reads the pulse delay and width in cycle 4 and the time from the pulse's end to the next track phase. It then powers the buffer down and runs sscore_pulse's method on a second core, with the pulse placed at the buffer's delay and width (placed_delay_ns and placed_width_ns check the placement) and then 1 ns later. loop_gain_factor is the charge per radian over the DC Gm, against 0.47 V ns/rad.

Seconds of each run in the clean-clone CI run of commit 6e6eda2, from its run folders' file times (one thread a run, extraction not included):

| Testbench | typ | slow_cold | fast_hot |
|---|---|---|---|
| sampler_sweep | 17 | 19 | 18 |
| sscore_dc | 13 | 15 | 13 |
| sscore_pulse | 22 | 22 | 22 |
| sscore_load, each point | about 8 | about 8 | about 8 |
| stability (schematic) | 1.9 | 1.6 | 1.2 |
| startup (schematic) | 7.2 | 5.2 | 6.0 |
| pulse_crossing, each point | about 73 | about 73 | about 73 |

### Other runs

These ran once during design on the first cut (one input unit and 38 kohm, driven rail to rail) and are not part of CI. They were not repeated after the gain was restored.

| Run | typ | slow_cold | fast_hot |
|---|---|---|---|
| Ripple on a 37 kohm, 5.4 pF and 0.27 pF filter at the static offset, 32 MHz fundamental (mV) | 0.57 | 0.43 | 0.84 |
| Same, peak-to-peak within a cycle (mV) | 5.7 | 2.1 | 12.3 |
| Real ring, band code 32, vctrl = vdd/2: ring frequency (MHz) | 375.6 | 357.1 | 379.5 |
| Real ring: K_PD (V/rad) | 0.139 | 0.115 | 0.163 |
| Real ring: third harmonic (%) | 4.4 | 4.2 | 4.5 |
| Real ring with the input capacitor doubled and 19 kohm: K_PD (V/rad), third harmonic (%) | 0.261, 2.8 | | |

The ripple runs read the fundamental over one reference cycle after removing the slow drift. The real-ring runs read 42 samples against the ring's own zero crossings and fit five harmonics by least squares.

Not run yet: the core's own benches with mismatch samples (mc runs the whole circuit with them), and the .noise estimates of kT/C and transconductor noise. The core's benches at the crossings are in the document on corner crossings.

## Dummy follower stability

The follower in tiacp (xb1 to xb4, tail xbt) holds the dummy node at vctrl while the output switch is off. Its output, dummy, returns to xb2's gate, so it is a unity-gain loop. Its load is the dummy node with xcd and the dummy switches, the transconductor's output node through the dummy switches (pulse off), and vctrl with the loop filter behind it.

We read the loop on the drawn core itself. The loop closes inside the core, where no source can be put in series with xb2's gate, so the follower_loop testbench drives a small AC current into vctrl and reads the follower's closed response H = v(dummy)/v(vctrl). For a unity follower H = T / (1 + T), so the loop gain is T = H / (1 - H), and the phase margin is read at its unity crossing. The inputs come from 0.45 V through 2 kohm, as from the ring, the sampler is in hold, the pulse is off and the filter's preset is released. vctrl has no DC path with the pulse off, so 10 Gohm from vdd/2 sets its operating point, with its pole far below the loop's band.

The follower_break testbench checks that reading by hand. It breaks the loop at xb2's gate with a zero-volt source and a current source beside it and combines the voltage and current runs by Middlebrook's double injection, as the stability testbench does for the reference buffer. It carries a copy of tiacp with xb2's gate on a port of its own, which has to be kept equal to the block's netlist by hand, so it runs on the schematic only and holds no row.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Phase margin (deg), at least 60, drawn core, closed response (row) | 74.4 | 76.9 | 70.2 |
| Unity-gain frequency (MHz), drawn core | 131.8 | 122.7 | 146.1 |
| Low-frequency loop gain (dB), drawn core | 27.0 | 27.2 | 34.9 |
| Closed-loop peaking (dB), drawn core | 0.010 | 0.006 | 0.094 |
| dummy less vctrl at the operating point (mV), drawn core | 3.4 | -1.4 | 7.6 |
| Phase margin (deg), schematic, closed response | 73.2 | 75.2 | 69.9 |
| Phase margin (deg), schematic, loop broken at the gate | 72.7 | 74.8 | 69.4 |
| Unity-gain frequency (MHz), schematic, closed response | 165.6 | 151.2 | 187.9 |
| Unity-gain frequency (MHz), schematic, loop broken at the gate | 153.5 | 140.4 | 171.9 |

The drawn-core figures are from `signoff sim signoff/nascent_clock.toml follower_loop --corner C`, and the schematic ones from the same command with `--schematic` and from `signoff sim signoff/nascent_clock.toml follower_break --corner C`, all on the circuit of commit 64cf4f8. On the same schematic the closed response reads the margin 0.4 to 0.5 deg high and the unity-gain frequency 8 to 9% high against the broken loop, because the input reaches the output through the mirror (xb3, xb4) while the feedback does not, so H / (1 - H) is not quite the gate-to-gate loop gain. The margin stays above 69 deg either way. Each run takes about 2 CPU seconds. The crossings of temperature and supply were not run.
