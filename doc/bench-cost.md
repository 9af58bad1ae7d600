# Bench cost

Every block bench is one ngspice run on one thread, and almost all of its CPU time goes
into evaluating the transistor models at each accepted time point. Each tran run in these
benches took within about 10% of its span over its largest time step in points, so the
step, not the truncation error, set the cost. We cut the benches by allowing a larger step
where the figures do not move, and by ending each tran run after the last thing it reads.
The circuits, the stimulus, the loads and the rows are unchanged.

| Bench | Runs in CI | CPU seconds a run, old | New | Time points |
|---|---|---|---|---|
| pulse_crossing | 12 | 378 (typ), 419 (slow_cold), 460 (fast_hot, 85 C, 1.9 V) | 284, 321, 321 | 34% fewer |
| sscore_pulse | 3, and 3 in the core's own configuration | 169 (typ), 125 (fast_hot) | 66, 68 | 53% fewer in the measuring passes |
| sampler_sweep | 3 | 97 (typ), 99 (fast_hot) | 53, 44 | 53% fewer |
| refbuf_timing | 3 | 42 (typ), 40 (fast_hot) | 49, 43 (load) | 9% fewer |
| vco_sweep | 15 | 482 (typ), 586 (slow_cold, -40 C, 1.9 V) | unchanged | unchanged |
| vco_passives | 3 commands, 4 sweeps | four vco_sweep runs | unchanged | unchanged |

## How the benches were compared

A cut is kept only where every figure that a row reads agrees, old against new, to
within a tenth of its margin to the row's limit at that corner (f0 = 487 MHz against at
least 408 MHz may move by 7.9 MHz). We ran each pair at typ and at one other corner. For
the benches with `at` points, "typ" is the first point signoff runs (-40 C, 1.7 V).

The run decks are the ones signoff writes. We let `signoff sim signoff/nascent_clock.toml
BENCH --corner CORNER -j 1 --out build/FOLDER` write its run.sp, stopped it, and ran
`ngspice -b run.sp` in a copy of that folder twice: once with the bench's old body and
once with the new one below the same header, with SPICE_USERINIT_DIR set to signoff's
start-up folder. CPU seconds are user plus system time from `/usr/bin/time`, with
`rusage all` added at the end of the control section for the time points. The machine
had six to eight other ngspice runs going, so CPU seconds vary by about 15% from run to
run of the same deck, and the time points are the steadier measure. The sampling core is
its extracted layout in every run, as in nascent_clock.toml.

The committed decks were then run once more through `signoff sim signoff/nascent_clock.toml
BENCH --corner typ -j 1 --out build/FOLDER` (pulse_crossing with `--at temp=-40 --at
vdd=1.7`), and signoff read the same figures as the new column below, with every row met
except sscore_power, which was already missed.

## Settings

| Bench | Tran runs | Old | New |
|---|---|---|---|
| pulse_crossing | buffer timing, 160 ns | 20 ps | unchanged |
| | phase sweep, 596 ns | 40 ps | 100 ps |
| | two measuring runs | 5 ps, 221 ns | 7 ps, ending 1.5 ns after the late pulse's last charge window (about 200 ns) |
| sscore_pulse | phase sweep, 596 ns | 20 ps | 50 ps |
| | two measuring runs | 5 ps, 221 ns | 10 ps, 200 ns |
| sampler_sweep | three swings, 564 ns each | 20 ps | 50 ps |
| refbuf_timing | one run | 10 ps, 312.5 ns | 10 ps, 285 ns |
| vco_sweep | one run with 30 to 40 windows, about 2.2 us | 50 ps | unchanged |

## Comparisons

Figures without a row at that corner are left out of the tolerance column.

### pulse_crossing

| Corner | Figure | Old | New | Allowed move |
|---|---|---|---|---|
| typ, -40 C, 1.7 V | pulse_end_margin_ns | 10.0231 | 10.0231 | 0.502 |
| typ, -40 C, 1.7 V | loop_gain_factor | 0.98883 | 0.98644 | 0.0239 |
| typ, -40 C, 1.7 V | q_late_pct | 1.224 | 1.152 | 0.378 |
| typ, -40 C, 1.7 V | CPU seconds | 377.9 | 284.2 | |
| slow_cold, -40 C, 1.7 V | pulse_end_margin_ns | 8.4579 | 8.4579 | 0.346 |
| slow_cold, -40 C, 1.7 V | loop_gain_factor | 0.88304 | 0.88277 | 0.0133 |
| slow_cold, -40 C, 1.7 V | q_late_pct | 0.771 | 0.793 | 0.423 |
| slow_cold, -40 C, 1.7 V | CPU seconds | 418.6 | 321.4 | |
| fast_hot, 85 C, 1.9 V | pulse_end_margin_ns | 9.7580 | 9.7580 | 0.476 |
| fast_hot, 85 C, 1.9 V | loop_gain_factor | 1.08879 | 1.09001 | 0.0339 |
| fast_hot, 85 C, 1.9 V | q_late_pct | 1.347 | 1.343 | 0.365 |
| fast_hot, 85 C, 1.9 V | CPU seconds | 459.5 | 320.9 | |

