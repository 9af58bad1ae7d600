# VCO: band plan lost at the corner crossings

## What was seen

The VCO meets the frequency plan at typ, slow_cold and fast_hot, but not where process and temperature cross. vco_codes at ss, 1.7 V, 85 C with high passives gave 356.6 MHz at code 0 (the plan needs at least 408 MHz), and at ff, 1.9 V, -40 C with low passives it gave 448.3 MHz at code 63 (the plan needs at most 360 MHz). The band search would stop at code 0 or code 63 there, with the free-running VCO 27 MHz below or 64 MHz above 384 MHz. At tt and 1.8 V, code 0 runs at 512.7 MHz at -40 C, 448 MHz at 27 C and 389.5 MHz at 85 C, about -0.2% per kelvin.

## Cause

The starving current is Vgs(xm1)/R1 with xm1 in weak inversion, so it falls by about 0.2% per kelvin. In the three locked corners cold comes with ss and high resistors, and hot with ff and low resistors, so the temperature drift cancels the process and resistor drift, and the code-0 frequency stays within 4%. Where they do not come together, the two drifts add. A current that is flat in temperature instead leaves the resistor corner (+18% to -18% with temperature) in the ring current, about +-12% in frequency. By the frequency plan's arithmetic (the bank is 37% stronger at slow_cold and 31% weaker at fast_hot), the 6-bit bank with 4 MHz steps covers only about +-8% of ring spread, so no res_high_po reference covers all the crossings.

## Fix

The ring current now comes from a switched-capacitor reference clocked by the 32 MHz reference (new VCO port ref_clk), so it follows a MIM plate and V_ref rather than a resistor. V_ref is a blend of a PTAT Delta-Vgs and a Vgs, weighted so that the ring current rises with temperature by about what the ring loses. The worst band-plan cases then moved to transistors against the opposite passives, which the vco_passives command bench holds. The block description has the figures.

## Run

vco_codes at slow_cold with temp = 85 and at fast_hot with temp = -40 (`--at temp=...`), and a hand-run deck at codes 0, 31 and 63 at typ with temp = -40 and 85.
