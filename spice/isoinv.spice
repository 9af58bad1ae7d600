* isolation inverter, capacitive feedback

* The parent joins gate and feedback, so a loop-gain bench can split the bias
* loop at this port without moving its operating point.
.subckt isoinv vdd vss in out gate feedback

* input branch: 15 k into 18.5 fF puts the pole near 570 MHz, under the ring's third harmonic
xrin in a vss sky130_fd_pr__res_high_po w=0.35 l=14.2
* two units, for a gain near 1 from the ring's 0.9 V swing; mult gives the pair two units' mismatch
xcin a gate sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2

* 12.3 fF, with about 2 fF more that the drawn core adds from gate to output. The
* feedback is smaller than the input's 18.5 fF, so the gain above 1 makes up for the
* balance sampler's load; with 1.8 um units K_PD fell 10% at slow_cold.
xcf out feedback sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 mult=2 m=2
* 100 k bias path, 4.5x the 384 MHz reactance of the feedback cap
xrf out feedback vss sky130_fd_pr__res_high_po w=0.35 l=107

* lvt keeps the trip current up at slow_cold; 94 uA at typ, trip point near 0.83 V
xn out gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xp out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18

.ends isoinv
