Charge pump with its loop filter
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Go straight to gmin stepping at each operating point.
* The direct Newton attempt ran to its 100 iterations and failed at every one.
.options noopiter

* supplies
vdd vdd 0 {vdd}
vdd_tr vdd_tr 0 {vdd}
vdd_drv vdd_drv 0 {vdd}

* static drive for the current sweeps
vup_dc up_dc_src 0 dc 0
vdn_dc dn_dc_src 0 dc 0
vhold_dc hold_dc_src 0 dc 0
vpre_dc pre_dc_src 0 dc 0
xbuf_up_dc up_dc up_dc_src vdd_drv 0 sg13g2_buf_1
xinv_up_dc upb_dc up_dc_src vdd_drv 0 sg13g2_inv_1
xbuf_dn_dc dn_dc dn_dc_src vdd_drv 0 sg13g2_buf_1
xinv_dn_dc dnb_dc dn_dc_src vdd_drv 0 sg13g2_inv_1
xbuf_hold_dc hold_dc hold_dc_src vdd_drv 0 sg13g2_buf_1
xbuf_pre_dc pre_dc pre_dc_src vdd_drv 0 sg13g2_buf_1
xcp_dc vdd 0 up_dc upb_dc dn_dc dnb_dc hold_dc 0 pre_dc vt_dc cp
xlpf_dc vt_dc 0 lpf
vt vt_dc 0 dc 0.6

* copy of the loop filter R1, read at the corner
vr1 r1_top 0 dc 1
xr1a r1_top r1_1 0 rppd w=2e-6 l=19.02e-6 m=1 b=0
xr1b r1_1 r1_2 0 rppd w=2e-6 l=19.02e-6 m=1 b=0
xr1c r1_2 r1_3 0 rppd w=2e-6 l=19.02e-6 m=1 b=0
xr1d r1_3 0 0 rppd w=2e-6 l=19.02e-6 m=1 b=0

* PFD, pump and filter at 125 MHz, divider late by error
* With missing set, the reference loses its edges from 17.5 ns on while guard is high.
* Preset holds vtune at mid-rail for the operating point and lets go at 0.2 ns, because a floating filter node
* keeps the operating point from converging at the slow corner when cold.
.param error=0 missing=0
vref ref_src 0 pwl(0 0 1.5n 0 1.55n {vdd} 5.5n {vdd} 5.55n 0 9.5n 0 9.55n {vdd} 13.5n {vdd} 13.55n 0
+ 17.5n 0 17.55n {vdd*(1-missing)} 21.5n {vdd*(1-missing)} 21.55n 0
+ 25.5n 0 25.55n {vdd*(1-missing)} 29.5n {vdd*(1-missing)} 29.55n 0)
vdiv div_src 0 pulse(0 {vdd} {1.5n+error} 50p 50p 3.95n 8n)
vguard guard_src 0 {vdd}
vpre pre_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xbuf_ref ref ref_src vdd_drv 0 sg13g2_buf_1
xbuf_div div div_src vdd_drv 0 sg13g2_buf_1
xbuf_guard guard guard_src vdd_drv 0 sg13g2_buf_1
xbuf_pre pre pre_src vdd_drv 0 sg13g2_buf_1
xpfd vdd_drv 0 ref div guard up upb dn dnb hold_fast pfd
xcp_tr vdd_tr 0 up upb dn dnb 0 hold_fast pre vt_tr cp
vmeter vt_tr vt_lpf dc 0
xlpf_tr vt_lpf 0 lpf

.control
set num_threads=1
op
let supply = v(vdd)
let vhi = supply - 0.3
let half = supply / 2
let r1 = -1 / i(vr1)
set supply = "$&supply"
set vhi = "$&vhi"
set half = "$&half"
set r1 = "$&r1"

* Sweep the up source alone
alter vup_dc dc = $supply
dc vt 0 $supply 0.01
let iup = i(vt)
meas dc iup_lo find iup at=0.3
meas dc iup_mid find iup at=$half
meas dc iup_hi find iup at=$vhi
set iup_lo = "$&iup_lo"
set iup_mid = "$&iup_mid"
set iup_hi = "$&iup_hi"
wrdata pump_up.txt iup

