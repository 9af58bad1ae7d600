# VCO

The VCO is a four-stage pseudo-differential ring of lvt inverters. All eight inverters run from one internal rail, fed by a cascoded PMOS mirror, so the ring settles at whatever rail voltage lets it draw that current (about 0.85 V at typ) and its frequency follows the current and the node capacitance. A cross-coupled keeper pair of half-size inverters sits on every stage and forces the two halves apart, and the crossover between the halves is at stage 1. A 6-bit MIM bank on the stage-3 pair sets the band.

The ring current is set by a switched-capacitor reference clocked by the 32 MHz reference, I = C_ref * V_ref * f_ref, so the free-running frequency follows a ratio of MIM capacitors and a bandgap-like voltage rather than a resistor. The reference loop runs fast through reset and the band search, and about two decades slower once the sampling loop closes (cp_en high). The fine tuning is a vctrl-steered share of a copy of the same current.

## How it works

### Switched-capacitor reference

A copy of one ring-mirror unit (xcopy, the ring mirror has 45 of them) charges one of two 13 x 13 um MIM plates, ca or cb, for exactly one reference period each. A divide-by-2 toggle on the rising edge of the buffered ref_clk picks the plate, so each plate integrates from one rising edge to the next and the duty cycle of ref_clk does not enter the current. In the following period that plate is first sampled onto cs (while ref_clk is high) and then reset to vss (while it is low). The sample and reset windows open on copies of ref_clk delayed by four and eight inverters, so they start only after the toggle has settled.

The copy is cascoded by the two steering devices themselves: the one that conducts has its gate at pcas_sw, the other at vdd. Because a saturated PMOS cannot conduct from one plate back into the other, the two plates are never shorted during the hand-over, and the copy's drain stays at the same voltage throughout the period.

A degenerated PMOS pair compares cs with vref and integrates the difference as a current onto the held gate pbias. The amplifier's input only moves when cs is refreshed, and at balance the refreshed value equals the old one, so almost no charge reaches pbias from one period to the next. pbias has 1.37 pF to vdd and 0.73 pF to vss, besides about 1.4 pF of mirror gates. We split it that way so that a supply ramp leaves pbias near vdd - 0.7 V, its working point, instead of at vss (full current) or vdd (no current). The amplifier's tails are only 2.2 uA a side, so a bad sample in the first periods moves pbias by at most about 40 mV a period, and its 135 kohm of degeneration sets the output current per volt near 12 uS, since both halves of the pair reach pbias. The fast loop then overshoots a small vref step by 13.5% at typ and 23% at fast_hot (vcoref_step, below), more than the critical damping we designed for.

| Quantity | Value at typ |
|---|---|
| C_ref (each plate, 13 x 13 um) | 346 fF (303 fF low, 391 fF high) |
| V_ref | 0.61 V (0.55 V at -40 C, 0.68 V at 85 C) |
| Copy current, C_ref * V_ref * 32 MHz | about 6.9 uA |
| Ring mirror, 45 units | about 310 uA |
| Hold capacitance on pbias | 1.37 pF to vdd, 0.73 pF to vss, about 1.5 pF of gates |
| Sample capacitor cs | 200 fF |
| Loop amplifier, cp_en low | PMOS pair, 2.2 uA a side, 135 kohm between the sources, about 12 uS into pbias |
| Loop amplifier, cp_en high | about 3 nA a side, Gm about 0.03 uS |

### Two speeds

The reference loop measures the ring current over each reference period, so it also measures the length of each period. When the reference phase steps by 50 ps, one period is 50 ps long and the loop reads 0.16% too much current. However fast the loop, it ends by moving the ring phase by about 0.65 x 50 ps (the ring goes as about the 0.65th power of its current), because it holds the mean current to C_ref * V_ref * f_ref. With the fast loop that happens within a few reference periods, where the sampling loop cannot act, and the step is fed forward into the output. With the loop slowed by two decades it comes out over many microseconds, which the sampling loop tracks.

So the amplifier's two 2.2 uA tails pass through PMOS switches that cp_en opens, and a stack of four 0.42 x 20 um devices on each side stays on. With cp_en high the tails fall to about 3 nA, the input pair goes deep into weak inversion, and 1/Gm becomes about 2nV_T/I_tail, some 30 Mohm, against 175 kohm with the fast tails. Both tails switch together, so nothing reaches pbias differentially, and the degeneration carries no current at balance, so the balance point does not move.

