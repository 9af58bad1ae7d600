# Device bypass breaks the whole-circuit lock

## Seen

To cut CI time we tried ngspice's device bypass (`.option bypass=1`) on the whole-circuit
decks. On 1.2 us of lock_pins at typ, one thread, it cut the transient time from 247 s
to 192 s with the same number of time points. The full lock_pins run at typ with it
(`signoff sim signoff/nascent_clock.toml lock_pins --corner typ`, band code 33) then read
a period error of 12.5% (period 2.279 ns, vctrl 0.779 V): the loop never locked. The same
deck without bypass reads 0.0016% (clean-clone run of commit 9c7b1a8).

## Cause

Not found. Bypass keeps a device's last evaluation while its terminal voltages move less
than the tolerances, and some part of the loop depends on small, slow changes (the VCO
reference's held pbias moves by microvolts a cycle once its slow mode is on). We did not
look further.

## Fix

Bypass stays off everywhere. Any later attempt must show lock_pins and a lock from reset
agreeing with the deck without it.
