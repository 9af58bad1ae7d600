known whole-circuit waveforms for the lock and mc readings: a behavioural VCO with a set Kvco, control ripple, timing tone and count-window offsets
* The control node sits at vdd/2 until tclose, then settles to vlock with time constant
* tau, where the VCO runs at exactly 384 MHz. The VCO follows the smooth control only, so
* the saved control's 32 MHz ripple and the edges' 32 MHz timing tone are set apart, and
* the offsets in the first and fourth count windows (reset at 300 ns) move no edge.
.param fref=32e6 fvco={12*fref} kvco=60e6 ffree=386e6 tclose=4.45u tau=200n
.param vlock={0.9 + (fvco - ffree)/kvco}
.param ripple=10m tone=0.5p offset_early=3m offset_late=-7m
.param early_start={28/fref} late_start={82/fref} window={16/fref}

Vsupply vdd 0 1.8
* 1 mA mean drawn from vdd, with a 32 MHz part that whole cycles average out
Bload vdd 0 I=1m + 0.5m*sin(2*pi*fref*time)

Bsmooth smooth 0 V={time > tclose ? vlock + (0.9 - vlock)*exp(-(time - tclose)/tau) : 0.9}
* VCO phase in cycles, the integral of ffree + kvco*(smooth - 0.9), written out
Bphase phase 0 V={ffree*time + (time > tclose ? kvco*(vlock - 0.9)*(time - tclose - tau*(1 - exp(-(time - tclose)/tau))) : 0)}
Bclock clk_out 0 V={0.9 + 0.9*sin(2*pi*(v(phase) - fvco*tone*sin(2*pi*fref*time)))}
Bcontrol xdut.xpll.vctrl 0 V={v(smooth) + ripple*sin(2*pi*fref*time)
+ + offset_early*(time >= early_start && time < early_start + window)
+ + offset_late*(time >= late_start && time < late_start + window)}

* band code 37
Vband0 band0 0 1.8
Vband1 band1 0 0
Vband2 band2 0 1.8
Vband3 band3 0 0
Vband4 band4 0 0
Vband5 band5 0 1.8

.tran 25p 5.8u
.control
set filetype=binary
run
write ripple_worse.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
alterparam ripple=0.5m
alterparam tone=5p
alterparam offset_early=7m
alterparam offset_late=-3m
reset
run
write timing_worse.raw v(clk_out) v(xdut.xpll.vctrl) i(vsupply) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
.endc
.end