The figures without a row hardly move (at typ kpd_v_per_rad 0.30794 and 0.30782,
q_per_rad_fc 52.80 and 52.67, placed_width_ns 1.4137 and 1.4090). At slow_cold the four
runs took 8,801, 18,384, 46,398 and 46,402 points before (49, 54, 148 and 167 s) and
8,801, 9,113, 30,757 and 30,751 after, 34% fewer in all.

Two coarser settings were tried and dropped. With 10 ps in the measuring runs, q_late_pct
read 0.883% at typ, a move of 0.342 against the 0.378 allowed, too close to hold at the
other points; that run took 192 s. With 50 ps in the buffer timing run as well, the pulse
width that the measuring runs copy fell from 1.7887 to 1.7729 ns at slow_cold and moved
loop_gain_factor by 0.0081 of the 0.0133 allowed, for about 30 s saved.

### sscore_pulse

| Corner | Figure | Old | New | Allowed move |
|---|---|---|---|---|
| typ | q_error_pct | 6.925 | 6.975 | 0.308 |
| typ | q_late_pct | 1.107 | 1.125 | 0.389 |
| typ | power_mw | 0.48392 | 0.48390 | row fails (on the pending list) |
| typ | CPU seconds | 169.1 | 65.7 | |
| fast_hot | q_error_pct | 6.643 | 6.711 | 0.336 |
| fast_hot | q_late_pct | 1.212 | 1.192 | 0.379 |
| fast_hot | CPU seconds | 125.1 | 68.4 | |

The measuring passes took 45,306 points each before and 21,030 after. The charges per
cycle (q_m20_fc to q_p20_fc, no row) all move by about -0.3 fC together, because the
coarser phase sweep places the zero crossing about 2.5 ps differently. Their differences,
which the rows read, move by under 0.1%.

### sampler_sweep

| Corner | Figure | Old | New | Allowed move |
|---|---|---|---|---|
| typ | kpd_v_per_rad | 0.31196 | 0.31165 | 0.0069 |
| typ | h3_pct | 2.289 | 2.245 | 0.771 |
| typ | CPU seconds | 97.4 | 52.9 | |
| fast_hot | kpd_v_per_rad | 0.37283 | 0.37243 | 0.0095 |
| fast_hot | h3_pct | 4.230 | 4.150 | 0.577 |
| fast_hot | CPU seconds | 98.7 | 44.1 | |

Each swing took 31,024 points before and about 14,500 after.

### refbuf_timing

A 50 ps step moved ck_skew_ps from -10.9 to -1.4 ps at typ and from -13.3 to -8.7 ps at
fast_hot, and 20 ps still moved it by 1.0 and 1.5 ps against allowed moves of 0.91 and
0.67 ps. The bench keeps its 10 ps step. It now ends at 285 ns, 3.75 ns after the power
window, which is the last thing it reads. Every figure is the same to the last digit
printed at typ and at fast_hot, and the run takes 29,941 points instead of 32,827 (9%
fewer). The CPU seconds of these short runs were dominated by the machine's load (42.3 and
48.8 s at typ, 39.7 and 42.5 s at fast_hot).

### vco_sweep and vco_passives

vco_sweep is one run of about 2.2 us: 750 ns for the reference to settle from the supply
ramp, then one window for code 63, 42 ns for each swept code (25 codes at typ), three 45 ns
tuning windows and a 170 ns ripple and power window. Each window is already as short as
its reading allows (6 or 8 ns of settling, the whole number of ring cycles nearest one
reference period, and at most one ring period of slack), and the 750 ns wait covers the
reference's settling at slow_cold (690 ns in vco_start). The run is held by its 50 ps step,
45,905 points at typ.

