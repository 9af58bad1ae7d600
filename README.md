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

The figures below come from the clean-clone run of commit d772cd1 through `.ci/run` on
2026-12-22 (`signoff run signoff/nascent_clock.toml`, 8 cores). Every whole-circuit
bench simulates the sampling core from its extracted layout (capacitance only) and every
other block from its schematic, in ngspice with the kit's models. Rows in bold miss their
limit and stand on signoff/pending with the reason. The block benches' own rows are in
signoff/blocks/ and their figures in doc/blocks/.

| Figure (row) | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Lock at the band code on pins (lock_typ), period error | at most 0.05 % | 0.00056 | | | lock_pins |
| Lock from reset (lock_all), period error | at most 0.05 % | 0.00074 | 0.00026 | 0.00011 | lock |
| Reset to lock, search included (reset_to_lock) | at most 200 cycles | 149 | 148 | 145 | lock |
| Locked power (power) | at most 2.5 mW | 1.61 | | | lock |
| Residual after the search, 3 mismatch samples (residual) | -8 to 8 MHz | -3.15 to -0.49 | 0.07 to 2.38 | -2.12 to 0.19 | mc |
| Reference spur, 3 mismatch samples (spur) | at most -40 dBc | -41.9 to -41.6 | -47.9 to -45.5 | -41.1 to -40.8 | mc |
| 50 ps phase step, settling to 2 % (step_settle) | at most 20 cycles | **no figure** | **no figure** | **no figure** | phase_step |
| 50 ps phase step, overshoot (step_overshoot) | at most 30 % | **no figure** | **no figure** | **no figure** | phase_step |
| Reference buffer loop, phase margin (refbuf_stability) | at least 60 deg | 93.6 | 91.9 | 95.6 | stability |
| Isolation inverter loop, phase margin (isoinv_stability) | at least 60 deg | 126.2 | 123.1 | 130.2 | stability |
| Reference buffer bias settled after the ramp (refbuf_startup) | at most 250 ns | 133 | 165 | 101 | startup |
| Isolation inverter bias settled after the ramp (isoinv_startup) | at most 250 ns | 0 | 0 | 0 | startup |

The phase step gave no figure at any corner. The bench reads the step only when the
output has drifted by under 0.2 ps over the 8 cycles before it, and it drifted 0.401 ps at
typ, 0.325 ps at slow_cold and 0.528 ps at fast_hot. Read from the same runs without that
check, the response peaked at 28.7, 29.6 and 30.3 % of 50 ps and stood at 53.3, 52.4 and
53.3 ps over the last 8 cycles, 44 cycles after the step, so the step rows would miss in
any case. The drift is the sampling loop tracking the slowed VCO reference as it settles
after the switch-over (see the note on the phase step's settling). The three step rows
stand on signoff/pending.

The same commit's whole-circuit benches were also run with the sampling core's schematic
(`signoff sim signoff/nascent_clock.toml BENCH --corner ... --schematic`, outside CI). The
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
spur with the schematic core). phase_step was not run on the schematic core, since it
gives no figure on either.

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
minutes in the clean-clone run of commit 26396d8 through `.ci/run` (an empty HOME, 8
cores, nothing else running), read from the run folders' file times. Its circuits and
benches are those of commit d772cd1, whose figures are in the results above and which it
read again to the last digit. Each run is one ngspice on one thread, so its wall time is
at least its CPU time. The whole `.ci/run` took 4568 s (76 minutes), against 100 minutes
for the same run of commit 5c19c1a, mostly because the whole-circuit decks now use KLU.
The run of d772cd1 took 4751 s with two 10 ps hand runs and a schematic lock_pins run on
the machine for its first 45 minutes.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| mc | 9 | 157 | 18 |
| vco_sweep | 15 | 131 | 11 |
| phase_step | 3 | 92 | 32 |
| lock | 3 | 63 | 21 |
| pulse_crossing | 12 | 48 | 4 |
| vco_passives | 3 | 34 | 16 |
| vco_drift | 3 | 18 | 7 |
| vco_ref_step | 1 | 14 | 14 |
| vco_start | 3 | 9 | 3 |
| lock_pins | 1 | 8 | 8 |
| sscore_pulse, sampler_sweep, refbuf_timing, sscore_dc | 12 | 9 | 1 |
| startup, stability, prescaler_div, lpf_preset | 12 | 1 | 0.3 |
| All | 77 | 584 | |

The whole circuit costs about 3 CPU minutes a simulated microsecond at 50 ps steps with
every core busy (mc: 5.8 us in 18 minutes), and 2.6 with few other runs (lock_pins:
2.75 us in 7.2 minutes on the default solver). Almost all of it is the transistor models'
evaluation at each time point: over the first 0.8 us of lock_pins, 80 of the 115 CPU
seconds were matrix load, and the time points sit at the 50 ps largest step throughout.
Cutting CI to the hour needs fewer simulated microseconds of the whole circuit or a
circuit that is cheaper to evaluate, not a looser step (see below).

What we cut and how each cut was checked:

