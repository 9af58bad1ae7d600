vcoref_step: VCO reference loop, response to a small vref step at both speeds

.include ../spice/vcoref.spice

.param ramp=100n tclose=1u tstep=2.002u dstep=0 closed=0

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* reference buffer on a 32 MHz sine through 50 ohm, charge pump held off
vsine ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
xrefbuf vdd_bench 0 ref_in ck ckb pulse ref_clk cp_en refbuf
xbuf_cp 0 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_1
xlogic_ref ref_clk 0 0 vdd_bench vdd_bench ref_clk_logic sky130_fd_sc_hd__buf_1

* loop close on the reference alone
vloop il 0 pwl(0 0 {tclose} 0 {tclose+0.1n} {closed*vdd})
xbufl il 0 0 vdd_bench vdd_bench loop_en sky130_fd_sc_hd__buf_1

* reference, the vco cell's own subcircuits
xbias vdd 0 vref ntail ptail nbias_r vco_bias
xscl vdd 0 ref_clk loop_en vref ntail ptail pbias pcas vco_scl

* vref step, about 2%, as a current into its resistor
istep 0 vref pwl(0 0 {tstep} 0 {tstep+1n} {dstep})

* Ring mirror, tuning cell and floor, copied from the vco cell. The ring itself
* is a resistor to about 0.85 V at typ, because a running ring costs 100 times
* the CPU time, and the cascode keeps its rail from the mirror's gate.
vctl vcs 0 pwl(0 0 {ramp} {vdd/2})
xrctl vcs vctrl 0 sky130_fd_pr__res_high_po w=0.69 l=20
xmr ring_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=45 m=45
xmrc mirror_out pcas ring_d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=45 m=45
vmirror mirror_out rail 0
xtune vdd 0 vctrl vmid nbias_r pbias pcas rail vco_tune
xrmid_hi vdd vmid 0 sky130_fd_pr__res_high_po w=0.35 l=200
xrmid_lo vmid 0 0 sky130_fd_pr__res_high_po w=0.35 l=200
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrfloor vdd rail 0 sky130_fd_pr__res_high_po w=0.35 l=200

xrring rail 0 0 sky130_fd_pr__res_high_po w=1.41 l=14

cwire_ref ref_clk 0 4f
cwire_cp cp_en 0 5f
cwire_loop loop_en 0 5f
cwire_vctrl vctrl 0 8f

.save i(vmirror) v(vref)
.tran 31.25n 3.5u 0 50p

.control
* one thread a run, so the corners can share the cores
set num_threads = 1
set bad = 0

* Each run reads the mirror's charge over whole reference periods, so the
* reference's own ripple drops out of the reading. The step lands 2 ns into
* period 48 (fast) or block 8 (slow).

* fast loop, step and twin
alterparam closed = 0
alterparam tstep = 1.502u
alterparam dstep = 200n
reset
tran 31.25n 3.5u 0 50p
let charge = integ(i(vmirror))
let level = v(vref)
linearize charge level
let n = length(charge)
let current = (charge[1,n-1] - charge[0,n-2])/31.25n
set fast_step = $curplot

alterparam dstep = 0
reset
tran 31.25n 3.5u 0 50p
let charge = integ(i(vmirror))
let level = v(vref)
linearize charge level
let n = length(charge)
let current = (charge[1,n-1] - charge[0,n-2])/31.25n
set fast_twin = $curplot

* The loop holds the plate's end voltage at vref, so the mirror must end
* exactly Delta vref / vref higher; the reading is withheld more than 10% off.
let response = {$fast_step}.current - {$fast_twin}.current
let shift = {$fast_step}.level - {$fast_twin}.level
let last = length(response) - 1
let final = mean(response[last-7,last])
let before = mean({$fast_twin}.current[40,47])
let expected = before*shift[last]/{$fast_twin}.level[last]
let fast_final_ratio = final/expected
if abs(fast_final_ratio - 1) > 0.1
  set bad = 1
  echo "the fast loop ended at $&fast_final_ratio of Delta vref / vref"
end
let fast_peak = vecmax(response[48,last])
let fast_overshoot_pct = 100*(fast_peak/final - 1)
if fast_overshoot_pct < 0
  let fast_overshoot_pct = 0
end
let k = 48
let outside = 47
while k <= last
  if abs(response[k]/final - 1) > 0.02
    let outside = k
  end
  let k = k + 1
end
let fast_settle_cycles = outside - 47
if outside > last - 16
  set bad = 1
  echo "the fast loop had not settled 16 periods before the end"
end
set fast_final = "$&final"
set fast_final_ratio = "$&fast_final_ratio"
set fast_overshoot = "$&fast_overshoot_pct"
set fast_settle = "$&fast_settle_cycles"

* Slow loop, step and twin. The loop closes at 1 us and the step comes 1 us
* later, while the loop still walks from the switch-over. The twin carries the
* same walk. The slow run is read in blocks of eight periods.
alterparam closed = 1
alterparam tstep = 2.002u
alterparam dstep = 200n
reset
tran 250n 42u 0 0.25n
let charge = integ(i(vmirror))
linearize charge
let n = length(charge)
let current = (charge[1,n-1] - charge[0,n-2])/250n
set slow_step = $curplot

alterparam dstep = 0
reset
tran 250n 42u 0 0.25n
let charge = integ(i(vmirror))
linearize charge
let n = length(charge)
let current = (charge[1,n-1] - charge[0,n-2])/250n
set slow_twin = $curplot

* Both speeds share one final value, so the slow response is judged against
* the fast loop's.
let response = {$slow_step}.current - {$slow_twin}.current
let last = length(response) - 1
let final = $fast_final
let slow_final_ratio = mean(response[last-3,last])/final
let slow_peak = vecmax(response[8,last])
let slow_overshoot_pct = 100*(slow_peak/final - 1)
if slow_overshoot_pct < 0
  let slow_overshoot_pct = 0
end
let k = 8
let outside = 7
while k <= last
  if abs(response[k]/final - 1) > 0.02
    let outside = k
  end
  let k = k + 1
end
let slow_settle_cycles = 8*(outside - 7)
let slow_settled = 1
if outside > last - 4
  let slow_settled = 0
  echo "the slow loop had not settled 32 periods before the end"
end

wrdata slow_response.txt response

echo "fast_final_ratio = $fast_final_ratio"
echo "slow_final_ratio = $&slow_final_ratio"
if $bad = 0
  echo "fast_overshoot_pct = $fast_overshoot"
  echo "fast_settle_cycles = $fast_settle"
  echo "slow_overshoot_pct = $&slow_overshoot_pct"
  if slow_settled = 1
    echo "slow_settle_cycles = $&slow_settle_cycles"
  end
end
.endc
.end
