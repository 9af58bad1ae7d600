# Reference buffer and pulse generator (refbuf, pulsegen)

The reference buffer turns the 32 MHz crystal sine into the sampler's clocks (ck, ckb), the charge-pump pulse (pulse) and a logic clock for the band search (ref_clk). It contains 38 transistors, 18 in refbuf and 20 in pulsegen.

## Design

The pin sees a 1.0 Vpp open-circuit sine from a 50 ohm source. A 1 pF MIM capacitor couples it into a self-biased inverter (amp) whose 75 kohm res_high_po feedback resistor holds the input at the inverter's own trip point, so the sine crosses that point with nearly its whole 0.49 V amplitude. The amp uses minimum-length devices (1 um NMOS, 2 um PMOS) so that its edges are fast enough for the squaring stage at slow_cold. Its crowbar current flows only while the sine passes through the middle of the supply, and the whole block draws about 53 uA at typ.

The coupling network sets the loop's dominant pole near 2 MHz (75 kohm with 1 pF), far below the inverter's own output pole, so the bias loop behaves like a single-pole loop. We picked 75 ns for that time constant rather than a longer one because start-up with the sine present is the slow case: while the inverter is saturated the loop only has a gain of about 1.2 for the average bias, and with 150 ns the bias took about 300 ns after the supply ramp to settle within 10 mV.

A squaring inverter produces ref, high during the reference's positive half. The sampler needs complementary clocks that cross at the sampling instant, the reference's rising edge. ck (high for track) is made by an always-on pass gate and one inverter, ckb by two inverters, so both paths have a similar delay from ref. A weak cross-coupled inverter pair between ck and ckb pulls the two crossings together. The pass gate is 5 um on both sides because a narrower one was the part that slowed down most at slow_cold. ref_clk comes from a small inverter on refb.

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

All figures come from the schematic, in the testbench refbuf_timing. The testbench drives the pin from the 50 ohm sine and loads ck and ckb with two sampler sides (res_high_po series resistor, 2 um / 4 um pass gate and 100 fF hold cap), pulse with the transconductor's inverter and switch gates, ref_clk with a sky130_fd_sc_hd__buf_1, and every net with its wire capacitance. cp_en comes from a sky130_fd_sc_hd__buf_1 and rises in cycle 3. The timing is read in cycle 7. ck_skew_ps is ckb rising minus ck falling at vdd/2, and pulse_delay_ns is counted from the midpoint of those two crossings. ref_clk_delay_ns is counted from the pin's rising zero crossing.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| ck_skew_ps | -20 to 20 | 2.5 | -8.3 | 0.1 |
| pulse_delay_ns | 4 to 6 | 4.75 | 5.49 | 4.57 |
| pulse_width_ns | 1.1 to 1.9 | 1.45 | 1.79 | 1.26 |
| ref_clk_delay_ns | | -0.55 | 0.43 | -0.99 |
| power_mw | 0.30 at typ | 0.095 | 0.064 | 0.201 |
| pulse_off | 1 | 1 | 1 | 1 |

The testbench takes 17 to 23 CPU seconds a corner.

### Other runs

These were run once and are not part of CI.

| Run | ck_skew_ps | pulse_delay_ns | pulse_width_ns |
|---|---|---|---|
| refbuf_timing, 5 mismatch samples at typ (range) | -1.4 to 8.9 | 4.65 to 4.83 | 1.41 to 1.46 |
| refbuf_timing, slow_cold at 85 C | 6.5 | 6.39 | 1.94 |
| refbuf_timing, fast_hot at -40 C | 0.7 | 3.46 | 1.05 |
| refbuf_timing, fast_hot at 1.7 V | 0.1 | 4.51 | 1.30 |
| sampler gates 8 um lvt on each side, typ / slow_cold / fast_hot | -2.1 / -13.8 / -2.3 | 4.75 / 5.50 / 4.57 | 1.45 / 1.79 / 1.26 |

The delay and the width fail at the two temperature crossings, ss at 85 C and ff at -40 C. There the resistor's positive temperature coefficient adds to the process shift, so the RC alone spans about +29% and -26%, and the |Vtp| compensation works against it because the temperature moves Vtp the other way. No RC-derived time can hold a window of plus or minus 20% there, so this is open.

### Stability and start-up

The project's stability and startup testbenches judge these. During design a development deck (not committed) estimated them. With the loop broken after the feedback resistor, the loop gain is 19 to 23 dB, crossing over at 7.8 MHz (slow_cold) to 19.6 MHz (fast_hot) with 92 to 96 degrees of phase margin. From a 100 ns supply ramp with the pin at 0 V, the bias is within 10 mV of its final value 17 to 69 ns after the ramp ends. With the sine running, the bias averaged over each reference cycle is within 10 mV 125 to 190 ns after the ramp ends.
