# nascent-clock

nascent-clock is a 384 MHz clock multiplier for a microcontroller, built in SKY130 with
1.8 V devices. It locks to the chip's 32 MHz crystal clock with no divider in the loop
(a sub-sampling PLL), sets its own ring-VCO band at start-up with a band-search state
machine, and works from 1.7 to 1.9 V and -40 to 85 C.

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

## Results

The figures below come from the clean-clone run of commit f20bd3a through `.ci/run` on
2026-12-21 (`signoff run signoff/nascent_clock.toml`, 8 cores, nothing else running).
Every whole-circuit bench simulates the sampling core from its extracted layout
(capacitance only) and every other block from its schematic, in ngspice with the kit's
models. Rows in bold miss their limit and stand on signoff/pending with the reason. The
block benches' own rows are in signoff/blocks/ and their figures in doc/blocks/.

| Figure (row) | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Lock at the band code on pins (lock_typ), period error | at most 0.05 % | 0.00055 | | | lock_pins |
| Lock from reset (lock_all), period error | at most 0.05 % | 0.00087 | 0.00113 | 0.00097 | lock |
| Reset to lock, search included (reset_to_lock) | at most 200 cycles | 144 | 144 | 147 | lock |
| Band code found by the search | | 34 | 29 | 34 | lock |
| Locked power (power) | at most 2.5 mW | 1.60 | | | lock |
| Residual after the search, 3 mismatch samples (residual) | -8 to 8 MHz | -2.59 to -0.64 | -1.17 to 3.12 | -3.11 to -0.01 | mc |
| Reference spur, 3 mismatch samples (spur) | at most -40 dBc | -41.8 to -41.2 | -51.4 to -46.6 | -41.3 to -40.6 | mc |
| 50 ps phase step, settling to 2 % (step_settle) | at most 20 cycles | **no figure** | **no figure** | **no figure** | phase_step |
| 50 ps phase step, overshoot (step_overshoot) | at most 30 % | **no figure** | **no figure** | **no figure** | phase_step |
| Reference buffer loop, phase margin (refbuf_stability) | at least 60 deg | 93.6 | 91.9 | 95.6 | stability |
| Isolation inverter loop, phase margin (isoinv_stability) | at least 60 deg | 126.2 | 123.1 | 130.2 | stability |
| Reference buffer bias settled after the ramp (refbuf_startup) | at most 250 ns | 133 | 165 | 101 | startup |
| Isolation inverter bias settled after the ramp (isoinv_startup) | at most 250 ns | 0 | 0 | 0 | startup |

