# Loop filter (lpf)

The loop filter is the second-order passive network of the architecture plan (Loop dynamics): a series res_high_po R and MIM C1 from vctrl to ground, with a shunt MIM C2 on vctrl. A preset holds vctrl and the R-C1 node at mid supply from reset through the band search. The block has 6 transistors.

## Design

| Element | Value at typ | Size | Value from size |
|---|---|---|---|
| R | 37 kohm | res_high_po w=0.35, l=36.1 | 0.72 kohm + 1.00 kohm/um * (l + 0.25 um) |
| C1 | 5.40 pF | cap_mim_m3_1 51.8 x 51.8 um | 2.0 fF/um2 * (w + 0.15 um) * (l + 0.15 um) |
| C2 | 0.27 pF | cap_mim_m3_1 11.5 x 11.5 um | same |

The values are the plan's nominal ones. They will be rescaled once the loop gain of the real blocks is known, and the last column gives the sizes for that. Over the corners R * C1 moves by +20% (slow_cold) and -19% (fast_hot).

### Preset

While preset is high, a divider of two 2.5 kohm res_high_po legs sits between a 12 um PMOS switch to vdd and a 3 um NMOS switch to ground, so it draws current (about 0.35 mA) only during the preset. Its midpoint reaches the R-C1 node through a 10 um lvt NMOS, and a 2 um lvt NMOS ties vctrl to the R-C1 node. The lvt devices keep both mid-supply switches on at slow_cold, where a regular-Vt NMOS with 0.85 V of gate drive and body effect is nearly off. C1 sees about 2 kohm, well under the 5 kohm that the design review asks for (DR10), and settles to 2 mV in under 80 ns.

The order in which the switches open matters more than their size. Both mid-supply switches are gated by preset itself, so they open on its falling edge before the rail switches do. Once they are open, the divider's own turn-off skew (presetb follows preset by an inverter delay) reaches only the isolated midpoint. The channel charge of the two NMOS switches still pulls the node down by 1 to 2.4 mV, so a 5 fF MIM from presetb returns about the same charge when presetb rises.

After release, the divider's internal nodes float and are kicked above vdd by presetb through the PMOS switch's overlap capacitance. They relax over microseconds, which does no harm but means that the off current has to be read at DC.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vctrl | inout | VCO control node, driven by the transconductor |
| preset | in | active high, from a standard-cell buffer; holds vctrl and C1 at mid supply |

## Results

All figures come from the schematic, in the testbench lpf_preset. Preset is asserted at t = 0 from a powered supply with C1 and vctrl discharged, and falls at 300 ns. vctrl carries its wire capacitance and copies of its loads (the transconductor's off output switch and follower gate, and a VCO tuning gate). settle_ns is the last time either vctrl or the R-C1 node is more than 2 mV from its value at the end of preset, counted from preset's rising edge. release_jump_mv is the mean of vctrl 50 to 60 ns after release less its mean just before, so it is taken after the R * C2 transient. release_peak_mv is the largest excursion in between. off_current_na is the block's supply current with preset low, from an operating point.

| Figure | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| settle_ns | at most 100 | 57.2 | 73.9 | 46.0 |
| vmid_error_mv | | -1.8 | -11.5 | 4.8 |
| release_jump_mv | -5 to 5 | -0.04 | 0.57 | -0.78 |
| release_peak_mv | | 4.2 | 3.1 | 5.6 |
| off_current_na | at most 10 | 0.007 | 0.003 | 0.21 |

The testbench takes under 4 CPU seconds a corner. Run once outside CI, slow_cold at 85 C gave 80.9 ns, 0.41 mV and 0.033 nA, fast_hot at -40 C gave 41.3 ns, -0.59 mV and 0.004 nA, and fast_hot at 1.7 V gave 47.8 ns, -0.58 mV and 0.18 nA.
