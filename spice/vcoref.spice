* VCO starving reference: bias, switched-capacitor loop, tuning cell

* clock-path gates, minimum size
.subckt vco_ref_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends vco_ref_inv

.subckt vco_ref_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends vco_ref_nor2

.subckt vco_ref_nor3 a b c out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpc out c mid2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends vco_ref_nor3

* V_ref and the bias currents
* Copies of a PTAT and a CTAT current meet in xrv, so vref is a resistor ratio
* times a blend of Delta-Vgs and Vgs, about 83% PTAT.
.subckt vco_bias vdd vss vref ntail db nbias_r
* PTAT core, 1:8 in weak inversion, 35 k, about 2.2 uA
* l = 1 um keeps the 0.8 V drain difference of xna and xnb from adding a DIBL
* term that is not PTAT; w = 10 um is weak inversion at 2 uA.
xna ga ga vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb db ga sb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
xrp sb vss vss sky130_fd_pr__res_high_po w=0.35 l=37
xpa ga db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up, on only while ga sits near vss
* The weak l = 20 um pull-up lets xsi_n hold su low once ga reaches its working
* point. l = 2 um on xsu keeps the kick small, and vref still overshoots by about
* a third at slow_cold before it settles.
xsu db su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsi_n su ga vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi_p su ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CTAT core, Vgs(xm1)/R, about 4.4 uA
* The resistor load leaves it no zero-current state, so it needs no start-up.
xm1 cg cs vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrd vdd cg vss sky130_fd_pr__res_high_po w=0.35 l=150
xm2 dc cg cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrc cs vss vss sky130_fd_pr__res_high_po w=0.35 l=112
xpc dc dc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vref, about 0.62 V at typ; three PTAT units and 0.34 of a CTAT unit
xvp vref db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
xvc vref dc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.36 l=1 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
xrv vref vss vss sky130_fd_pr__res_high_po w=0.35 l=66.7
* 0.2 pF holds vref against the amplifier's gate kick at each sample
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PTAT sink bias for the cascode diodes and the tuning tails
xtp ntail db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn ntail ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tuning input tails, I_R = I_ctat - 0.4 * I_ptat, about 7.7 uA a side
* Larger when the transistors are slow and cold, where the ring turns a given
* share of current into more frequency. w = 32 um keeps the tails saturated at
* vctrl = 0.55 V and 1.7 V.
xrc_r nbias_r dc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xrp_r nbias_r ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn nbias_r nbias_r vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends vco_bias

* switched-capacitor loop
* xcopy charges ca or cb for one whole reference period each, picked by the
* toggle q, so the duty cycle of ref_clk does not enter the current. The end
* voltage is sampled onto cs, and a continuous amplifier integrates cs - vref
* onto the held gate pbias, so at balance its input does not move.
.subckt vco_scl vdd vss ref_clk cp_en vref ntail ptail pbias pcas
* clock buffer, one minimum inverter on ref_clk
xb1 ref_clk rb vdd vss vco_ref_inv
xb2 rb rc vdd vss vco_ref_inv wn=0.84 wp=1.68

* toggle on the rising edge of rc, TSPC as in the prescaler
xt1 ta qb_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2 tx rc ta vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3 tx qb_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4 ty rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt5 ty tx tb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt6 tb rc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt7 qb_int ty vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt8 qb_int rc td vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt9 td ty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1 qb_int q vdd vss vco_ref_inv
xq2 q qb vdd vss vco_ref_inv

* Delayed copies of rc. The sample window opens four inverters and the reset
* eight after the edge, so neither sees the toggle in flight.
xd1 rc d1 vdd vss vco_ref_inv wn=0.42 wp=0.42
xd2 d1 d2 vdd vss vco_ref_inv wn=0.42 wp=0.42
xd3 d2 d3 vdd vss vco_ref_inv wn=0.42 wp=0.42
xd4 d3 rcd vdd vss vco_ref_inv wn=0.42 wp=0.42
xd5 rcd d5 vdd vss vco_ref_inv wn=0.42 wp=0.42
xd6 d5 rcdb vdd vss vco_ref_inv wn=0.42 wp=0.42
xd7 rcdb d7 vdd vss vco_ref_inv wn=0.42 wp=0.42
xd8 d7 rcdd vdd vss vco_ref_inv wn=0.42 wp=0.42
xd9 rcd rcdn vdd vss vco_ref_inv

