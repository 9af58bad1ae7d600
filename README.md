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

The figures below come from the clean-clone run of commit b0667a4 through `.ci/run` on
2026-12-22 (`signoff run signoff/nascent_clock.toml`, 8 cores), which ended
`SIGNOFF OPEN nascent_clock (not signed off): 1 passed; open: spec` with every failed row on
signoff/pending. In ngspice with the kit's models, the benches marked "extracted core"
simulate the sampling core from its extracted layout (capacitance only) and every other
block from its schematic, and those marked "schematic" simulate schematics alone. Rows
in bold miss their limit and stand on signoff/pending with the reason. The block benches'
own rows are in signoff/blocks/ and their figures in doc/blocks/.

| Figure (row) | Limit | typ | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Lock at the band code on pins (lock_typ), period error | at most 0.05 % | 0.00056 | | | lock_pins | extracted core |
| Lock from reset (lock_all), period error | at most 0.05 % | 0.00074 | 0.00026 | 0.00011 | lock | extracted core |
| Reset to lock, search included (reset_to_lock) | at most 200 cycles | 149 | 148 | 145 | lock | extracted core |
| Locked power (power) | at most 2.5 mW | 1.61 | | | lock | extracted core |
| Residual after the search, 3 mismatch samples (residual) | -8 to 8 MHz | -3.15 to -0.49 | 0.07 to 2.38 | -2.12 to 0.19 | mc | extracted core |
| Reference spur, 3 mismatch samples (spur) | at most -40 dBc | -41.9 to -41.6 | -47.9 to -45.5 | -41.1 to -40.8 | mc | extracted core |
| 50 ps phase step, settling to 2 % (step_settle) | at most 20 cycles | 15 | 15 | 12 | phase_step | extracted core |
| 50 ps phase step, overshoot (step_overshoot) | at most 30 % | 27.5 | 29.1 | 28.7 | phase_step | extracted core |
| 50 ps phase step, final shift (step_reading, a row of our own) | 49 to 51 ps | 49.97 | 49.96 | 50.00 | phase_step | extracted core |
| Reference buffer loop, phase margin (refbuf_stability) | at least 60 deg | 93.6 | 91.9 | 95.6 | stability | extracted core as the load |
| Isolation inverter loop, phase margin (isoinv_stability) | at least 60 deg | 126.2 | 123.1 | 130.2 | stability | schematic |
| Transconductor's follower, phase margin (sscore_follower_stability, our own) | at least 60 deg | 74.4 | 76.9 | 70.2 | follower_loop | extracted core |
| Reference buffer bias settled after the ramp (refbuf_startup) | at most 250 ns | 133 | 165 | 101 | startup | schematic |
| Isolation inverter bias settled after the ramp (isoinv_startup) | at most 250 ns | 0 | 0 | 0 | startup | schematic |
| In-band phase noise, jitter, model agreement | the specification's | **not built** | | | model | model |

phase_step runs its deck twice side by side, once without the step, and reads the step
from the difference, so the walk of the slowed VCO reference after the switch-over
cancels (the twin moved 0.49, 0.45 and 0.02 ps over the 8 cycles before the step, the
difference 0.02, 0.03 and 0.01 ps). It finds its own band code with a VCO-only search
(codes 33, 29 and 33). The overshoot keeps under a point of margin at slow_cold, and the
22% we aimed for is not reached (see the note on the phase step's settling, which also
sets the model's prediction with the VCO's tuning lag beside these figures).

The whole-circuit benches of commit d772cd1, whose figures are the same as these but for
the phase step, were also run with the sampling core's schematic (`signoff sim
signoff/nascent_clock.toml BENCH --corner ... --schematic`, outside CI). The
schematic has no wiring capacitance at all, since its estimated wire loads left it when
the layout arrived, so it is not the circuit that is built:

| Figure (row) | typ | slow_cold | fast_hot |
|---|---|---|---|
| lock_typ, period error (%) | 0.00093 | | |
| lock_all, period error (%) | 0.00037 | 0.00080 | 0.00197 |
| reset_to_lock (cycles) | 146 | 141 | 148 |
| power (mW) | 1.60 | | |
| residual (MHz) | -1.72 to 0.16 | -2.23 to 0.65 | -3.07 to -1.68 |
| spur (dBc) | **-37.8 to -36.8** | **-34.5 to -33.9** | **-40.5 to -39.3** |

Every row holds on the schematic core but the spur, which is the edges' own 32 MHz phase
tone and misses at every corner. The extracted core meets it, with 0.8 dB to spare at
fast_hot, on capacitance that no schematic device sets (see the note on the reference
spur with the schematic core). phase_step was not run on the schematic core.

The VCO's band plan, drift and start-up rows, and the sampling core's rows, are given
with their runs in doc/blocks/vco.md and doc/blocks/sscore.md. The crossings of process
with temperature, supply and the passives are in doc/crossings.md. The model rows
(in-band phase noise, jitter, model agreement), the logic's own bench and flow, the second
circuit fault, the logic fault, the datasheet and a row for the VCO reference's loop are
not built yet and stand on signoff/pending.

## Drawn core

The sampling core (the isolation inverters, the sampler and the transconductor) is the
one drawn block. layout/sscore.py draws it on klayout.db with the kit's Magic device
generators, and `make layout` writes build/layout/sscore.gds, which is never committed.
It measures 99.7 x 119.1 um (11,875 um2). signoff/sscore.toml checks it on its own (DRC
in the kit's KLayout deck and in Magic, LVS in netgen, a capacitance-only extraction and
the row sscore_charge_drawn), and every whole-circuit bench simulates its extraction.
doc/blocks/sscore_layout.md describes the floorplan and the matching.

![Layout of the sampling core](doc/sscore_layout.png)

## CI time

The clean-clone run of commit b0667a4 took 1950 s (33 minutes) on 8 cores, with nothing
else on the machine. The table gives each bench's minutes from its run folders' file
times. Every ngspice run takes one thread, so a run's wall time is about its CPU time,
except phase_step's, whose step deck and twin run side by side.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| mc | 9 | 65 | 8.2 |
| phase_step | 3 searches, 6 step runs | 72 (38 wall) | 11.7 |
| vco_sweep | 15 | 52 | 4.3 |
| lock | 3 | 25 | 8.2 |
| pulse_crossing | 12 | 23 | 2.1 |
| vco_passives | 3 | 12 | 5.7 |
| vco_ref_step, vco_drift, vco_start | 7 | 18 | 6.6 |
| lock_pins | 1 | 3.2 | 3.2 |
| the other 9 benches | 27 | 6 | 0.6 |
| All | 80 runs | about 276 | |

Nearly the same work took 584 CPU minutes (76 wall minutes) in the clean-clone run of
commit 26396d8 on an earlier machine, without the twin, and the landing CI of commit
64cf4f8 took 97 minutes, so the time depends much on the machine, and a slower one may
still take over an hour. The document on
bench cost has the cuts, how each was checked, and the step-size studies.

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
