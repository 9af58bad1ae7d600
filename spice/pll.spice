* nascent-clock analog top: the loop with its estimated wire loads
* Benches include the blocks' own files beside this one.


.subckt pll vdd vss ref_in band0 band1 band2 band3 band4 band5 kick preset cp_en pre_en
+ ref_clk clk_div clk_out
xrefbuf vdd vss ref_in ck ckb pulse ref_clk cp_en refbuf
xsscore vdd vss vco_p vco_n ck ckb pulse vctrl sscore
xlpf vdd vss vctrl preset lpf
xvco vdd vss vctrl band0 band1 band2 band3 band4 band5 kick cp_en ref_clk vco_p vco_n clk_out pre_clk vco
xprescaler vdd vss pre_clk pre_en clk_div prescaler
xdecap vdd vss decap

* estimated wire loads: 1 fF a net plus 0.1 fF per um of route
cwire_ck ck vss 6f
cwire_ckb ckb vss 6f
cwire_pulse pulse vss 6f
cwire_vctrl vctrl vss 8f
cwire_vco_p vco_p vss 5f
cwire_vco_n vco_n vss 5f
cwire_pre_clk pre_clk vss 3f
cwire_band0 band0 vss 5f
cwire_band1 band1 vss 5f
cwire_band2 band2 vss 5f
cwire_band3 band3 vss 5f
cwire_band4 band4 vss 5f
cwire_band5 band5 vss 5f
cwire_kick kick vss 5f
cwire_preset preset vss 5f
cwire_cp_en cp_en vss 5f
cwire_pre_en pre_en vss 4f
cwire_ref_clk ref_clk vss 4f
cwire_clk_div clk_div vss 4f
cwire_clk_out clk_out vss 3f
.ends pll
