# ck and ckb skew at slow_cold

## Seen

With a 1 um pass gate in the ck path, refbuf_timing gave ck_skew_ps of 8.3 at typ, -62.9 at slow_cold and 20.2 at fast_hot.

## Cause

The ck path runs through the always-on pass gate and the ckb path through an inverter. The pass gate's resistance rose much more than the inverter's delay at slow_cold (110 ps against 63 ps at typ for the same node), and the squaring stage's slow edge at slow_cold made the two paths see different thresholds.

## Fix

The pass gate is 5 um on both sides, the squaring inverter is twice as strong, and a weak cross-coupled inverter pair (0.84 um / 1.68 um) sits between ck and ckb. refbuf_timing gives 2.5, -8.3 and 0.1 ps. With the sampler's 8 um lvt gates as the load it gives -2.1, -13.8 and -2.3 ps.
