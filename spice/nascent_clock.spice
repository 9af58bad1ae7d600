* nascent-clock full top: the analog loop and the band-search logic through d_cosim


.subckt nascent_clock vdd vss ref_in rst_n band_force band_in0 band_in1 band_in2 band_in3
+ band_in4 band_in5 open_loop clk_out band0 band1 band2 band3 band4 band5 done
xpll vdd vss ref_in band0 band1 band2 band3 band4 band5 kick preset cp_en pre_en ref_clk
+ clk_div clk_out pll

* analog to logic
xbuf_ref_clk ref_clk vss vss vdd vdd ref_clk_buf sky130_fd_sc_hd__buf_1
xbuf_clk_div clk_div vss vss vdd vdd clk_div_buf sky130_fd_sc_hd__buf_1
abridge_in [ref_clk_buf clk_div_buf rst_n open_loop band_force band_in5 band_in4 band_in3
+ band_in2 band_in1 band_in0] [d_ref_clk d_clk_div d_rst_n d_open_loop d_band_force d_band_in5
+ d_band_in4 d_band_in3 d_band_in2 d_band_in1 d_band_in0] to_logic

* Equal thresholds at vdd/2, so that no edge passes through an unknown state.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

alogic [d_ref_clk d_clk_div d_rst_n d_open_loop d_band_force d_band_in5 d_band_in4 d_band_in3
+ d_band_in2 d_band_in1 d_band_in0] [d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_preset
+ d_cp_en d_pre_en d_kick d_done] bandsearch_logic
.model bandsearch_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bandsearch.vvp"] delay=100p

* logic to analog
abridge_out [d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_preset d_cp_en d_pre_en d_kick
+ d_done] [l_band5 l_band4 l_band3 l_band2 l_band1 l_band0 l_preset l_cp_en l_pre_en l_kick done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbuf_band0 l_band0 vss vss vdd vdd band0 sky130_fd_sc_hd__buf_1
xbuf_band1 l_band1 vss vss vdd vdd band1 sky130_fd_sc_hd__buf_1
xbuf_band2 l_band2 vss vss vdd vdd band2 sky130_fd_sc_hd__buf_1
xbuf_band3 l_band3 vss vss vdd vdd band3 sky130_fd_sc_hd__buf_1
xbuf_band4 l_band4 vss vss vdd vdd band4 sky130_fd_sc_hd__buf_1
xbuf_band5 l_band5 vss vss vdd vdd band5 sky130_fd_sc_hd__buf_1
xbuf_preset l_preset vss vss vdd vdd preset sky130_fd_sc_hd__buf_1
xbuf_cp_en l_cp_en vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_1
xbuf_pre_en l_pre_en vss vss vdd vdd pre_en sky130_fd_sc_hd__buf_1
xbuf_kick l_kick vss vss vdd vdd kick sky130_fd_sc_hd__buf_1
cwire_ref_clk_buf ref_clk_buf vss 2f
cwire_clk_div_buf clk_div_buf vss 2f
.ends nascent_clock
