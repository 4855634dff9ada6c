* Oscillator half of the loop

.subckt pll_oscillator vdd vss vtune band4 band3 band2 band1 band0 p3 p2 p1 p0
+ ib_vco ib_bufd ib_div ib_bufo out_en out_rst div_out clk_out

* tank
xvco vdd vss vtune band4 band3 band2 band1 band0 ib_vco tank_p tank_n vco
xcoil tank_p tank_n tank_ct vss coil

* divider path
xbufd vdd vss tank_p tank_n ib_bufd div_p div_n cml_buf
xmmd vdd vss div_p div_n p3 p2 p1 p0 ib_div div_out mmd

* output path
xout vdd vss tank_p tank_n ib_bufo out_en out_rst clk_out outpath

* estimate routes between blocks
xw_tank_p tank_p vss cparasitic C=10f
xw_tank_n tank_n vss cparasitic C=10f
xw_div_p div_p vss cparasitic C=8f
xw_div_n div_n vss cparasitic C=8f

.ends pll_oscillator
