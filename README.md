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

The figures below come from the clean-clone run of commit 9c7b1a8 through `.ci/run` on
2026-12-21 (`signoff run signoff/nascent_clock.toml`, 8 cores). Every whole-circuit bench
simulates the sampling core from its extracted layout (capacitance only) and every other
block from its schematic, in ngspice with the kit's models. Rows in bold miss their limit
and stand on signoff/pending with the reason. The block benches' own rows are in
signoff/blocks/ and the figures in doc/blocks/.

| Figure (row) | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Lock at the band code on pins (lock_typ), period error | at most 0.05 % | 0.0016 | | | lock_pins |
| Lock from reset (lock_all), period error | at most 0.05 % | 0.0011 | 0.0010 | 0.0018 | lock |
| Reset to lock, search included (reset_to_lock) | at most 200 cycles | 166 | 147 | **no lock in 195** | lock |
| Band code found by the search | | 34 | 28 | 34 | lock |
| Locked power (power) | at most 2.5 mW | 1.60 | | | lock |
| Residual after the search, 3 mismatch samples (residual) | -8 to 8 MHz | -2.59 to 0.65 | -2.01 to 1.95 | -2.83 to 0.14 | mc |
| Reference spur, 3 mismatch samples (spur) | at most -40 dBc | -42.5 to -41.4 | -48.7 to -46.9 | **-37.7 to -40.1** | mc |
| Reference buffer loop, phase margin (refbuf_stability) | at least 60 deg | 93.6 | 91.9 | 95.6 | stability |
| Isolation inverter loop, phase margin (isoinv_stability) | at least 60 deg | 126.2 | 123.1 | 130.2 | stability |
| Reference buffer bias within 1 % after the ramp (refbuf_startup) | locked limit | 133 ns | 165 ns | 101 ns | startup |
| Isolation inverter bias within 1 % after the ramp (isoinv_startup) | locked limit | 0 ns | 0 ns | 0 ns | startup |

At fast_hot the lock from reset locked its period by cycle 150, but vctrl kept creeping
by 1.3 mV a cycle to the end of the run, so the control node never settled. The lock
run had been trimmed to 6.4 us in that commit, which let a run with no lock read its own
length (195 cycles) as a pass; lock runs 7.07 us again, so that such a run reads 216.
The cause is the VCO reference's slow mode, which loses its hold on the ring current to
leakage at 85 C (see the note on the slowed reference's drift). The same mode is what
removes the reference's feedforward of a phase step (vco_ref_step at typ: 36 ps of ring
phase at full speed, -2 ps slowed).

The 50 ps phase step read, in the same run, 29.5% of overshoot at slow_cold (code 28,
limit 30%) with a final shift of 50.97 ps, but it had not settled within 2% in the 44
cycles after the step (settle_cycles 39, step_settled 0, limit 20). At typ the bench gave
no figure, because the output drifted 0.28 ps over the 8 cycles before the step (at most
0.2), the slowed reference's creep again. At fast_hot the same check read 2.54 ps. The step rows stand
on signoff/pending.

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
minutes in the clean-clone run of commit 9c7b1a8 through `.ci/run` (an empty HOME, 8
cores, every core busy), read from the run folders' file times 82 minutes after the run
started, when it was still going: phase_step was half done and the VCO's benches had not
started. Each run is one ngspice on one thread, so its wall time is at least its CPU time.
The sampling core's own configuration (signoff/sscore.toml) took about 4 minutes and
ended SIGNOFF PASS. The whole-circuit benches dominate: one simulated microsecond of
the whole IP costs about 4 CPU minutes at 50 ps steps and 8 to 10 at 20 ps on this
machine when every core is busy.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| mc | 9 | 316 | 43 |
| lock | 3 | 133 | 45 |
| lock_pins | 1 | 18 | 18 |
| pulse_crossing | 8 of 15 | 37 | 7 |
| refbuf_timing | 3 | 3 | 1 |
| startup | 3 | 1 | 0.5 |
| stability | 3 | 0.5 | 0.2 |
| phase_step | 3 | band search 22 each; the step runs were still going | |
| vco_sweep, vco_passives, vco_drift, vco_start, vco_ref_step | | not started yet; vco_sweep took about 8 CPU minutes a run in the VCO's own runs, and it runs at 15 points | |

The whole-circuit decks take their largest time step as a parameter. lock, lock_pins and
mc take 50 ps steps and keep ngspice's usual trtol of 7 (`set xtrtol=7`), which the XSPICE
bridges would otherwise cut to 1 for the whole circuit. phase_step keeps 20 ps and trtol 1
for the step itself, and finds its band code in a separate 50 ps run of the search with
the loop held open. These are the side-by-side runs at typ (commit 22f8f8a, the VCO before
its two-speed reference):

| Run | Step, trtol | Figure | CPU minutes |
|---|---|---|---|
| lock_pins at code 29, 3.75 us | 20 ps, 1 | period error 0.00036%, vctrl 0.923 V | 32 |
| lock_pins at code 29, 3.75 us | 50 ps, 7 | period error 0.00010%, vctrl 0.934 V | about 14 |
| mc, 2 mismatch samples, 6.3 us | 20 ps, 1 | did not finish within its 55 minutes | |
| mc, 2 mismatch samples, 6.3 us | 50 ps, 1 | residual -2.89 and 0.69 MHz, spur -41.9 and -41.0 dBc, codes 19 and 32 | about 52 |
| mc, 2 mismatch samples, 6.3 us | 50 ps, 7 | residual -2.08 and -0.21 MHz, spur -42.4 and -41.8 dBc, codes 18 and 33 | about 26 |
| 0.6 us of lock_pins (profile) | 20 ps, 1 / 20 ps, 7 / 50 ps, 7 / 100 ps, 7 | 31,710 / 30,025 / 12,191 / 7,136 time points | 4.2 / 3.7 / 1.5 / 1.2 |

lock_pins agrees to far better than a tenth of its 0.05% margin. mc does not show the same
agreement: its 20 ps run could not finish, and between trtol 1 and 7 at 50 ps the search
picked codes one apart for the same samples, which moves the residual by 0.8 to 0.9 MHz
(a tenth of its margin is 0.8 MHz) and the spur by 0.5 to 0.8 dB. We have made no 10 ps
run of this circuit (the first cut's stopped at 1.97 us with a time step too small in an
XSPICE bridge). This stays on signoff/pending as whole_circuit_step_size.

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
