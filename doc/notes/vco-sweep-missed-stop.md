# VCO sweep: a window's stop was stepped over

## Seen

In the clean-clone `.ci/run` of commit 5c19c1a, vco_sweep at fast_hot, 85 C, 1.7 V gave no
figure. The stop that ends the code window at 2.06 us was never taken, so the transient ran
on to the end of its `.tran` span, every later `stop when` found the run already finished,
and each later window's measures failed. The six band-plan rows of that crossing errored.
Every other run of the same netlist met its rows.

## Cause

The sweep and drift decks end each window with `stop when time = t` and `resume`. ngspice
takes that stop only when an accepted time point lies within a few ulps of t (its breakpoint
code compares the two values with a 3-ulp tolerance). Normally the stop's breakpoint puts a
time point there, but after a resume the run can step past it, and then the condition is
never true. Nothing in the deck noticed, so the failure showed only as missing vectors.

## Fix

Every window now stops on `time ge t`, which holds at the first time point at or past t, and
the previous stop is deleted before the next one is set, because stops stay armed across
resumes. After each stop the deck checks that the run stands within 1 ps before and 0.1 ns
after t, and withholds every figure if not, so a stop that goes wrong fails the rows with a
message instead of leaving later windows empty. `delete all` also drops the `.save` list
from the debug table, which the running transient keeps; vco_drift's second transient is a
new run, so its saves are given again after the delete.

## Runs

Through `signoff sim signoff/nascent_clock.toml BENCH --corner CORNER`, with the mended
decks: vco_sweep at typ read every figure as the clean-clone run of commit f20bd3a did, to
the last digit printed (f0 488.31 MHz, f63 324.138 MHz, largest step 3.01738 MHz, code 33,
ripple 0.00702%), and vco_drift at typ read 2.4796 MHz as before. On the netlist with the
slow tails on their own diode, vco_sweep at fast_hot, 85 C, 1.7 V, the crossing that had
failed, took its stop at 2.06 us and read every figure (f0 442.232 MHz, f63 325.206 MHz,
largest step 2.49496 MHz, Kvco 65.88 MHz/V, code 26), every row met.
