** Divider chain on the VCO core, ratios 24 to 27

.param lscale=1 vtune_set=0.6 band=0 band_later=0 tband=1
.include $ROOT/spice/coil.spice
.include $ROOT/spice/mmd.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the divider on its own source for power
vdd vdd 0 {vdd}
vmmd vdd_mmd 0 {vdd}
vss vss 0 0

* bias block, enabled
vpd pd 0 0
xbias vdd vss pd ib_vco ib_div ib_bufd ib_bufo bias

* band bits, changed from band to band_later at tband
* The bits are static in every step, so sources drive them without the kit
* buffers, whose devices would only add to each time point's cost.
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
vb4 band4 0 PWL(0 {bit(band, 4)*vdd} {tband} {bit(band, 4)*vdd} {tband + 50p} {bit(band_later, 4)*vdd})
vb3 band3 0 PWL(0 {bit(band, 3)*vdd} {tband} {bit(band, 3)*vdd} {tband + 50p} {bit(band_later, 3)*vdd})
vb2 band2 0 PWL(0 {bit(band, 2)*vdd} {tband} {bit(band, 2)*vdd} {tband + 50p} {bit(band_later, 2)*vdd})
vb1 band1 0 PWL(0 {bit(band, 1)*vdd} {tband} {bit(band, 1)*vdd} {tband + 50p} {bit(band_later, 1)*vdd})
vb0 band0 0 PWL(0 {bit(band, 0)*vdd} {tband} {bit(band, 0)*vdd} {tband + 50p} {bit(band_later, 0)*vdd})

* tuning voltage, held as the pump holds it
vvt vtune 0 {vtune_set}
xw_vtune vtune vss cparasitic C=20f

* oscillator, coil and tank routes
* The coil's inductance is scaled only at frequencies that no band reaches.
xvco vdd vss vtune band4 band3 band2 band1 band0 ib_vco tank_p tank_n vco
xcoil tank_p tank_n tank_ct vss coil ltot={2n*lscale}
xw_tank_p tank_p vss cparasitic C=10f
xw_tank_n tank_n vss cparasitic C=10f

* divider path
xbufd vdd vss tank_p tank_n ib_bufd div_p div_n cml_buf
xw_div_p div_p vss cparasitic C=8f
xw_div_n div_n vss cparasitic C=8f
xmmd vdd_mmd vss div_p div_n p3 p2 p1 p0 ib_div div_out mmd

* output path input on the same tank
xbufo vdd vss tank_p tank_n ib_bufo out_p out_n cml_buf
xconvo vdd vss out_p out_n clk_out cml2cmos

* div_out loads: divider side of the DTC pair and the logic's clock buffer
* The divider path of the DTC pair presents only its first chain inverter and
* its latch clock inverter to div_out, so those two devices of dtc stand in for
* the pair here, with the gates they drive as wire loads. The whole pair would
* add about 350 devices and triple the bench's time.
xdtc_edge_p dtc_edge div_out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xdtc_edge_n dtc_edge div_out vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xdtc_open_p dtc_open div_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xdtc_open_n dtc_open div_out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xw_dtc_edge dtc_edge vss cparasitic C=8f
xw_dtc_open dtc_open vss cparasitic C=10f
xclk_load clk_div_buf div_out vdd vss sg13g2_buf_2
xw_div_out div_out vss cparasitic C=20f

* ratio sequence on the falling edge of div_out, 5 periods: 24 24 25 26 27
* It holds a ratio once, steps up through every ratio and wraps from 27 to 24.
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
.model flop d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=10p fall_delay=10p)
.model inv d_inverter(rise_delay=20p fall_delay=20p)
.model and d_and(rise_delay=20p fall_delay=20p)
.model or d_or(rise_delay=20p fall_delay=20p)
.model xor d_xor(rise_delay=20p fall_delay=20p)
vreset reset 0 PWL(0 {vdd} 4n {vdd} 4.05n 0)
aclock [div_out reset] [clk reset_d] adc
areset_n reset_d reset_n inv
aclock_gate [clk reset_n] clk_gated and
aclock_n clk_gated clk_n inv

* count 0 to 4
ac0 d0 clk_n NULL reset_d c0 c0_n flop
ac1 d1 clk_n NULL reset_d c1 c1_n flop
ac2 d2 clk_n NULL reset_d c2 c2_n flop
asum1 [c1 c0] sum1 xor
ad0 [c0_n c2_n] d0 and
ad1 [sum1 c2_n] d1 and
ad2 [c1 c0] d2 and

* p1 p0 = 00 in states 0 and 1, 01 in 2, 10 in 3, 11 in 4
ap0_step [c1 c0_n] p0_step and
ap1_step [c1 c0] p1_step and
ap0 [p0_step c2] p0_logic or
ap1 [p1_step c2] p1_logic or
adrive [p1_logic p0_logic] [sel1 sel0] dac

* modulus control, the changing bits through kit buffers
xdrv0 p0 sel0 vdd vss sg13g2_buf_1
xdrv1 p1 sel1 vdd vss sg13g2_buf_1
vp2 p2 0 0
vp3 p3 0 {vdd}

