# A run folder's .spiceinit hid signoff's settings

## Seen

The clean-clone CI run of commit cdd33b1 failed at slow_cold in phase_step's band-code
search and in vco_passives' sweep with low passives. Both ngspice runs stopped on "Fatal:
Pclm = -0.00102272 is not positive" in the BSIM4 parameter check of a pshort bin (ss,
-40 C).

## Cause

cdd33b1 wrote a .spiceinit with only `set num_threads=1` into the folders where these
command benches start ngspice. ngspice reads the .spiceinit of the folder it starts in
first. signoff starts a command bench with OMP_NUM_THREADS=1 and SPICE_USERINIT_DIR set to
its own folder, whose .spiceinit already gives one thread and `set ng_nomodcheck`, along
with the other settings of signoff's own decks. The local file hid all of it, so the model
check ran and failed. The change came from seeing two busy threads on an ngspice started by
hand outside signoff, which is not how the benches run.

## Fix

Commit b0667a4 takes the run folders' .spiceinit out again. The project's commands start
ngspice with signoff's environment as it is, and the clean-clone CI runs of b0667a4 and
7f1efd4 passed.
