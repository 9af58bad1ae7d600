# Abutted PMOS cells break the nsdm and contact spacing

## Seen

With the transconductor's PMOS cells abutted (their wells touching), the KLayout deck reported nsdm.1 (nsdm spacing under 0.38 um) where two cells met. Overlapping the cells so that their guard rings coincide cleared it for equal cells, but between unequal cells it gave licon.2, ct.2 and mcon.2 errors (contacts closer than 0.17 um and 0.19 um) in the shared ring.

## Cause

Each generated ring carries a 0.42 um nsdm band that ends 55 nm inside the well, so two abutted cells leave 0.11 um of nsdm gap. When the rings overlap, the contact rows of cells of different heights are spaced from different ends and fall out of step.

## Fix

Only identical neighbours (xp1 and xp2, xb4 and xb3, xdp and xsp, xpd and xpi, and the input pair's units) share a ring. Unequal PMOS cells keep 1.4 um between their wells, above the 1.27 um well spacing.