| Corner | Figure | 50 ps | 100 ps | Allowed move |
|---|---|---|---|---|
| typ | f0_mhz | 487.366 | 482.369 | 7.94 |
| typ | f63_mhz | 323.618 | 322.251 | 3.64 |
| typ | max_step_mhz | 3.0280 | 2.9991 | 0.097 |
| typ | monotonic | 1 | 1 | must stay 1 |
| typ | kvco_mhz_per_v | 60.622 | 59.915 | 1.94 |
| typ | kvco_per_f | 0.15787 | 0.15606 | 0.00218 |
| typ | ripple_pct | 0.00706 | 0.00785 | 0.00129 |
| typ | ring_power_mw | 0.8410 | 0.8393 | 0.0259 |
| typ | CPU seconds | 481.8 | 378.3 | |

100 ps passes at typ, but it lowers every frequency by about 1% and uses 83% of the
allowed move of kvco_per_f. The tightest point is slow_cold at -40 C and 1.9 V, where the
largest step reads 3.89 MHz against at most 4, so it may move by 0.011 MHz. We ran it at
70 ps there:

| Corner | Figure | 50 ps | 70 ps | Allowed move |
|---|---|---|---|---|
| slow_cold, -40 C, 1.9 V | f0_mhz | 517.617 | 516.149 | 10.96 |
| slow_cold, -40 C, 1.9 V | f63_mhz | 304.156 | 303.994 | 5.58 |
| slow_cold, -40 C, 1.9 V | max_step_mhz | 3.8915 | 4.0112 | 0.011 |
| slow_cold, -40 C, 1.9 V | monotonic | 1 | 1 | must stay 1 |
| slow_cold, -40 C, 1.9 V | kvco_mhz_per_v | 58.445 | 57.668 | 1.84 |
| slow_cold, -40 C, 1.9 V | kvco_per_f | 0.15185 | 0.15026 | 0.00189 |
| slow_cold, -40 C, 1.9 V | CPU seconds | 585.9 | 518.7 | |

At 70 ps the largest step crosses the row's 4 MHz, for 11% less CPU time (42,401 points
and 33,229). The band plan's other tight points read the same sweep: vco_passives at
slow_cold with low passives had f(0) = 420.2 MHz, which may move by 1.2 MHz, and
Kvco/f = 0.1762/V, which may move by 0.00035/V.

## What was not cut

vco_sweep keeps its 50 ps step and its windows, and vco_passives, which runs the same
deck twice at typ and once at slow_cold and fast_hot, is unchanged with it. Its cost can
only come down with fewer readings (fewer swept codes, or the 170 ns ripple and power
window left out of the `at` points, where no row reads it), and each of those changes what a
row covers.

pulse_crossing and sscore_pulse keep two warm-up reference cycles before the first
measured one, about 30% of each measuring run. Starting the phase steps a cycle earlier
would change the stimulus that reaches the core, so we left it.

## Phase step with its twin

phase_step now runs its deck twice side by side, with the step and without it, and reads
the step from the difference. The step comes at cycle 64 of 108 rather than 100 of 144,
which pays for most of the twin. We tried a larger step and an earlier one at typ on the
circuit of commit 64cf4f8 (`signoff sim signoff/nascent_clock.toml phase_step --corner typ`
in a copy of the tree with the deck's parameters changed, one thread a run, with five
other runs on the machine):

| Largest step, step cycle, run cycles | Settle to 2% | Overshoot | Final shift | Twin's drift before the step | Wall seconds a run |
|---|---|---|---|---|---|
| 20 ps, 64, 108 (the CI setting) | 15 cycles | 27.53% | 49.988 ps | 0.489 ps | about 490 |
| 50 ps, 64, 108 | 28 cycles | 25.67% | 50.211 ps | 1.275 ps | 360 |
| 50 ps, 48, 92 | 18 cycles | 26.93% | 50.145 ps | 14.46 ps | 316 |

The 20 ps figure is from a hand run of the same deck before, and the wall time is that of
the slow_cold run below. At 50 ps the settling moved by 13 cycles and the
overshoot by 1.9 points, far more than the cycle and the point that we allow a cut, so the
step runs stay at 20 ps. At cycle 48 the twin is still pulling in (14 ps over the 8 cycles
before the step), so the step stays at cycle 64. A 108-cycle run at 20 ps took 490 s at
slow_cold and the VCO-only band-code search 80 s, so phase_step costs about 18 CPU minutes
a corner. signoff starts a command bench with OMP_NUM_THREADS=1 and its own .spiceinit
through SPICE_USERINIT_DIR, so each of these ngspice runs takes one thread, as its decks do.

