Sign sampler offset sweep

* stimulus parameters
.param ref_at=2n period=2n step=0.5p start=-15p

* supplies, the sampler on its own
vdut vdd_bbpd 0 {vdd}
vaux vdd_aux 0 {vdd}

* reference through 50 ohm and a kit buffer
vref ref_src 0 PULSE(0 {vdd} {ref_at} 50p 50p {period/2-50p} {period})
rref ref_src ref_pad 50
xrefbuf vdd_aux 0 ref_pad ref refbuf

* divider edge slides by step each cycle, so ref minus div goes from start upward
vdiv div_src 0 PULSE(0 {vdd} {ref_at-start} 50p 50p {period/2-50p} {period-step})
rdiv div_src div_pad 50
xdivbuf vdd_aux 0 div_pad div refbuf

xdut vdd_bbpd 0 ref div sign bbpd

* PFD inputs on the same nets, and the logic input on sign
xlref 0 ref 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xldiv 0 div 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xlsign sign_load sign vdd_aux 0 sg13g2_inv_1

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
let ncycles = 61
let period = 2e-9
let step = 0.5e-12
let start = -15e-12
let tstop = 2e-9 + ncycles * period + 1e-9
let figures = 0 * vector(3)

* run the slow sweep
* The step limit stays off the 0.5 ps grid of the edges, because ngspice stalls when a run
* of equal steps lands a rounding error short of a breakpoint.
tran 1p $&tstop 0 1.7p
let supply_v = v(vdd_bbpd)
let half = supply_v[0] / 2

* read sign late in each cycle
let signs = 0 * vector(ncycles)
let skews = 0 * vector(ncycles)
let k = 0
while k < ncycles
  let tread = 2e-9 + k * period + 0.9e-9
  meas tran level find v(sign) at=$&tread
  if level > half
    let signs[k] = 1
  end
  let skews[k] = start + k * step
  let k = k + 1
end
echo "bbpd sweep: ref minus div from $&start s in steps of $&step s"

* find where sign falls from 1 to 0
let flips = 0
let k = 1
while k < ncycles
  let change = abs(signs[k] - signs[k - 1])
  let flips = flips + change
  if change > 0.5
    let figures[0] = (skews[k] + skews[k - 1]) / 2
  end
  let k = k + 1
end
let figures[1] = flips
meas tran supply avg i(vdut) from=4e-9 to=$&tstop
let figures[2] = -supply * supply_v[0]

* report
let offset_ps = figures[0] * 1e12
let sign_flips = figures[1]
let power_uw = figures[2] * 1e6
if abs(sign_flips - 1) < 0.5
  echo "offset_ps = $&offset_ps"
else
  echo "bbpd sweep: sign flipped $&sign_flips times, no offset"
end
echo "sign_flips = $&sign_flips"
echo "power_uw = $&power_uw"
.endc
.end
