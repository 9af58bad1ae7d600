# Follower's stability row read on a copy of the block

## Seen

The landing CI of commit 64cf4f8 failed the row sscore_follower_stability: "the row is
about sscore, and bench follower_stability holds only sky130_fd_sc_hd__inv_2,
sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_1, lpf".

## Cause

The follower's loop closes inside tiacp, so the deck broke it at xb2's gate on a hand copy
of tiacp (tiacp_split). The row is about the sampling core, and the deck never held that
cell, so its figure was not a figure of the drawn core at all.

## Fix

follower_loop holds the real sscore, so signoff simulates its extracted layout, drives a
small AC current into vctrl and reads the loop gain as T = H / (1 - H) from the follower's
closed response H = v(dummy)/v(vctrl). The broken-loop deck stays as follower_break, with no
row, to check that reading by hand.

## Run

`signoff sim signoff/nascent_clock.toml follower_loop --corner C` read 74.4, 76.9 and
70.2 deg at typ, slow_cold and fast_hot on the drawn core, the same as the clean-clone CI
run of commit b0667a4. On the schematic the closed reading gave 73.2, 75.2 and 69.9 deg
against 72.7, 74.8 and 69.4 deg with the loop broken at the gate.
