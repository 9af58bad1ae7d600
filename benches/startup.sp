startup: bias of the reference buffer and the isolation inverters after a supply ramp with the sine running

* The core will be replaced by its extracted layout, so the reference buffer's load is
* built here from the block files, wired as in sscore, and its inverters' bias can be read.
.include ../spice/isoinv.spice
.include ../spice/sampler.spice
.include ../spice/tiacp.spice

.param tramp = 100n
.param tref = 31.25n
.csparam tramp = {tramp}
.csparam tref = {tref}

* one supply for everything, ramped from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* 32 MHz sine from 50 ohm, running from the start
vsource ref_src 0 sin(0 0.5 32meg 0 0 0)
rsource ref_src ref_in 50
cwire_ref_in ref_in 0 5f

* cp_en asserted from the start
xen_drive vdd 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_1
xdut vdd 0 ref_in ck ckb pulse ref_clk cp_en refbuf
xref_clk_load ref_clk 0 0 vdd vdd ref_clk_buf sky130_fd_sc_hd__buf_1
xvco_clk_n vco_clk ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvco_clk_p vco_clk ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ring held stopped as during reset, vco_p at the ring's rail as it comes up
vring_p ring_src_p 0 pwl(0 0 {tramp} 0.9)
vring_n ring_src_n 0 0
rring_p ring_src_p vco_p 2k
rring_n ring_src_n vco_n 2k
vfilter filter 0 {vdd/2}
rfilter filter vctrl 37k
cfilter vctrl 0 0.27p

* sampling core
xisop vdd 0 vco_p bufp biasp biasp isoinv
xison vdd 0 vco_n bufn biasn biasn isoinv
xsampler vdd 0 bufp bufn ck ckb holdp holdn sampler
xbalancep vdd 0 bufp ckb ck balance
xbalancen vdd 0 bufn ckb ck balance
xtiacp vdd 0 holdp holdn pulse vctrl tiacp

cwire_ck ck 0 6f
cwire_ckb ckb 0 6f
cwire_pulse pulse 0 6f
cwire_ref_clk ref_clk 0 4f
cwire_cp_en cp_en 0 5f
cwire_vco_clk vco_clk 0 2f
cwire_vco_p vco_p 0 6f
cwire_vco_n vco_n 0 6f
cwire_vctrl vctrl 0 6f

.control
save v(xdut.bias) v(biasp) v(biasn)
let tstop = tramp + 16*tref
tran 20p $&tstop 0 50p

* mean over one reference cycle, on a 2 ns grid, against its value over the last two cycles
let tlast = tstop - 2*tref
let names = 0
foreach node xdut.bias biasp biasn
  meas tran final avg v($node) from=$&tlast to=$&tstop
  let settled = tramp
  let tend = tramp + tref
  while tend <= tstop
    let tbegin = tend - tref
    meas tran window avg v($node) from=$&tbegin to=$&tend
    if abs(window - final) > 10m
      let settled = tend
    end
    let tend = tend + 2n
  end
  let settle_ns = (settled - tramp)*1e9
  if names = 0
    let refbuf_settle_ns = settle_ns
    let refbuf_bias_v = final
  end
  if names = 1
    let settle_p = settle_ns
  end
  if names = 2
    let isoinv_settle_ns = settle_ns
    if settle_p > settle_ns
      let isoinv_settle_ns = settle_p
    end
  end
  echo "$node: final $&final V, settled $&settle_ns ns after the ramp"
  let names = names + 1
end

echo "refbuf_settle_ns = $&refbuf_settle_ns"
echo "refbuf_bias_v = $&refbuf_bias_v"
echo "isoinv_settle_ns = $&isoinv_settle_ns"
.endc
.end
