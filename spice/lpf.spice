* nascent-clock loop filter with mid-supply preset

.subckt lpf vdd vss vctrl preset

* loop filter
* R = 0.72k + 1.00k * (l + 0.25) at typ (w = 0.35), 37 kohm
xr vctrl zero vss sky130_fd_pr__res_high_po w=0.35 l=36.1
* C1 = 2.0 fF/um2 * (w + 0.15) * (l + 0.15), 5.40 pF
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=51.8 l=51.8
* C2 = 2.0 fF/um2 * (w + 0.15) * (l + 0.15), 0.27 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* preset divider
* Each leg is 2.5 kohm (0.72k + 1.00k * (l + 0.25)), so C1 sees about 2 kohm through the
* isolating switch and settles to 2 mV in under 80 ns at slow_cold.
xpreset_bar presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpreset_barp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* rail switches, near 150 ohm each so the midpoint holds within about 10 mV
xtop_switch top presetb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xr_top top mid vss sky130_fd_pr__res_high_po w=0.35 l=1.54
xr_bottom mid bottom vss sky130_fd_pr__res_high_po w=0.35 l=1.54
xbottom_switch bottom preset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mid-supply switches
* Both are gated by preset itself, so they open on the falling edge before the rail
* switches do and the divider's own turn-off skew never reaches C1. lvt keeps them on at
* mid supply at slow_cold.
xisolate mid preset zero vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbypass vctrl preset zero vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injection cancel, about 5 fF: presetb rising puts back the charge that the two NMOS
* switches take from C1 as they open
xcancel presetb zero sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.ends lpf
