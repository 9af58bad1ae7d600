# vco_passives: a run that missed one figure printed none

## What was seen

In the last full sign-off, vco_passives at slow_cold exited 1 and printed nothing, so six rows had no figure. The deck itself had run and had printed five of its seven figures.

## Cause

The code 0 frequency with low passives was 394.3 MHz, so the code range that vco_sweep sweeps did not reach 408 MHz and the deck withheld the step, monotonicity and code figures, as it should. The command bench then raised an error on the first missing figure and dropped those it had read.

## Fix

The command bench now prints every figure that each run did print, then names the missing ones with the deck's own reason on standard error and exits 1. The rows that could be read are judged, and the ones that could not fail with a message. The band plan itself was re-centred (see the note on the band plan).

## Run

The unit tests of the command bench, and vco_passives at slow_cold.
