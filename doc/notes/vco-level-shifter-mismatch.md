# Level shifter stuck under mismatch

Seen: in the mc bench at typ, mismatch sample 3 gave no clk_out edge at all. The search
counted nothing, dropped every bit and ended at code 0, and the residual could not be
read. A rerun of the first 400 ns of that sample with the ring and shifter nodes saved
showed the ring oscillating normally (0 to 0.89 V on every stage) while the shifter sat
with shift_p near 0 V and shift_n swinging only between 0.97 and 1.8 V.

Cause: the shifter's lvt NMOS inputs (1 um) see only the ring's 0.9 V swing, and must
overpower the cross-coupled PMOS, whose gate is at the far rail. At nominal sizes they
win by a small margin, and one mismatch draw removed it.

Fix: both inputs widened to 2 um. The same sample then toggled clk_out and pre_clk in
full swing. vco_sweep after the change gave code 27 at 383.6 MHz at typ (was code 28),
445, 445 and 427 MHz at code 0 and 325, 296 and 341 MHz at code 63 at typ, slow_cold
and fast_hot, and a clk_out high time of 48, 46 and 49% of the period.
