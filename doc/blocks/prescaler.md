# Prescaler

The prescaler is a true single-phase clock (TSPC) flip-flop whose inverted output is fed back to its input, so it toggles on every rising edge of pre_clk and clk_div runs at half the VCO frequency. The band search counts both edges of clk_div, and the search logic stops the prescaler with pre_en once the band is chosen.

## How it works

The flip-flop has the usual three stages: a p-type latch on the feedback, a precharged second stage that evaluates while pre_clk is high, and an output latch. pre_en drives an NMOS in series with the evaluate path of the second stage. While pre_en is low that stage stays precharged, so the output latch holds qb low, the first stage holds its node high, and clk_div (the buffered complement of qb) stays high. Every internal node is static, and only the gates on pre_clk still toggle, driven by the VCO. When pre_en rises, the divider restarts from that known state.

All devices are minimum length. The PMOS are 0.84 um, which covers the two-high stack of the first stage, and the second stage's NMOS are 0.84 um for its three-high stack. The NMOS that sees pre_clk in the output latch is minimum, so pre_clk carries only four small gates. One minimum inverter buffers qb into the buf_1 input of the search logic. The cell has 13 transistors.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| pre_clk | in | VCO clock, full swing |
| pre_en | in | high runs the divider; low stops it with clk_div high (from a buf_1 output) |
| clk_div | out | pre_clk divided by 2, into one buf_1 input |

## Results

Every figure comes from the schematic (spice/prescaler.spice) in prescaler_div, simulated with `signoff sim` at the named corner. pre_clk is a 460 MHz edge, above the fastest code-0 frequency of the VCO (448 MHz), through a copy of the VCO's pre_clk driver. pre_en falls at 120 ns, and edges of clk_div are counted from 130 ns to 320 ns. The prescaler has its own supply source, so its power excludes the clock driver.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| div_ratio, clk_div period over pre_clk period | 2.000 | 2.000 | 2.000 |
| stopped_edges, clk_div edges with pre_en low | 0 | 0 | 0 |
| Power running at 460 MHz (uW) | 13.3 | 11.4 | 15.2 |
| Power stopped (uW) | 0.04 | 0.03 | 0.09 |

Running power is well inside the 0.05 mW allowed for it, and stopped power is leakage. The bench takes 14 to 15 CPU seconds a corner.

## Not run

- Mismatch, and the corner crossings.
- The prescaler driven by the VCO's own pre_clk. The VCO benches load pre_clk with the stopped prescaler only.