* start the tank from a small kick at its running common mode
.ic v(tank_p)={0.42*vdd+0.05} v(tank_n)={0.42*vdd-0.05}
.csparam vsup={vdd}

* The TSPC nodes float at DC, so every node gets a shunt for the operating point.
.option rshunt=1e8

* Keep the truncation tolerance for the XSPICE sequencer, which would set it to 1.
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let vmid = vsup/2
let vtop = vsup - 0.3
let kvco = 85e6

* Take 35 steps a VCO cycle here and in the sweep. The tank then runs about
* 0.2 % slow in both, so the band and vtune chosen here still land on the step.
let tmax_band = 1/(3.2e9*35)

* measure the lowest band, then the highest, at mid-rail in one run
alterparam band=0
alterparam band_later=31
alterparam tband=4n
alterparam vtune_set=$&vmid
reset
tran $&tmax_band 9.5n 0 $&tmax_band
let tank = v(tank_p) - v(tank_n)
let ta = -1
let tb = -1
let t3 = -1
let t4 = -1
meas tran ta when tank=0 rise=1 td=2.5n
meas tran tb when tank=0 rise=5 td=2.5n
meas tran t3 when tank=0 rise=1 td=7.5n
meas tran t4 when tank=0 rise=5 td=7.5n
if ta < 0 or tb <= ta or t3 < 0 or t4 <= t3
  echo "divider: the VCO does not oscillate"
  quit 1
end
let flow = 4/(tb - ta)
let fhigh = 4/(t4 - t3)
set sflow = "$&flow"
set sfhigh = "$&fhigh"
destroy all
let flow = $sflow
let fhigh = $sfhigh
echo divider: bands 0 and 31 run at $sflow and $sfhigh Hz at mid-rail

* sweep from 3.0 GHz to 3.4 GHz in 0.1 GHz steps
let run = 0
foreach f 3.0e9 3.1e9 3.2e9 3.3e9 3.4e9
  let ft = $f

  * pick band and vtune, or scale the coil outside the bands' reach
  let ls = 1
  let vt = vmid
  if ft > fhigh
    let band = 31
    let ls = (fhigh/ft)^2
  else
    if ft < flow
      let band = 0
      let ls = (flow/ft)^2
    else
      let band = floor(31*(ft - flow)/(fhigh - flow) + 0.5)
      let fguess = flow + band*(fhigh - flow)/31
      let vt = vmid + (ft - fguess)/kvco
    end
  end
  if vt > vtop
    let vt = vtop
  end
  if vt < 0.3
    let vt = 0.3
  end
  alterparam band=$&band
  alterparam band_later=$&band
  alterparam tband=1
  alterparam vtune_set=$&vt
  alterparam lscale=$&ls
  reset
  echo divider: step $f Hz on band $&band, vtune $&vt V, coil scaled by $&ls

  * Settle for 8 ns, past the short first period after start-up, wait up to
  * one period of 27 for the first edge, then run the 126 cycles of the
  * sequence and a few more for the last edge.
  let tin = 1/ft
  let tstop = 8n + 160*tin
  let tmax = tin/35
  save v(div_out) v(div_p) v(div_n) i(vmmd) v(p3) v(p2) v(p1) v(p0) v(xmmd.last) v(xmmd.clk2) v(xmmd.clk1) v(xmmd.xret.qa) v(xmmd.xret.qb) v(xmmd.xret.qb_n) v(xmmd.cml_p) v(xmmd.cml_n) v(xmmd.xret.cs_p) v(xmmd.xret.cs_n)
  tran $&tmax $&tstop 0 $&tmax

  * measure the span of 5 periods in input cycles
  let edge_first = 0
  let edge_last = 0
  let tank_first = 0
  let tank_last = 0
  meas tran edge_first when v(div_out)=$&vmid rise=1 td=8n
  meas tran edge_last when v(div_out)=$&vmid rise=6 td=8n
  let buffered = v(div_p) - v(div_n)
  meas tran tank_first when buffered=0 rise=1 td=8n
  meas tran tank_last when buffered=0 rise=101 td=8n
  let fin = 100/(tank_last - tank_first)
  let cycles = (edge_last - edge_first)*fin
  let step = time*0 + ft
  wrdata divider_run_$&run v(div_out) v(div_p) v(div_n) i(vmmd) v(p3) v(p2) v(p1) v(p0) v(xmmd.last) v(xmmd.clk2) v(xmmd.clk1) v(xmmd.xret.qa) v(xmmd.xret.qb) v(xmmd.xret.qb_n) v(xmmd.cml_p) v(xmmd.cml_n) v(xmmd.xret.cs_p) v(xmmd.xret.cs_n) step
  echo divider: step $f Hz runs at $&fin Hz, 5 periods span $&cycles input cycles

  * stop at the first step whose 5 periods miss the 126 input cycles, since
  * fmax ends there and the later steps would only cost time
  set scycles = "$&cycles"
  destroy all
  let run = run + 1
  let cycles = $scycles
  if abs(cycles - 126) > 0.5
    echo divider: stopping the sweep at $f Hz
    break
  end
end
.endc
.end
