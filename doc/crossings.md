# Corner crossings

The locked corners pair slow transistors with cold and fast with hot, and each moves the
resistors and capacitors with the transistors. A block can meet all three and still fail
where the drifts no longer cancel. We therefore ran each block's shortest bench once,
outside CI, at every corner with both ends of the temperature range (-40 and 85 C) and of
the supply range (1.7 and 1.9 V), and on each corner's transistors with the opposite
passives (ss with low resistors and capacitors, also at 85 C; ff with high, also at
-40 C; typ with both).

The run was `python3 -m nascent_clock.crossings -j 5 refbuf_timing sampler_sweep sscore_dc
sscore_load stability startup` on the circuit of commit 6e6eda2, with the balance sampler,
on 2026-12-23. In its first pass the swapped-passives runs of sscore_load, and stability at
typ with high passives, wrote no deck (two runs shared a folder, and sscore_load's rows
sweep temperature and supply themselves). Those seven were run again with the mended
script, whose swapped runs take the corner's own temperature and supply. lpf_preset and
prescaler_div hold no part of the sampling core or the reference buffer, so their figures
below stand from the run of commit 22f8f8a (2026-12-21). vco_start, the VCO's shortest
bench, ran the same way afterwards (`python3 -m nascent_clock.crossings -j 6 vco_start`, on
the same circuit). The sampling core is simulated
from its extracted layout in every run. The temperature and supply points run
through `signoff sim --at`, which judges every row of the bench, including the rows
written for another corner (sscore_kpd_typ at slow_cold, for example); those rows are left
out below. The passive swaps rerun the deck that signoff wrote, with the three passive
includes exchanged, and print figures only.

The VCO's band plan is held inside CI instead, by the rows vco_*_cross (through `at`) and
vco_*_low_passives and vco_*_high_passives (the vco_passives command bench); see the VCO's
block description. Its start-up (vco_start) ran with the other benches here.

## What held

| Bench | Figure | Range over the 12 points | Range with swapped passives |
|---|---|---|---|
| stability | refbuf_pm_deg | 91.5 to 95.6 deg | 91.2 to 95.8 deg |
| stability | isoinv_pm_deg | 121.9 to 144.1 deg | 104.8 to 158.2 deg |
| startup | refbuf_settle_ns | 97 to 177 ns | 95 to 179 ns |
| startup | isoinv_settle_ns | 0 | 0 |
| lpf_preset | settle_ns | 41 to 81 ns | 45 to 72 ns |
| lpf_preset | vmid_error_mv | -11.5 to 7.1 mV | -15.2 to 9.0 mV |
| prescaler_div | div_ratio, stopped_edges | 2, 0 at every point | 2, 0 |
| sampler_sweep | kpd_v_per_rad, typ | 0.282 to 0.365 | 0.268 (high) to 0.379 (low) |
| sampler_sweep | kpd_v_per_rad, slow_cold | 0.213 to 0.285 | 0.282 to 0.284 (low) |
| sampler_sweep | kpd_v_per_rad, fast_hot | 0.350 to 0.489 | 0.266 to 0.315 (high) |
| refbuf_timing | ck_skew_ps | -8.2 to 12.6 ps | -6.4 to 6.5 ps |
| sscore_load | load_step_p_ff, load_step_n_ff | 0.001 to 0.070 fF | 0.035 to 0.071 fF |
| vco_start | start_ns | 25.8 to 81.9 ns | 27.0 to 46.3 ns |
| vco_start | start_cm_ns | 22.5 to 61.8 ns | 21.6 to 29.3 ns |
| vco_start | ref_settle_ns | 407 to 721 ns | 408 to 688 ns, and none at ss with low passives (below) |

Every stability, start-up, preset, prescaler, ck skew and load-step row was met at every
point, but for vco_start's settling figure at ss with low passives. Each corner's own K_PD row was met at that corner's points. sscore_load's rows also
run in CI at 27 points through `at`.

## What failed

| Bench | Row | Limit | Worst points |
|---|---|---|---|
| refbuf_timing | refbuf_pulse_delay | 4 to 6 ns | 6.40 and 6.42 ns at ss, 85 C (1.7 and 1.9 V); 3.44 and 3.46 ns at ff, -40 C (1.7 and 1.9 V); 3.71 ns at typ and 3.59 ns at ss with low passives; 7.48 ns at ff with high passives |
| refbuf_timing | refbuf_pulse_width | 1.1 to 1.9 ns | 1.94 ns at ss, 85 C, 1.7 V; 1.06 ns at ff, -40 C, 1.9 V; 2.03 ns at ff with high passives |
| sscore_dc | sscore_linear | at least 1 | 0.55 at ff, -40 C, 1.7 V; 0.60 at ff, 85 C, 1.7 V; 0.80 at typ, -40 C, 1.7 V; 0.85 at ff, -40 C, 1.9 V; 0.95 at typ, 85 C, 1.7 V; 0.45 and 0.60 at ss with low passives (-40 and 85 C); 0.80 at typ with low passives |
| vco_start | vco_ref_settle | at most 800 ns | no figure at ss with low passives |

The pulse's delay and width move with the reference buffer's gate delays, and its delay
windows are the block's own. What the loop needs from the pulse is held by the rows
sscore_recovered and refbuf_pulse_end through `at` in CI (the pulse_crossing bench): the
transconductor has recovered when the pulse starts, and the pulse ends well before the
next track phase. Those rows pass at the crossings of temperature and supply, so there the
loop's charge per radian does not move with the pulse delay. pulse_crossing was not run
with the passives swapped, so the early pulse with low passives (3.59 ns at ss) has no
such check.

The ck skew missed its 20 ps window by half a picosecond at ff, -40 C and 1.7 V in the run
of commit 22f8f8a. It now holds at every point, since the ck driver was sized again when the
balance sampler gave ck and ckb the same gates.

At ss with low passives (-40 C, 1.7 V) vco_start printed no settling time. The reference
current was last outside 1% of its final value in period 20 of the 27 it reads, which puts
the settling at 782 ns, but the deck gives a figure only when the current has stayed within
1% for its last eight periods, and here it had for seven. The run is too short at that point
rather than the reference too slow, since 782 ns is inside the row's 800 ns, but the margin
is small and the figure is read by hand, so the case stays listed.

The transconductor's linear range is what we did not mend. At 1.7 V the tail and the
input pair run out of headroom, and the held voltage over which the current stays within
5% of its small-signal fit shrinks to 0.55 of the held peak at ff, -40 C and 1.7 V, and to
0.45 of it at ss with low passives (where Gm is highest, 156 uA/V). The smaller feedback
capacitors of the isolation inverters, which restore K_PD after the balance sampler, raised
the held peak by about 4% and cost these points 0.05. This only touches large phase
errors, during pull-in. At lock the held voltage is near zero, and the 50 ps step
(0.12 rad) holds about an eighth of the peak. Mending it means a new tail and pair in the core and a new drawn core,
so it stays on signoff/pending as part of the crossed_corners item.
