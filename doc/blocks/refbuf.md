# Reference buffer and pulse generator (refbuf, pulsegen)

The reference buffer turns the 32 MHz crystal sine into the sampler's clocks (ck, ckb), the charge-pump pulse (pulse) and a logic clock for the band search (ref_clk). It contains 38 transistors, 18 in refbuf and 20 in pulsegen. The refbuf subcircuit is a single instance of refbuf_core, which holds the whole buffer and brings out the self-biased inverter's gate (bias) and the far end of its feedback resistor (feedback) as two ports. refbuf joins them, and the stability bench splits them to break the bias loop.

## Design

The pin sees a 1.0 Vpp open-circuit sine from a 50 ohm source. A 1 pF MIM capacitor couples it into a self-biased inverter (amp) whose 75 kohm res_high_po feedback resistor holds the input at the inverter's own trip point, so the sine crosses that point with nearly its whole 0.49 V amplitude. The amp uses minimum-length devices (1 um NMOS, 2 um PMOS) so that its edges are fast enough for the squaring stage at slow_cold. Its crowbar current flows only while the sine passes through the middle of the supply, and the whole block draws about 53 uA at typ.

The coupling network sets the loop's dominant pole near 2 MHz (75 kohm with 1 pF), far below the inverter's own output pole, so the bias loop behaves like a single-pole loop. We picked 75 ns for that time constant rather than a longer one because start-up with the sine present is the slow case: while the inverter is saturated the loop only has a gain of about 1.2 for the average bias, and with 150 ns the bias took about 300 ns after the supply ramp to settle within 10 mV.

A squaring inverter produces ref, high during the reference's positive half. The sampler needs complementary clocks that cross at the sampling instant, the reference's rising edge. ck (high for track) is made by an always-on pass gate and one inverter, ckb by two inverters, so both paths have a similar delay from ref. A weak cross-coupled inverter pair between ck and ckb pulls the two crossings together. The sampler and its balance sampler put two NMOS and two PMOS switch gates on each clock, so the last inverters of ck and ckb are the same size (2.5 um / 5 um). The pass gate is 5 um on both sides because a narrower one was the part that slowed down most at slow_cold. ref_clk comes from a small inverter on refb.

### Pulse generator

The pulse must start 4 to 6 ns after the sampling instant, when the transconductor has recovered from tracking, and last about 1.5 ns. Both times come from res_high_po into MIM, never from a constant-gm bias, so the width keeps the same corner behaviour as the sampler's R_s * C_hold (the design review, DR7). The generator is driven by ck itself, so its delay is counted from the sampling instant.

The start delay charges node early from ground through 23 kohm into 200 fF once ck falls. A plain RC moves by +21% at slow_cold and -20% at fast_hot, which alone fills the 4 to 6 ns window. The sense inverter is PMOS-heavy (16 um against 1 um), so it trips when early comes within about |Vtp| + 0.3 V of vdd. At slow_cold |Vtp| is larger and vdd is lower, so the trip comes earlier on the ramp, and at fast_hot the reverse. With the charge-up time t = RC ln(vdd / (vdd - Vtrip)) this cancels most of the RC spread at the paired corners, as the table below shows. The sense node drives only a small inverter, because a heavier load made its weak NMOS set the time at slow_cold.

| Start delay against typ | slow_cold | fast_hot |
|---|---|---|
| RC alone (23 kohm, 200 fF) | +21.7% | -20.5% |
| pulse_delay_ns | +15.6% | -3.7% |

