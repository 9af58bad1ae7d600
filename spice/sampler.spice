* differential track-and-hold

.subckt sampler vdd vss inp inn ck ckb outp outn

* 2.5 k series R, with the drawn hold node it sets the track bandwidth and so K_PD
xrp inp ap vss sky130_fd_pr__res_high_po w=0.69 l=4.2
xrn inn an vss sky130_fd_pr__res_high_po w=0.69 l=4.2

* wide lvt gates keep R_on well under R_s, because at slow_cold only the NMOS conducts at mid-rail
xnp ap ck outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp ap ckb outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnn an ck outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn an ckb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Dummy gates, always off, drawn like the real ones but cross-coupled. The series node
* keeps following its inverter during hold, and the drawn gate couples it to its own hold
* cap by about 3.3 fF. Each hold node now sees the same from both series nodes, so the
* differential feedthrough cancels.
xdnp ap vss outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpp ap vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnn an vss outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpn an vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 40 fF hold pair, each cap in two 20 fF halves on the diagonals of a
* common-centroid quad, so the layout compares half against half. The drawn
* tracks, both gates and the input pair bring each hold node to about 100 fF.
* Smaller halves would let the gates' charge injection pull the hold common
* mode down, which costs the transconductor its range at slow_cold.
xchp_a outp vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xchp_b outp vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xchn_a outn vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xchn_b outn vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

.ends sampler
