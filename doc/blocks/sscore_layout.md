# Sampling core layout (sscore)

The sampling core (the two isolation inverters, the sampler and the transconductor) is drawn by layout/sscore.py, which `make layout` runs to write build/layout/sscore.gds. Magic draws every device with the kit's own generators, one cell for each size, and the script places those cells and draws its own straight wires in klayout.db. The GDS is built and never committed. The core measures 80.6 um by 119.0 um (9,593 um2, sscore.area_um2).

![Layout of the sampling core](../sscore_layout.png)

The picture is drawn by doc/sscore_layout.py from the built GDS, with the implant layers hidden.

## Floorplan

The core is symmetric about a vertical axis. The p side (vco_p, holdp, the isolation inverter xisop) sits left of it and the n side right of it. Devices stand in six rows, and between every two rows runs a channel of horizontal met2 tracks at a 0.6 um pitch. Each device terminal reaches its track with a short vertical met1 stub, and a net that lives in more than one channel climbs between them on a met3 riser. MIM top plates are brought out on met4. vss runs down the left edge and vdd down the right, and the bias net nb has its own riser beside vss.

| Row (top down) | Contents |
|---|---|
| A | Bias resistor xrb on the axis. Each inverter's feedback resistor xrf stands above its two transistors, and its input resistor xrin above its MIM stack. |
| B | Hold-cap quad on the axis. On each side, outwards: the transmission gate (xpp, then xnp as two one-finger units), the series resistor xrp, the inverter pair (xp, xn) and the MIM stack (xcin over the two xcf units). |
| C | Input pair on the axis, xnb and xbt to its left, and to its right the output switch xsn, its dummy xdn, the follower pair xb1 and xb2 and the pulse buffers xnd and xni. |
| D | The PMOS devices, drawn upside down so that their drains face the NMOS drains across one channel: mirror pair xp1 and xp2 on the axis, then xb4, xb3, xdp, xsp, xpd and xpi. |
| E | The tails xt1 and xt2, each nine fingers. |
| F | The degeneration resistor xrd on its side under the tails, and the follower's cap xcd. |

The order follows the signal. The ring nodes enter at the top (vco_p, vco_n), the inverters' outputs drop into the sampler, and the pair sits right under the sampler, so the hold nodes reach the pair's gates on the same tracks that the transmission gates use. Row A's resistors stand on the channel below them, so the inverter nodes a, x and buf leave each resistor in a stub of a few microns.

Where a sensitive track would run beside another signal, a supply track is placed between them. In the channel under the sampler the order is buf, a, vdd, holdp, vss, holdn, so the hold nodes see neither the series nodes ap and an nor each other. The ap and an tracks, and bufp and bufn, share one track each, because each net stays on its own side of the axis.

## Matching

| Group | Arrangement |
|---|---|
| Hold caps xchp_a, xchp_b, xchn_a, xchn_b | 2 x 2 common-centroid quad, each cap's halves on a diagonal (holdp top left and bottom right). The bottom plates share one met3 plane on vss, and each top plate leaves on met4 to the outside of the quad. |
| Input pair xm1, xm2 | Four one-finger units each (3 um / 0.5 um), interdigitated as A B A B B A B A with a shorted dummy unit at each end. Neighbouring units share their guard ring. |
| Tails xt1, xt2 | Mirror images about the axis, source and drain strips in the same order counted from the axis. |
| Mirror xp1, xp2 | Mirror images about the axis, sharing the guard ring on the axis. |
| Isolation inverters | The whole inverter, its resistors and its MIM stack on each side mirror the other. |
| Series resistors, transmission gates | Mirror images about the axis. |

## Devices and sizes

Every size is in the table SIZES at the top of layout/sscore.py, written the way the netlists in spice/ give it. A size change in the schematic is a one-line edit of that table, and the placement follows the cells' new outlines. Two rules hold when editing it:

- The feedback resistor xrf and the bias resistor xrb must have an even number of segments, so that both ends come out at the bottom (the script stops otherwise).
- A multi-finger NMOS with l = 0.15 um must be drawn as one-finger units, because Magic puts every other gate contact of such a device under the channel (see the note on the staggered gate contact). The script stops on such a cell.

Long res_high_po bodies are cut into equal straight segments joined in series on met1, so the drawn lengths add up to the netlist's l and LVS, which merges series resistors, compares like with like. Each segment is its own device in the extracted netlist, though, and the kit's model gives every device its own head resistance (about 0.96 kohm for a 0.35 um body at typ). The extracted resistors are therefore a little higher than the schematic ones.

| Resistor | Schematic l (um) | Drawn segments | Extra resistance in the extracted netlist |
|---|---|---|---|
| xrb (bias) | 355 | 8 x 44.375 | +1.9% |
| xrf (inverter feedback) | 107 | 4 x 26.75 | +2.7% |
| xrin (inverter input) | 40 | 1 | none |
| xrp, xrn (sampler series) | 5.2 | 1 | none |
| xrd (degeneration) | 30 | 1 | none |

