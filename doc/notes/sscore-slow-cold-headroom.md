# Held swing of 1.4 V at slow_cold

## Seen

We forced the hold caps over +-1.4 V differential around their common mode (0.78 V) at slow_cold, on a transconductor sized as in the architecture plan's Loop dynamics section: a tail of 34 uA at typ (27 uA at slow_cold) split over the two sides and a 71 k degeneration resistor, which gives Gm = 26.8 uA/V. The output current stayed within 5% of the small-signal fit only to +-0.093 V. The large-signal gain rose to 1.29x the small-signal Gm near +-0.4 V and fell to 0.58x at +-1.4 V. The run used the sscore_dc deck with its span fixed at 1.4 V and a scratch copy of the transconductor, at the three vctrl levels, all three alike.

## Cause

At 1.7 V and -40 C the lvt pair needs about 0.55 V of gate-source voltage. With the gates at 0.78 - 0.7 = 0.08 V on the low side, that side's source has nowhere to go: its tail sink drops into triode and then the device cuts off. The sink losing current first steers more current to the other side (the gain rise), and then the pair saturates. A common tail is worse, because its degeneration resistors alone would drop 0.64 V at the quiescent current.

## Fix

The isolation inverters are attenuating amplifiers, so the held swing is about 0.3 V peak differential at typ (0.20 V at slow_cold, 0.40 V at fast_hot), and Gm is four times larger (about 100 uA/V) to keep the charge per radian. The gates then stay within 0.78 +- 0.10 V at slow_cold and the low-side sink keeps its headroom. sscore_dc shows the 5% range covering 1.5x the held peak at slow_cold (linear_ratio 1.5).
