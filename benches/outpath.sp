Output path: VCO start-up, enable sweep, steady clock and disable
.include $ROOT/spice/coil.spice
.include $ROOT/spice/outpath.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param band=20

* Next stage of the divider buffer, a CML pair of the divider's input size
.subckt cml_load vdd vss inp inn
xm1 vdd inp src vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 vdd inn src vss sg13_lv_nmos w=4u l=0.13u ng=2
xr1 src vss vss rppd w=1e-6 l=7e-6 b=0 m=1
.ends cml_load

* supplies
vdd_out vdd_out 0 {vdd}
vdd_vco vdd_vco 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* bias sinks, cut at 77 ns, 3 ns after the last disable
iref 0 nref 50u
xmr nref nref 0 0 sg13_lv_nmos w=2u l=1u
vpd pd_src 0 pwl(0 0 77n 0 77.05n {vdd})
xbuf_pd pd pd_src vdd_logic 0 sg13g2_buf_1
xmpd nref pd 0 0 sg13_lv_nmos w=2u l=0.13u
xmv ib_vco nref 0 0 sg13_lv_nmos w=2u l=1u
xmd ib_div nref 0 0 sg13_lv_nmos w=2u l=1u
xmo ib_out nref 0 0 sg13_lv_nmos w=2u l=1u

* The oscillator rests at its biased DC point until a short current kick, which stands in for noise, starts it at 0.5 ns.
ikick 0 tank_p pwl(0 0 0.5n 0 0.52n 4m 0.62n 4m 0.64n 0)

* tuning voltage at mid-rail through the filter's shunt capacitor
vvt vts 0 {vdd/2}
rvt vts vtune 100
cvt vtune 0 3.2p

* band bits through kit buffers
vs4 s4 0 {vdd*floor(band/16)}
vs3 s3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vs2 s2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vs1 s1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vs0 s0 0 {vdd*(band-2*floor(band/2))}
xb4 band4 s4 vdd_logic 0 sg13g2_buf_1
xb3 band3 s3 vdd_logic 0 sg13g2_buf_1
xb2 band2 s2 vdd_logic 0 sg13g2_buf_1
xb1 band1 s1 vdd_logic 0 sg13g2_buf_1
xb0 band0 s0 vdd_logic 0 sg13g2_buf_1

* oscillator, coil and the divider's buffer
xvco vdd_vco 0 vtune band4 band3 band2 band1 band0 ib_vco tank_p tank_n vco
xcoil tank_p tank_n ct 0 coil
xbuf_div vdd_vco 0 tank_p tank_n ib_div div_p div_n cml_buf
xload_div vdd_logic 0 div_p div_n cml_load

* reset and enable through kit buffers
* The enable period is 16.125 nominal clock periods, so each rising and falling edge lands about 1/8 period later in the clock cycle than the one before.
vrst rst_src 0 pwl(0 {vdd} 14n {vdd} 14.05n 0)
ven en_src 0 pwl(0 0
+ 18.0000n 0 18.0500n {vdd} 20.5195n {vdd} 20.5695n 0
+ 23.0391n 0 23.0891n {vdd} 25.5586n {vdd} 25.6086n 0
+ 28.0781n 0 28.1281n {vdd} 30.5977n {vdd} 30.6477n 0
+ 33.1172n 0 33.1672n {vdd} 35.6367n {vdd} 35.6867n 0
+ 38.1562n 0 38.2062n {vdd} 40.6758n {vdd} 40.7258n 0
+ 43.1953n 0 43.2453n {vdd} 45.7148n {vdd} 45.7648n 0
+ 48.2344n 0 48.2844n {vdd} 50.7539n {vdd} 50.8039n 0
+ 53.2734n 0 53.3234n {vdd} 55.7930n {vdd} 55.8430n 0
+ 60.0000n 0 60.0500n {vdd} 74.0000n {vdd} 74.0500n 0)
xbuf_rst rst rst_src vdd_logic 0 sg13g2_buf_1
xbuf_en en en_src vdd_logic 0 sg13g2_buf_1

* output path into its pad load
xout vdd_out 0 tank_p tank_n ib_out en rst clk_out outpath
rload clk_out pad 50
cload pad 0 400f

* start with the gate holding an enabled state, so only the reset keeps start-up runts out
.ic v(xout.xgate.master1)={vdd} v(xout.xgate.master1_b)=0 v(xout.xgate.slave1)=0 v(xout.xgate.q1)={vdd}
.ic v(xout.xgate.master2)={vdd} v(xout.xgate.master2_b)=0 v(xout.xgate.slave2)=0 v(xout.xgate.q2)={vdd}
.ic v(xout.xgate.latch)={vdd}

.tran 2p 82n 0 5p

.control
set num_threads=1
save v(clk_out) v(en) v(rst) v(vdd_out) i(vdd_out) v(xout.clk) v(xout.gclk) v(tank_p) v(tank_n)
run
set wr_singlescale
set wr_vecnames
wrdata outpath.dat v(clk_out) v(en) v(rst) v(vdd_out) i(vdd_out) v(xout.clk) v(xout.gclk) v(tank_p) v(tank_n)
echo "outpath: transient done"
.endc

.end
