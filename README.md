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
   clk_out <---- vco (ring, 6-bit band bank) <--------|---------------- lpf <-----+
                     | pre_clk      ^ band[5:0], kick |                  ^ preset
                     v              |                 v                  |
                 prescaler --> clk_div --> bandsearch (SystemVerilog, d_cosim)
```

Two isolation inverters buffer the ring nodes, and a differential sample-and-hold takes
them at each rising reference edge. At lock the sample sits on a zero crossing, so the
held voltage is the phase error. A degenerated transconductor turns it into current,
and a short pulse inside the hold phase lets that current into a second-order passive
filter that tunes the ring. Each block is described in doc/blocks/.

## Results

Every figure comes from the schematic (no layout is drawn yet), simulated in ngspice
with the kit's models, in one whole `signoff run signoff/nascent_clock.toml` of the
committed tree on 8 cores, from a fresh clone through `.ci/run` (43 minutes for the
sign-off). The last column names the bench. The spur is the worse of two readings in
the same locked window: the 32 MHz ripple on vctrl times Kvco, and the 32 MHz timing
modulation of the VCO's edges. The second gave the figure in every sample, and the
ripple reading was -64 dBc or lower (at most 0.62 mV of ripple). Bold figures miss their limit. They are on
signoff/pending with the reason: the ring's nodes swing 0 to 0.9 V, which halves the
sampler's gain, so the loop settles slowly after a step.

Each whole-circuit run took, on 8 busy cores, 27 to 29 minutes for lock (7.8 us),
19 to 23 for mc (5.9 us), 16 for lock_pins (3.75 us) and 12 for phase_step, which is
about 3.5 CPU minutes a simulated microsecond. Each long bench's time limit is about
twice that. The blocks' own benches and their project rows are in doc/blocks/ and
signoff/blocks/, and all of them pass except the sampling core's own power share
(0.48 mW against 0.45 mW).

| Figure | Limit | typ | slow_cold | fast_hot | Bench (run) |
|---|---|---|---|---|---|
| Lock at 12 x 32 MHz, code on pins (lock_typ), period error | at most 0.05 % | 0.0035 | | | lock_pins |
| Lock from reset (lock_all), period error | at most 0.05 % | 0.0036 | 0.0020 | 0.0025 | lock |
| Reset to lock, search included (reset_to_lock) | at most 200 cycles | 136 | 132 | 126 | lock |
| Band code found by the search | | 27 | 20 | 29 | lock |
| Locked power (power) | at most 2.5 mW | 1.29 | | | lock |
| Residual after the search, 3 mismatch samples (residual) | -8 to 8 MHz | -2.27 to 1.02 | -1.06 to 1.74 | -3.81 to -0.74 | mc |
| Reference spur, 3 mismatch samples (spur) | at most -40 dBc | -50.5 | -52.9 | -50.4 | mc |
| Kvco at the lock point, 9 mismatch samples over the corners | | 62.4 to 66.2 MHz/V | | | mc |
| 50 ps step, settling to 2 % (step_settle) | at most 20 cycles | **23** | **23** | **21** | phase_step |
| 50 ps step, overshoot (step_overshoot) | at most 30 % | 25.8 | 24.2 | 29.7 | phase_step |

Model figures (in-band phase noise, integrated jitter, the model's settling against the
transistors) are not built yet, and neither are the stability and start-up benches, the
logic's own bench and flow, the drawn core and the planted faults. signoff/pending lists
each of them with its reason.

## Use

The sign-off tool `signoff` is a tool this project needs; it is installed on the
project's machines, and nothing here replaces it. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
signoff/pending.

Build everything and run the sign-off (the main job, about an hour on 8 cores):

    make signoff

Run the tests, print the open items and run the sign-off, as CI does:

    make check

`make rtl` compiles the band-search logic for d_cosim, and `make test` runs only the
Python tests. CI runs `.ci/run`, which installs the Python packages of requirements.txt
and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the tops pll.spice and nascent_clock.spice |
| rtl/ | band-search logic and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| nascent_clock/ | measurements of the whole-circuit runs and the phase-step command bench |
| signoff/ | sign-off configuration, the locked limits, the blocks' own rows, and the open items |
| tests/ | Python tests; tests/cases/ holds inputs the project wrote |
| doc/ | block descriptions, the design review, and a note for each design failure |
