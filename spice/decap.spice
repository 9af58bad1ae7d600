* supply decoupling of the analog top

.subckt decap vdd vss

* NMOS gate capacitance, about 8.4 fF/um2 in inversion: 120 units of 5 x 5 um give about 25 pF.
* 5 um channels keep each unit's own series resistance near 100 ohm, which damps the
* package inductance instead of ringing with it.
xcap vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=120

.ends decap
