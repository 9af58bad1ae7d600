# Command benches ran ngspice on two threads

## Seen

While a phase_step run was going, each of its ngspice processes showed two busy threads
(about 200% CPU), while the decks that signoff runs itself showed one. phase_step runs
its step deck and its twin side by side, so each corner took four cores, and vco_passives'
sweeps two each, where CI counts one core a run.

## Cause

ngspice evaluates its device models on two OpenMP threads when the variable num_threads
is unset, and it reads .spiceinit from the folder it starts in. signoff writes a
.spiceinit with `set num_threads=1` for its own runs, but phase_step and vco_passives start
ngspice in run folders of their own, which had none. Our CI runs 8 runs at a time on
8 cores, so these runs oversubscribed the machine while they lasted.

## Fix

nascent_clock/runfolder.py writes a .spiceinit with `set num_threads=1` into each run
folder before ngspice starts there, for phase_step and vco_passives alike, and
tests/test_runfolder.py checks that ngspice started in such a folder reads one thread.
At typ (`signoff sim signoff/nascent_clock.toml phase_step --corner typ`, commit 7713280
with the fix) a step run took 475 s on one thread, against 490 s on two at slow_cold with
five other runs on the machine, so the second thread bought almost nothing. The figures
moved by rounding only: the search's code error from 0.899 to 0.911 MHz, the overshoot from
27.53% to 27.47% and the final shift from 49.988 to 50.039 ps, with the same 15 cycles to
settle and the same band code.
