prescaler_div: divide-by-2 with pre_en high, stopped with pre_en low

.param fclk=460e6 en_fall=120n edge=100p

vsup vdd 0 {vdd}
* own source, so the prescaler's power is read apart from its clock driver
vpre vdd_pre 0 {vdd}

* 460 MHz, above the fastest code-0 frequency, through a copy of the
* VCO's pre_clk driver
vclk ck 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fclk-edge} {1/fclk})
xshape ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_1
xdrv_n pre_clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_p pre_clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_pre pre_clk 0 3f

* enable through a bridge buffer, falling at 120 ns
ven ien 0 pwl(0 0 5n 0 {5n+edge} {vdd} {en_fall} {vdd} {en_fall+edge} 0)
xbufen ien 0 0 vdd vdd pre_en sky130_fd_sc_hd__buf_1
cwire_en pre_en 0 4f

xdut vdd_pre 0 pre_clk pre_en clk_div prescaler

* clk_div into the search logic's bridge buffer
cwire_div clk_div 0 4f
xdiv_load clk_div 0 0 vdd vdd div_buf sky130_fd_sc_hd__buf_1

.save v(pre_clk) v(clk_div) v(vdd) i(vpre)
.tran 10p 320n

.control
run
* ratio of the clk_div period to the pre_clk period
meas tran tin1 when v(pre_clk)=0.9 rise=10 td=20n
meas tran tin2 when v(pre_clk)=0.9 rise=30 td=20n
meas tran tdiv1 when v(clk_div)=0.9 rise=5 td=20n
meas tran tdiv2 when v(clk_div)=0.9 rise=15 td=20n
let div_ratio = ((tdiv2 - tdiv1)/10)/((tin2 - tin1)/20)

* clk_div edges from 10 ns after pre_en falls to the end
let high = v(clk_div) gt (v(vdd)/2)
let window = time gt 130n
let n = length(high)
let change = abs(high[1,n-1] - high[0,n-2])*window[1,n-1]
let stopped_edges = mean(change)*length(change)
meas tran stopped_pp pp v(clk_div) from=130n to=320n

* prescaler supply power, running and stopped
meas tran irun avg i(vpre) from=40n to=110n
meas tran istop avg i(vpre) from=150n to=320n
meas tran vsupply avg v(vdd) from=40n to=110n
let run_uw = -irun*vsupply*1e6
let stop_uw = -istop*vsupply*1e6

echo "div_ratio = $&div_ratio"
echo "stopped_edges = $&stopped_edges"
echo "prescaler_run_uw = $&run_uw"
echo "prescaler_stopped_uw = $&stop_uw"
.endc
.end
