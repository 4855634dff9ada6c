* Behavioural blocks of the first closed loop

* reference buffer
.subckt refbuf vdd vss in out
bout outi vss v = v(vdd,vss)/2*(1+tanh((v(in,vss)-v(vdd,vss)/2)/0.05))
rout outi out 100
cout out vss 10f
.ends refbuf

* one DTC, 1.5 ps a code after 100 ps
.subckt dtc vdd vss in out code7 code6 code5 code4 code3 code2 code1 code0
.param dtc_step=1.5p dtc_base=100p
bcode c vss v = (v(code7,vss)>0.6)*128 + (v(code6,vss)>0.6)*64 + (v(code5,vss)>0.6)*32
+ + (v(code4,vss)>0.6)*16 + (v(code3,vss)>0.6)*8 + (v(code2,vss)>0.6)*4 + (v(code1,vss)>0.6)*2 + (v(code0,vss)>0.6)
bramp vss ramp i = 1m*0.5*(1+tanh((v(in,vss)-0.6)/0.02)) - 0.5*(1-tanh((v(in,vss)-0.6)/0.02))*v(ramp,vss)*20m
cramp ramp vss 1p
bout outi vss v = v(vdd,vss)/4*(1+tanh((v(ramp,vss)-(dtc_base+v(c,vss)*dtc_step)*1e9)/0.005))
+ * (1+tanh((v(in,vss)-0.6)/0.02))
rout outi out 100
cout out vss 5f
.ends dtc

* tri-state PFD, 200 ps reset
.subckt pfd vdd vss ref div guard up upb dn dnb hold_fast
aadc [ref div] [dref ddiv] bridge_in
aup one dref zero drst dup ndup ff
adn one ddiv zero drst ddn nddn ff
aand [dup ddn] both and2
adly both drst delay
adac [dup ndup ddn nddn zero] [up upb dn dnb hold_fast] bridge_out
aone one hi
azero zero lo
.model bridge_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=20p fall_delay=20p)
.model delay d_buffer(rise_delay=200p fall_delay=20p)
.model hi d_pullup
.model lo d_pulldown
.ends pfd

* charge pump, 305 uA
.subckt cp vdd vss up upb dn dnb hold hold_fast preset vtune
.param icp=305u
bcp vss vtune i = icp*(0.5*(1+tanh((v(up,vss)-0.6)/0.05)) - 0.5*(1+tanh((v(dn,vss)-0.6)/0.05)))
+ * 0.5*(1-tanh((v(hold,vss)-0.6)/0.05)) * 0.5*(1-tanh((v(hold_fast,vss)-0.6)/0.05))
bpre vtune vss i = 0.5*(1+tanh((v(preset,vss)-0.6)/0.05)) * (v(vtune,vss)-v(vdd,vss)/2)*1m
.ends cp

* loop filter
.subckt lpf vtune vss
r1 vtune mid 10k
c1 mid vss 38p
c2 vtune vss 3.2p
.ends lpf

* sign sampler
* The delay trim is not modelled, so the trim bits are left open.
.subckt bbpd vdd vss ref div trim6 trim5 trim4 trim3 trim2 trim1 trim0 sign
aadc [ref div] [dref ddiv] bridge_in
asample dref ddiv zero zero dsign nsign ff
adac [dsign] [sign] bridge_out
azero zero lo
.model bridge_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model lo d_pulldown
.ends bbpd
