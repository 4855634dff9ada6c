Output path: start-up, enable sweep, loss of reference and disable
.include $ROOT/spice/coil.spice
.include $ROOT/spice/outpath.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param band=20

* supplies
vdd_out vdd_out 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* bias, powered down at the start and again 3 ns after the output enable falls
vpd pd_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 105.5n 0 105.55n {vdd})
xbuf_pd bias_pd pd_src vdd_logic 0 sg13g2_buf_1
xbias vdd_core 0 bias_pd ib_vco ib_div ib_bufd ib_bufo bias

* The bias takes about 20 ns to start at tt and 60 ns at slow. A short current kick, which stands in for
* noise, starts the oscillator at 70 ns unless it has started on its own before.
ikick 0 tank_p pwl(0 0 70n 0 70.02n 4m 70.12n 4m 70.14n 0)

* time step pacer
* ngspice keeps one tmax for a whole run, so a lossless 30 GHz LC, struck at 69.9 ns, holds the step
* between 4.3 and 4.9 ps from then on, and the 200 ps limit holds before it. The divider's first cell
* oscillates on its own once biased while the tank is still, and steps near 1 ns across its converter's
* edges stopped a mismatch run on a time step.
istrike 0 pace pwl(0 0 69.9n 0 69.91n 1 69.92n 0)
lpace pace 0 28.1p
cpace pace 0 1p

* pump controls through kit cells
* Preset holds vtune at mid-rail for the operating point and lets go at 0.2 ns. At 91 ns the reference edge
* goes missing, so dn stays high until the watchdog raises hold_fast 1.1 ns later, and cp_hold follows one
* divider period on.
vpre pre_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
vup up_src 0 0
vdn dn_src 0 pwl(0 0 91n 0 91.05n {vdd})
vhf hold_fast_src 0 pwl(0 0 92.1n 0 92.15n {vdd})
vhold hold_src 0 pwl(0 0 100.1n 0 100.15n {vdd})
xbuf_pre cp_preset pre_src vdd_logic 0 sg13g2_buf_1
xbuf_up up up_src vdd_logic 0 sg13g2_buf_1
xinv_up upb up_src vdd_logic 0 sg13g2_inv_1
xbuf_dn dn dn_src vdd_logic 0 sg13g2_buf_1
xinv_dn dnb dn_src vdd_logic 0 sg13g2_inv_1
xbuf_hf hold_fast hold_fast_src vdd_logic 0 sg13g2_buf_1
xbuf_hold cp_hold hold_src vdd_logic 0 sg13g2_buf_1

* pump and filter
xcp vdd_core 0 up upb dn dnb cp_hold hold_fast cp_preset vtune cp
xlpf vtune 0 lpf
xw_vtune vtune 0 cparasitic C=20f

* band and modulus bits through kit buffers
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
xmod mod_in 0 vdd_logic 0 sg13g2_buf_1
xp0 p0 0 vdd_logic 0 sg13g2_buf_1

* oscillator core with its tank routes
xvco vdd_core 0 vtune band4 band3 band2 band1 band0 ib_vco tank_p tank_n vco
xcoil tank_p tank_n ct 0 coil
xw_tank_p tank_p 0 cparasitic C=10f
xw_tank_n tank_n 0 cparasitic C=10f

* divider path on the same tank, its first cell and converter
* The TSPC cells after the converter are left out to save run time, because they load neither the tank nor
* the divider's buffer.
xbufd vdd_core 0 tank_p tank_n ib_bufd div_p div_n cml_buf
xw_div_p div_p 0 cparasitic C=8f
xw_div_n div_n 0 cparasitic C=8f
xcell vdd_core 0 div_p div_n mod_in p0 ib_div cell_p cell_n request div23_cml
xconv_div vdd_core 0 cell_n cell_p div_clk cml2cmos
xw_div_clk div_clk 0 cparasitic C=5f

* output enable through a kit buffer
* The enable period is 5.125 nominal clock periods, so each rising and falling edge lands 1/8 period later in
* the clock cycle than the one before. Each burst is two or three output cycles long.
ven en_src 0 pwl(0 0
+ 76.0000n 0 76.0500n {vdd} 76.8008n {vdd} 76.8508n 0
+ 77.6016n 0 77.6516n {vdd} 78.4023n {vdd} 78.4523n 0
+ 79.2031n 0 79.2531n {vdd} 80.0039n {vdd} 80.0539n 0
+ 80.8047n 0 80.8547n {vdd} 81.6055n {vdd} 81.6555n 0
+ 82.4062n 0 82.4562n {vdd} 83.2070n {vdd} 83.2570n 0
+ 84.0078n 0 84.0578n {vdd} 84.8086n {vdd} 84.8586n 0
+ 85.6094n 0 85.6594n {vdd} 86.4102n {vdd} 86.4602n 0
+ 87.2109n 0 87.2609n {vdd} 88.0117n {vdd} 88.0617n 0
+ 89.5000n 0 89.5500n {vdd} 102.5000n {vdd} 102.5500n 0)
xbuf_en out_en en_src vdd_logic 0 sg13g2_buf_1

* output path into its pad load; the gate is cleared by bias_pd as in the core
xout vdd_out 0 tank_p tank_n ib_bufo out_en bias_pd clk_out outpath
rload clk_out pad 50
cload pad 0 400f

* Start with the gate holding an enabled state, so only the reset keeps start-up runts out.
.ic v(xout.xgate.master1)={vdd} v(xout.xgate.master1_b)=0 v(xout.xgate.slave1)=0 v(xout.xgate.q1)={vdd}
.ic v(xout.xgate.master2)={vdd} v(xout.xgate.master2_b)=0 v(xout.xgate.slave2)=0 v(xout.xgate.q2)={vdd}
.ic v(xout.xgate.latch)={vdd}

.tran 5p 108n 0 200p

.control
set num_threads=1
save v(clk_out) v(out_en) v(bias_pd) v(vdd_out) i(vdd_out) v(xout.clk) v(xout.gclk) v(tank_p) v(tank_n)
+ v(vtune) v(hold_fast) v(div_clk)
run
set wr_singlescale
set wr_vecnames
wrdata outpath.dat v(clk_out) v(out_en) v(bias_pd) v(vdd_out) i(vdd_out) v(xout.clk) v(xout.gclk)
+ v(tank_p) v(tank_n) v(vtune) v(hold_fast) v(div_clk)
echo "outpath: transient done"
.endc

.end
