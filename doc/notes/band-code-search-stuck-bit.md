# Band-code search stuck on its top bit

## Seen

The first CI run of phase_step with its own band-code search stopped at slow_cold with
"code 0 runs at 374.47 MHz, more than one band step (2.68 MHz) from 384 MHz". At typ and
fast_hot it had found codes 33 and 32, and the VCO sweep at slow_cold reads code 0 near
500 MHz.

## Cause

benches/band_code.sp drove bit 5 from a PWL source, so that the code was 32 while the
reference settled, and set each trial's bits with `alter vbN dc = level`. `alter` sets a
source's DC value only, and a PWL source keeps its waveform, so bit 5 stayed set whatever
the search asked. Every trial then read a code of 32 or more. At slow_cold the nearest
code is 29, all those trials ran below 384 MHz, no bit was kept, and the "code 0" windows
ran at code 32.

## Fix

All six bits are DC sources, bit 5 at vdd from the start. After each window the deck
reads every band pin and withholds the search's figures when a pin does not carry its
trial bit, so a bit that does not follow the search now fails the bench instead of
reading another code.

## Run

`signoff sim signoff/nascent_clock.toml phase_step --corner slow_cold` (commit 64cf4f8
with the fix) found code 28 at 386.885 MHz and code 29 at 384.086 MHz and took 29; typ and fast_hot took
code 33 (384.899 and 383.325 MHz). In the clean-clone CI run of commit b0667a4 the search
took 33, 29 and 33, the codes that vco_sweep reads nearest 384 MHz at the same corners.
