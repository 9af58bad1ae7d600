# VCO: drift at slow_cold at the limit

## What was seen

vco_drift read 14.45 MHz at slow_cold in the last full sign-off, against at most 14 MHz. fast_hot drifts the other way (about -10 MHz), so the two corners were not balanced about zero.

## Cause

V_ref is about 85% PTAT, which gives the ring current slightly more temperature coefficient than the ring loses at slow transistors, and less than it loses at fast ones. The re-centred ring (45 mirror units instead of 42) runs about 6% faster at every code, so every drift in MHz grows by the same 6%.

## Fix

The CTAT copy into vref grew from 0.3 to 0.34 of a CTAT unit (xvc, w = 1.2 um to 1.36 um), which lowers the PTAT share to about 83% and moves every corner's drift down by a few MHz. The change also raises vref by about 2%, which is part of the re-centring. vco_drift, now read over whole reference periods, gives +13.3 MHz at slow_cold (code 28). A larger CTAT share would balance the two corners better and was not tried.

## Run

vco_drift at slow_cold, fast_hot and typ.
