# Detector gain lost to the core's wiring

## Seen

The first floorplan of the drawn core gave kpd_v_per_rad = 0.173 V/rad at typ in the whole-circuit sampler sweep, against 0.282 V/rad from the schematic (`signoff sim signoff/nascent_clock.toml sampler_sweep --corner typ`, with the core's layout set, and again with `--schematic`). The third harmonic rose from 1.2% to 2.4%.

## Cause

On the second floorplan (0.181 V/rad) we removed groups of extracted capacitors from the run's netlist one at a time and ran the sweep again at typ.

| Capacitors removed | kpd_v_per_rad |
|---|---|
| none | 0.181 |
| all wiring capacitance | 0.289 |
| every one on bufp | 0.212 |
| only bufp to x | 0.210 |
| every one on x | 0.208 |
| every one on holdp and holdn | 0.204 |
| every one on ap and an | 0.183 |

The largest single cause was 3 fF from the inverter's input node x to its output bufp, which adds to the 18.4 fF feedback cap and lowers the inverter's gain. Next came the hold nodes, with 28 fF each beside the 102 fF hold caps. About 1.2 fF of the x to bufp coupling, and about 5 fF on each hold node, is the fringe between a MIM's top plate and its own bottom plate. Magic extracts it and the kit's simulation model has no perimeter term, so the schematic never saw it.

## Fix

Three floorplan changes brought the gain back to 0.196 V/rad at typ (0.130 at slow_cold and 0.265 at fast_hot, schematic 0.184 and 0.394):

- Row A's resistors stand on the channel below them, so the feedback resistor's two ends no longer run 23 um down side by side (x from 10.0 to 8.0 fF, bufp from 16.5 to 14.4 fF).
- The input pair moved up under the sampler, and the PMOS row is drawn upside down below it, so the hold nodes reach the pair's gates on the sampler's own tracks (holdp from 28.2 to 25.6 fF).
- The hold tracks have vdd and vss on either side, away from ap, an and each other.

The gain was still about 0.70 of the schematic's. What remains is the MIM fringe, the coupling between the transmission gates' own source and drain strips, and the few tens of microns of track that join the quad's diagonals, which the layout can't remove. So the core's sizes now count it:

- The feedback units shrank from 2 x 2 to 1.8 x 1.8 um (18.5 to 15.2 fF), so with the 3 fF of drawn coupling the inverter again sees about its 18.5 fF input.
- The hold halves shrank from 4.9 x 4.9 to 4.3 x 4.3 um (102 to 79 fF a side), so with the tracks the hold nodes again carry about 104 fF.

With those sizes (and the isolation inverters' restored input network), the extracted core gives kpd_v_per_rad = 0.291, 0.203 and 0.356 V/rad at typ, slow_cold and fast_hot, inside each corner's window, with h3_pct 2.9, 3.0 and 4.2% (`signoff sim signoff/nascent_clock.toml sampler_sweep --corner ...`, core's layout set). The schematic alone now reads higher than the drawn core, and CI simulates only the extraction. Note that the wiring share of the hold and feedback capacitance does not follow the MIM corner, so the detector gain no longer tracks R * C of the kit's materials exactly; the loop-gain rows at the crossings (sscore_loop_gain) are what hold it.

These K_PD figures still carried the hold feedthrough, which added to the reading. The dummy gates that cancel it, and the hold sizes that followed, are in the note on hold feedthrough.