* sample while rc is high, reset while it is low, on the plate at rest
xsa q rcdn samp_a vdd vss vco_ref_nor2
xsb qb rcdn samp_b vdd vss vco_ref_nor2
xra q rc rcdd rst_a vdd vss vco_ref_nor3
xrb qb rc rcdd rst_b vdd vss vco_ref_nor3

* steering drivers, low level pcas_sw to conduct, vdd to block
xga_p ga_drv q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xga_n ga_drv q pcas_sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgb_p gb_drv qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgb_n gb_drv qb pcas_sw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy of one ring-mirror unit, steered by its two cascodes
* A saturated PMOS cannot conduct back from the charged plate, so the hand-over
* never shorts ca to cb and needs no non-overlap.
xcopy k pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_a ca ga_drv k vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_b cb gb_drv k vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C_ref, 346 fF plates
* Large plates spread only +13/-12% with the MIM corner, against +28/-24% for
* the bank's 1.26 um unit. The reset switches are 0.84 um to clear 0.6 V in a
* few ns.
xca ca vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcb cb vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrsa ca rst_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsb cb rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sample onto cs
* 200 fF keeps the switch's charge injection step near 1 mV.
xssa ca samp_a cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xssb cb samp_b cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* loop amplifier, degenerated PMOS pair with a symmetrical load into pbias
* cs above vref means too much current, so the output then sources into pbias.
* 2.2 uA tails cap a bad early sample at about 40 mV of pbias a period, and the
* 135 k gives about 12 uS into pbias, as both halves reach it. The l = 4 um NMOS mirrors
* and the PMOS mirror at the copy's density keep the offset under 5 mV.
xot1 amp_t1 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xot2 amp_t2 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cp_en high opens the fast tails; 0.84 um keeps their drop small at 2.2 uA
* hvt and l = 0.5 um, because a minimum-length switch leaked 6.8 nA a side at
* fast_hot, twice the slow tail
xots1 amp_t1 cp_en amp_s1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xots2 amp_t2 cp_en amp_s2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slow tails, on for good
* Their gates hang on a diode of their own. On ptail, the stacks' internal
* nodes, settling over microseconds at 3 nA, pulled the PTAT core's diode by
* 0.4 mV and walked vref by 0.27% until 3 us after the supply ramp.
* xsp is 5 um against the core diode's 4 um, because xtp and xsn each copy at a
* larger drain voltage; pslow then sits within 6 mV of ptail at the corners.
* xsn is xtn's size, so it copies the core's 2.2 uA from ntail.
xsn pslow ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp pslow pslow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xts1a amp_v1 pslow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1b amp_w1 pslow amp_v1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1c amp_x1 pslow amp_w1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1d amp_s1 pslow amp_x1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2a amp_v2 pslow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2b amp_w2 pslow amp_v2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2c amp_x2 pslow amp_w2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2d amp_s2 pslow amp_x2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xro amp_s1 amp_s2 vss sky130_fd_pr__res_high_po w=0.35 l=145
xo1 amp_d1 cs amp_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2 amp_d2 vref amp_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 amp_d1 amp_d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 amp_d2 amp_d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 15 fF balances the output mirror's charge at the switch-over, which
* otherwise steps the ring at the loop close (typ: +0.28% at 21 fF, +0.17% at
* 18 fF, +0.07% at 15 fF)
xcomp amp_d1 vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xn1m pbias amp_d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2m amp_e amp_d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Standard-Vt PMOS mirror. The lvt pair leaked about 2 nA at fast_hot and, at
* the slow tails, sourced 34% (typ) to 76% (fast_hot) more than the sink, which
* moved the slow loop's balance 20 to 50 mV off the fast one. xpm is 1.4 um
* because xn2m works at a lower drain voltage than xn1m; that width matches
* source to sink within 1% with the fast tails and 4% with the slow.
xpe amp_e amp_e vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpm pbias amp_e vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* hold capacitor, 1.37 pF to vdd and 0.73 pF to vss
* The split, with the mirror gates, leaves pbias near vdd - 0.7 V after a supply
* ramp, close to its working point.
xchp vdd pbias sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xchn pbias vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* Reference-clock loss. Each ref_clk edge empties lost through one of two
* series pairs, rc with d7 just after a rise and d1 with rcdd just after a fall,
* each on for about seven inverter delays. Without edges a weak l = 20 um PMOS
* charges it, and once lostb falls xoff pulls pbias to vdd, so the ring runs on
* its floor current instead of whatever the frozen sample left (with cs never
* sampled that was full current).
xlost_chg lost vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlost_c lost vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlost_ra lost rc lost_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlost_rb lost_a d7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlost_fa lost d1 lost_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlost_fb lost_b rcdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlost_inv lost lostb vdd vss vco_ref_inv
* hvt, l = 1 um: the minimum device leaked 0.9 nA into pbias at fast_hot
xoff pbias lostb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias, wide-swing: a long diode over a PTAT sink
xpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncas pcas ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccas pcas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* A twin bias for the steering drivers. Each toggle dumps the cascode gate charge
* into it, and on the ring's own pcas that step came back as 32 MHz ripple.
xpcas_sw pcas_sw pcas_sw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncas_sw pcas_sw ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccas_sw pcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends vco_scl