## Whole-circuit benches and CI time

CI does not fit in the hour we aimed for. The table gives each bench's wall-clock
minutes in the clean-clone run of commit 26396d8 through `.ci/run` (an empty HOME, 8
cores, nothing else running), read from the run folders' file times. Its circuits and
benches are those of commit d772cd1, whose figures are in the results above and which it
read again to the last digit. Each run is one ngspice on one thread, so its wall time is
at least its CPU time. The whole `.ci/run` took 4568 s (76 minutes), against 100 minutes
for the same run of commit 5c19c1a, mostly because the whole-circuit decks now use KLU.
The run of d772cd1 took 4751 s with two 10 ps hand runs and a schematic lock_pins run on
the machine for its first 45 minutes.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| mc | 9 | 157 | 18 |
| vco_sweep | 15 | 131 | 11 |
| phase_step | 3 | 92 | 32 |
| lock | 3 | 63 | 21 |
| pulse_crossing | 12 | 48 | 4 |
| vco_passives | 3 | 34 | 16 |
| vco_drift | 3 | 18 | 7 |
| vco_ref_step | 1 | 14 | 14 |
| vco_start | 3 | 9 | 3 |
| lock_pins | 1 | 8 | 8 |
| sscore_pulse, sampler_sweep, refbuf_timing, sscore_dc | 12 | 9 | 1 |
| startup, stability, prescaler_div, lpf_preset | 12 | 1 | 0.3 |
| All | 77 | 584 | |

The whole circuit costs about 3 CPU minutes a simulated microsecond at 50 ps steps with
every core busy (mc: 5.8 us in 18 minutes), and 2.6 with few other runs (lock_pins:
2.75 us in 7.2 minutes on the default solver). Almost all of it is the transistor models'
evaluation at each time point: over the first 0.8 us of lock_pins, 80 of the 115 CPU
seconds were matrix load, and the time points sit at the 50 ps largest step throughout.
Cutting CI to the hour needs fewer simulated microseconds of the whole circuit or a
circuit that is cheaper to evaluate, not a looser step (below).

What we cut and how each cut was checked:

| Cut | Check |
|---|---|
| phase_step: no whole-circuit band search (4.4 us a corner) | the code is the VCO sweep's nearest to 384 MHz; the bench fails if the loop is not locked before the step |
| Block benches: larger steps and shorter spans (pulse_crossing, sscore_pulse, sampler_sweep, refbuf_timing) | side-by-side runs at two corners, every figure within a tenth of its margin (the document on block bench cost) |
| lock, lock_pins and mc: 50 ps steps, trtol 7 | lock_pins, lock and mc at typ against 20 ps and 10 ps runs (below) |
| Whole-circuit decks on KLU (`.option klu` in benches/whole_circuit.inc) | lock at typ against the default solver (below); the VCO sweep took as long with KLU (361 against 354 CPU seconds at typ, every figure the same), so the block benches keep the default |
| Device bypass (`.option bypass=1`) | tried and dropped: 22% faster, but lock_pins then did not lock (the note on device bypass) |
| vco_close_drift, 30 CPU minutes a corner | run by hand; lock's reset_to_lock holds the same drift in CI |

The side-by-side runs below are at typ, each one ngspice on one thread, with 5 to 8 other
runs on the machine; CPU minutes are user time. The first lock_pins table is of an older
circuit (commit 9c7b1a8, band code 33, 2.75 us):

| Step, trtol | Period error | vctrl | CPU minutes |
|---|---|---|---|
| 10 ps, 1 | 0.00043 % | 0.912 V | 46 |
| 50 ps, 7 (the CI setting) | 0.0016 % | 0.924 V | about 15 |
| 100 ps, 7 | 0.0028 % | 0.964 V | 9 |