The sink into pbias is one NMOS mirror from the input branch, but the source is an NMOS and then a PMOS mirror. When the tails drop, the PMOS mirror's gate (amp_e) has to rise a few hundred millivolts before its current follows, and meanwhile the source delivers about 6 fC too much, nearly 2 mV on pbias. A MIM on amp_d1, the sink mirror's gate, delays the sink by the same charge. At 21 fF it cut the frequency step at the switch-over from -0.98% to +0.02% at typ with the first, lvt mirror, and the standard-Vt mirror now takes 15 fF (see below).

In weak inversion any error between the sink and the source appears at the input as about 2nV_T times its fraction, whatever the tail current, and the slow loop then settles towards that new balance over tens of microseconds. So the output stage has to match at nanoamps as well as at 2.2 uA. The PMOS mirror (xpe, xpm) is standard-Vt, because lvt devices leak about 2 nA at fast_hot and their diode sits only 0.2 V from vdd at 3 nA while xpm sits 0.7 V from it. xpm is 1.4 um against 1.3 um for xpe, which makes up for xn2m working at a lower drain voltage than xn1m. In a DC deck of the stage alone the source then matches the sink within 1.7% with the fast tails at the three corners, and with the slow tails within 3% at typ and fast_hot and 3 to 7% at slow_cold (it was 29 to 76% too high with lvt devices). For the same reason xoff and the two tail switches are hvt devices with longer channels, which leak picoamps instead of 0.9 nA and 6.8 nA at fast_hot (see the note on the slow loop's balance).

The slow tails' gates hang on a diode of their own (xsp, fed by xsn from ntail), not on the PTAT core's diode. The stacks' internal nodes settle at 3 nA over microseconds after the supply ramp, and on the core's diode the charge their channels took through the gates pulled it by 0.4 mV, so vref rose by 0.27% from 0.9 to 3 us at typ (see the note on vref's walk after the supply ramp). xsp is 5 um against the core diode's 4 um, because xtp and xsn each copy at a larger drain voltage than their diodes; in a DC deck pslow then sits 1.5 mV (typ), -3.6 mV (slow_cold) and 5.5 mV (fast_hot) from ptail, so the slow tails run within about 15% of their former current.

### V_ref

vco_bias holds two small self-biased cores. One is a PTAT core of two lvt NMOS at 1:8 density in weak inversion with 35 kohm in the source of the wide one (about 2.2 uA). It has a zero-current state, so a start-up device (xsu) pulls its PMOS gate down while the diode node ga sits near vss, and turns off once ga passes the trip point of a weak inverter. The other is a CTAT core that sets Vgs(xm1)/R (about 4.4 uA); its resistor load leaves it no zero-current state. Copies of both currents flow into one resistor, so vref is a resistor ratio times a blend of Delta-Vgs and Vgs. Three PTAT units and 0.34 of a CTAT unit make the blend about 83% PTAT, which gives vref a coefficient near +0.17%/K. The ring at a fixed current runs about 14% slower at 85 C than at -40 C, and its frequency goes only as about the 0.65th power of its current at code 0, so it needs that much.

### Fine tuning

vco_tune takes an NMOS input pair with vctrl on one gate and vmid (vdd/2 from a 2 x 186 kohm divider) on the other. The pair has split tails of I_R/2 and 82 kohm between its sources, so it splits I_R by (vctrl - vmid) / (R_d * I_R), a ratio in which the resistor corner cancels. PMOS mirrors copy the two halves into two weak-inversion NMOS diodes, and an NMOS output pair on the same gates copies the split onto a tail of 14 ring-mirror units. The side that grows as vctrl falls sinks its current from the rail, so vctrl up speeds the ring. The tuning current is therefore a share of the reference current per volt, and the loop gain does not follow the resistor corner. I_R is the CTAT core's current less 0.4 of the PTAT current, which is larger where the ring is slow and cold and so takes back most of the higher current exponent that the ring has there (see the note on Kvco/f).

### Floor current

A 186 kohm res_high_po from vdd to the rail gives the ring about 5 uA of its own, so that it runs slowly rather than stops when the reference current is off (see Without a reference clock below).

### Band bank

The bank (bandbank) sits on the stage-3 pair and is binary, band0 being the LSB. Every bit is made of 1.26 x 1.26 um MIM units, each behind its own 0.42 um lvt switch (copied with m=), and bit k has 2^(k-1) units on each node for k from 1 to 5. Bit 0 is half a bit 1, made by a switch that shorts the upper capacitor of a divider. On, the node sees the lower unit with the switch's channel and junction, like any other bit. Off, it sees the two capacitors in series, and because the lower one also carries the junction, two equal units leave bit 0 at 0.57 of bit 1. The upper capacitor is therefore 1.26 x 1.67 um, about 1.3 units. Stage 3 has 1.3 times the drive of the other stages.

### Outputs

vco_p and vco_n are the stage-2 nodes and swing from 0 V to the rail. The stage-4 nodes drive a level shifter (lvt NMOS inputs, cross-coupled PMOS), so the ring sees equal loads on both sides. One shifter output drives two inverters into clk_out (100 fF of clock tree), the other one inverter into pre_clk. The kick input drives a minimum NMOS that pulls p1 to vss. While kick is high the ring stops with p1 low and n1 high, a differential state, so the ring starts differentially when kick falls (the design review, DR4).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vctrl | in | fine control, vdd/2 +- 0.3 V, gates only |
| band0 to band5 | in | band code from buf_1 outputs, band0 the LSB; 1 adds capacitance |
| kick | in | high holds the ring stopped with stage 1 apart; the ring starts when it falls |
| cp_en | in | the logic's loop close; high slows the reference loop by about two decades, low (reset, band search) keeps it fast |
| ref_clk | in | 32 MHz reference from the reference buffer's small inverter; one minimum inverter of load |
| vco_p, vco_n | out | stage-2 ring nodes, 0 V to the rail, for the sampler's isolation inverters |
| clk_out | out | 384 MHz, full swing, sized for 100 fF |
| pre_clk | out | full swing, for the prescaler |

## Frequency plan

The ring current is 45 * C_ref * V_ref * f_ref less the tuning share, so at a fixed band code the frequency follows C_ref over the ring's node capacitance, which is mostly transistor gate. At code 0 the ring's frequency goes as about the 0.65th power of its current, so a change of C_ref moves f(0) by about 0.65 times as much. With f = f(0) / (1 + u * code), the bank's mean step at a frequency f is f^2 * u / f(0), so it is largest at the top of the band (408 MHz) and where the bank is strong against a low f(0).

### Choice of C_ref

Two ways were open: C_ref built of bank units, or large plates. With the kit's MIM corners, a 1.26 um bank unit moves about -23% and +28%, and a 13 um plate -12.3% and +13.1%. With unit C_ref, f(0) spreads about twice as far (-16% and +18% against typ) and the bank would need to be about 50% stronger, with steps near 5 MHz. A fixed MIM share of the ring node could hold that spread, but the ring power at typ would then reach the row's 1.1 mW. We built the large plates. The bank then spreads further than f(0), and in the same direction: where the passives are high, f(0) is about 8% up and the bank about 28% stronger, so code 63 comes down by more than code 0 went up.

### The plan, case by case

The extremes are the transistors against the opposite passives, which the vco_passives command bench runs: slow_cold transistors with low passives have the lowest f(0), and fast_hot transistors with high passives the lowest f(63) relative to f(0). Every figure below is from the schematic, 50 ps maximum time step, each frequency read over one reference period, in the clean-clone CI run of commit 6e6eda2 (vco_passives and vco_sweep).

| Figure | slow_cold, low passives | typ | fast_hot, high passives |
|---|---|---|---|
| f(0) (MHz) | 423.9 | 489.1 | 538.4 |
| f(63) (MHz) | 288.2 | 325.7 | 352.7 |
| Bank ratio f(0)/f(63) | 1.471 | 1.502 | 1.527 |
| u = (f(0)/f(63) - 1)/63 | 0.00747 | 0.00796 | 0.00836 |
| Mean step at 408 MHz, 408^2 * u / f(0) (MHz) | 2.94 | 2.71 | 2.58 |
| Largest step read inside 360 to 408 MHz (MHz) | 3.16 | 3.23 | 2.74 |

f(0) spreads by a factor of 1.270 from the slow end to the fast end. To cover 408 MHz at the slow end and 360 MHz at the fast end, f(0)/f(63) at fast_hot with high passives must therefore be at least 408 x 1.270 / 360 = 1.439, and it is 1.527. Both ends hold, f(0) with 15.9 MHz to spare (423.9 MHz against 408) and f(63) with 7.3 MHz (352.7 MHz against 360). The largest step read is 6 to 19% above the mean step at 408 MHz, which is what is left of the bank's bit errors. Most of it is bit 0, whose steps alternate with those of the carries into bit 1: at slow_cold the steps of codes 20 to 29 read 2.6 to 3.1 MHz where bit 0 turns on and 3.6 to 3.9 MHz where it turns off, so bit 0 weighs about 0.43 of bit 1 there, against about 0.47 with the sampling core before its balance sampler (vco_sweep at slow_cold on commits 4d5a66e and 6e6eda2, with the per-code frequencies printed from copies of their decks). The largest step of all the runs, 3.88 MHz, is at slow_cold itself (-40 C and 1.7 V), where the high passives make the bank strongest (f(0)/f(63) = 1.66). Every step stays under the 4 MHz that the band search's count quantum assumes, so the search's residual after the last count is at most half a step, about 2 MHz, inside the plan's -4 to +4 MHz before mismatch (mc judges it with mismatch).

### Ripple and Kvco/f

The 32 MHz ripple on the ring mirror current is read in vco_sweep with cp_en low, where the loop is fast. It is at most 0.0133% in the runs above, against 0.02%. With cp_en high the amplifier's output current per volt of error is about 100 times smaller, so the ripple that it injects into pbias falls with it. The switching of the plates and the cascode drivers, the other source, does not change with cp_en. The slow mode's ripple was not read as a figure.

Kvco/f at the code nearest 384 MHz stays between 0.1462 and 0.1778/V in the runs above, against 0.1329 to 0.1797/V. The tuning cell holds the share of current per volt, and the remaining spread is the ring's own current exponent, which is higher where the transistors are slow and cold (see the note on Kvco/f). The degeneration of the tuning pair is 82 kohm, 5% more than before, so that slow_cold with low passives keeps some margin (1.1% in the CI run of commit 6e6eda2).

### Temperature drift

V_ref rises about 0.17%/K, so the ring current rises with temperature by about what the ring loses. At the code nearest 384 MHz at -40 C and mid control, vco_drift reads +2.9 MHz at typ, +11.6 MHz at slow_cold, -9.8 MHz at fast_hot, against 14 MHz (the same CI run).

### Supply pushing

Across the crossings at typ, -40 C, f(0) moves by 22.7 (484.0 to 506.7) MHz between 1.7 and 1.9 V. The ring draws its current from a cascoded mirror, so we expect most of this to come from the reference, whose PTAT core mirrors and copies into vref are not cascoded and work at different drain voltages. That was neither checked nor changed in this revision.

## Results

Every figure below comes from the schematic (spice/vco.spice, spice/vcoref.spice and spice/bandbank.spice), simulated with `signoff sim` at the named corner and crossing, with a 50 ps maximum time step. The benches drive ref_clk from an instance of the reference buffer fed a 32 MHz sine through 50 ohm, load vco_p and vco_n with an instance of the sampling core (clocked by that buffer's ck and ckb, its charge pump held off), load clk_out with 100 fF and pre_clk with the stopped prescaler, and ramp the supply from 0 in 100 ns. cp_en is low in every bench but vco_ref_step and vco_close_drift. In signoff's runs the sampling core is its extracted layout. The tables of the band plan, the passives, the drift and the start-up are from the clean-clone CI run of commit 6e6eda2, whose sampling core has the balance sampler.

### Band plan, vco_sweep

| Corner, crossing | f(0) (MHz) | f(63) (MHz) | Largest step (MHz) | Kvco (MHz/V) | Kvco/f (1/V) |
|---|---|---|---|---|---|
| typ, 27 C, 1.8 V | 489.1 | 325.7 | 3.23 | 59.7 | 0.1558 |
| typ, -40 C, 1.7 V | 487.3 | 313.2 | 3.23 | 62.7 | 0.1632 |
| typ, -40 C, 1.9 V | 510.8 | 326.6 | 3.20 | 56.2 | 0.1462 |
| typ, 85 C, 1.7 V | 473.5 | 325.6 | 2.82 | 61.1 | 0.1595 |
| typ, 85 C, 1.9 V | 489.1 | 335.5 | 2.75 | 59.3 | 0.1545 |
| slow_cold, -40 C, 1.7 V | 501.1 | 301.7 | 3.88 | 66.9 | 0.1736 |
| slow_cold, -40 C, 1.9 V | 520.1 | 306.7 | 3.78 | 56.6 | 0.1476 |
| slow_cold, 85 C, 1.7 V | 495.7 | 320.7 | 3.56 | 62.2 | 0.1616 |
| slow_cold, 85 C, 1.9 V | 511.5 | 326.6 | 3.08 | 57.4 | 0.1492 |
| fast_hot, -40 C, 1.7 V | 467.8 | 323.2 | 2.81 | 61.8 | 0.1612 |
| fast_hot, -40 C, 1.9 V | 486.0 | 337.7 | 2.60 | 57.3 | 0.1490 |
| fast_hot, 85 C, 1.7 V | 443.0 | 326.2 | 2.54 | 66.2 | 0.1727 |
| fast_hot, 85 C, 1.9 V | 456.5 | 336.6 | 2.54 | 62.6 | 0.1629 |

The slow_cold corner itself is -40 C and 1.7 V, and fast_hot is 85 C and 1.9 V. Each crossing is a row of its own through `at`. The ring draws 0.848 mW at typ, where its power row is judged.

### Band plan with the passives swapped, vco_passives

| Transistors (corner) | Passives | f(0) (MHz) | f(63) (MHz) | Largest step (MHz) | Kvco (MHz/V) | Kvco/f (1/V) |
|---|---|---|---|---|---|---|
| typ | low | 451.1 | 318.3 | 2.95 | 59.6 | 0.1552 |
| typ | high | 529.5 | 330.3 | 3.23 | 59.6 | 0.1553 |
| slow_cold | low | 423.9 | 288.2 | 3.16 | 68.2 | 0.1777 |
| fast_hot | high | 538.4 | 352.7 | 2.74 | 58.7 | 0.1525 |

### Drift, vco_drift

| Corner | Drift from -40 to 85 C (MHz), at most 14 | Ripple (%) |
|---|---|---|
| typ | +2.9 | 0.0062 |
| slow_cold | +11.6 | 0.0015 |
| fast_hot | -9.8 | 0.0099 |

The drift is read at the code nearest 384 MHz at -40 C and mid fine control, and the ripple is the 32 MHz amplitude on the ring mirror current over its mean.

### Start-up, vco_start

| Corner | Reference within 1% (ns from the ramp start) | Kick release to tenth cycle (ns) |
|---|---|---|
| typ | 595 | 31.1 |
| slow_cold | 721 | 81.9 |
| fast_hot | 563 | 33.4 |

The reference current is read on the copy that charges C_ref, averaged over each reference period from the first rising ref_clk edge. It has settled at the start of the first period from which every later one stays within 1% of the mean of the last four. The band search's first count window starts 3 + WAIT reference cycles after rst_n, and the whole-circuit benches release rst_n at 300 ns, so with WAIT = 16 the first window opens at 894 ns.

### Reference phase step, vco_ref_step

The deck holds vctrl at vdd/2 and band code 32, and clocks the sampling core from an unstepped copy of the reference, so that only the VCO's ref_clk steps. cp_en rises at 720 ns, and the reference phase steps by 50 ps at 882 ns. Each run is compared with a twin without the step, 16 reference periods later, to the nearest picosecond (the resolution of the deck's crossing times).

| Case (typ) | Ring phase 16 periods after the step (ps) |
|---|---|
| Loop open (cp_en low), fast reference | 36.0 |
| Loop closed (cp_en high), slow reference | -2.0 |

The table is of the netlist before the change of the amplifier's PMOS mirror. The clean-clone CI run of commit 6e6eda2 reads 0 ps with the loop closed (to the picosecond), 32 ps with it open and -0.118% at the switch-over at typ. The run of commit b0667a4, before the balance sampler, read 3 ps and -0.113%, the same as the last line marked present below. Hand runs (`signoff sim signoff/nascent_clock.toml vco_ref_step --corner ...`) read:

| Corner | Loop open (ps) | Loop closed (ps) | Frequency step at the switch-over (%) |
|---|---|---|---|
| typ, xcomp 21 fF | 37 | -1 | +0.276 |
| typ, xcomp 18 fF | 32 | -4 | +0.174 |
| typ, xcomp 15 fF, slow tails on the core's diode | 37 | -1 | +0.075 |
| fast_hot, xcomp 21 fF | 35 | 0 | +0.004 |
| typ, xcomp 15 fF, slow tails on their own diode, xsp 4 um | 38 | 6 | -0.108 |
| typ, xcomp 15 fF, slow tails on their own diode, xsp 5 um (present netlist) | 35 | 3 | -0.113 |
| typ, xcomp 18 fF, slow tails on their own diode, xsp 5 um | 23 | 1 | +0.006 |

With the slow tails on their own diode the switch-over step moved to -0.113% at 15 fF, and 18 fF brought it to +0.006%. We kept 15 fF all the same: in the whole-circuit phase step at typ, the output drifted 0.63 ps over the 8 cycles before the step with 18 fF against 0.37 ps with 15 fF, so the step at the switch-over that this deck reads, with the band code fixed and vctrl held, is not what drives the drift in the loop (see the note on the phase step's settling). The closed-loop figure at fast_hot is under the picosecond that the deck resolves. With 21 fF on amp_d1 the step at the switch-over at typ missed its 0.2%, because the standard-Vt mirror moves a different charge when the tails drop. We cut xcomp to 15 fF, which reads +0.075% at typ. The -4 ps at 18 fF, between two readings of -1 ps, shows that the closed-loop figure carries a few picoseconds of reading noise. At 15 fF we have not run fast_hot or slow_cold; at fast_hot, where 21 fF read +0.004%, the smaller capacitor may move the step towards -0.2%, and the lock from reset in CI is the check there.

The open-loop figure is the known answer: about 0.65 x 50 ps, the share that the reference loop must pass on however fast it is. The deck withholds the closed-loop figure when the open-loop one is outside 20 to 45 ps. The frequency step at the switch to the slow loop, closed against open in the window before the phase step, is +0.023% at typ.

### Drift after the loop close, vco_close_drift

The deck holds vctrl at vdd/2 and band code 32 like vco_ref_step, but clocks the sampling core from the same reference buffer, and raises cp_en at 2.6 us, once the fast loop and vref have settled. It reads the free-running frequency over 48 ring cycles (about four reference periods) from 40 and from 90 reference periods after the close, and gives the change between the two. A twin run with cp_en held low reads the same windows. The fast loop holds the ring there, so the twin is the known answer and must stay within 0.01%, or the figure is withheld. The limit of 0.05% is about 3 mV of vctrl over the 50 periods at Kvco = 60 MHz/V, which keeps the lock's control node within its 5 mV.

The deck costs about 30 CPU minutes a corner, so it is run by hand and has no row in CI. The lock from reset holds the same drift in CI at every corner, because reset_to_lock needs the control node within 5 mV of its final value.

| Corner | Netlist before the fix, closed run (%) | Present netlist, closed run (%) |
|---|---|---|
| typ | -0.175 | +0.029 (twin held open +0.007) |
| slow_cold | not run | not yet read |
| fast_hot | -0.700 | +0.015 |

The runs before the fix are the deck's closed run alone (`signoff sim signoff/nascent_clock.toml vco_close_drift --corner ...`, before the twin was added), and the fast_hot figure of the present netlist is from a hand copy of that closed run with the currents into pbias saved. The typ figure of the present netlist is the whole deck, twin included (32 CPU minutes), and its twin read +0.007%, inside the 0.01% that the known answer allows but with little to spare. An earlier reading of the fast loop from 0.9 to 2.5 us drifted +0.18% at typ and +0.20% at fast_hot, because vref was still settling by about 0.3% there, which is why the close comes at 2.6 us and the windows start 1.25 us after it. That walk came from the slow tails' gates on the PTAT core's diode; with their own diode vref settles by 0.5 us, and vco_close_drift has not been run on that netlist.

### Tuning lag, vco_tune_lag

The sampling loop's arithmetic takes the ring frequency as following vctrl at once. It does not: the tuning cell's mirrors and weak-inversion diodes and the ring's rail each add lag. vco_tune_lag drives three 20 mV tones (3.2, 10 and 32 MHz) onto vctrl through about the filter's source impedance, at band code 32 with the reference slowed as after the loop closes, and reads the tuning cell's output current, the ring's rail and the ring's frequency from the ring's edges. The deck runs twice with the tones of opposite sign, and the difference of the two runs carries the tones alone, so the reference's 32 MHz ripple and the settling cancel. Each path is fitted as a single pole and as a pole with a pure delay.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Ring's lag at 3.2 MHz (deg) | 5.96 | 4.01 | 7.66 |
| Single-pole fit, vctrl to ring frequency (ns) | 5.42 | 3.37 | 7.91 |
| Pole and delay, vctrl to ring frequency (ns) | 2.24 and 2.17 | 1.35 and 1.68 | 3.38 and 2.50 |
| Single-pole fit, tuning cell's current alone (ns) | 4.63 | 2.9 | 7.1 |

The typ column is from `signoff sim signoff/nascent_clock.toml vco_tune_lag --corner typ` on the circuit of commit 64cf4f8 (schematic, 2.5 minutes for the run of both signs), and the other two from the same command on the VCO netlist of commit 9eb0cb1, which is the same. Most of the lag is the tuning cell's (a pole near 34 MHz at typ from the wide mirror devices at 7.7 uA), and the rail adds about 0.5 ns. The lag is largest at fast_hot, where the tails run on less current. The bench has no row, so CI does not run it. The note on the phase step's settling compares the loop's step predicted with this lag against the transistors.

### Reference loop step, vcoref_step

The deck runs the reference alone, because a running ring would cost about 100 times the CPU time over the slow loop's tens of microseconds. vco_bias, vco_scl and vco_tune are the VCO's own subcircuits, and the ring mirror, the vmid divider and the floor resistor are copies of the VCO's lines. A res_high_po of about 3.2 kohm stands in for the ring, which behind the cascode only sets the mirror's drain. ref_clk comes from the reference buffer on a 32 MHz sine through 50 ohm. A 200 nA current into vref's resistor steps vref by about 2% (12.5 mV at typ), and each run is read against a twin without the step. The response is the ring mirror's charge over each reference period. With cp_en low the step comes at 1.5 us and 64 periods are read. With cp_en high the loop closes at 1 us, the step comes 1 us later, while the loop still walks from the switch-over, and 1280 periods are read in blocks of eight. Settling is to within 2% of the step, counted in reference cycles from the step.

The amplifier integrates until the plate's end voltage equals vref, so the mirror current must end exactly Delta vref / vref higher at either speed. That is the known answer: the deck withholds every figure when the fast loop ends more than 10% away from it, and it judges the slow response against the fast loop's final value. The slow settling is withheld when the response is still outside 2% over the last 32 periods.

| Corner | cp_en low, overshoot (%) | cp_en low, settling (cycles) | Final over Delta vref / vref | cp_en high, overshoot (%) | cp_en high, settling (cycles) | cp_en high, response after 1280 cycles over final |
|---|---|---|---|---|---|---|
| typ | 13.5 | 10 | 0.985 | 12.5 | not settled | 1.108 |
| slow_cold | not read | not read | not read | 0 | not settled | 0.926 |
| fast_hot | 23.2 | 13 | 0.984 | 8.3 | not settled | -5.6 |

The figures come from the schematic, `signoff sim signoff/nascent_clock.toml vcoref_step --corner ...` on this deck and the circuit of commit 64cf4f8. A run costs about 13 CPU minutes, nearly all of it in the two slow runs (40 us each at a 0.25 ns maximum step). At 1 ns the per-period charge jumped by up to 15% in some periods, and at 0.25 ns the slow run showed no such jump.

We aimed for at most 10% of overshoot at each speed, the step of a second-order loop with the specification's 60 deg phase margin for every feedback amplifier, and at least 200 cycles to settle at the slow speed, ten times the sampling loop's settling, so that the reference's share of a phase step comes out slowly enough to be tracked. The fast loop misses the 10% at typ and fast_hot. The slow loop had not settled within the 1280 cycles read at any corner, so no settling figure is given. At typ its response rose to 1.12 of the final value near cycle 600 and then wandered between 0.96 and 1.07, and at fast_hot the response read -5.6 times the final value at the end of the run, which a linear loop cannot give, so the slow reading at fast_hot is not to be trusted until the twin's difference is understood. The slow_cold run was of an earlier version of the deck, whose fast figures were lost to a printing error. The deck holds the reference's subcircuits rather than the vco cell, so signoff would not count its figures towards a row about the vco, and it has no row yet (see Not run).

We checked the fast reading against the loop's arithmetic. Per reference period the loop gain is k = Gm T / C_hold x g T / C_ref, with g the copy's transconductance. The amplifier's output current per volt is Gm = 2 / (135 kohm + 2/gm), about 12 uS at typ, because both mirrors carry the differential current to pbias. With C_hold about 3.6 pF, g = 48.5 uS (read from the step, 2.49 uA of mirror current for 1.14 mV of pbias) and C_ref about 356 fF with its switches, k is about 0.44. A discrete-time model of the loop (the amplifier integrating onto pbias, the plate charging for one period and sharing its charge with cs in the next), in a short script that is not kept in the project, gives 13% overshoot and 9 cycles at k = 0.40 and 19% and 12 cycles at 0.45, against 13.7% and 10 cycles read from a hand run of the fast step at typ. The fast loop is therefore underdamped at typ, and more so at fast_hot. With the slow tails at about 3 nA, the same model gives k near 0.003, no overshoot and about 1300 cycles to 2%.

### Whole circuit

lock, lock_pins, mc and phase_step run the VCO inside the whole circuit at every corner in CI, and their figures are in the README's results. phase_step finds its band code with a VCO-only binary search (benches/band_code.sp) at mid fine control, with the sampling core clocked as its load.

## Without a reference clock

Without ref_clk the toggle and the sample and reset phases freeze, and cs keeps whatever it last held, which right after power-up is nothing at all. Left alone, the amplifier would then drive pbias to vss and the ring to its full mirror current: a first run with the sine absent from power-up ran the ring at 1.1 GHz with pbias at 0.01 V. So a clock-loss detector sits in vco_scl. Every ref_clk edge empties a 0.2 pF node through a short series pair, and without edges a weak PMOS charges it; once it passes an inverter's trip point, a PMOS pulls pbias to vdd. The ring then runs on its floor current alone.

| Case (typ, hand-run copy of vco_start) | Ring | clk_out and pre_clk |
|---|---|---|
| Sine present, then removed at 800 ns | 389.0 MHz before; 17.5 MHz from 250 ns after the last edge on | toggle before; static after |
| Sine absent from power-up | about 17.7 MHz from 700 ns on | static |

At 18 MHz the ring's swing is too small for the level shifter, so clk_out does not toggle without a reference clock. When ref_clk returns, its first edges empty the node and the loop starts again from zero current; that case was not simulated.

## Size and cost

| Item | Count |
|---|---|
| MOSFET instances (ring 32, mirror and outputs 13, bias 17, switched-capacitor loop 90, tuning 16, bank 12) | 180 |
| res_high_po | 10 |
| MIM instances | 24 |
| MIM area (C_ref 346 um2, hold 1037 um2, bank about 310 um2, the rest 510 um2) | about 2200 um2 |

The two-speed reference added ten devices (two tail switches and two stacks of four slow tails) and one MIM (now 15 fF). We did not find devices to remove in this revision. The slow tails' nodes move only at the reference rate, and the tail switches move once.

The CPU seconds of each VCO bench, one thread, are below. They are user times from `signoff sim` of the final netlists on a machine shared with other jobs. The previous revision's table gave 138 s for a vco_sweep run at typ from another machine and load, so the two are not comparable.

| Bench | typ | Runs a sign-off makes |
|---|---|---|
| vco_sweep (the corner and its four crossings), per run | 503 | 15 |
| vco_ref_step (four runs) | 1008 | 3 |
| vco_drift (two temperatures) | 363 | 3 |
| vco_start (two runs) | 174 | 3 |
| vco_passives, slow_cold (one swap) | 598 | 1 |
| vco_passives, fast_hot (one swap) | 565 | 1 |

With the present netlist, vco_ref_step took 18 CPU minutes at typ and 21 at fast_hot, vco_start 4 wall-clock minutes at typ and at fast_hot, and the closed run of vco_close_drift (5.55 us) 10 to 22 wall-clock minutes depending on the load, so the deck with its twin costs twice that. The whole-circuit lock at fast_hot took 34 CPU minutes.

Reading every frequency over a whole reference period made a vco_sweep run end at 2.24 us instead of about 1.64 us. vco_ref_step makes four runs of 1.39 us each.

## Not run

- vco_close_drift through `signoff sim` at slow_cold and fast_hot with the present netlist (the fast_hot figure is from a hand copy of the closed run, and slow_cold has none). It has no row, so CI does not run it.
- vco_ref_step at slow_cold and fast_hot. Its row runs at typ only, and the reference's feedforward at the other corners is seen through phase_step's overshoot.
- vco_tune_lag in CI. It has no row, and its figures above are hand runs.
- vcoref_step with a slow window long enough to settle (1280 cycles was too short at every corner), its fast figures at slow_cold, and a deck that instantiates the vco cell itself, which a row about the vco needs.
- Mismatch. The VCO rows run without it. With mismatch the reference current keeps creeping after the loop closes, for longer than the whole-circuit benches read. The sampling loop tracks it, so the period stays locked, but vctrl does not settle within 5 mV in that time.
- vco_drift at the supply crossings. vco_start ran once at the crossings outside CI (see the document on corner crossings).
- vco_codes (all 64 codes after the reference has settled), which no row reads.
- Phase noise of the ring and the reference's own noise for the model.
