PFD and charge pump into the loop filter
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd}

* reference at 125 MHz
.param t0=1.5n period=8n
vref ref_src 0 pulse(0 {vdd} {t0} 50p 50p 3.95n {period})

* divider edges at a time error a cycle
* The first two cycles settle the pump's amplifiers and are not measured. The error then steps
* out to 1 ns with alternating sign, so vtune stays near mid-rail.
vdiv div_src 0 pwl(0 0
+ {t0+0*period+0p} 0 {t0+0*period+0p+50p} {vdd} {t0+0*period+0p+4n} {vdd} {t0+0*period+0p+4n+50p} 0
+ {t0+1*period+0p} 0 {t0+1*period+0p+50p} {vdd} {t0+1*period+0p+4n} {vdd} {t0+1*period+0p+4n+50p} 0
+ {t0+2*period+0p} 0 {t0+2*period+0p+50p} {vdd} {t0+2*period+0p+4n} {vdd} {t0+2*period+0p+4n+50p} 0
+ {t0+3*period+10p} 0 {t0+3*period+10p+50p} {vdd} {t0+3*period+10p+4n} {vdd} {t0+3*period+10p+4n+50p} 0
+ {t0+4*period-10p} 0 {t0+4*period-10p+50p} {vdd} {t0+4*period-10p+4n} {vdd} {t0+4*period-10p+4n+50p} 0
+ {t0+5*period+25p} 0 {t0+5*period+25p+50p} {vdd} {t0+5*period+25p+4n} {vdd} {t0+5*period+25p+4n+50p} 0
+ {t0+6*period-25p} 0 {t0+6*period-25p+50p} {vdd} {t0+6*period-25p+4n} {vdd} {t0+6*period-25p+4n+50p} 0
+ {t0+7*period+50p} 0 {t0+7*period+50p+50p} {vdd} {t0+7*period+50p+4n} {vdd} {t0+7*period+50p+4n+50p} 0
+ {t0+8*period-50p} 0 {t0+8*period-50p+50p} {vdd} {t0+8*period-50p+4n} {vdd} {t0+8*period-50p+4n+50p} 0
+ {t0+9*period+250p} 0 {t0+9*period+250p+50p} {vdd} {t0+9*period+250p+4n} {vdd} {t0+9*period+250p+4n+50p} 0
+ {t0+10*period-250p} 0 {t0+10*period-250p+50p} {vdd} {t0+10*period-250p+4n} {vdd} {t0+10*period-250p+4n+50p} 0
+ {t0+11*period+500p} 0 {t0+11*period+500p+50p} {vdd} {t0+11*period+500p+4n} {vdd} {t0+11*period+500p+4n+50p} 0
+ {t0+12*period-500p} 0 {t0+12*period-500p+50p} {vdd} {t0+12*period-500p+4n} {vdd} {t0+12*period-500p+4n+50p} 0
+ {t0+13*period+750p} 0 {t0+13*period+750p+50p} {vdd} {t0+13*period+750p+4n} {vdd} {t0+13*period+750p+4n+50p} 0
+ {t0+14*period-750p} 0 {t0+14*period-750p+50p} {vdd} {t0+14*period-750p+4n} {vdd} {t0+14*period-750p+4n+50p} 0
+ {t0+15*period+1000p} 0 {t0+15*period+1000p+50p} {vdd} {t0+15*period+1000p+4n} {vdd} {t0+15*period+1000p+4n+50p} 0
+ {t0+16*period-1000p} 0 {t0+16*period-1000p+50p} {vdd} {t0+16*period-1000p+4n} {vdd} {t0+16*period-1000p+4n+50p} 0
+ )

* drive the PFD inputs and the pump controls through kit cells
vlow low_src 0 dc 0
vpre pre_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xbuf_ref ref ref_src vdd_drv 0 sg13g2_buf_2
xbuf_div div div_src vdd_drv 0 sg13g2_buf_2
xbuf_guard guard low_src vdd_drv 0 sg13g2_buf_1
xbuf_hold hold low_src vdd_drv 0 sg13g2_buf_1
xbuf_pre pre pre_src vdd_drv 0 sg13g2_buf_1

* PFD, pump and filter, with vmeter reading the pump current
* Preset holds vtune at mid-rail for the operating point and lets go at 0.2 ns.
xpfd vdd 0 ref div guard up upb dn dnb hold_fast pfd
xcp vdd 0 up upb dn dnb hold hold_fast pre vtune cp
vmeter vtune vt_lpf dc 0
xlpf vt_lpf 0 lpf

