* Four-stage pseudo-differential current-fed ring VCO, switched-capacitor reference, 6-bit band bank
.include bandbank.spice
.include vcoref.spice

* ring inverter, lvt for a rail near 0.9 V
* 4.55/9.1 um set the fixed node load that the bank steps against
.subckt vco_inv in out rail vss wn=4.55 wp=9.1
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in rail rail sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends vco_inv

* cross-coupled keeper, half the inverter
* Every stage needs its keepers. With keepers on two stages only, the ring
* settles in its common-mode state.
.subckt vco_keeper in out rail vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.28 l=0.35 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
xp out in rail rail sky130_fd_pr__pfet_01v8_lvt w=4.55 l=0.35 ad=1.3195 as=1.3195 pd=9.68 ps=9.68
.ends vco_keeper

.subckt vco_stage in_p in_n out_p out_n rail vss wn=4.55 wp=9.1
xa in_p out_p rail vss vco_inv wn={wn} wp={wp}
xb in_n out_n rail vss vco_inv wn={wn} wp={wp}
xkeep_p out_p out_n rail vss vco_keeper
xkeep_n out_n out_p rail vss vco_keeper
.ends vco_stage

.subckt vco vdd vss vctrl band0 band1 band2 band3 band4 band5 kick cp_en ref_clk vco_p vco_n clk_out pre_clk

* reference
xbias vdd vss vref ntail ptail nbias_r vco_bias
xscl vdd vss ref_clk cp_en vref ntail ptail pbias pcas vco_scl

* ring mirror, 45 units of the copy in the loop, cascoded like it
* About 310 uA at typ, of which the tuning cell takes back about 45 uA at mid control.
* With the same cascode bias, mirror and copy see the same drain voltage, so the
* ratio does not move with the rail.
xmr ring_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=45 m=45
xmrc rail pcas ring_d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=45 m=45

* tuning, sinks a vctrl-steered share of 14 units from the rail
* vmid is vdd/2 from 2 x 186 k, the level the loop filter's preset holds vctrl at.
xtune vdd vss vctrl vmid nbias_r pbias pcas rail vco_tune
xrmid_hi vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=200
xrmid_lo vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=200
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* floor current, about 5 uA from 186 k
xrfloor vdd rail vss sky130_fd_pr__res_high_po w=0.35 l=200

* ring, with the crossover at stage 1
x1 n4 p4 p1 n1 rail vss vco_stage
x2 p1 n1 vco_p vco_n rail vss vco_stage
* 1.3x drive on the bank stage sets the weight of a bank unit
x3 vco_p vco_n p3 n3 rail vss vco_stage wn=5.9 wp=11.8
x4 p3 n3 p4 n4 rail vss vco_stage

* kick, minimum size beats one starved inverter
xkick p1 kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band bank on the stage-3 pair
xbank vss p3 n3 band0 band1 band2 band3 band4 band5 bandbank

* level shifter from the 0.9 V ring swing, both inputs loaded alike
* lvt inputs pull down hard from the 0.8 V rail at fast_hot; 2 um, because at 1 um
* one mismatch draw at typ could not flip the latch
xshift_np shift_p p4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_nn shift_n n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak enough to lose to the inputs, strong enough for a 50% duty
xshift_pp shift_p shift_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_pn shift_n shift_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock driver into 100 fF
* low trip point to catch the slow rise of shift_p, for about 50% duty
xdrive_n drive shift_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_p drive shift_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 180 ps 20-80% edge into 100 fF at typ
xout_n clk_out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p clk_out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* prescaler driver, the same first stage as the clock driver on shift_n
xpre_n pre_clk shift_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_p pre_clk shift_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends vco
