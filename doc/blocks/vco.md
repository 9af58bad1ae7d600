# VCO

The VCO is a four-stage pseudo-differential ring of lvt inverters. All eight inverters run from one internal rail, and a PMOS mirror feeds that rail with a fixed current, so the ring settles at whatever rail voltage lets it draw that current (about 0.9 V at typ). Frequency then follows the current and the node capacitance. A cross-coupled keeper pair of half-size inverters sits on every stage and forces the two halves apart. The crossover between the halves is at stage 1.

## How it works

### Starving current

The ring current comes from a reference that sets I = Vgs(xm1)/R1 in xm2, mirrored 1:4 by xmp1 and xmp3. There is no reference clock at the VCO, so we use the fallback of the architecture plan (Frequency plan) and of the design review (DR6), a current referenced to res_high_po, and let a transistor in the reference correct for the resistor. xm1 runs in weak inversion (0.12 uA per square), so its Vgs rises by about 12% at slow_cold and falls by about 10% at fast_hot. That nearly cancels the resistor corner (+10% and -12% with temperature), and what is left of the current change offsets the ring's own corner drift. At code 0 and mid control the ring then runs at 448 MHz at typ, 448 MHz at slow_cold and 430 MHz at fast_hot. This leans on the pairing of cold with ss and of hot with ff in those corners, and it does not hold where they cross (see Corner crossings below).

xm1 takes its current from a 140 kohm resistor (xrd) rather than a PMOS load. With a resistor, the reference loop has no zero-current state, so it starts with the supply and needs no start-up device. The mirror devices are l = 1 um because at 0.5 um their ratio moved from 4.0 to 5.3 over the corners with the different Vds of the diode and the output (see the note on the mirror ratio).

### Fine tuning

xmt is an lvt NMOS with vctrl on its gate and 51 kohm (xrt) in its source. Its drain current joins that of xm2 in the mirror diode, so the tuning current is a resistor current like the starving current, and Kvco/f holds within 6% over the corners. At mid control xmt carries about 6 uA against 49 uA in xm2. At slow_cold the lower end of the vctrl range (0.55 V) is close to the threshold of xmt, so the lower half of the range tunes less than the upper half (16.6 against 20.1 MHz).

### Band bank

The bank (bandbank) sits on the stage-3 pair and is binary, band0 being the LSB. Every bit is made of 1 x 1 um MIM units, each behind its own 0.42 um lvt switch (copied with m=), and bit k has 2^(k-1) units on each node for k from 1 to 5. The switch is on the ring side with the MIM to vss, so an open bit leaves only the switch junction on the node. Bit 0 is half a unit, made by a switch that shorts the upper unit of a two-unit divider.

The bank's weight sets the step. One unit is 1.2% of the period at typ. Stage 3 has 1.5 times the drive of the other stages, so the same bank adds less delay there (about 11% less than with equal drive). The fixed load of every node is mostly ring transistor gate, so the MIM corner moves the bank and hardly the ring. With the MIM corner at +31% and -25% and the resistor following it, the bank is strongest at slow_cold, where the largest step inside 360 to 408 MHz is 3.1 MHz, and weakest at fast_hot, where code 63 still reaches 343 MHz. For example, at typ code 27 gives 383.6 MHz.

### Outputs

vco_p and vco_n are the stage-2 nodes. They swing from 0 V to the rail, which a hand-run deck at code 27 put at 0.89 V at typ, 0.95 V at slow_cold and 0.84 V at fast_hot, with the rise from 0.2 to 0.6 V taking about 160 ps at typ. The sampler's isolation inverters therefore see about half the supply, not a full-swing drive. The stage-4 nodes drive a level shifter (lvt NMOS inputs, cross-coupled PMOS), so the ring sees equal loads on both sides. One shifter output drives two inverters into clk_out (100 fF of clock tree), the other drives one inverter into pre_clk. Both first stages are the same low-trip inverter, which answers early on the slow rising edge of the shifter and keeps clk_out high for 46 to 51% of the period.

