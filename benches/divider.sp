** Divider chain at rising input frequency, ratios 24 to 27

.param fin=3.4e9
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/mmd.spice

* supplies, the divider on its own source for power
vdd vdd 0 {vdd}
vmmd vdd_mmd 0 {vdd}
vss vss 0 0

* bias sinks
ibuf ib_buf 0 50u
idiv ib_div 0 50u

* tank swing, 1 V differential peak, through the tank's source resistance
vsrc_p src_p 0 SIN(0.6 0.5 {fin})
vsrc_n src_n 0 SIN(0.6 -0.5 {fin})
rsrc_p src_p tank_p 100
rsrc_n src_n tank_n 100
ctank_p tank_p 0 20f
ctank_n tank_n 0 20f

* divider-path buffer and divider
xbuf vdd vss tank_p tank_n ib_buf cml_p cml_n cml_buf
xcp_p cml_p vss cparasitic C=8f
xcp_n cml_n vss cparasitic C=8f
xmmd vdd_mmd vss cml_p cml_n p3 p2 p1 p0 ib_div div_out mmd

* loads on div_out: DTC pair input and the clock of the logic
xdtc_load dtc_in div_out vdd vss sg13g2_inv_2
xclk_load clk_div_n div_out vdd vss sg13g2_inv_1
xcp_load div_out vss cparasitic C=15f

* ratio sequence on the falling edge of div_out, 12 periods:
* 24 24 25 25 26 26 27 27, then 24 25 26 27 changing every period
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

* count 0 to 11
ac0 d0 clk_n NULL reset_d c0 c0_n flop
ac1 d1 clk_n NULL reset_d c1 c1_n flop
ac2 d2 clk_n NULL reset_d c2 c2_n flop
ac3 d3 clk_n NULL reset_d c3 c3_n flop
acarry1 [c1 c0] carry1 and
acarry2 [c2 carry1] carry2 and
asum1 [c1 c0] sum1 xor
asum2 [c2 carry1] sum2 xor
asum3 [c3 carry2] sum3 xor
awrap [c3 c1 c0] wrap and
awrap_n wrap wrap_n inv
ad0 [c0_n wrap_n] d0 and
ad1 [sum1 wrap_n] d1 and
ad2 [sum2 wrap_n] d2 and
ad3 [sum3 wrap_n] d3 and

* p1 p0 from c2 c1 in the first eight states, from c1 c0 in the last four
ap0_high [c3 c0] p0_high and
ap0_low [c3_n c1] p0_low and
ap0 [p0_high p0_low] p0_logic or
ap1_high [c3 c1] p1_high and
ap1_low [c3_n c2] p1_low and
ap1 [p1_high p1_low] p1_logic or
adrive [p1_logic p0_logic] [sel1 sel0] dac

* modulus control through kit buffers
vhigh high 0 {vdd}
xdrv0 p0 sel0 vdd vss sg13g2_buf_1
xdrv1 p1 sel1 vdd vss sg13g2_buf_1
xdrv2 p2 vss vdd vss sg13g2_buf_1
xdrv3 p3 high vdd vss sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let run = 0
foreach f 3.4e9 3.8e9 4.2e9
  alterparam fin=$f
  reset
  let tin = 1/$f
  let tstop = 20n + 345*tin
  let tmax = tin/50
  save v(div_out) v(src_p) v(src_n) i(vmmd) v(p3) v(p2) v(p1) v(p0)

  * Start from zero without an operating point, because the operating point does not
  * converge with the XSPICE bridges in this deck. The first edges after 6 ns are used.
  tran $&tmax $&tstop 0 $&tmax uic

  * stop the sweep once 12 periods no longer add up to 306 input cycles
  let edge_first = 0
  let edge_last = 0
  meas tran edge_first when v(div_out)=0.6 rise=1 td=6n
  meas tran edge_last when v(div_out)=0.6 rise=13 td=6n
  let cycles = (edge_last - edge_first)*$f
  let fin = time*0 + $f
  wrdata divider_run_$&run v(div_out) v(src_p) v(src_n) i(vmmd) v(p3) v(p2) v(p1) v(p0) fin
  echo divider: input $f Hz, 12 periods span $&cycles input cycles
  let run = run + 1
  if abs(cycles - 306) > 0.5
    echo divider: stopping the sweep at $f Hz
    break
  end
  destroy all
end
.endc
.end
