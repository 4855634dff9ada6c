* Phase detection half of the loop

.subckt pll_detector vdd vss ref_in div_in code7 code6 code5 code4 code3 code2 code1 code0
+ cp_hold cp_preset pfd_guard trim6 trim5 trim4 trim3 trim2 trim1 trim0 vtune sign

* reference buffer and DTC pair
xrefbuf vdd vss ref_in ref_b refbuf
xdtc vdd vss ref_b div_in code7 code6 code5 code4 code3 code2 code1 code0 ref_d div_d dtc_pair

* PFD, pump and filter
xpfd vdd vss ref_d div_d pfd_guard up upb dn dnb hold_fast pfd
xcp vdd vss up upb dn dnb cp_hold hold_fast cp_preset vtune cp
xlpf vtune vss lpf

* sign sampler
xbbpd vdd vss ref_d div_d trim6 trim5 trim4 trim3 trim2 trim1 trim0 sign bbpd

* estimate routes between blocks
xw_ref_b ref_b vss cparasitic C=8f
xw_up up vss cparasitic C=4f
xw_upb upb vss cparasitic C=4f
xw_dn dn vss cparasitic C=4f
xw_dnb dnb vss cparasitic C=4f
xw_sign sign vss cparasitic C=10f

.ends pll_detector
