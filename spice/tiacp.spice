* degenerated transconductor with pulse-gated output

.subckt tiacp vdd vss inp inn pulse vctrl

* bias: (vdd - Vgs) / 330 k, 3.3 uA at typ
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=355
xnb nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split tail, 28 uA a side at typ and 23 uA at slow_cold; twice the 15 uA a side that the held peak asks.
* The models scale mismatch by 1/sqrt(area x mult) and do not read m, so each copied group sets both.
xt1 s1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9
xt2 s2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9

* input pair, drawn interdigitated; wide so that its 1/gm is a small part of the degeneration
xm1 d1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 out inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 14.7 k sets Gm near 100 uA/V
xrd s1 s2 vss sky130_fd_pr__res_high_po w=0.69 l=30

* mirror load, long for low output conductance across the vctrl window
xp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* local pulse buffers, minimum size, so both switch pairs see sharp edges
xpi pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd pulsed pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd pulsed pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output switch into vctrl; the 2 um PMOS keeps the output in saturation at vctrl = 1.15 V
xsn out pulsed vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp out pulseb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy switch, the output switch's twin, on while it is off
xdn out pulseb dummy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp out pulsed dummy vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower holding dummy at vctrl. The parked output sits Iout / gm away from vctrl and
* hands C_out * Iout / gm to vctrl when the pulse opens, in proportion to the signal. The
* drawing adds about 20 fF to that node, so the inputs are wide, near weak inversion on
* the 19 uA tail, which holds the added charge near 7%.
xb1 bm vctrl bs vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2 dummy dummy bs vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb3 bm bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 dummy bm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt bs nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
* 102 fF soaks up the 384 MHz output current while the caps track
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends tiacp
