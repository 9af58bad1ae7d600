# Sampling core layout (sscore)

The sampling core (the two isolation inverters, the sampler and the transconductor) is drawn by layout/sscore.py, which `make layout` runs to write build/layout/sscore.gds. Magic draws every device with the kit's own generators, one cell for each size, and the script places those cells and draws its own straight wires in klayout.db. The GDS is built and never committed. The core measures 164.3 um by 119.2 um (19,582 um2, sscore.area_um2).

![Layout of the sampling core](../sscore_layout.png)

The picture is drawn by doc/sscore_layout.py from the built GDS, with the implant layers hidden.

## Floorplan

The core is symmetric about a vertical axis. The p side (vco_p, holdp, the isolation inverter xisop, the balance side xbalancep) sits left of it and the n side right of it. Devices stand in six rows, and between every two rows runs a channel of horizontal met2 tracks at a 0.6 um pitch. Each device terminal reaches its track with a short vertical met1 stub, and a net that lives in more than one channel climbs between them on a met3 riser. MIM top plates are brought out on met4. vss runs down the left edge and vdd down the right, and the bias net nb has its own riser beside vss.

| Row (top down) | Contents |
|---|---|
| A | Bias resistor xrb on the axis. Each inverter's feedback resistor xrf stands above its two transistors, and its input resistor xrin above its MIM stack. |
| B | Hold-cap quad on the axis, standing on the foot of the row. On each side, outwards: the dummy gate (xdpp, then xdnp as two one-finger units, or xdpn and xdnn on the n side), the transmission gate (xpp, then xnp as two one-finger units), the series resistor xrp, the inverter pair (xp, xn), the MIM stack (xcin over the two xcf units), and the balance side: its series resistor xrs, its gate (xns as two units, then xps), its off gate (xdns as two units, then xdps) and a column of its three caps (xch_a, xch_b, xcgate). |
| C | Input pair on the axis, xnb and xbt to its left, and to its right the output switch xsn, its dummy xdn, the follower pair xb1 and xb2 and the pulse buffers xnd and xni. |
| D | The PMOS devices, drawn upside down so that their drains face the NMOS drains across one channel: mirror pair xp1 and xp2 on the axis, then xb4, xb3, xdp, xsp, xpd and xpi. |
| E | The tails xt1 and xt2, each nine fingers. |
| F | The degeneration resistor xrd on its side under the tails, and the follower's cap xcd. |

The order follows the signal. The ring nodes enter at the top (vco_p, vco_n), the inverters' outputs drop into the sampler, and the pair sits right under the sampler, so the hold nodes reach the pair's gates on the same tracks that the transmission gates use. Row A's resistors stand on the channel below them, so the inverter nodes a, x and buf leave each resistor in a stub of a few microns.

Where a sensitive track would run beside another signal, a supply track is placed between them. In the channel under the sampler the order is buf, a, vdd, holdp, vss, holdn, so the hold nodes see neither the series nodes ap and an nor each other. The ap and an tracks, and bufp and bufn, share one track each, because each net stays on its own side of the axis. The balance side lies outboard of the inverter's MIM stack, so its series node shares the ap track and its hold node the holdp track, beyond their ends. Its stubs are then as long as the sampler's, and its series and hold nodes couple by 6.7 fF, as ap does to holdp and holdn together (3.39 and 3.36 fF). With its own tracks at the foot of the channel the first drawing coupled them by 13.1 fF.

The tracks can't shield the transmission gate itself. Its source and drain strips, and the stubs that run side by side from them down to the channel, couple each series node to its own hold node, and the series node keeps following the inverter during hold. Each real gate therefore has a dummy beside it, drawn from the same cells and wired the same way but always off and cross-coupled to the other hold node, so that each hold node sees the same coupling from both series nodes (see the note on hold feedthrough). The dummy sits between the quad and the real gate, where the other hold node's track already ends. The quad stands on the foot of row B, level with the gates, which keeps those stubs short: hung from the top of the row, a smaller quad let the gates' stubs grow and the coupling rose to 5.2 fF.

## Matching

| Group | Arrangement |
|---|---|
| Hold caps xchp_a, xchp_b, xchn_a, xchn_b | 2 x 2 common-centroid quad, each cap's halves on a diagonal (holdp top left and bottom right). The bottom plates share one met3 plane on vss, and each top plate leaves on met4 to the outside of the quad. |
| Input pair xm1, xm2 | Four one-finger units each (3 um / 0.5 um), interdigitated as A B A B B A B A with a shorted dummy unit at each end. Neighbouring units share their guard ring. |
| Tails xt1, xt2 | Mirror images about the axis, source and drain strips in the same order counted from the axis. |
| Mirror xp1, xp2 | Mirror images about the axis, sharing the guard ring on the axis. |
| Isolation inverters | The whole inverter, its resistors and its MIM stack on each side mirror the other. |
| Series resistors, transmission gates | Mirror images about the axis. |
| Dummy gates xdnp, xdpp, xdnn, xdpn | The transmission gate's own cells and stubs, mirrored about the axis with the real gates. |
| Balance sampler xbalancep, xbalancen | The sampler's own cells, with the same stubs and tracks as a sampler side, mirrored about the axis. |

## Devices and sizes

Every size is in the table SIZES at the top of layout/sscore.py, written the way the netlists in spice/ give it. A size change in the schematic is a one-line edit of that table, and the placement follows the cells' new outlines. Two rules hold when editing it:

- The feedback resistor xrf and the bias resistor xrb must have an even number of segments, so that both ends come out at the bottom (the script stops otherwise).
- A multi-finger NMOS with l = 0.15 um must be drawn as one-finger units, because Magic puts every other gate contact of such a device under the channel (see the note on the staggered gate contact). The script stops on such a cell.