The kick input drives a minimum NMOS that pulls p1 to vss. While kick is high the ring stops with p1 low and n1 high, which is a differential state, so when kick falls the ring starts differentially (the design review, DR4).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vctrl | in | fine control, vdd/2 +- 0.3 V, drives the gate of xmt only |
| band0 to band5 | in | band code from buf_1 outputs, band0 the LSB; 1 adds capacitance |
| kick | in | high holds the ring stopped with stage 1 apart; the ring starts when it falls |
| vco_p, vco_n | out | stage-2 ring nodes, 0 V to the rail, for the sampler's coupling capacitors |
| clk_out | out | 384 MHz, full swing, sized for 100 fF |
| pre_clk | out | full swing, for the prescaler |

## Results

Every figure below comes from the schematic (spice/vco.spice and spice/bandbank.spice), simulated with `signoff sim` at the named corner. Loads in the benches are 100 fF on clk_out, the prescaler (stopped) on pre_clk, and on vco_p and vco_n a copy of the isolation inverter's input network, with wire as estimated for the analog top.

The level shifter's inputs were widened from 1 to 2 um after a mismatch sample left it stuck (see the note on the level shifter). The rows for code 0, code 63, the largest step, the code nearest 384 MHz, Kvco, the ring power and the clk_out high time come from vco_sweep after that change. The other rows, and the 64-code table below, come from runs before it and were not repeated.

| Figure | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| Frequency at code 0, mid control (MHz) | 444.68 | 445.13 | 426.92 | vco_sweep |
| Frequency at code 63, mid control (MHz) | 325.34 | 296.19 | 340.91 | vco_sweep |
| Largest step inside 360 to 408 MHz (MHz) | 2.50 | 3.02 | 1.86 | vco_sweep |
| Monotonic over the swept codes | 1 | 1 | 1 | vco_sweep |
| Code nearest 384 MHz | 27 | 21 | 28 | vco_sweep |
| Kvco over vdd/2 +- 0.3 V (MHz/V) | 60.3 | 61.3 | 63.0 | vco_sweep |
| Tuning up / down from vdd/2 (MHz) | 18.9 / 17.3 | 20.1 / 16.6 | 19.7 / 18.5 | vco_sweep |
| Kvco/f at the code nearest 384 MHz (1/V) | 0.157 | 0.160 | 0.165 | vco_sweep |
| Ring, reference and tuning power (mW) | 0.521 | 0.467 | 0.592 | vco_sweep |
| Level shifter and drivers, 100 fF load (mW) | 0.224 | 0.175 | 0.237 | vco_sweep |
| Kick release to tenth differential cycle (ns) | 32.3 | 33.8 | 32.3 | vco_start |
| Kick pulse end to tenth differential cycle (ns) | 24.2 | 27.6 | 25.4 | vco_start |
| Differential swing before the pulse, kick low through the ramp (V) | 1.78 | 1.90 | 1.65 | vco_start |
| clk_out high time over the period (%) | 47.9 | 45.6 | 49.4 | vco_sweep |

The power and duty rows are read at the code nearest 384 MHz and mid control. Driver power is the VCO's supply power less the ring row. At typ both are inside their budgets (1.1 mW and 0.25 mW).

In run B of vco_start the ring never rested in its common-mode state. It came up differential during the ramp at every corner, most likely because the kick device on p1 makes the netlist slightly asymmetric. The kick pulse then stopped and restarted it, which the start_cm_ns figure times.

### Corner spread

| Corner | Code 0 against typ | Code 31 (MHz) | Code 63 against typ |
|---|---|---|---|
| typ | 0 | 378.4 | 0 |
| slow_cold | +0.1% | 360.4 | -9.0% |
| fast_hot | -4.1% | 381.6 | +4.8% |

