* Analog core of the loop

.subckt pll_core vdd vss ref_in bias_pd band4 band3 band2 band1 band0 p3 p2 p1 p0
+ code7 code6 code5 code4 code3 code2 code1 code0 cp_hold cp_preset pfd_guard
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 out_en sign div_out clk_out vtune

* bias
xbias vdd vss bias_pd ib_vco ib_div ib_bufd ib_bufo bias

* phase detection
xdet vdd vss ref_in div_out code7 code6 code5 code4 code3 code2 code1 code0
+ cp_hold cp_preset pfd_guard trim6 trim5 trim4 trim3 trim2 trim1 trim0 vtune sign pll_detector

* oscillator and divider; the output gate stays cleared while the bias is down
xosc vdd vss vtune band4 band3 band2 band1 band0 p3 p2 p1 p0
+ ib_vco ib_bufd ib_div ib_bufo out_en bias_pd div_out clk_out pll_oscillator

* estimate routes between blocks
xw_vtune vtune vss cparasitic C=20f
xw_div_out div_out vss cparasitic C=20f

.ends pll_core