* tuning cell
* The input pair splits I_R by (vctrl - vmid) / (R_d * I_R), a resistor ratio.
* The diodes and the output pair copy that split onto a tail of 14 ring-mirror
* units, so the tuning current is a share of the ring current per volt at every
* corner. The output sinks from the rail, so vctrl up speeds the ring.
.subckt vco_tune vdd vss vctrl vmid nbias_r pbias pcas rail
* input pair, 82 k between the sources
* w = 80 um puts the pair deep in weak inversion, so its sources stay near
* 50 mV at vctrl = 0.55 V, ss and -40 C. A shorter pair loads vctrl less but
* sits lower: at l = 0.35 um and l = 0.18 um the sources fall to 39 and 18 mV
* there, and the tails leave saturation.
xi1 t1 vctrl u1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xi2 t2 vmid u2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xit1 u1 nbias_r vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xit2 u2 nbias_r vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrdeg u1 u2 vss sky130_fd_pr__res_high_po w=0.35 l=87

* loads and their copies into the diodes
xd1 t1 t1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 t2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 w1 t1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 w2 t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw1 w1 w1 bot vss sky130_fd_pr__nfet_01v8_lvt w=7.7 l=0.5 ad=2.233 as=2.233 pd=15.98 ps=15.98
xw2 w2 w2 bot vss sky130_fd_pr__nfet_01v8_lvt w=7.7 l=0.5 ad=2.233 as=2.233 pd=15.98 ps=15.98
* bot at about 0.25 V gives the output tail its headroom
xrbot bot vss vss sky130_fd_pr__res_high_po w=0.35 l=17

* output pair on 14 ring-mirror units
* Diodes and outputs run at the same current density, so the split copies over
* although I_R and the reference current move apart with the passives.
xo1 vdd w1 cst vss sky130_fd_pr__nfet_01v8_lvt w=91 l=0.5 ad=26.39 as=26.39 pd=182.6 ps=182.6
xo2 rail w2 cst vss sky130_fd_pr__nfet_01v8_lvt w=91 l=0.5 ad=26.39 as=26.39 pd=182.6 ps=182.6
xot cst ntune vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=14 m=14
xnt ntune ntune vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt ntd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptc ntune pcas ntd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vco_tune
