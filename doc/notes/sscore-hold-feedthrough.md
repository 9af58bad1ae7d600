# Hold feedthrough from the series nodes

## Seen

On the extracted core, the change in charge per radian when the pulse starts 1 ns later (sscore_pulse, q_late_pct, limit 5%) read 4.50% at typ, 5.60% at slow_cold and 3.69% at fast_hot, against 0.5 to 0.7% on the schematic. The held differential voltage was not flat during hold. In a copy of the slow_cold run with the ring drive at exactly 384 MHz, it wandered between -0.114 and -0.145 V at the ring frequency from 0.5 to 15 ns into the hold of cycle 4.

## Cause

The series node ap sits between the 3 k resistor and the transmission gate, so it keeps following the isolation inverter while the gate is off (0.52 to 1.12 V in the same run). The extraction couples it to its own hold node by 3.76 fF (holdp to xsampler_ap, and the same for holdn and xsampler_an), against 2.8 fF between the two hold nodes. Extracted alone, the gate's cells give 0.66 fF between the source and drain strips of each one-finger NMOS unit and 0.46 fF between neighbouring strips of the two-finger PMOS, about 2.2 fF in all. The rest comes from the series and hold stubs, which run side by side down to the channel. The schematic's models carry no source-to-drain capacitance for an off device, so the schematic never showed it.

The two series nodes move in opposite directions, so the coupling puts a differential ripple on the held voltage of about 3.8 fF over the hold node's 126 fF (an AC run of the extracted core in hold at typ) times the difference of their swings. Its phase against the pulse moves with the phase error, and so the charge per radian depended on when the pulse came. To check this we added 3.76 fF from each hold node to the other side's series node in the run's netlist. The ring-frequency ripple then disappeared (the held voltage drifted by 2.6 mV over the whole hold, apart from the pulse's own step), and q_late_pct fell to 0.97% at slow_cold and 1.07% at fast_hot.

## Fix

Each hold node now sees the same coupling from both series nodes, so the differential feedthrough cancels. Beside each real gate sits a dummy gate drawn from the same cells and wired the same way, but cross-coupled and always off (NMOS gate on vss, PMOS gate on vdd): xdnp and xdpp from ap to holdn, xdnn and xdpn from an to holdp. They are real devices in the schematic, so LVS matches them. The dummy sits between the quad and the real gate, where the other hold node's track already ends. With the final layout the extraction gives 3.32 fF from holdp to ap against 3.29 fF from holdp to an (and 3.31 against 3.29 fF on holdn), which leaves about 1% of the coupling. In the same slow_cold check on the final core, the held voltage shows no ripple at the ring frequency above about 0.3 mV.

The dummies add capacitance to each hold node: their junctions, their own coupling to the other series node (which in track swings against the hold node and so counts about twice) and the longer hold tracks. With the old 4.3 um hold halves the extracted core's K_PD fell from 0.203 to 0.159 V/rad at slow_cold and from 0.291 to 0.225 at typ (sampler_sweep), under both windows. Part of the old figure came from the ripple itself, which at the end of hold still follows the ring and so adds to the sampled waveform: the check with two added capacitors alone read 0.181 V/rad at slow_cold. We gave the capacitance back in three steps:

- The quad now stands on the foot of row B, level with the switches. Before, it hung from the top of the row, and as it shrank the switches' series and hold stubs grew longer and coupled more (5.2 fF with 2.3 um halves).
- The hold halves shrank from 4.3 x 4.3 um to 3.0 x 3.0 um.
- The series resistor went from 3.0 k to 2.5 k (l = 4.2 um), so that the halves could stay at 3.0 um. With 2.6 um halves and the 3.0 k resistor K_PD was the same, but the gates' charge injection, now spread over less capacitance, lowered the hold common mode at slow_cold to 0.772 V and the transconductor's range to 1.05 times the held peak (sscore_dc, linear_ratio). With 3.0 um halves and 2.5 k it is 0.774 V and 1.10.

The drawn hold nodes now carry 31.6 fF (holdp) and 29.7 fF (holdn) of wiring beside two MIM halves of about 20 fF each. The dummies' other cost is area. Row B grew by one gate on each side, and the core went from 80.6 um to 99.7 um wide (11,875 um2).

## Runs

Every figure here is on the extracted core, from `signoff sim signoff/nascent_clock.toml BENCH --corner CORNER` with the core's layout set.

| Figure | Before, typ | slow_cold | fast_hot | After, typ | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| q_late_pct (sscore_pulse) | 4.50 | 5.60 | 3.69 | 1.11 | 0.79 | 1.21 |
| q_error_pct (sscore_pulse) | 0.47 | 2.53 | 1.81 | 6.92 | 5.24 | 6.64 |
| kpd_v_per_rad (sampler_sweep) | 0.291 | 0.203 | 0.356 | 0.312 | 0.219 | 0.373 |
| linear_ratio (sscore_dc) | | 1.30 | | 1.15 | 1.10 | 1.10 |

The "before" K_PD figures are the ones recorded for the previous sizes; the slow_cold linear_ratio before was run on the previous commit. The rise in q_error_pct is the follower's charge, which the ripple used to hide (see the note on the follower and the drawn output node).