The width stage charges node late through 14 kohm into 100 fF (the hold capacitor's size) when startb falls, and a large PMOS-heavy inverter senses it. A three-input NAND combines start, stop and cp_en, and a 3 um / 6 um inverter drives the transconductor's switch. The width follows the RC within about 11%, so the product of K_PD (which goes as 1 / (R_s * C_hold)) and the pulse width stays within 1.01 (slow_cold) and 1.11 (fast_hot) of typ. While cp_en is low the NAND holds pulse low.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| ref_in | in | chip pin, 32 MHz sine from 50 ohm, DC level 0 V |
| ck | out | sampler NMOS gates, high during the reference's low half (track) |
| ckb | out | sampler PMOS gates, complement of ck |
| pulse | out | charge-pump pulse, active high, about 1.5 ns, 4 to 6 ns after ck falls |
| ref_clk | out | squared reference for the band search, rising at the reference's rising edge |
| cp_en | in | enables pulse, from a standard-cell buffer |

## Results

All figures come from the schematic, in the testbench refbuf_timing at the named corner, in the clean-clone CI run of commit 6e6eda2. The testbench drives the pin from the 50 ohm sine and loads ck, ckb and pulse with an instance of the sampling core (sscore), whose ring nodes are driven ring-like (0 to 0.9 V through 2 kohm) and whose vctrl is held at vdd/2 through 37 kohm with 0.27 pF, like the loop filter. ref_clk drives the band search's sky130_fd_sc_hd__buf_1 and a 0.42 um / 0.84 um inverter, the load of the VCO's reference clock. Every net carries its wire capacitance. cp_en comes from a sky130_fd_sc_hd__buf_1 and rises in cycle 3. The timing is read in cycle 7. ck_skew_ps is ckb rising minus ck falling at vdd/2, and pulse_delay_ns is counted from the midpoint of those two crossings. ref_clk_delay_ns is counted from the pin's rising zero crossing.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| ck_skew_ps | -20 to 20 | 3.6 | 5.5 | -4.9 |
| pulse_delay_ns | 4 to 6 | 4.76 | 5.51 | 4.57 |
| pulse_width_ns | 1.1 to 1.9 | 1.45 | 1.79 | 1.27 |
| ref_clk_delay_ns | | -0.53 | 0.45 | -0.97 |
| power_mw | 0.30 at typ | 0.109 | 0.076 | 0.218 |
| pulse_off | 1 | 1 | 1 | 1 |

The testbench takes about 14 seconds a corner. The core's lvt 8 um gates load ck and ckb more than the first cut's look-alike load did, and the skew at slow_cold moved from -8.3 to -14.4 ps. The balance sampler then added two gates and a longer track to each clock, and with the first cut's 2 um / 4 um ck inverter the skew read -14.7, -12.3 and -21.7 ps (typ, slow_cold, fast_hot), so that inverter now matches ckb's.

### At the crossings

The delay and the width leave their windows where temperature crosses the process corner (ss at 85 C, ff at -40 C). There the resistor's positive temperature coefficient adds to the process shift, so the RC alone spans about +29% and -26%, and the |Vtp| compensation works against it because the temperature moves Vtp the other way. The delay and width rows stay at the three locked corners. What the loop needs at the crossings is that the transconductor has recovered from tracking when the pulse starts, that the pulse ends well before the next track, and that the charge per radian does not move, and pulse_crossing holds those three with rows at -40 and 85 C and 1.7 and 1.9 V at every corner. It reads the buffer's pulse with the same loads as refbuf_timing, in cycle 4 with cp_en high from the start, and then places that pulse on a sampling core (see the sampling core's description for the charge figures).

| Corner | Point | pulse_delay_ns | pulse_width_ns | pulse_end_margin_ns |
|---|---|---|---|---|
| typ | -40 C, 1.7 V | 4.32 | 1.41 | 10.02 |
| typ | -40 C, 1.9 V | 4.18 | 1.31 | 10.46 |
| typ | 85 C, 1.7 V | 5.40 | 1.60 | 8.35 |
| typ | 85 C, 1.9 V | 5.46 | 1.56 | 8.52 |
| slow_cold | -40 C, 1.7 V | 5.51 | 1.79 | 8.46 |
| slow_cold | -40 C, 1.9 V | 5.05 | 1.61 | 9.24 |
| slow_cold | 85 C, 1.7 V | 6.40 | 1.94 | 7.02 |
| slow_cold | 85 C, 1.9 V | 6.42 | 1.88 | 7.21 |
| fast_hot | -40 C, 1.7 V | 3.44 | 1.10 | 11.20 |
| fast_hot | -40 C, 1.9 V | 3.46 | 1.05 | 11.48 |
| fast_hot | 85 C, 1.7 V | 4.51 | 1.30 | 9.55 |
| fast_hot | 85 C, 1.9 V | 4.57 | 1.27 | 9.77 |

pulse_end_margin_ns (row refbuf_pulse_end, at least 5 ns) is the time from the pulse's fall to the next track phase, the midpoint of ck rising and ckb falling. The loop-gain factor stays within 0.89 to 1.15 at all twelve points, because the sampler's R_s * C_hold moves with the width. These figures are from the same CI run.

### Stability and start-up

The stability bench instantiates refbuf_core with its bias loop split at the gate and reads the loop gain by Middlebrook's double injection, a voltage run and a current run that together give the loop gain of a bilateral loop without moving the operating point. The source is the 50 ohm pin, and the load is the rest of the buffer with its real next stages (a sampling core, the band search's buffer and the VCO's clock inverter). The margin is read at every unity crossing, and the worst is kept.

The startup bench ramps the supply from zero in 100 ns with the sine running from the start, loads the buffer with the sampling core, and reads the bias node as its mean over one reference cycle, on a 2 ns grid. refbuf_settle_ns is the time after the ramp from which every such mean stays within 10 mV of the mean over the last two cycles of the 600 ns run.

| Figure | Testbench | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| refbuf_pm_deg | stability | at least 60 | 93.6 | 91.9 | 95.6 |
| refbuf_unity_mhz | stability | | 17.6 | 7.8 | 19.7 |
| refbuf_dc_gain_db | stability | | 21.3 | 23.3 | 19.3 |
| refbuf_closed_corner_mhz | stability | | 19.04 | 8.18 | 21.90 |
| refbuf_predicted_corner_mhz | stability | | 19.23 | 8.36 | 21.93 |
| refbuf_settle_ns | startup | at most 250 | 133 | 165 | 101 |
| refbuf_bias_v | startup | | 0.878 | 0.793 | 0.948 |

The loop has one pole, from the 75 kohm and the 1 pF on the bias node, so closed, the transfer from the pin to the bias node is a high-pass whose corner is that pole times one plus the low-frequency loop gain. The stability bench reads the pole from the loop gain (where it has fallen by 3 dB) and compares the corner it predicts with a closed-loop AC run of the same circuit with the probes at zero. At typ the loop gain of 11.7 and its pole at 1.52 MHz predict 19.23 MHz, and the closed loop's corner is 19.04 MHz, 1% apart. At slow_cold and fast_hot they agree within 2.2% and 0.2%. The stability bench took 1.2 to 1.9 seconds a corner and the startup bench 5 to 7 in the clean-clone CI run of commit 6e6eda2.

### Other runs

These were run once and are not part of CI.

| Run | ck_skew_ps | pulse_delay_ns | pulse_width_ns |
|---|---|---|---|
| refbuf_timing of the first cut, 5 mismatch samples at typ (range), look-alike load | -1.4 to 8.9 | 4.65 to 4.83 | 1.41 to 1.46 |
| refbuf_timing of the first cut, fast_hot at 1.7 V, look-alike load | 0.1 | 4.51 | 1.30 |

Not run yet: mismatch samples with the real load. The crossings of transistors against the opposite passives are in the document on corner crossings.

### Planted fault

tests/faults/pulse_width_resistor.patch copies the start delay's 22.1 um resistor into the width stage in place of its own 13.4 um, a slip that the two stages' identical structure invites. Its [[fault]] expects the row refbuf_pulse_width to fail. On a patched copy, refbuf_timing read pulse_width_ns = 2.20 at typ against 1.45 on the clean tree (limit 1.1 to 1.9 ns). The sampling core's own schematic is no longer a good place for a circuit fault, because the whole-circuit configuration simulates its extracted layout, which a schematic patch does not change.