| Cut | Check |
|---|---|
| phase_step: no whole-circuit band search (4.4 us a corner) | the code is the VCO sweep's nearest to 384 MHz; the bench fails if the loop is not locked before the step |
| Block benches: larger steps and shorter spans (pulse_crossing, sscore_pulse, sampler_sweep, refbuf_timing) | side-by-side runs at two corners, every figure within a tenth of its margin (the document on block bench cost) |
| lock, lock_pins and mc: 50 ps steps, trtol 7 | lock_pins, lock and mc at typ against 20 ps and 10 ps runs (below) |
| Whole-circuit decks on KLU (`.option klu` in benches/whole_circuit.inc) | lock at typ against the default solver (below); the VCO sweep took as long with KLU (361 against 354 CPU seconds at typ, every figure the same), so the block benches keep the default |
| Device bypass (`.option bypass=1`) | tried and dropped: 22% faster, but lock_pins then did not lock (the note on device bypass) |
| vco_close_drift, 30 CPU minutes a corner | run by hand; lock's reset_to_lock holds the same drift in CI |

The side-by-side runs below are at typ, each one ngspice on one thread, with 5 to 8 other
runs on the machine; CPU minutes are user time. The first lock_pins table is of an older
circuit (commit 9c7b1a8, band code 33, 2.75 us):

| Step, trtol | Period error | vctrl | CPU minutes |
|---|---|---|---|
| 10 ps, 1 | 0.00043 % | 0.912 V | 46 |
| 50 ps, 7 (the CI setting) | 0.0016 % | 0.924 V | about 15 |
| 100 ps, 7 | 0.0028 % | 0.964 V | 9 |

The others are of the circuit of commit 6cb7d39 (the VCO reference with the slow tails on
the PTAT core's diode), with the sampling core extracted as in CI, and mc is its first
mismatch sample. A tenth of each row's margin is given against the finer run.

| lock_pins (code 33, 2.75 us) | Period error | vctrl | CPU minutes |
|---|---|---|---|
| 10 ps, trtol 7, default solver | 0.00059 % | 0.8775 V | 32.7 |
| 50 ps, trtol 7, KLU (the CI setting) | 0.00134 % | 0.8901 V | 7.8 |
| 100 ps, trtol 1 | 0.00108 % | 0.8901 V | 13.8 (67,020 points and 29,348 rejected, against 55,271 at 50 ps) |
| A tenth of the margin | 0.005 % | no row | |

| lock (7.07 us) | Lock cycles | Period error | vctrl | Power | CPU minutes |
|---|---|---|---|---|---|
| 50 ps, KLU (the CI setting) | 147 | 0.00034 % | 0.9179 V | 1.6013 mW | 18.6 |
| 50 ps, default solver | 144 | 0.00087 % | 0.9178 V | 1.6013 mW | 22.4 |
| 20 ps, KLU | 140 | 0.00051 % | 0.9067 V | 1.5998 mW | 38.6 |
| 10 ps, KLU, minbreak 10 fs | 146 | 0.00053 % | 0.9054 V | 1.5995 mW | 71.6 |
| A tenth of the margin, against 10 ps | 5 | 0.005 % | no row | 0.09 mW | |

| mc, sample 1 (5.8 us) | Residual | Spur | CPU minutes |
|---|---|---|---|
| 50 ps, KLU (the CI setting) | -0.646 MHz (band code 34) | -41.61 dBc | 16.8 |
| 20 ps, KLU | +0.077 MHz (band code 34) | -41.71 dBc | 33.1 |
| 10 ps, KLU, minbreak 10 fs | -2.236 MHz (band code 35) | -41.71 dBc | 57.0 |
| A tenth of the margin, against 10 ps | 0.58 MHz | 0.17 dB | |

KLU takes the same time points as the default solver (16,083 accepted in both over the
first 0.8 us of lock_pins, with 71 s of matrix load against 80 s and 13 s of factoring
against 19 s) and moves no lock figure by more than a tenth of its margin.

At 50 ps lock agrees with 10 ps on every row, lock_cycles by one cycle. The 20 ps run's
140 cycles is the odd one: from cycle 134 to 146 vctrl sits 4.7 to 5.9 mV above its final
value at 50 ps with either solver, still following the slowed VCO reference, while at 20 ps
it stays within 4.5 mV from cycle 134 on, so where vctrl last crosses the edge of its 5 mV
window moves by several cycles with small differences in its trajectory. The figure is
therefore good to a few cycles at any step, and the 54-cycle margin covers that. The
50 ps runs move the free-running frequency by about 0.7 MHz against the finer runs (the
residual by 0.72 MHz against 20 ps, vctrl by 11 to 13 mV). mc's spur agrees at every step,
but at 10 ps the search's last decision went the other way (band code 35, against 34 at
50 and 20 ps), so the residual moved by about a band step, 1.59 MHz against the 0.58 MHz
that a tenth of its margin allows. This sample's code 34 sits on the search's decision
edge, and a shift of 0.2% in the ring's simulated frequency is enough to flip it. The
residual at 50 ps is therefore good to about one band step (2.4 to 3.5 MHz), which the
figures of the last runs (at most 3.1 MHz from 384 MHz, against 8) would still meet, but
that is an estimate, and mc stays on signoff/pending as whole_circuit_step_size. mc at
20 ps would double its 218 CPU minutes. The 10 ps runs need `.option minbreak=1e-14`: without it
both lock and mc stopped at 1.968 us on a time step too small in a dac_bridge output, as
the earlier 10 ps runs of mc did.

phase_step keeps 20 ps steps with ngspice's default trtol. Hand runs of its deck at typ
(band code 33, the VCO netlist of commit 5c19c1a, which is the present one, with the
band-search logic of 2224a88, on ngspice's default solver, each run 144 cycles, read with
the drift check lifted,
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
