Sign sampler offset and delay trim

* The deck runs twice. The first run (sweep=0) holds the trim at code 64 and
* slides the divider edge past the reference to find the sampler's offset.
* The second (sweep=1) steps the trim through every code and leaves the
* waveforms for bbpd_post.py. The offset run keeps a 2 ns period to stay
* short, because both inputs see the same history. The trim run needs 4 ns,
* because at slow the load node takes about 1 ns after the falling edge to
* recover and at 2 ns the delay would depend on the previous code.
.param sweep=0
.param period={sweep > 0.5 ? 4n : 2n}
.param ref_at=2n step=0.5p start=-10p
.param update=0.75n late=100p edge=50p
.param slide={sweep > 0.5 ? 0 : step}
.param div_at={sweep > 0.5 ? ref_at+late : ref_at-start}

* supplies, the sampler on its own
vdut vdd_bbpd 0 {vdd}
vaux vdd_aux 0 {vdd}

* reference through 50 ohm and the loop's reference buffer
vref ref_src 0 PULSE(0 {vdd} {ref_at} {edge} {edge} {period/2-edge} {period})
rref ref_src ref_pad 50
xrefbuf vdd_aux 0 ref_pad ref_b refbuf

* divider edge; in the offset run it slides by step each cycle, so ref minus div goes from start upward
vdiv div_src 0 PULSE(0 {vdd} {div_at} {edge} {edge} {period/2-edge} {period-slide})
rdiv div_src div_pad 50
xdivbuf vdd_aux 0 div_pad div_b refbuf

* last two stages of each DTC, inv_1 like the DTC's output driver, and its route
xrefd1 ref_x ref_b vdd_aux 0 sg13g2_inv_1
xrefd2 ref ref_x vdd_aux 0 sg13g2_inv_1
xwref ref 0 cparasitic C=10f
xdivd1 div_x div_b vdd_aux 0 sg13g2_inv_1
xdivd2 div div_x vdd_aux 0 sg13g2_inv_1
xwdiv div 0 cparasitic C=10f

* Trim code: 64 in the offset run. In the trim run the first edge, which
* follows the operating point, is left out at code 64, then the code counts
* up from 64 once a period and wraps through 127 to 0, back to 64 after 128
* periods.
* Each update comes while the reference is high and its edge has passed the
* sampler, as the logic's updates do.
vt6 t6_src 0 PULSE({vdd} {vdd*(1-sweep)} {ref_at+64*period+update} {edge} {edge} {64*period-edge} {128*period})
vt5 t5_src 0 PULSE(0 {vdd*sweep} {ref_at+32*period+update} {edge} {edge} {32*period-edge} {64*period})
vt4 t4_src 0 PULSE(0 {vdd*sweep} {ref_at+16*period+update} {edge} {edge} {16*period-edge} {32*period})
vt3 t3_src 0 PULSE(0 {vdd*sweep} {ref_at+8*period+update} {edge} {edge} {8*period-edge} {16*period})
vt2 t2_src 0 PULSE(0 {vdd*sweep} {ref_at+4*period+update} {edge} {edge} {4*period-edge} {8*period})
vt1 t1_src 0 PULSE(0 {vdd*sweep} {ref_at+2*period+update} {edge} {edge} {2*period-edge} {4*period})
vt0 t0_src 0 PULSE(0 {vdd*sweep} {ref_at+period+update} {edge} {edge} {period-edge} {2*period})

* trim bits through kit buffers, as from the logic
xbt6 trim6 t6_src vdd_aux 0 sg13g2_buf_1
xbt5 trim5 t5_src vdd_aux 0 sg13g2_buf_1
xbt4 trim4 t4_src vdd_aux 0 sg13g2_buf_1
xbt3 trim3 t3_src vdd_aux 0 sg13g2_buf_1
xbt2 trim2 t2_src vdd_aux 0 sg13g2_buf_1
xbt1 trim1 t1_src vdd_aux 0 sg13g2_buf_1
xbt0 trim0 t0_src vdd_aux 0 sg13g2_buf_1

xdut vdd_bbpd 0 ref div trim6 trim5 trim4 trim3 trim2 trim1 trim0 sign bbpd

* PFD input gates on the same nets, and the logic input on sign
xlrefi lrefi ref vdd_aux 0 sg13g2_inv_1
xlrefn lrefn ref vdd_aux vdd_aux vdd_aux 0 sg13g2_nand3_1
xldivi ldivi div vdd_aux 0 sg13g2_inv_1
xldivn ldivn div vdd_aux vdd_aux vdd_aux 0 sg13g2_nand3_1
xlsign sign_load sign vdd_aux 0 sg13g2_inv_1

* time step pacer
* ngspice keeps one step limit for a whole run. In the offset run two 205 GHz sources in quadrature, each on
* 1 pF, hold the step near 1.6 ps (1.8 ps at most) from 0.1 ns before each reference edge until the sampler
* has decided, 1.05 ns after it, and a 47.3 ps limit holds between. The trim run starts the pacer after its
* end, so its steps are those of the 19.7 ps limit alone.
vpace_gate pace_gate 0 pulse(0 1 {sweep > 0.5 ? 1 : ref_at-0.1n} 20p 20p 1.15n {period})
bpace_sin pace_sin 0 v = 1 + v(pace_gate)*sin(2*3.14159265*205e9*time)/10
bpace_cos pace_cos 0 v = 1 + v(pace_gate)*cos(2*3.14159265*205e9*time)/10
cpace_sin pace_sin 0 1p
cpace_cos pace_cos 0 1p

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
let ncycles = 41
let period = 2e-9
let step = 0.5e-12
let start = -10e-12
let tstop = 2e-9 + ncycles * period + 1e-9
let figures = 0 * vector(3)

* run the slow sweep
* The step limit stays off the 0.5 ps grid of the edges, because ngspice stalls when a run
* of equal steps lands a rounding error short of a breakpoint. With the pacer the offset reads
* as with a 1.7 ps limit throughout, with a fifth fewer iterations.
save v(vdd_bbpd) i(vdut) v(sign)
tran 1p $&tstop 0 47.3p
let supply_v = v(vdd_bbpd)
let half = supply_v[0] / 2

* read sign late in each cycle
let signs = 0 * vector(ncycles)
let skews = 0 * vector(ncycles)
let k = 0
while k < ncycles
  let tread = 2e-9 + k * period + 1.6e-9
  meas tran level find v(sign) at=$&tread
  if level > half
    let signs[k] = 1
  end
  let skews[k] = start + k * step
  let k = k + 1
end
echo "bbpd sweep: ref minus div from $&start s in steps of $&step s, trim at code 64"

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

* report the offset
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

* step the trim through every code
destroy all
alterparam sweep=1
reset
let trim_stop = 2e-9 + 130 * 4e-9
save v(ref) v(xdut.ref_late) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* A step limit near 20 ps holds the delays within about 0.03 ps of a 2 ps limit; 50 ps
* and 100 ps steps let them wander by up to 3 ps. It stays off the 50 ps grid of the
* edges for the reason above.
tran 20p $&trim_stop 0 19.7p
echo "bbpd trim: 130 periods of 4 ns, code stepped 0.75 ns after each reference edge"
set wr_vecnames
set wr_singlescale
wrdata bbpd_trim.txt v(ref) v(xdut.ref_late) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
