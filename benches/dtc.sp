* DTC pair code sweep and code steps

.include $ROOT/spice/dtc_pair.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=8n
.param start=5n
.param edge=50p
.param update=4.5n
.param late=2.5n
.param steps={start+256*period+late}

* Supplies, the pair on its own
vpair vpair 0 {vdd}
vdrive vdrive 0 {vdd}

* Clock both paths through kit buffers
vclock clock 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
xbuf_ref ref_in clock vdrive 0 sg13g2_buf_1
xbuf_div div_in clock vdrive 0 sg13g2_buf_1

* Count the code up once a period, then hold code 0.
* The count moves 0.5 ns after the falling input edge, so the sweep sees
* settled codes. The sources are inverted because kit inverters drive the code lines.
vbit7 bit7 high_step pulse({vdd} 0 {start-period+update+128*period} {edge} {edge} {128*period-edge} {256*period} 1)
vbit6 bit6 low_step pulse({vdd} 0 {start-period+update+64*period} {edge} {edge} {64*period-edge} {128*period} 2)
vbit5 bit5 low_step pulse({vdd} 0 {start-period+update+32*period} {edge} {edge} {32*period-edge} {64*period} 4)
vbit4 bit4 low_step pulse({vdd} 0 {start-period+update+16*period} {edge} {edge} {16*period-edge} {32*period} 8)
vbit3 bit3 low_step pulse({vdd} 0 {start-period+update+8*period} {edge} {edge} {8*period-edge} {16*period} 16)
vbit2 bit2 low_step pulse({vdd} 0 {start-period+update+4*period} {edge} {edge} {4*period-edge} {8*period} 32)
vbit1 bit1 low_step pulse({vdd} 0 {start-period+update+2*period} {edge} {edge} {2*period-edge} {4*period} 64)
vbit0 bit0 low_step pulse({vdd} 0 {start-period+update+period} {edge} {edge} {period-edge} {2*period} 128)

* Step the code 2.5 ns after the rising inputs, as the loop's logic does.
* From code 0 the steps run to 255, 0, 127, 128, 127, 255, 128 and 0,
* so bit 7 and bits 6 to 0 each follow one waveform.
vstep_high high_step 0 pwl(0 0
+ {steps} 0 {steps+edge} {-vdd}
+ {steps+period} {-vdd} {steps+period+edge} 0
+ {steps+3*period} 0 {steps+3*period+edge} {-vdd}
+ {steps+4*period} {-vdd} {steps+4*period+edge} 0
+ {steps+5*period} 0 {steps+5*period+edge} {-vdd}
+ {steps+7*period} {-vdd} {steps+7*period+edge} 0)
vstep_low low_step 0 pwl(0 0
+ {steps} 0 {steps+edge} {-vdd}
+ {steps+period} {-vdd} {steps+period+edge} 0
+ {steps+2*period} 0 {steps+2*period+edge} {-vdd}
+ {steps+3*period} {-vdd} {steps+3*period+edge} 0
+ {steps+4*period} 0 {steps+4*period+edge} {-vdd}
+ {steps+6*period} {-vdd} {steps+6*period+edge} 0)

* Drive the code lines through kit inverters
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
* of a 5 ps run, at a third of its CPU time. The limit binds on the ramps as
* well as between the edges: 200 and 500 ps limits, or a 500 ps limit with a
* pacer through the edges, moved the INL peak by 0.37 to 0.56 ps and saved at
* most about a tenth of the CPU.
.options trtol=1
.tran 50p {start+265*period}

* Keep only the written vectors
.save v(ref_in) v(ref_out) v(div_in) v(div_out) i(vpair)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata dtc_wave.txt v(ref_in) v(ref_out) v(div_in) v(div_out) i(vpair)
.endc

.end
