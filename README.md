# nascent-clock

nascent-clock is a 384 MHz clock multiplier for a microcontroller, built in SKY130 with
1.8 V devices. It locks to the chip's 32 MHz crystal clock with no divider in the loop
(a sub-sampling PLL), sets its own ring-VCO band at start-up with a band-search state
machine (once, after reset), and works from 1.7 to 1.9 V and -40 to 85 C.

```
               50 ohm
 32 MHz sine --/\/\--> refbuf ---------------- ck, ckb, pulse -----------------+
                       (self-biased inverter,                                  |
                        pulse generator) -- ref_clk --+                        |
                                                      |                        v
        vco_p, vco_n +---------------------------------------> sscore: isoinv x2, sampler,
                     |                                |        transconductor --> vctrl
                     |                                |                           |
   clk_out <---- vco (ring, 6-bit band bank, <--------|---------------- lpf <-----+
                      switched-cap reference)         |                  ^ preset
                     | pre_clk      ^ band[5:0], kick, cp_en             |
                     v              |                 v                  |
                 prescaler --> clk_div --> bandsearch (SystemVerilog, d_cosim)
```

Two isolation inverters buffer the ring nodes, and a differential sample-and-hold takes
them at each rising reference edge. At lock the sample sits on a zero crossing, so the
held voltage is the phase error. A degenerated transconductor turns it into current,
and a short pulse inside the hold phase lets that current into a second-order passive
filter that tunes the ring. The ring's current comes from a switched-capacitor
reference clocked by the 32 MHz reference, so the band plan follows a ratio of MIM
capacitors and a PTAT-weighted voltage instead of a resistor. That reference runs fast
through reset and the band search and about two decades slower once the loop closes,
so that a reference phase step does not reach the ring ahead of the loop. Each block
is described in doc/blocks/.

## Getting started

The project needs these tools on the machine. They come with its machine image and have no
package to install, and `.ci/run` stops with the name of each one that is missing.

