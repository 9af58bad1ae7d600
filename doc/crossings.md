# Corner crossings

The locked corners pair slow transistors with cold and fast with hot, and each moves the
resistors and capacitors with the transistors. A block can meet all three and still fail
where the drifts no longer cancel. We therefore ran each block's shortest bench once,
outside CI, at every corner with both ends of the temperature range (-40 and 85 C) and of
the supply range (1.7 and 1.9 V), and on each corner's transistors with the opposite
passives (ss with low resistors and capacitors, also at 85 C; ff with high, also at
-40 C; typ with both).

The run was `python3 -m nascent_clock.crossings -j 2 refbuf_timing lpf_preset
sampler_sweep sscore_dc prescaler_div stability startup` (the body of `make crossings`
without the VCO's benches) on commit 22f8f8a, on 2026-12-21. The sampling core is
simulated from its extracted layout in every run. The temperature and supply points run
through `signoff sim --at`, which judges every row of the bench, including the rows
written for another corner (sscore_kpd_typ at slow_cold, for example); those rows are left
out below. The passive swaps rerun the deck that signoff wrote, with the three passive
includes exchanged, and print figures only.

The VCO's band plan is held inside CI instead, by the rows vco_*_cross (through `at`) and
vco_*_low_passives and vco_*_high_passives (the vco_passives command bench); see the VCO's
block description.

## What held

| Bench | Figure | Range over the 12 points | Range with swapped passives |
|---|---|---|---|
| stability | refbuf_pm_deg | 91.5 to 95.6 deg | 91.2 to 95.8 deg |
| stability | isoinv_pm_deg | 123.1 to 130.2 deg | 119.9 to 127.1 deg |
| startup | refbuf_settle_ns | 97 to 177 ns | 97 to 183 ns |
| startup | isoinv_settle_ns | 0 | 0 |
| lpf_preset | settle_ns | 41 to 81 ns | 45 to 72 ns |
| lpf_preset | vmid_error_mv | -11.5 to 7.1 mV | -15.2 to 9.0 mV |
| prescaler_div | div_ratio, stopped_edges | 2, 0 at every point | 2, 0 |
| sampler_sweep | kpd_v_per_rad, typ | 0.278 to 0.348 | 0.255 (high) to 0.374 (low) |
| sampler_sweep | kpd_v_per_rad, slow_cold | 0.211 to 0.272 | 0.291 to 0.295 (low) |
| sampler_sweep | kpd_v_per_rad, fast_hot | 0.346 to 0.453 | 0.249 to 0.288 (high) |
| refbuf_timing | ck_skew_ps | -20.5 to -7.4 ps | -28.2 to -10.7 ps |

Every stability, start-up, preset and prescaler row was met at every point. Each
corner's own K_PD row was met at that corner's points.

## What failed

| Bench | Row | Limit | Worst points |
|---|---|---|---|
| refbuf_timing | refbuf_pulse_delay | 4 to 6 ns | 6.41 and 6.42 ns at ss, 85 C (1.7 and 1.9 V); 3.44 and 3.47 ns at ff, -40 C; 7.49 ns at ff with high passives |
| refbuf_timing | refbuf_pulse_width | 1.1 to 1.9 ns | 1.94 ns at ss, 85 C, 1.7 V; 1.06 ns at ff, -40 C, 1.9 V; 2.03 ns at ff with high passives |
| refbuf_timing | refbuf_ck_skew | -20 to 20 ps | -20.5 ps at ff, -40 C, 1.7 V; -28.2 ps at ss with low passives |
| sscore_dc | sscore_linear | at least 1 | 0.60 at ff, -40 C, 1.7 V; 0.65 at ff, 85 C, 1.7 V; 0.85 at typ, -40 C, 1.7 V; 0.90 at ff, -40 C, 1.9 V; 0.95 at typ, 85 C, 1.7 V; 0.50 at ss with low passives |

The pulse's delay and width move with the reference buffer's gate delays, and its delay
windows are the block's own. What the loop needs from the pulse is held by the rows
sscore_recovered and refbuf_pulse_end through `at` in CI (the pulse_crossing bench): the
transconductor has recovered when the pulse starts, and the pulse ends well before the
next track phase. Those rows pass at the crossings, so the loop's charge per radian does
not move with the pulse delay.

The ck skew of -20.5 ps misses its 20 ps window by half a picosecond at one point. It
moves the sampling instant by a fixed time, which the loop takes out as a static phase
offset.

The transconductor's linear range is what we did not mend. At 1.7 V the tail and the
input pair run out of headroom, and the held voltage over which the current stays within
5% of its small-signal fit shrinks to 0.6 of the held peak at ff, and to half of it at ss with
low passives (where the 124 to 153 uA/V of Gm is highest). This only touches large phase
errors, during pull-in. At lock the held voltage is near zero, and the 50 ps step
(0.12 rad) holds about an eighth of the peak. Mending it means a new tail and pair in the core and a new drawn core,
so it stays on signoff/pending as part of the crossed_corners item.