* Sweep the dn source alone
alter vup_dc dc = 0
alter vdn_dc dc = $supply
dc vt 0 $supply 0.01
let idn = -i(vt)
meas dc idn_lo find idn at=0.3
meas dc idn_mid find idn at=$half
meas dc idn_hi find idn at=$vhi
set idn_lo = "$&idn_lo"
set idn_mid = "$&idn_mid"
set idn_hi = "$&idn_hi"
wrdata pump_dn.txt idn

* Hold in each input state at both ends of the range
alter vhold_dc dc = $supply
dc vt 0.3 $vhi 0.3
let leak = vecmax(abs(i(vt)))
set leak_dn = "$&leak"
alter vup_dc dc = $supply
dc vt 0.3 $vhi 0.3
let leak = vecmax(abs(i(vt)))
set leak_both = "$&leak"
alter vdn_dc dc = 0
dc vt 0.3 $vhi 0.3
let leak = vecmax(abs(i(vt)))
set leak_up = "$&leak"
alter vup_dc dc = 0
dc vt 0.3 $vhi 0.3
let leak = vecmax(abs(i(vt)))
set leak_idle = "$&leak"

* Read the preset divider as a Thevenin source
alter vpre_dc dc = $supply
dc vt 0.3 $vhi 0.3
let ipre = i(vt)
let vend = v(vt_dc)
let rpre = (vend[1] - vend[0]) / (ipre[0] - ipre[1])
let vpre = vend[0] + ipre[0] * rpre
set rpre = "$&rpre"
set vpre = "$&vpre"
alter vpre_dc dc = 0
alter vhold_dc dc = 0

* Drop a reference edge with the divider 0.1 ns early, then 0.1 ns late
alterparam missing = 1
alterparam error = -0.1n
reset
tran 2p 27n 0 10p
meas tran dn_on when v(xcp_tr.gdn_out)=$half rise=1 from=16.5n
meas tran dn_off when v(xcp_tr.gdn_out)=$half fall=1 from=16.5n
meas tran vt_before find v(vt_tr) at=16.7n
meas tran vt_min min v(vt_tr) from=16.7n to=27n
let width = dn_off - dn_on
let step = vt_before - vt_min
set width_early = "$&width"
set step_early = "$&step"
alterparam error = 0.1n
reset
tran 2p 27n 0 10p
meas tran dn_on when v(xcp_tr.gdn_out)=$half rise=1 from=16.5n
meas tran dn_off when v(xcp_tr.gdn_out)=$half fall=1 from=16.5n
meas tran vt_before find v(vt_tr) at=16.7n
meas tran vt_min min v(vt_tr) from=16.7n to=27n
let width = dn_off - dn_on
let step = vt_before - vt_min
set width_late = "$&width"
set step_late = "$&step"

* Measure power and net charge over two cycles on time
alterparam missing = 0
alterparam error = 0
reset
tran 2p 26n 0 10p
meas tran isupply avg i(vdd_tr) from=9.5n to=25.5n
meas tran charge integ i(vmeter) from=9.5n to=25.5n

* Report the figures
let icp = ($iup_mid + $idn_mid) / 2
compose mism values abs($iup_lo - $idn_lo) / ($iup_lo + $idn_lo) abs($iup_mid - $idn_mid) / ($iup_mid + $idn_mid) abs($iup_hi - $idn_hi) / ($iup_hi + $idn_hi)
compose leaks values $leak_idle $leak_up $leak_dn $leak_both
let icp_ua = icp * 1e6
let icp_r1_dev_pct = 100 * (icp * $r1 / 3.05 - 1)
let mismatch_pct = 200 * vecmax(mism)
let leak_na = 1e9 * vecmax(leaks)
let power_mw = -1e3 * isupply * $supply
let offset_ps = 1e12 * charge / 2 / icp
compose widths values $width_early $width_late
compose steps values $step_early $step_late
let dn_width_ns = 1e9 * vecmax(widths)
let vtune_step_v = vecmax(steps)
echo "icp_ua = $&icp_ua"
echo "icp_r1_dev_pct = $&icp_r1_dev_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "leak_na = $&leak_na"
echo "power_mw = $&power_mw"
echo "offset_ps = $&offset_ps"
echo "preset_v = $vpre"
let preset_kohm = $rpre / 1000
echo "preset_kohm = $&preset_kohm"
echo "dn_width_ns = $&dn_width_ns"
echo "vtune_step_v = $&vtune_step_v"
.endc
.end
