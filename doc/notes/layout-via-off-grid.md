# Via2 stretched by an off-grid centre

## Seen

After the dummy gates widened row B, the KLayout deck reported 8 errors of via2.1a_b (via2 longer than 0.2 um) on the inverters' bufp and bufn risers, at x = -38.48 and 38.48 um (`signoff run signoff/sscore.toml --only drc,lvs,pex`).

## Cause

The buf riser sits halfway between the inverter's two transistors, and that midpoint fell on a 2.5 nm step. The script snapped each edge of the via square on its own, so one edge rounded outwards and the cut came out 0.205 um wide.

## Fix

Canvas.around snaps the centre to the 5 nm grid before it adds the half widths, so every via and pad keeps its drawn size wherever its centre falls.
