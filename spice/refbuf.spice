* nascent-clock reference buffer: self-biased inverter, squaring, sampler clocks, pulse

.include pulsegen.spice

.subckt refbuf vdd vss ref_in ck ckb pulse ref_clk cp_en
xcore vdd vss ref_in ck ckb pulse ref_clk cp_en bias bias refbuf_core
.ends refbuf

* The bias loop is split at the gate of the self-biased inverter, so that a
* loop-gain bench can break it there without moving the operating point.
.subckt refbuf_core vdd vss ref_in ck ckb pulse ref_clk cp_en bias feedback

* input coupling
* 2.0 fF/um2 * (w + 0.15) * (l + 0.15), 1.0 pF, so the inverter gate takes 99% of the pin swing
xcouple ref_in bias sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* self-biased inverter
* 75 kohm (0.72k + 1.00k * (l + 0.25)) with 1 pF: the input pole near 2 MHz keeps the
* loop near 90 degrees of margin, and the bias settles within about 200 ns of the supply
* ramp even with the sine present.
xfeedback feedback amp vss sky130_fd_pr__res_high_po w=0.35 l=74.3
xamp_n amp bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_p amp bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* squaring
xsquare_n ref amp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xsquare_p ref amp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sampler clocks
* ck is one inverter after an always-on pass gate and ckb two inverters, so both edges
* see about the same delay from ref.
xpass_n ref vdd ref_late vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpass_p ref vss ref_late vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The sampler and its balance put two NMOS and two PMOS switch gates on each of ck and
* ckb, so both drivers are the same size; 2 um / 4 um here read -21.7 ps of skew at fast_hot.
xck_n ck ref_late vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xck_p ck ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefb_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefb_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ckb driver, the size of ck's
xckb_n ckb refb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xckb_p ckb refb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* weak cross-coupled pair pulls the two crossings together
xalign_ck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xalign_ck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xalign_ckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xalign_ckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* band-search clock
xref_clk_n ref_clk refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_clk_p ref_clk refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xpulsegen vdd vss ck cp_en pulse pulsegen

.ends refbuf_core
