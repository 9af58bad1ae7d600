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
with the kit's models. The sign-off column names the bench and the run that made it.

| Figure | Limit | typ | slow_cold | fast_hot | Bench (run) |
|---|---|---|---|---|---|
RESULTS_TABLE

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
