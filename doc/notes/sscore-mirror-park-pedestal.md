# Parking the output on the mirror node

## Seen

To avoid a buffer that must absorb the whole output current, we tried parking the output on the mirror's diode node while the switch was off. The node never ran to a rail, but the charge at zero phase error (the pedestal) reached 12 fC at typ and 21.5 fC at fast_hot, a static offset of 106 ps and 125 ps (sscore_pulse). With a 6 um / 1 um mirror the charge per pulse was also 20% low.

## Cause

The parked output sits at vdd - V_SG of the mirror, 0.2 to 0.4 V away from vctrl. Every pulse then dumps the output node's charge into vctrl, the drain voltage step kicks the hold cap, and the different drain voltages of the two mirror halves add an offset current during the pulse. All three move with vctrl and the corner. The low charge came from the mirror gate, which has to move from the parked value to the signal's value after the switch closes.

## Fix

None that keeps the pedestal small across the vctrl window, so we went back to a dummy node held at vctrl by a follower (see the note on the dummy follower). A pedestal of 20 fC would act as a constant charge of half a radian per cycle during pull-in.