* time step pacer
* ngspice keeps one step limit for a whole run. Two 170 GHz sources in quadrature, each on 1 pF, hold the
* step near 1.95 ps (2.2 ps at most) from 150 ps before each cycle's first edge to 1.5 ns after its last one,
* and the 197.3 ps limit holds between. Their offset of ten times the swing keeps the step nearly even over the cycle.
.param lead=150p tail=1500p
vpace_gate pace_gate 0 pwl(0 0
+ {t0+0*period-lead} 0 {t0+0*period-lead+20p} 1 {t0+0*period+tail} 1 {t0+0*period+tail+20p} 0
+ {t0+1*period-lead} 0 {t0+1*period-lead+20p} 1 {t0+1*period+tail} 1 {t0+1*period+tail+20p} 0
+ {t0+2*period-lead} 0 {t0+2*period-lead+20p} 1 {t0+2*period+tail} 1 {t0+2*period+tail+20p} 0
+ {t0+3*period-lead} 0 {t0+3*period-lead+20p} 1 {t0+3*period+10p+tail} 1 {t0+3*period+10p+tail+20p} 0
+ {t0+4*period-10p-lead} 0 {t0+4*period-10p-lead+20p} 1 {t0+4*period+tail} 1 {t0+4*period+tail+20p} 0
+ {t0+5*period-lead} 0 {t0+5*period-lead+20p} 1 {t0+5*period+25p+tail} 1 {t0+5*period+25p+tail+20p} 0
+ {t0+6*period-25p-lead} 0 {t0+6*period-25p-lead+20p} 1 {t0+6*period+tail} 1 {t0+6*period+tail+20p} 0
+ {t0+7*period-lead} 0 {t0+7*period-lead+20p} 1 {t0+7*period+50p+tail} 1 {t0+7*period+50p+tail+20p} 0
+ {t0+8*period-50p-lead} 0 {t0+8*period-50p-lead+20p} 1 {t0+8*period+tail} 1 {t0+8*period+tail+20p} 0
+ {t0+9*period-lead} 0 {t0+9*period-lead+20p} 1 {t0+9*period+250p+tail} 1 {t0+9*period+250p+tail+20p} 0
+ {t0+10*period-250p-lead} 0 {t0+10*period-250p-lead+20p} 1 {t0+10*period+tail} 1 {t0+10*period+tail+20p} 0
+ {t0+11*period-lead} 0 {t0+11*period-lead+20p} 1 {t0+11*period+500p+tail} 1 {t0+11*period+500p+tail+20p} 0
+ {t0+12*period-500p-lead} 0 {t0+12*period-500p-lead+20p} 1 {t0+12*period+tail} 1 {t0+12*period+tail+20p} 0
+ {t0+13*period-lead} 0 {t0+13*period-lead+20p} 1 {t0+13*period+750p+tail} 1 {t0+13*period+750p+tail+20p} 0
+ {t0+14*period-750p-lead} 0 {t0+14*period-750p-lead+20p} 1 {t0+14*period+tail} 1 {t0+14*period+tail+20p} 0
+ {t0+15*period-lead} 0 {t0+15*period-lead+20p} 1 {t0+15*period+1000p+tail} 1 {t0+15*period+1000p+tail+20p} 0
+ {t0+16*period-1000p-lead} 0 {t0+16*period-1000p-lead+20p} 1 {t0+16*period+tail} 1 {t0+16*period+tail+20p} 0)
bpace_sin pace_sin 0 v = 1 + v(pace_gate)*sin(2*3.14159265*170e9*time)/10
bpace_cos pace_cos 0 v = 1 + v(pace_gate)*cos(2*3.14159265*170e9*time)/10
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p

.control
* run the sweep and keep the edges and the pump current
* The step limit stays off the 50 ps grid of the source corners, because ngspice stalls
* when a run of equal steps lands a rounding error short of a breakpoint. With the pacer every
* figure reads within 0.05 ps and 0.001 % of a run held to 2.1 ps throughout, at 40 % of its CPU.
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 134n 0 197.3p
wrdata pfdcp_wave.txt v(ref) v(div) v(up) v(dn) v(xcp.gup_out) v(xcp.gdn_out) i(vmeter) v(vtune)
.endc
.end