Every MOSFET has its own guard ring from the generator, tied on met1 to vss (NMOS, resistors) or vdd (PMOS). Only identical neighbours share a ring. Rings of unequal cells would put their contacts out of step, so unequal PMOS cells keep 1.4 um of well spacing instead.

## Ports

Every port is labelled on met2 in the top cell.

| Port | Where |
|---|---|
| vco_p, vco_n | Top track, at the left and right ends |
| vdd, vss | Supply tracks of the first channel, with risers down the right (vdd) and left (vss) edges |
| ck, ckb | Gate tracks of the transmission gates, first channel |
| pulse | Channel under the sampler, feeding the pulse buffers |
| vctrl | Channel under the sampler, at the follower's gate track |

## Results

signoff/sscore.toml judges the core alone at the three locked corners. The figures below come from `signoff run signoff/sscore.toml` on the extracted layout (capacitance only).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS (netgen) | matched |
| Area (sscore.area_um2) | 9,593 um2 |
| Wiring capacitance, all nets (sscore.wiring_fF) | 351 fF |

| Figure (sscore_pulse, extracted) | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| q_error_pct | at most 10 | 3.28 | 1.24 | 3.44 |
| q_late_pct | | 3.44 | 4.21 | 2.88 |
| q_per_rad_fc | | -31.8 | -20.2 | -46.1 |
| gm_ua_per_v | | 101.1 | 97.7 | 111.1 |
| power_mw | | 0.483 | 0.240 | 0.787 |

The wiring capacitance of the key nets, from `signoff extract signoff/sscore.toml sscore`, is listed here with its largest parts. Much of it on the MIM nodes is the fringe between each top plate and its own bottom plate, which Magic extracts and the kit's model leaves out (about 2.6 fF for a 4.9 um cap and 0.5 fF for a 2 um unit).

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| holdp | 25.6 | vss 15.3, ap 3.3, vdd 2.9, holdn 2.7 |
| holdn | 24.1 | vss 15.9, an 3.3, holdp 2.7 |
| xisop.x | 8.0 | vss 3.4, bufp 2.7, xisop.a 0.8 |
| bufp | 14.4 | vss 8.1, xisop.x 2.7, vdd 2.5 |
| xsampler.ap | 9.9 | vss 3.5, holdp 3.3, vdd 2.7 |
| xtiacp.out | 20.6 | vss 6.5, d1 2.8, vctrl 2.4, s2 2.4 |
| vctrl | 8.1 | out 2.4, vss 2.3, pulsed 0.9 |
| xtiacp.dummy | 25.3 | vss 14.4, vdd 3.6 |
| xtiacp.nb | 53.4 | vss 45.5, from its riser and four tracks (a bias node, where it does no harm) |

### In the whole circuit

With `layout` set on the core's cell, every whole-circuit bench simulates the extracted core. The sampler sweep (`signoff sim signoff/nascent_clock.toml sampler_sweep --corner CORNER`, with and without `--schematic`) gives:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| kpd_v_per_rad, schematic | 0.282 | 0.184 | 0.394 |
| kpd_v_per_rad, extracted | 0.196 | 0.130 | 0.265 |
| h3_pct, schematic | 1.21 | 1.90 | 3.81 |
| h3_pct, extracted | 2.30 | 2.47 | 2.26 |

The core's own rows in the whole-circuit configuration, run the same way on the extracted core (sscore_dc and sscore_pulse with `signoff sim`), come out as follows.

| Row | Figure | typ | slow_cold | fast_hot | Verdict |
|---|---|---|---|---|---|
| sscore_h3 | h3_pct, at most 10 | 2.30 | 2.47 | 2.26 | met |
| sscore_kpd_typ, _slow_cold, _fast_hot | kpd_v_per_rad, window per corner | 0.196 | 0.130 | 0.265 | missed at typ and slow_cold |
| sscore_linear | linear_ratio, at least 1 | 1.5 | 1.5 | 1.5 | met |
| sscore_charge | q_error_pct, at most 10 | 3.28 | 1.24 | 3.44 | met |
| sscore_charge_late | q_late_pct, at most 5 | 3.44 | 4.21 | 2.88 | met |
| sscore_power | power_mw at typ, at most 0.45 | 0.483 | | | missed, as on the schematic |

The extracted core's detector gain is about 0.70 of the schematic's at every corner, which puts it under the sscore_kpd_typ and sscore_kpd_slow_cold windows (0.22 and 0.176 V/rad at least). The note on the extracted detector gain has the breakdown. The loss comes from capacitance the schematic does not carry: the x node's coupling to the inverter output adds to the 18.4 fF feedback cap, and the hold nodes carry about 25 fF beside their 102 fF. The layout can't remove the MIM fringe, so the sizes of the inverter's capacitors and of the hold caps must count it.

On the extracted core sscore_pulse takes 91 to 103 CPU seconds a corner, sscore_dc 26 to 30 and sampler_sweep 16 to 18, 1.3 to 2 times the schematic's.

## Not run

The extracted core has not been run with mismatch samples, at the corner crossings, or with resistance extraction. The loop benches (lock_pins, lock, mc and phase_step) have not been run with it. Antenna and density rules are not checked.