At these three corners the ring itself (code 0) stays within 4.1% of typ, well inside the plan's 13%. What spreads is the bank, because it is MIM and the ring is mostly transistor. The frequency plan is met at all three corners with margins of 5.3% (code 0 at fast_hot against 408 MHz), 4.8% (code 63 at fast_hot against 360 MHz) and 23% (the step at slow_cold against 4 MHz).

## Size and cost

| Item | Count |
|---|---|
| MOSFET instances (ring 32, reference and tuning 5, kick 1, bank 12, shifter and drivers 10) | 60 |
| Unit devices drawn (bank switches and xmp3 copies counted one by one) | 115 |
| res_high_po | 3 |
| MIM instances (units) | 14 (66) |

The simulator sees 60 MOSFETs, because m= copies are one instance. The VCO alone (static band buffers and kick buffer, capacitive loads) takes about 49 CPU seconds per simulated microsecond at typ with a 20 ps maximum step and about 23 s with a 50 ps step, one thread, from the difference of a 100 ns and an 1100 ns run. The CI benches take 71, 73 and 76 CPU seconds (vco_sweep at typ, slow_cold, fast_hot) and 59, 71 and 66 s (vco_start).

## Band table

vco_codes steps the code up by one every 32 ns in one transient and reads six periods of vco_p - vco_n after 4 ns of settling, at mid control. It is not in CI (2.1 us of ring, 150 to 170 CPU seconds a corner) and was run by hand at the three corners. Its summary agrees with vco_sweep to 0.05 MHz.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Code 0 (MHz) | 447.97 | 448.30 | 429.75 |
| Code 63 (MHz) | 327.05 | 297.50 | 342.68 |
| Largest step inside 360 to 408 MHz (MHz) | 2.48 | 3.07 | 1.86 |
| Smallest step inside 360 to 408 MHz (MHz) | 1.43 | 2.19 | 0.97 |
| Monotonic over all 64 codes | 1 | 1 | 1 |
| Code nearest 384 MHz | 28 | 22 | 29 |

The steps alternate between a larger and a smaller value because bit 0 is a little more than half of bit 1.

