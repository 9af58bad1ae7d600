# Hold node shorted to the series node through a staggered gate contact

## Seen

The first LVS run of the core merged ap with holdp and an with holdn. Tracing the merged net through the drawn metal led to one met1 shape inside the NMOS transmission gate (w = 8 um, drawn as two 4 um fingers, l = 0.15 um) that carried vias to both the ap and the holdp tracks.

## Cause

For short multi-finger gates Magic's generator puts every other gate contact under the channel even with botc = 0, because the contacts don't fit side by side above it. The script took the lower contact for a source or drain strip, so the strips were given the wrong nets and the stubs of ap and holdp met on met1.

## Fix

The NMOS transmission gate is drawn as two one-finger units of 4 um (units = 2, fingers = 1 in the size table). The script now stops on any cell that has a gate contact below its channel, so a later resize can't bring the fault back. The same run also found that Magic's load adds to a cell saved by an earlier run, so the script empties build/layout/cells before it calls Magic.
