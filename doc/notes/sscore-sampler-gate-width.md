# Sampler gates too narrow at slow_cold

## Seen

With 3 um lvt transmission gates the held swing fell to 0.59x of typical at slow_cold and rose to 1.44x at fast_hot (sampler_sweep, kpd_v_per_rad 0.114, 0.195 and 0.280 V/rad at slow_cold, typ and fast_hot). An AC run of the track path showed the sampler alone passing 0.46 of the buffer's output at 384 MHz at slow_cold against 0.63 at typ, which puts the track time constant at 0.80 ns instead of 0.51 ns.

## Cause

The hold caps sit near 0.8 V. At slow_cold the lvt PMOS is off there and the NMOS has only about 0.2 V of overdrive, so the gate's on-resistance grew from 1.1 k to 2.5 k against a 3.3 k series resistor. The track time constant then moved far more than the R * C of the kit's resistor and MIM.

## Fix

The gates are 8 um on both sides and the series resistor went down to 3.0 k, so the resistor sets most of the 0.5 ns. The sampler's gain at slow_cold is now 0.89x of typical, close to what R * C alone gives. The wider gates load ck and ckb with about 20 fF each.
