# VCO: keepers on two stages let the ring sit in its common-mode state

## What was seen

To save eight transistors, the keepers of stages 2 and 4 were removed. In most of the short runs at typ and fast_hot, vco_p and vco_n then stayed equal after kick fell, clk_out did not toggle, and the zero crossings of vco_p - vco_n came at tens of GHz (numerical noise around zero).

## Cause

A four-stage pseudo-differential ring has a static common-mode state in which every p node equals its n node. Only the keepers fight it, and with half of them gone their pull was too weak to make that state unstable, so the ring relaxed into it after the kick.

## Fix

Keepers stay on all four stages. With them, the ring came up differential at every corner in vco_start, including run B where the supply ramps with kick low.

## Run

A hand-run deck with codes 0, 63 and 31 at three fine-control levels, typ, slow_cold and fast_hot, with the keepers of stages 2 and 4 removed.