| Tool | Used for |
|---|---|
| ngspice (45, with XSPICE's d_cosim) | every bench |
| Icarus Verilog (iverilog) | the band-search logic, compiled for d_cosim |
| Magic and netgen | the core's DRC, extraction and LVS |
| KLayout's Python module (klayout.db) | the core's layout generator and DRC |
| the SKY130 kit under $PDK_ROOT | models, cells and rule decks |
| signoff | the project's sign-off |
| Python 3.11 with make and git | measurements, tests and the build; `make` installs the packages of requirements.txt |

Two commands do all of the set-up (the Python packages, the logic compiled for d_cosim and
the core's GDS in build/) and then run:

| Command | What it runs | Time on 8 cores | Results |
|---|---|---|---|
| `make test` | the Python tests | about 1 minute | pytest's summary on the terminal |
| `make signoff` | the core's own configuration and the whole IP side by side | 33 minutes in the run below; a slower machine took 97 | build/logs/signoff-*.log, and build/signoff/NAME/report.json with spec/table.md and a folder for each run |

`make check` runs both and prints signoff/pending between them, as CI does through
`.ci/run`. `make crossings` runs each block's shortest bench at the corner crossings,
outside CI (doc/crossings.md has its last run).

`signoff` is a tool this project needs, installed on the project's machines, and nothing
here replaces it. The last line of each configuration's log is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
signoff/pending, which lists each open item with its reason. While working on one bench,
`signoff sim signoff/nascent_clock.toml BENCH --corner typ` runs it alone and prints its
figures.

## Results

The figures below come from the clean-clone run of commit 6e6eda2 through `.ci/run` on
2026-12-23 (`signoff run signoff/nascent_clock.toml`, 8 cores), which ended
`SIGNOFF OPEN nascent_clock (not signed off): 1 passed; open: spec` with every failed row on
signoff/pending. In ngspice with the kit's models, the benches marked "extracted core"
simulate the sampling core from its extracted layout (capacitance only) and every other
block from its schematic, and those marked "schematic" simulate schematics alone. Rows
in bold miss their limit and stand on signoff/pending with the reason. The block benches'
own rows are in signoff/blocks/ and their figures in doc/blocks/.

| Figure (row) | Limit | typ | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Lock at the band code on pins (lock_typ), period error | at most 0.05 % | 0.00017 | | | lock_pins | extracted core |
| Lock from reset (lock_all), period error | at most 0.05 % | 0.00053 | 0.00195 | 0.00017 | lock | extracted core |
| Reset to lock, search included (reset_to_lock) | at most 200 cycles | 148 | 137 | 144 | lock | extracted core |
| Locked power (power) | at most 2.5 mW | 1.62 | | | lock | extracted core |
| Residual after the search, 3 mismatch samples (residual) | -8 to 8 MHz | -1.19 to -0.68 | -0.96 to 0.62 | -0.64 to -0.22 | mc | extracted core |
| Reference spur, 3 mismatch samples (spur) | at most -40 dBc | -60.7 to -52.9 | -71.8 to -52.6 | -59.7 to -50.9 | mc | extracted core |
| Reference spur at ff with low passives, -40 C, 1.7 V, 3 mismatch samples (spur_fast_cold, our own) | at most -40 dBc | | | -53.8 to -47.3 | mc | extracted core |
| 50 ps phase step, settling to 2 % (step_settle) | at most 20 cycles | 15 | 16 | 13 | phase_step | extracted core |
| 50 ps phase step, overshoot (step_overshoot) | at most 30 % | 28.2 | 28.3 | 29.0 | phase_step | extracted core |
| 50 ps phase step, final shift (step_reading, a row of our own) | 49 to 51 ps | 49.99 | 50.01 | 50.07 | phase_step | extracted core |
| Reference buffer loop, phase margin (refbuf_stability) | at least 60 deg | 93.6 | 91.9 | 95.6 | stability | extracted core as the load |
| Isolation inverter loop, phase margin (isoinv_stability) | at least 60 deg | 130.9 | 128.1 | 126.4 | stability | schematic |
| Transconductor's follower, phase margin (sscore_follower_stability, our own) | at least 60 deg | 74.5 | 77.1 | 70.4 | follower_loop | extracted core |
| Reference buffer bias settled after the ramp (refbuf_startup) | at most 250 ns | 133 | 165 | 101 | startup | schematic |
| Isolation inverter bias settled after the ramp (isoinv_startup) | at most 250 ns | 0 | 0 | 0 | startup | schematic |
| In-band phase noise, jitter, model agreement | the specification's | **not built** | | | model | model |

phase_step runs its deck twice side by side, once without the step, and reads the step
from the difference, so the walk of the slowed VCO reference after the switch-over
cancels (the twin moved 0.44, 1.35 and 0.01 ps over the 8 cycles before the step, the
difference 0.008, 0.018 and 0.012 ps). It finds its own band code with a VCO-only search
(codes 34, 29 and 33). The overshoot keeps 1.0 to 1.8 points of margin, and the
22% we aimed for is not reached (see the note on the phase step's settling, which also
sets the model's prediction with the VCO's tuning lag beside these figures). The spur's
stretch row (at most -50 dBc) is met at the three corners (-50.9 dBc at worst, fast_hot),
but not at ff, -40 C and 1.7 V.

The first drawn core met the spur row only because its wiring offset part of a load step
that the ring saw between track and hold, and the core's schematic, which carries no wiring,
missed it at every corner. The balance sampler removes that step (see the note on the spur
from the ring's load), so mc was run again on the schematic core (`signoff sim
signoff/nascent_clock.toml mc --corner typ,slow_cold,fast_hot --samples 3 --schematic` on
commit 6e6eda2, outside CI, which also ran the spur_fast_cold point):

| Figure, schematic core | typ | slow_cold | fast_hot | ff, low passives, -40 C, 1.7 V |
|---|---|---|---|---|
| residual (MHz) | -2.50 to -1.31 | -0.45 to 0.57 | -0.70 to -0.24 | -1.76 to -0.77 |
| spur (dBc) | -63.5 to -53.8 | -60.1 to -54.8 | -57.1 to -49.3 | -60.9 to -49.8 |

lock_pins, lock and phase_step were not run on the schematic core.

The VCO's band plan, drift and start-up rows, and the sampling core's rows, are given
with their runs in doc/blocks/vco.md and doc/blocks/sscore.md. The crossings of process
with temperature, supply and the passives are in doc/crossings.md. The model rows
(in-band phase noise, jitter, model agreement), the logic's own bench and flow, the second
circuit fault, the logic fault, the datasheet and a row for the VCO reference's loop are
not built yet and stand on signoff/pending.

## Drawn core

The sampling core (the isolation inverters, the sampler with its balance sampler and the
transconductor) is the one drawn block. layout/sscore.py draws it on klayout.db with the kit's Magic device
generators, and `make layout` writes build/layout/sscore.gds, which is never committed.
It measures 164.3 x 119.2 um (19,582 um2). signoff/sscore.toml checks it on its own (DRC
in the kit's KLayout deck and in Magic, LVS in netgen, a capacitance-only extraction and
the row sscore_charge_drawn), and every whole-circuit bench simulates its extraction.
doc/blocks/sscore_layout.md describes the floorplan and the matching.

![Layout of the sampling core](doc/sscore_layout.png)

## CI time

The clean-clone run of commit 6e6eda2 took 1493 s (25 minutes) on 8 cores, with nothing
else on the machine. The table gives each bench's minutes from its run folders' file
times, without the planted faults' reruns. Every ngspice run takes one thread, so a run's
wall time is about its CPU time, except phase_step's, whose step deck and twin run side by
side.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| mc | 12 | 59 | 5.6 |
| phase_step | 3 searches, 6 step runs | 40 (22 wall) | 6.5 |
| vco_sweep | 15 | 27 | 2.3 |
| lock | 3 | 19 | 6.5 |
| pulse_crossing | 12 | 15 | 1.2 |
| vco_ref_step, vco_drift, vco_start | 7 | 9.4 | 3.7 |
| vco_passives | 3 | 6.2 | 3.1 |
| sscore_load | 30 | 3.9 | 0.1 |
| lock_pins | 1 | 2.8 | 2.8 |
| the other 9 benches | 27 | 3.9 | 0.4 |
| All | 113 runs | about 187 | |

The clean-clone run of commit b0667a4 took 33 minutes and about 276 CPU minutes for 80
runs, the same benches but for sscore_load and spur_fast_cold's three mc runs, on a machine
of the same kind. Nearly the same work took 584 CPU minutes (76 wall minutes) in the
clean-clone run of commit 26396d8 on an earlier machine, without the twin, and the landing
CI of commit 64cf4f8 took 97 minutes, so the time depends much on the machine, and a slower
one may still take over an hour. The document on bench cost has the cuts, how each was
checked, and the step-size studies.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the tops pll.spice and nascent_clock.spice |
| rtl/ | band-search logic and its d_cosim wrapper |
| layout/ | the sampling core's layout generator |
| benches/ | ngspice decks, one a bench |
| nascent_clock/ | measurements of the whole-circuit runs, the command benches, the sampled-loop model and the crossings run |
| signoff/ | sign-off configurations, the locked limits, the blocks' own rows, and the open items |
| tests/ | Python tests; tests/cases/ holds inputs the project wrote, tests/faults/ the planted faults |
| doc/ | block descriptions, the design review, the crossings, the bench cost and CI studies, and a note for each design failure |