The others are of the circuit of commit 6cb7d39 (the VCO reference with the slow tails on
the PTAT core's diode), with the sampling core extracted as in CI, and mc is its first
mismatch sample. A tenth of each row's margin is given against the finer run.

| lock_pins (code 33, 2.75 us) | Period error | vctrl | CPU minutes |
|---|---|---|---|
| 10 ps, trtol 7, default solver | 0.00059 % | 0.8775 V | 32.7 |
| 50 ps, trtol 7, KLU (the CI setting) | 0.00134 % | 0.8901 V | 7.8 |
| 100 ps, trtol 1 | 0.00108 % | 0.8901 V | 13.8 (67,020 points and 29,348 rejected, against 55,271 at 50 ps) |
| A tenth of the margin | 0.005 % | no row | |

| lock (7.07 us) | Lock cycles | Period error | vctrl | Power | CPU minutes |
|---|---|---|---|---|---|
| 50 ps, KLU (the CI setting) | 147 | 0.00034 % | 0.9179 V | 1.6013 mW | 18.6 |
| 50 ps, default solver | 144 | 0.00087 % | 0.9178 V | 1.6013 mW | 22.4 |
| 20 ps, KLU | 140 | 0.00051 % | 0.9067 V | 1.5998 mW | 38.6 |
| 10 ps, KLU, minbreak 10 fs | 146 | 0.00053 % | 0.9054 V | 1.5995 mW | 71.6 |
| A tenth of the margin, against 10 ps | 5 | 0.005 % | no row | 0.09 mW | |

| mc, sample 1 (5.8 us) | Residual | Spur | CPU minutes |
|---|---|---|---|
| 50 ps, KLU (the CI setting) | -0.646 MHz (band code 34) | -41.61 dBc | 16.8 |
| 20 ps, KLU | +0.077 MHz (band code 34) | -41.71 dBc | 33.1 |
| 10 ps, KLU, minbreak 10 fs | -2.236 MHz (band code 35) | -41.71 dBc | 57.0 |
| A tenth of the margin, against 10 ps | 0.58 MHz | 0.17 dB | |

KLU takes the same time points as the default solver (16,083 accepted in both over the
first 0.8 us of lock_pins, with 71 s of matrix load against 80 s and 13 s of factoring
against 19 s) and moves no lock figure by more than a tenth of its margin.

At 50 ps lock agrees with 10 ps on every row, lock_cycles by one cycle. The 20 ps run's
140 cycles is the odd one: from cycle 134 to 146 vctrl sits 4.7 to 5.9 mV above its final
value at 50 ps with either solver, still following the slowed VCO reference, while at 20 ps
it stays within 4.5 mV from cycle 134 on, so where vctrl last crosses the edge of its 5 mV
window moves by several cycles with small differences in its trajectory. The figure is
therefore good to a few cycles at any step, and the 54-cycle margin covers that. The
50 ps runs move the free-running frequency by about 0.7 MHz against the finer runs (the
residual by 0.72 MHz against 20 ps, vctrl by 11 to 13 mV). mc's spur agrees at every step,
but at 10 ps the search's last decision went the other way (band code 35, against 34 at
50 and 20 ps), so the residual moved by about a band step, 1.59 MHz against the 0.58 MHz
that a tenth of its margin allows. This sample's code 34 sits on the search's decision
edge, and a shift of 0.2% in the ring's simulated frequency is enough to flip it. The
residual at 50 ps is therefore good to about one band step (2.4 to 3.5 MHz), which the
figures of the last runs (at most 3.1 MHz from 384 MHz, against 8) would still meet, but
that is an estimate, and mc stays on signoff/pending as whole_circuit_step_size. mc at
20 ps would double its 218 CPU minutes. The 10 ps runs need `.option minbreak=1e-14`: without it
both lock and mc stopped at 1.968 us on a time step too small in a dac_bridge output, as
the earlier 10 ps runs of mc did.

phase_step keeps 20 ps steps with ngspice's default trtol. Hand runs of its deck at typ
(band code 33, the VCO netlist of commit 5c19c1a, which is the present one, with the
band-search logic of 2224a88, on ngspice's default solver, each run 144 cycles, read with
the drift check lifted,
since every one of them drifted before the step) gave:

| Largest step, trtol | Peak overshoot | Drift over the 8 cycles before the step | Shift over the last 8 cycles | CPU minutes |
|---|---|---|---|---|
| 10 ps, 1 | 28.98 % | 0.418 ps | 53.37 ps | 73 |
| 20 ps, 1 (the CI setting) | 28.72 % | 0.426 ps | 53.33 ps | 41 |
| 50 ps, 7 | 28.58 % | 2.13 ps | 53.06 ps | 21 |

At 20 ps every cycle of the response lies within about 0.1 ps of the 10 ps run, and the
overshoot within 0.3 points. At 50 ps the cycle means scatter by 1 to 2 ps, more than
the 1 ps band that settling is read against, so the step runs stay at 20 ps. (The CPU
minutes are user time; these hand runs used two threads each.) Cutting CI to
the hour needs a circuit that is cheaper to simulate: the VCO alone is 178 of the 364
transistors, and the timing logic of its reference about 60 of them.
