* DTC pair

* The kit inverters come from sg13g2_stdcell.spice, which the including deck reads.
* Each path holds its code in latches that open only while its own input is low,
* so the logic may change the code while either ramp is high.

.subckt dtc_pair vdd vss ref_in div_in code7 code6 code5 code4 code3 code2 code1 code0 ref_out div_out

* Reference path, code as given
xref vdd vss ref_in ref_out code7 code6 code5 code4 code3 code2 code1 code0 dtc

* Complement the code for the divider path
xinv7 comp7 code7 vdd vss sg13g2_inv_1
xinv6 comp6 code6 vdd vss sg13g2_inv_1
xinv5 comp5 code5 vdd vss sg13g2_inv_1
xinv4 comp4 code4 vdd vss sg13g2_inv_1
xinv3 comp3 code3 vdd vss sg13g2_inv_1
xinv2 comp2 code2 vdd vss sg13g2_inv_1
xinv1 comp1 code1 vdd vss sg13g2_inv_1
xinv0 comp0 code0 vdd vss sg13g2_inv_1

* Divider path, code 255 - c
xdiv vdd vss div_in div_out comp7 comp6 comp5 comp4 comp3 comp2 comp1 comp0 dtc

* Estimate routes to the PFD and the sampler
xwire_ref ref_out vss cparasitic c=10f
xwire_div div_out vss cparasitic c=10f

.ends dtc_pair
