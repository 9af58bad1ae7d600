# VCO reference: vref walked for microseconds after the supply ramp

## Seen

In the clean-clone sign-off run of commit f20bd3a, phase_step gave no figure at any corner: the output drifted 0.25 to 0.34 ps over the 8 cycles before the step, against 0.2 ps. Read from the same runs, vctrl fell steadily after the loop closed at cycle 27, by 13 mV at typ up to the end of the run at cycle 144 (about 0.8 MHz of free-running frequency, 0.2%), slowing with a time constant near 50 cycles. The output's phase rose by about 0.09 ps a cycle before the step and 0.03 ps a cycle after it, and the step read 52.2 ps instead of 50 ps.

A type-II loop holds a frequency ramp with a constant phase error, so a ramp that slows down moves the phase. The two readings agree: the phase error was about 59 ps per mV a cycle of vctrl's slope, which with the plan's loop gives a natural frequency near 1.5 MHz.

## Cause

The bias block alone (vco_bias with its outputs loaded by capacitors, a 100 ns supply ramp, 4 us) settles vref to 0.6215 V at typ by 0.5 us and holds it. With the switched-capacitor loop and the tuning cell attached, vref sat at 0.6198 V until 0.9 us and then rose to 0.6215 V by about 3 us, while the PTAT core's diode (db, the loop's ptail) fell by 0.4 mV. The slow tails' eight l = 20 um gates sat on that diode. Their stacked internal nodes settle at 3 nA over microseconds, and the charge that their channels take through the gates pulled the diode, which has some 15 kohm at 2.2 uA. With the same slow tails' gates on an ideal source instead, vref held 0.6215 V from 0.5 us on.

The loop closes 16 cycles after reset when the code is forced, as in phase_step, so vref was still walking when the reference slowed, and the slowed loop carried the walk on into the ring. After a band search the loop closes some 110 cycles later, where less of the walk was left, which is why lock and lock_pins did not show it as clearly.

## Fix

The slow tails hang on a diode of their own (xsp, a copy of the PTAT core's diode, fed by xsn from ntail, 2.2 uA). The bias bench above then reads vref within 0.01 mV from 0.5 to 4 us at typ, slow_cold and fast_hot.

The first copy had xsp as wide as the core's diode, 4 um. Since xtp and xsn each copy at a larger drain voltage than their diodes, pslow then sat 17 mV (typ) to 25 mV (fast_hot) below ptail in a DC deck and the slow tails ran at about 1.6 times their current; vco_ref_step then read 6 ps at typ against at most 3. At 5 um pslow sits 1.5 mV (typ), -3.6 mV (slow_cold) and 5.5 mV (fast_hot) from ptail.

## Runs

Through `signoff sim` after the fix, at 5 um: vco_start's vco_ref_settle 595 ns (typ), 721 ns (slow_cold) and 563 ns (fast_hot), against 564, 721 and 500 ns before, at most 800; vco_ref_step at typ 3 ps (at most 3), with the switch-over step at -0.113% (at most 0.2%); vco_sweep at typ and its four `at` crossings, every row met, code_384 still 33.

The fix did not cure the phase step's drift, which was the reason for looking: the whole-circuit step at typ still drifted 0.43 ps over its 8 quiet cycles (see the note on the phase step's settling). A hand run of that deck without the step, with the VCO's internal nodes saved, read vref flat within 0.01 mV from cycle 28 to 140, so what is left is not vref.

The clean-clone `.ci/run` of commit 5c19c1a, the first with the fix, ended SIGNOFF FAIL: vco_sweep at fast_hot, 85 C, 1.7 V gave no value, so its six band-plan crossing rows errored. In that run's log a `stop when time` breakpoint of the code sweep was not taken, the transient ran to its end at the window of 2.06 us, and every later window found no vectors. The netlist went back to that of commit 2224a88 for one commit. The fault was the sweep deck's, not the netlist's (see the note on the VCO sweep's missed stop): with the deck mended, the same crossing on this netlist reads every figure (f0 442.2 MHz, f63 325.2 MHz, largest step 2.49 MHz, code 26; `signoff sim signoff/nascent_clock.toml vco_sweep --corner fast_hot --at temp=85 --at vdd=1.7`), so the slow tails are back on their own diode.
