* baispreadclock analog top

* Every control from the logic passes a kit buffer on the logic's own supply
* vddd, so the analog supply vdd carries the analog blocks alone.
.subckt baispreadclock vdd vddd vss ref_in clk_out clk_div sign vtune
+ bias_pd cp_hold cp_preset pfd_guard out_en band4 band3 band2 band1 band0 p3 p2 p1 p0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0

* control buffers
xb_bias_pd bias_pd_b bias_pd vddd vss sg13g2_buf_1
xb_cp_hold cp_hold_b cp_hold vddd vss sg13g2_buf_1
xb_cp_preset cp_preset_b cp_preset vddd vss sg13g2_buf_1
xb_pfd_guard pfd_guard_b pfd_guard vddd vss sg13g2_buf_1
xb_out_en out_en_b out_en vddd vss sg13g2_buf_1
xb_band4 band4_b band4 vddd vss sg13g2_buf_1
xb_band3 band3_b band3 vddd vss sg13g2_buf_1
xb_band2 band2_b band2 vddd vss sg13g2_buf_1
xb_band1 band1_b band1 vddd vss sg13g2_buf_1
xb_band0 band0_b band0 vddd vss sg13g2_buf_1
xb_p3 p3_b p3 vddd vss sg13g2_buf_1
xb_p2 p2_b p2 vddd vss sg13g2_buf_1
xb_p1 p1_b p1 vddd vss sg13g2_buf_1
xb_p0 p0_b p0 vddd vss sg13g2_buf_1
xb_code7 code7_b code7 vddd vss sg13g2_buf_1
xb_code6 code6_b code6 vddd vss sg13g2_buf_1
xb_code5 code5_b code5 vddd vss sg13g2_buf_1
xb_code4 code4_b code4 vddd vss sg13g2_buf_1
xb_code3 code3_b code3 vddd vss sg13g2_buf_1
xb_code2 code2_b code2 vddd vss sg13g2_buf_1
xb_code1 code1_b code1 vddd vss sg13g2_buf_1
xb_code0 code0_b code0 vddd vss sg13g2_buf_1
xb_trim6 trim6_b trim6 vddd vss sg13g2_buf_1
xb_trim5 trim5_b trim5 vddd vss sg13g2_buf_1
xb_trim4 trim4_b trim4 vddd vss sg13g2_buf_1
xb_trim3 trim3_b trim3 vddd vss sg13g2_buf_1
xb_trim2 trim2_b trim2 vddd vss sg13g2_buf_1
xb_trim1 trim1_b trim1 vddd vss sg13g2_buf_1
xb_trim0 trim0_b trim0 vddd vss sg13g2_buf_1

* analog core
xcore vdd vss ref_in bias_pd_b band4_b band3_b band2_b band1_b band0_b p3_b p2_b p1_b p0_b
+ code7_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b cp_hold_b cp_preset_b
+ pfd_guard_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+ out_en_b sign clk_div clk_out vtune pll_core

.ends baispreadclock