| Code | typ | slow_cold | fast_hot |
|---:|---:|---:|---:|
| 0 | 448.0 | 448.3 | 429.7 |
| 1 | 444.9 | 444.7 | 427.7 |
| 2 | 442.7 | 441.7 | 426.3 |
| 3 | 439.8 | 438.2 | 424.2 |
| 4 | 437.6 | 435.2 | 422.9 |
| 5 | 434.7 | 431.8 | 420.9 |
| 6 | 432.6 | 428.8 | 419.5 |
| 7 | 429.8 | 425.5 | 417.6 |
| 8 | 427.7 | 422.6 | 416.2 |
| 9 | 424.9 | 419.3 | 414.3 |
| 10 | 422.9 | 416.5 | 413.0 |
| 11 | 420.2 | 413.3 | 411.1 |
| 12 | 418.3 | 410.6 | 409.8 |
| 13 | 415.6 | 407.5 | 407.9 |
| 14 | 413.7 | 404.8 | 406.7 |
| 15 | 411.1 | 401.8 | 404.8 |
| 16 | 409.2 | 399.1 | 403.6 |
| 17 | 406.7 | 396.1 | 401.8 |
| 18 | 404.9 | 393.6 | 400.6 |
| 19 | 402.4 | 390.6 | 398.8 |
| 20 | 400.6 | 388.2 | 397.6 |
| 21 | 398.2 | 385.3 | 395.8 |
| 22 | 396.4 | 382.9 | 394.6 |
| 23 | 394.1 | 380.1 | 392.9 |
| 24 | 392.3 | 377.7 | 391.7 |
| 25 | 390.0 | 375.0 | 390.0 |
| 26 | 388.3 | 372.7 | 388.9 |
| 27 | 386.1 | 370.0 | 387.2 |
| 28 | 384.4 | 367.8 | 386.0 |
| 29 | 382.2 | 365.2 | 384.4 |
| 30 | 380.6 | 363.0 | 383.3 |
| 31 | 378.4 | 360.4 | 381.6 |
| 32 | 376.8 | 358.1 | 380.5 |
| 33 | 374.7 | 355.6 | 378.9 |
| 34 | 373.1 | 353.5 | 377.8 |
| 35 | 371.1 | 351.1 | 376.2 |
| 36 | 369.5 | 349.1 | 375.2 |
| 37 | 367.5 | 346.7 | 373.6 |
| 38 | 366.0 | 344.7 | 372.6 |
| 39 | 364.0 | 342.3 | 371.0 |
| 40 | 362.6 | 340.4 | 370.0 |
| 41 | 360.6 | 338.1 | 368.5 |
| 42 | 359.2 | 336.2 | 367.5 |
| 43 | 357.2 | 334.0 | 366.0 |
| 44 | 355.9 | 332.2 | 365.0 |
| 45 | 354.0 | 330.0 | 363.5 |
| 46 | 352.6 | 328.2 | 362.5 |
| 47 | 350.7 | 326.1 | 361.1 |
| 48 | 349.4 | 324.2 | 360.1 |
| 49 | 347.6 | 322.1 | 358.6 |
| 50 | 346.3 | 320.4 | 357.7 |
| 51 | 344.5 | 318.4 | 356.3 |
| 52 | 343.2 | 316.7 | 355.3 |
| 53 | 341.4 | 314.7 | 353.9 |
| 54 | 340.2 | 313.1 | 353.0 |
| 55 | 338.4 | 311.1 | 351.6 |
| 56 | 337.2 | 309.5 | 350.7 |
| 57 | 335.5 | 307.6 | 349.3 |
| 58 | 334.3 | 306.0 | 348.4 |
| 59 | 332.6 | 304.2 | 347.1 |
| 60 | 331.5 | 302.6 | 346.2 |
| 61 | 329.8 | 300.8 | 344.9 |
| 62 | 328.7 | 299.3 | 344.0 |
| 63 | 327.0 | 297.5 | 342.7 |

## Corner crossings

The three locked corners pair cold with ss and high passives, and hot with ff and low passives, and the reference relies on that. Where the pairing breaks, the plan is lost (see the note on corner crossings).

| Case | Code 0 (MHz) | Code 63 (MHz) | Run |
|---|---|---|---|
| ss, 1.7 V, 85 C, high passives | 356.6 | 246.2 | vco_codes at slow_cold, temp 85 |
| ff, 1.9 V, -40 C, low passives | 584.3 | 448.3 | vco_codes at fast_hot, temp -40 |
| tt, 1.8 V, -40 C | 512.7 | | hand-run deck at typ, temp -40 |
| tt, 1.8 V, 85 C | 389.5 | | hand-run deck at typ, temp 85 |

At ss and 85 C code 0 is 51 MHz short of 408 MHz, and at ff and -40 C code 63 is 88 MHz above 360 MHz. At tt the code-0 frequency moves by about -0.95 MHz per kelvin, so at a fixed band the vctrl range covers only about 19 K of drift either way after lock. A res_high_po reference that is flat in temperature would leave about +-12% of resistor spread in the ring, more than the 6-bit bank covers with 4 MHz steps (about +-8%). The fix is a ring current that follows the MIM unit, the switched-capacitor reference of the architecture plan, which needs the 32 MHz reference at the VCO.

## Not run

- Mismatch. The rows on the free-running residual are judged in the whole-circuit mc bench.
- The other corner crossings (ff at 1.7 V, tt and ss transistors against low and high passives). The vco_sweep and vco_start benches were not run at the crossings.
- Supply sensitivity, phase noise and the ring's noise figure for the model.
- The VCO into the real isolation inverters. The benches load vco_p and vco_n with a copy of their input network.
