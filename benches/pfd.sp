PFD reset pulse and watchdog

* stimulus parameters
.param ref_at=1.5n period=8n
.param error=0 guard_level=0 missing=0

* supplies, the PFD on its own for the power figure
vdut vdd_pfd 0 {vdd}
vaux vdd_aux 0 {vdd}

* reference through 50 ohm and the reference buffer
* Setting missing drops the second and third reference edges.
vref ref_src 0 PWL(0 0 {ref_at} 0 {ref_at+50p} {vdd} {ref_at+4n} {vdd} {ref_at+4n+50p} 0
+ {ref_at+period} 0 {ref_at+period+50p} {vdd*(1-missing)} {ref_at+period+4n} {vdd*(1-missing)} {ref_at+period+4n+50p} 0
+ {ref_at+2*period} 0 {ref_at+2*period+50p} {vdd*(1-missing)} {ref_at+2*period+4n} {vdd*(1-missing)} {ref_at+2*period+4n+50p} 0
+ {ref_at+3*period} 0 {ref_at+3*period+50p} {vdd} {ref_at+3*period+4n} {vdd} {ref_at+3*period+4n+50p} 0)
rref ref_src ref_pad 50
xrefbuf vdd_aux 0 ref_pad ref refbuf

* divider edge, late by error
vdiv div_src 0 PULSE(0 {vdd} {ref_at+error} 50p 50p 3.95n {period})
rdiv div_src div_pad 50
xdivbuf vdd_aux 0 div_pad div refbuf

* guard through a kit buffer
vguard guard_src 0 {guard_level*vdd}
xguard guard guard_src vdd_aux 0 sg13g2_buf_1

xdut vdd_pfd 0 ref div guard up upb dn dnb hold_fast pfd

* pump switch gates, 4 um each, and the pump's hold logic
xlup 0 up 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xlupb vdd_aux upb vdd_aux vdd_aux sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xldn 0 dn 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xldnb vdd_aux dnb vdd_aux vdd_aux sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xlhold hold_load hold_fast vdd_aux 0 sg13g2_inv_1

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
let period = 8e-9
let t2 = 1.5e-9 + period
let tfrom = t2 - 1.2e-9
let tto = t2 + 2.8e-9
let tedge = t2 - 0.5e-9
let tcycle = t2 - 1e-9
let tcycle_end = tcycle + period
let tback = t2 + 2 * period - 0.5e-9
let tlast = t2 + 2 * period
let figures = 0 * vector(10)

* run one cycle at zero error for the reset pulse and the supply
* The transfer and its linearity are measured through the pump by the pfdcp bench.
tran 1p 16.5n 0 2.1p
let supply_v = v(vdd_pfd)
let half = supply_v[0] / 2
meas tran up_rise when v(up)=$&half rise=1 from=$&tedge
meas tran up_fall when v(up)=$&half fall=1 from=$&tedge
meas tran dn_rise when v(dn)=$&half rise=1 from=$&tedge
meas tran dn_fall when v(dn)=$&half fall=1 from=$&tedge
meas tran upb_fall when v(upb)=$&half fall=1 from=$&tedge
meas tran supply avg i(vdut) from=$&tcycle to=$&tcycle_end
let figures[0] = ((up_fall - up_rise) + (dn_fall - dn_rise)) / 2
let figures[1] = upb_fall - up_rise
let figures[2] = -supply * supply_v[0]

* miss the reference with guard high
alterparam error = 0
alterparam guard_level = 1
alterparam missing = 1
reset
tran 1p 32n 0 4.1p
let supply_v = v(vdd_pfd)
let half = supply_v[0] / 2
meas tran miss_dn when v(dn)=$&half rise=1 from=$&tedge
meas tran miss_hold when v(hold_fast)=$&half rise=1 from=$&tedge
meas tran back_hold when v(hold_fast)=$&half fall=1 from=$&tback
let figures[6] = miss_hold - miss_dn
let figures[7] = back_hold - tlast
let watchdog_time = figures[6]
echo "pfd watchdog: hold_fast rises $&watchdog_time s after dn"

* miss the reference with guard low
alterparam guard_level = 0
reset
tran 1p 32n 0 4.1p
let supply_v = v(vdd_pfd)
let half = supply_v[0] / 2
meas tran hold_peak max v(hold_fast) from=$&t2 to=$&tlast
if hold_peak < half
  let figures[8] = 1
end
echo "pfd watchdog off: hold_fast peaks at $&hold_peak V"

* hold a large error with guard high
alterparam guard_level = 1
alterparam missing = 0
alterparam error = -500p
reset
tran 1p 16.5n 0 2.1p
let supply_v = v(vdd_pfd)
let half = supply_v[0] / 2
meas tran quiet_peak max v(hold_fast) from=$&tfrom to=$&tto
if quiet_peak < half
  let figures[9] = 1
end
echo "pfd watchdog quiet: hold_fast peaks at $&quiet_peak V"

* report
let reset_ps = figures[0] * 1e12
let skew_ps = figures[1] * 1e12
let power_mw = figures[2] * 1e3
let watchdog_ns = figures[6] * 1e9
let release_ns = figures[7] * 1e9
let watchdog_off = figures[8]
let watchdog_quiet = figures[9]
echo "reset_ps = $&reset_ps"
echo "skew_ps = $&skew_ps"
echo "watchdog_ns = $&watchdog_ns"
echo "release_ns = $&release_ns"
echo "watchdog_off = $&watchdog_off"
echo "watchdog_quiet = $&watchdog_quiet"
echo "power_mw = $&power_mw"
.endc
.end
