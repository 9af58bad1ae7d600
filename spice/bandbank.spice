* Six-bit binary MIM band bank on one stage pair

.subckt bandbank vss node_p node_n band0 band1 band2 band3 band4 band5

* Each bit is built from 1.26 x 1.26 um MIM units and 0.42 um lvt switches copied
* with m=, so the binary ratios hold at every corner. One wide switch a bit
* carries less perimeter per unit and made the upper bits 10% heavy. The
* switch sits on the ring side with the MIM to vss, so an open bit leaves
* only the switch junction on the node and no floating plate that recharges
* after a code change.

* Mismatch: the models that signoff loads (libs.tech/combined) declare mult on
* cap_mim_m3_1 and on the FETs, and draw one Gaussian per instance scaled by
* 1/sqrt(wc*lc*mult) for the MIM (wc = w + dw) and 1/sqrt(w*l*mult) for the FET
* threshold. m= copies share that one draw. Each m= group therefore also sets
* mult= to its copy count, so the group's error has the spread of that many
* independent units in parallel. These models do not read mf; a fixed-seed run
* with mf=16 gave the same draw as mult=1.

* bit 0, half of bit 1
* The switch shorts the upper capacitor of a divider, and off leaves the two
* in series. The middle node rides at about half the ring swing and keeps a DC
* path through the switch. The lower unit carries the switch junction in both
* states, so an upper unit of equal size made bit 0 weigh 0.57 of bit 1; at
* 1.26 x 1.67 um (about 1.3 units) it weighs 0.50.
xc0p_low b0p vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc0p_up node_p b0p sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.67
xs0p node_p band0 b0p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0n_low b0n vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xc0n_up node_n b0n sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.67
xs0n node_n band0 b0n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, one unit
xc1p b1p vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xs1p node_p band1 b1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n b1n vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xs1n node_n band1 b1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, two units
xc2p b2p vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=2 m=2
xs2p node_p band2 b2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc2n b2n vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=2 m=2
xs2n node_n band2 b2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2

* bit 3, four units
xc3p b3p vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=4 m=4
xs3p node_p band3 b3p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc3n b3n vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=4 m=4
xs3n node_n band3 b3n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4

* bit 4, eight units
xc4p b4p vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=8 m=8
xs4p node_p band4 b4p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc4n b4n vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=8 m=8
xs4n node_n band4 b4n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8

* bit 5, sixteen units
xc5p b5p vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=16 m=16
xs5p node_p band5 b5p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xc5n b5n vss sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26 mult=16 m=16
xs5n node_n band5 b5n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16

.ends bandbank
