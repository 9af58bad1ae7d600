* differential track-and-hold

.subckt sampler vdd vss inp inn ck ckb outp outn

* 3.0 k series R sets most of the 0.5 ns track time constant
xrp inp ap vss sky130_fd_pr__res_high_po w=0.69 l=5.2
xrn inn an vss sky130_fd_pr__res_high_po w=0.69 l=5.2

* wide lvt gates keep R_on well under R_s, because at slow_cold only the NMOS conducts at mid-rail
xnp ap ck outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp ap ckb outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnn an ck outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn an ckb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 79 fF hold pair, each cap in two 40 fF halves on the diagonals of a
* common-centroid quad, so the layout compares half against half. The drawn
* tracks add about 25 fF a side, for about 104 fF in all.
xchp_a outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xchp_b outp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xchn_a outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xchn_b outn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

.ends sampler
