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

* One side of the sampler again, clocked in anti-phase by the parent, so that each
* isolation inverter always drives one tracking and one holding branch. Its inverter's
* Miller input follows the load, so without it each ring node stepped by about 1 fF
* between track and hold and frequency-modulated the ring at the reference rate.
.subckt balance vdd vss in ck ckb

* the sampler's own series R, gate and off gates, so the branch loads bufp as a real side does
xrs in series vss sky130_fd_pr__res_high_po w=0.69 l=4.2
xns series ck hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps series ckb hold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdns series vss hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdps series vdd hold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the hold halves' twins, and one more unit for the transconductor's gate and its
* tracks on the real hold node; with 2 x 2 um here the schematic read -0.045 fF at fast_hot
xch_a hold vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xch_b hold vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
xcgate hold vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

.ends balance
