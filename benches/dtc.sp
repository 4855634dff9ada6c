* DTC pair code sweep

.include $ROOT/spice/dtc_pair.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=8n
.param start=5n
.param edge=50p
.param update=4.5n

* Supplies, the pair on its own
vpair vpair 0 {vdd}
vdrive vdrive 0 {vdd}

* Clock both paths through kit buffers
vclock clock 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
xbuf_ref ref_in clock vdrive 0 sg13g2_buf_1
xbuf_div div_in clock vdrive 0 sg13g2_buf_1

* Count the code up once a period.
* The code moves 0.5 ns after the falling input edge, while both ramps are low,
* because a code change under a high ramp makes a false output edge.
* The sources are inverted because kit inverters drive the code lines.
vbit7 bit7 0 pulse({vdd} 0 {start-period+update+128*period} {edge} {edge} {128*period-edge} {256*period})
vbit6 bit6 0 pulse({vdd} 0 {start-period+update+64*period} {edge} {edge} {64*period-edge} {128*period})
vbit5 bit5 0 pulse({vdd} 0 {start-period+update+32*period} {edge} {edge} {32*period-edge} {64*period})
vbit4 bit4 0 pulse({vdd} 0 {start-period+update+16*period} {edge} {edge} {16*period-edge} {32*period})
vbit3 bit3 0 pulse({vdd} 0 {start-period+update+8*period} {edge} {edge} {8*period-edge} {16*period})
vbit2 bit2 0 pulse({vdd} 0 {start-period+update+4*period} {edge} {edge} {4*period-edge} {8*period})
vbit1 bit1 0 pulse({vdd} 0 {start-period+update+2*period} {edge} {edge} {2*period-edge} {4*period})
vbit0 bit0 0 pulse({vdd} 0 {start-period+update+period} {edge} {edge} {period-edge} {2*period})
xdrive7 code7 bit7 vdrive 0 sg13g2_inv_1
xdrive6 code6 bit6 vdrive 0 sg13g2_inv_1
xdrive5 code5 bit5 vdrive 0 sg13g2_inv_1
xdrive4 code4 bit4 vdrive 0 sg13g2_inv_1
xdrive3 code3 bit3 vdrive 0 sg13g2_inv_1
xdrive2 code2 bit2 vdrive 0 sg13g2_inv_1
xdrive1 code1 bit1 vdrive 0 sg13g2_inv_1
xdrive0 code0 bit0 vdrive 0 sg13g2_inv_1

* Device under test
xdut vpair 0 ref_in div_in code7 code6 code5 code4 code3 code2 code1 code0 ref_out div_out dtc_pair

* Load each output with two NAND inputs, as the PFD and the sampler
xload_ref ref_load ref_out ref_out vdrive 0 sg13g2_nand2_1
xload_div div_load div_out div_out vdrive 0 sg13g2_nand2_1

* Tighten the truncation error instead of the step.
* A 50 ps step limit with trtol=1 keeps the edge times within about 0.3 ps rms
* of a 5 ps run, at a third of its CPU time.
.options trtol=1
.tran 50p {start+256*period}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata dtc_wave.txt v(ref_in) v(ref_out) v(div_in) v(div_out) i(vpair)
.endc

.end