Long res_high_po bodies are cut into equal straight segments joined in series on met1, so the drawn lengths add up to the netlist's l and LVS, which merges series resistors, compares like with like. Each segment is its own device in the extracted netlist, though, and the kit's model gives every device its own head resistance (about 0.96 kohm for a 0.35 um body at typ). The extracted resistors are therefore a little higher than the schematic ones.

| Resistor | Schematic l (um) | Drawn segments | Extra resistance in the extracted netlist |
|---|---|---|---|
| xrb (bias) | 355 | 8 x 44.375 | +1.9% |
| xrf (inverter feedback) | 107 | 4 x 26.75 | +2.7% |
| xrin (inverter input) | 14.2 | 1 | none |
| xrp, xrn, xrs (sampler and balance series) | 4.2 | 1 | none |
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

signoff/sscore.toml judges the core alone at the three locked corners. The figures below come from `signoff run signoff/sscore.toml` on the extracted layout (capacitance only) in the clean-clone CI run of commit 6e6eda2, which ended SIGNOFF PASS. This configuration also extracts the standard cells that drive ck, ckb and pulse, which is why its sscore_pulse figures differ a little from those in the sampling core's description.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS (netgen) | matched |
| Layout fault (hold_cap_via) | caught by LVS |
| Area (sscore.area_um2) | 19,582 um2 |
| Wiring capacitance, all nets (sscore.wiring_fF) | 555 fF |

| Figure (sscore_pulse, extracted core) | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| q_error_pct (row sscore_charge_drawn) | at most 10 | 7.36 | 5.85 | 6.89 |
| q_late_pct | | 0.95 | 0.50 | 1.09 |
| q_per_rad_fc | | -54.0 | -37.9 | -70.1 |
| gm_ua_per_v | | 102.6 | 105.4 | 111.5 |
| power_mw | | 0.488 | 0.252 | 0.789 |

The wiring capacitance of the key nets, from `signoff extract signoff/sscore.toml sscore`, is listed here with its largest parts. Much of it on the MIM nodes is the fringe between each top plate and its own bottom plate, which Magic extracts and the kit's model leaves out.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| holdp | 31.9 | vss 16.2, vdd 5.1, ap 3.39, an 3.36, holdn 2.6 |
| holdn | 30.0 | vss 17.1, an 3.38, ap 3.36, holdp 2.6, vdd 1.1 |
| xbalancep.hold | 23.4 | vss 13.8, its series node 6.7, vdd 2.5 |
| xbalancen.hold | 23.5 | vss 12.2, its series node 6.7, vdd 4.2 |
| bufp | 18.1 | vss 8.2, vdd 4.3, biasp 2.0, ck 1.9 |
| xsampler.ap | 19.0 | vss 6.0, vdd 5.8, holdp 3.4, holdn 3.4 |
| xbalancep.series | 18.8 | its hold node 6.7, vss 6.0, vdd 5.7 |
| xtiacp.out | 20.6 | vss 6.5, d1 2.8, vctrl 2.4, s2 2.4, dummy 2.3 |
| vctrl | 10.5 | vss 3.1, out 2.4, bm 1.3, bs 1.2 |
| xtiacp.dummy | 39.7 | vss 24.4, bs 5.3, vdd 4.0 |
| xtiacp.nb | 70.1 | vss 60.4, from its riser and four tracks (a bias node, where it does no harm) |
| ck | 26.4 | ckb 9.9, vss 6.4, vdd 4.3, bufp 1.9, bufn 1.9 |
| ckb | 22.7 | ck 9.9, vss 8.9, vdd 1.0 |

The balance hold node carries about 8 fF less wiring than the real one, which its third cap (xcgate) covers together with the transconductor's gate. The ck and ckb tracks run out to the balance gates beside the bufp and bufn tracks, which adds 1.9 fF from ck to each, the same on both sides. With the devices, each hold node carries about 100 fF in hold at typ, of which the MIM halves are about 40 fF (an AC run of the extracted core with ck low and current driven into holdp, made on the drawing before the balance sampler, whose hold nodes carried 0.3 fF less wiring).

### Schematic against extracted core

With `layout` set on the core's cell, every whole-circuit bench and every block bench that instantiates sscore simulates the extracted core, and the core's rows are judged there (see the sampling core's description for the figures). The sizes count the drawn wiring, so the schematic alone now reads far higher. The sampler sweep and the DC bench with `--schematic` (on commit 6e6eda2) give, beside the extracted core's figures from the clean-clone CI run:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| kpd_v_per_rad, schematic | 0.624 | 0.399 | 0.789 |
| kpd_v_per_rad, extracted | 0.323 | 0.220 | 0.385 |
| h3_pct, schematic | 3.96 | 1.42 | 7.37 |
| h3_pct, extracted | 0.82 | 2.23 | 3.19 |
| linear_ratio, schematic | 0.60 | 0.45 | 0.60 |
| linear_ratio, extracted | 1.10 | 1.05 | 1.10 |

The schematic misses the hold nodes' 30 fF of wiring beside 40 fF of MIM, the bufp and bufn wiring, and the 2.0 fF that the drawing adds across the inverter's feedback capacitor (bufp to biasp), so its held swing is about 1.7 times the drawn core's. Its figures are not judged.

On the extracted core, in the clean-clone CI run, sscore_pulse took about 22 seconds a corner, sscore_dc 13 to 15, sampler_sweep 17 to 19 and each pulse_crossing point about 73 (see the sampling core's description).

## Not run

The extracted core has not been run with resistance extraction, and its block benches have not been run with mismatch samples (mc runs the whole circuit with them). Antenna and density rules are not checked.
