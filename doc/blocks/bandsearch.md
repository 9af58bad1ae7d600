# Band search logic

The band search sets the ring VCO's six band bits at start-up, before the sampling loop
takes over. A sub-sampling loop locks on whichever harmonic of the reference lies
nearest, so the VCO must already run within a few MHz of 384 MHz when the loop closes.
The logic is rtl/bandsearch.sv, simulated inside ngspice through d_cosim (Icarus) with
rtl/bandsearch_cosim.sv, which gathers the ports into one input and one output vector.

## Operation

While rst_n is low, kick and preset are high and the prescaler runs, so the ring starts
differentially and the filter sits at mid supply. rst_n is synchronised to the reference
by two flip-flops, so the sequencer starts at the second reference edge after reset. It
then waits sixteen cycles, while the VCO's starving reference settles, and runs six steps
from the top bit. With band_force the code on band_in goes onto the band pins at the first
cycle of the wait, and the loop closes after the same wait, so it never closes on an
unsettled reference and no band change coincides with the close. Each step sets its trial bit
(more capacitance, lower frequency), lets the VCO settle for one cycle, counts clk_div
edges over 16 cycles, and compares in one cycle. The count window is synchronised into
the clk_div domain, so it spans whole clk_div periods. Each rising edge adds two, which
counts both edges. A count of 192 or more (384 MHz or faster) keeps the trial bit. One
count step is 4 MHz of VCO frequency, so the VCO is left within -4 to +4 MHz of
384 MHz at mid control, apart from the error of the frequency law between steps.

The last decision falls 124 reference cycles after the sequencer starts, 125 after the
first reference edge that follows rst_n. The prescaler then stops, preset falls and the
charge-pump pulse is enabled (cp_en), and done rises.
The code is then held, since nothing tracks the band after the search. The fine range is
not sized for temperature and supply both moving across their ranges after the search, so
after such a change the search must be run again by pulsing rst_n.

| Port | Dir | Meaning |
|---|---|---|
| clk_ref | in | squared reference from the reference buffer |
| clk_div | in | VCO divided by 2 from the prescaler |
| rst_n | in | low resets; rising starts the search |
| band_force, band_in[5:0] | in | skip the search: band_in from the start of the wait, the loop closed after it |
| open_loop | in | after the search hold preset and keep cp_en low until released |
| band[5:0] | out | band code (the trial code during the search) |
| preset | out | filter held at mid supply, high from reset until the loop closes |
| cp_en | out | charge-pump pulse enabled, high once the loop is closed |
| pre_en | out | prescaler enabled, high during the search |
| kick | out | high while the sequencer is held in reset |
| done | out | search finished and loop closed |

## Interface to the analog blocks

The bridges sit in the full top, spice/nascent_clock.spice. Both adc_bridge thresholds
are at vdd/2, so no edge passes through an unknown state, and every bridge has an
explicit delay. Each logic output reaches its analog pin through a
sky130_fd_sc_hd__buf_1, and ref_clk and clk_div enter the logic through one each, so
every edge at an analog pin is a transistor edge.

## Tests

tests/test_cosim_search.py runs the search in ngspice through d_cosim with the full
top's own bridge and logic model cards and a behavioural oscillator whose frequency
falls linearly with the code, for three frequency laws. It checks that done rises in
the reference cycle after the sixth comparison, and that the code found leaves the
oscillator within one count step (4 MHz) of 384 MHz. The self-checking bench, the reset
test in Icarus and the flow are not built yet.
