nascent-clock free-running frequency of one band code, loop held open at mid supply
.include ../spice/pll.spice

.param band_code=27
* the reference's own settling, then twelve VCO periods are read
.param settle=100n
.csparam settle={settle}
.csparam half={vdd/2}

Vsupply vdd 0 {vdd}
Vref ref_src 0 sin(0 0.5 32meg 0 0 0)
Rref ref_src ref_in 50

* kick released at 20 ns, preset held, charge pump and prescaler off
Vkick kick_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
xkick kick_src 0 0 vdd vdd kick sky130_fd_sc_hd__buf_1
Vpreset preset_src 0 {vdd}
xpreset preset_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
Vlow low 0 0
xcp low 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_1
xpre low 0 0 vdd vdd pre_en sky130_fd_sc_hd__buf_1

* band code from buffers
Vband0 band_src0 0 {vdd*(band_code - 2*floor(band_code/2))}
Vband1 band_src1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vband2 band_src2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vband3 band_src3 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
Vband4 band_src4 0 {vdd*(floor(band_code/16) - 2*floor(band_code/32))}
Vband5 band_src5 0 {vdd*floor(band_code/32)}
xband0 band_src0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xband1 band_src1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xband2 band_src2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xband3 band_src3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
xband4 band_src4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_1
xband5 band_src5 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_1

xpll vdd 0 ref_in band0 band1 band2 band3 band4 band5 kick preset cp_en pre_en ref_clk clk_div clk_out pll
Cclock clk_out 0 100f
xref_clk_load ref_clk 0 0 vdd vdd ref_clk_buf sky130_fd_sc_hd__buf_1
xdiv_load clk_div 0 0 vdd vdd div_buf sky130_fd_sc_hd__buf_1

.tran 20p {settle+60n}
.control
run
meas tran t_first when v(clk_out)=$&half rise=1 from=$&settle
meas tran t_last when v(clk_out)=$&half rise=13 from=$&settle
let probe_mhz = 12/(t_last - t_first)/1e6
echo "probe_mhz = $&probe_mhz"
.endc
.end