The lock from reset now settles at every corner. In the run before (commit 9c7b1a8) the
control node at fast_hot crept by 1.3 mV a cycle after the period had locked, because the
VCO reference's slowed amplifier balanced 20 to 50 mV away from its fast balance (its lvt
output mirror at a few nanoamps, and two leaking switches). The mirror is now standard-Vt
and the switches hvt (see the note on the slow reference's balance), and the spur at
fast_hot, which read -37.7 dBc in one mismatch sample then, reads -40.6 dBc at worst.

The phase step gave no figure at any corner. The bench reads the step only when the
output has drifted by under 0.2 ps over the 8 cycles before it, and it drifted 0.32 ps at
typ, 0.25 ps at slow_cold and 0.34 ps at fast_hot. Read by hand without that check, the
response peaked at 63.8, 64.8 and 64.6 ps and stood at 52.2 ps 44 cycles after the step,
still creeping by about 0.04 ps a cycle, so the step rows would miss in any case. The
three step rows stand on signoff/pending.

The VCO's band plan, drift and start-up rows, and the sampling core's rows, are given
with their runs in doc/blocks/vco.md and doc/blocks/sscore.md. The crossings of process
with temperature, supply and the passives are in doc/crossings.md. The model rows
(in-band phase noise, jitter, model agreement), the logic's own bench and flow, the second
circuit fault, the logic fault and the datasheet are not built yet and stand on
signoff/pending.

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

CI does not fit in the hour we aimed for. The table gives each bench's wall-clock
minutes in the clean-clone run of commit f20bd3a through `.ci/run` (an empty HOME, 8
cores, nothing else running), read from the run folders' file times. Each run is one
ngspice on one thread, so its wall time is at least its CPU time. The whole `.ci/run` took
125 minutes, over the two hours that CI allows: about 7 for the set-up, the tests and the
sampling core's own configuration, then 118 for the whole IP. With every core busy, one simulated microsecond of the
whole circuit costs about 5.7 minutes at 50 ps steps (mc: 5.8 us in 33 minutes), against
about 3.3 on a quiet machine.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| mc | 9 | 293 | 33 |
| phase_step (12-minute VCO sweep, then the step) | 3 | 168 | 58 |
| vco_sweep | 15 | 129 | 13 |
| lock | 3 | 118 | 40 |
| pulse_crossing | 12 | 68 | 6 |
| vco_passives | 3 | 37 | 18 |
| vco_drift | 3 | 21 | 8 |
| lock_pins | 1 | 15 | 15 |
| vco_ref_step | 1 | 13 | 13 |
| vco_start | 3 | 12 | 4 |
| sscore_pulse, sampler_sweep, refbuf_timing, sscore_dc | 12 | 12 | 1 |
| startup, stability, prescaler_div, lpf_preset | 12 | 1 | 0.3 |
| All | 79 | 889 | |

Since that run, two changes shorten the wall time without changing any figure that a row
reads: `make signoff` runs the two configurations side by side, and the VCO's long
benches come before the short block benches in the order of the rows, so that the short
ones fill the cores at the end. phase_step now forces at each corner the code that
vco_sweep printed as nearest 384 MHz (33, 29 and 32), which saves its 12-minute VCO sweep
a corner; that run found its codes with the sweep itself. Scheduling that run's minutes
in the new order on 8 cores gives about 109 minutes for the whole IP, still near the
two hours with the set-up. The landing CI of commit 2224a88, the first with these
changes, took 5842 s (97 minutes) in all. The clean-clone run of commit 5c19c1a took 100
minutes (its spec check 5783 s), with 734 worker-minutes of benches: mc 218 (longest run
25), vco_sweep 131, phase_step 119 (40), lock 87 (29), pulse_crossing 68, vco_passives 38,
vco_drift 20, vco_ref_step 15, lock_pins 13, vco_start 12, the rest 14.

What we cut and how each cut was checked:

| Cut | Check |
|---|---|
| phase_step: no whole-circuit band search (4.4 us a corner) | the code is the VCO sweep's nearest to 384 MHz; the bench fails if the loop is not locked before the step |
| Block benches: larger steps and shorter spans (pulse_crossing, sscore_pulse, sampler_sweep, refbuf_timing) | side-by-side runs at two corners, every figure within a tenth of its margin (the document on block bench cost) |
| lock, lock_pins and mc: 50 ps steps, trtol 7 | lock_pins at typ against 10 ps and trtol 1 (below) |
| Device bypass (`.option bypass=1`) | tried and dropped: 22% faster, but lock_pins then did not lock (the note on device bypass) |
| vco_close_drift, 30 CPU minutes a corner | run by hand; lock's reset_to_lock holds the same drift in CI |

The side-by-side runs of lock_pins at typ, band code 33, 2.75 us (circuit of commit 9c7b1a8):

| Step, trtol | Period error | vctrl | CPU minutes |
|---|---|---|---|
| 10 ps, 1 | 0.00043 % | 0.912 V | 46 |
| 50 ps, 7 (the CI setting) | 0.0016 % | 0.924 V | about 15 |
| 100 ps, 7 | 0.0028 % | 0.964 V | 9 |

The period error agrees at 50 ps to far better than a tenth of its 0.05 % margin. vctrl
moves by 13 mV at 50 ps, about 0.8 MHz of free-running frequency at 60 MHz/V, which is a
tenth of the residual's 8 MHz margin, and by 52 mV at 100 ps, which is why CI stays at
50 ps. mc's 10 ps run of the same circuit stopped at 1.97 us with a time step too small
in an XSPICE bridge, as the first cut's did, so mc and lock at 50 ps are not checked
against 10 ps. This stays on signoff/pending as whole_circuit_step_size.

phase_step keeps 20 ps steps with ngspice's default trtol. Hand runs of its deck at typ
(band code 33, the VCO netlist of commit 5c19c1a, which is the present one, with the
band-search logic of 2224a88, each run 144 cycles, read with the drift check lifted,
since every one of them drifted before the step) gave:

| Largest step, trtol | Peak overshoot | Drift over the 8 cycles before the step | Shift over the last 8 cycles | CPU minutes |
|---|---|---|---|---|
| 10 ps, 1 | 28.98 % | 0.418 ps | 53.37 ps | 73 |
| 20 ps, 1 (the CI setting) | 28.72 % | 0.426 ps | 53.33 ps | 41 |
| 50 ps, 7 | 28.58 % | 2.13 ps | 53.06 ps | 21 |

At 20 ps every cycle of the response lies within about 0.1 ps of the 10 ps run, and the
overshoot within 0.3 points. At 50 ps the cycle means scatter by 1 to 2 ps, more than
the 1 ps band that settling is read against, so the step runs stay at 20 ps. (The CPU
minutes are user time; these hand runs used two threads each.) Cutting CI to
the hour needs a circuit that is cheaper to simulate: the VCO alone is 178 of the 364
transistors, and the timing logic of its reference about 60 of them.

## Use

The sign-off tool `signoff` is a tool this project needs. It is installed on the
project's machines, and nothing here replaces it. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on signoff/pending, which lists each open item with its reason.

Both commands below do all of the set-up: they install the Python packages of
requirements.txt, compile the band-search logic for d_cosim and build the core's GDS.

Run the sign-off (the core's own configuration and the whole IP side by side, each log
printed once both have ended):

    make signoff

Run the tests, print the open items and run the sign-off, as CI does:

    make check

`make test` runs only the Python tests. CI runs `.ci/run`, which checks for the
simulators and the sign-off tool, installs the Python packages and runs `make check`.
`make crossings` runs each block's shortest bench at the corner crossings, outside CI
(doc/crossings.md has its last run).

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
| doc/ | block descriptions, the design review, the crossings, and a note for each design failure |
