* nascent-clock charge-pump pulse generator: two res_high_po into MIM delays and a NAND

.subckt pulsegen vdd vss ck cp_en pulse

* start delay
* Node early is held low while ck is high and charges through 23 kohm into 200 fF once
* ck falls at the sampling instant. The PMOS-heavy sense inverter trips at vdd less
* about |Vtp|, which grows at slow_cold as the RC does, so the start moves much less
* than the RC alone (about +16% and -4% against +21% and -20%).
xearly_reset early ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_chg early_head ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xearly_r early_head early vss sky130_fd_pr__res_high_po w=0.35 l=22.1
* 2.0 fF/um2 * (w + 0.15) * (l + 0.15), 200 fF
xearly_c early vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsense_early_n sensed early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_early_p sensed early vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* light load on the sense node keeps its weak pull-down fast at slow_cold
xstart_n start sensed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstart_p start sensed vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xstartb_n startb start vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xstartb_p startb start vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* width delay
* 14 kohm into 100 fF, the same materials as the sampler's series R and hold cap, so the
* width follows R_s * C_hold over corners.
xlate_reset late startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlate_chg late_head startb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_r late_head late vss sky130_fd_pr__res_high_po w=0.35 l=13.4
xlate_c late vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* Large and PMOS-heavy: the gate delays that grow at slow_cold are offset by a trip
* point that falls there, so the width still follows the RC within about 11%.
xsense_late_n stop late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsense_late_p stop late vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* gate and driver
xnand_a pulseb start nand_ab vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_b nand_ab stop nand_bc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_c nand_bc cp_en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_pa pulseb start vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_pb pulseb stop vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_pc pulseb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives the output switch, about 10 fF plus wire
xdrive_n pulse pulseb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_p pulse pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends pulsegen
