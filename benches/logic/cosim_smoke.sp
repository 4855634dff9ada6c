* spreadclock_ctrl co-simulation smoke test

.param vdd=1.2

* Clocks at 125 MHz, clk_div high for a quarter period
Vclk_div clk_div 0 pulse(0 {vdd} 3n 50p 50p 1.95n 8n)
Vclk_ref clk_ref 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)

* Reset, enable and the sign sampler
Vrst_n rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
Ven en 0 pwl(0 0 40n 0 40.05n {vdd})
Vsign sign 0 0

* Bridges into the logic
* A single threshold keeps a slow edge from passing through the unknown
* state, which Icarus would take as a second clock edge.
ain [clk_div clk_ref rst_n en sign] [d_clk_div d_clk_ref d_rst_n d_en d_sign] in_bridge
.model in_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* Logic in Icarus
alogic [d_clk_div d_clk_ref d_rst_n d_en d_sign]
+ [d_bias_pd d_cp_hold d_cp_preset d_pfd_guard d_out_en
+  d_band4 d_band3 d_band2 d_band1 d_band0 d_p3 d_p2 d_p1 d_p0
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_lock d_lol d_lor d_cal_fail d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/logic/cosim_smoke.vvp"] delay=1p

* Bridges out of the logic
aout [d_bias_pd d_cp_hold d_cp_preset d_pfd_guard d_out_en
+  d_band4 d_band3 d_band2 d_band1 d_band0 d_p3 d_p2 d_p1 d_p0
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_lock d_lol d_lor d_cal_fail d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [bias_pd cp_hold cp_preset pfd_guard out_en
+  band4 band3 band2 band1 band0 p3 p2 p1 p0
+  code7 code6 code5 code4 code3 code2 code1 code0
+  lock lol lor cal_fail trim6 trim5 trim4 trim3 trim2 trim1 trim0] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 50p 2.2u
rusage time

* Form the buses
let pbus = (8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0))/1.2
let trimbus = (64*v(trim6) + 32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/1.2
let codebus = (128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/1.2

* Check the static controls once running
meas tran bias_pd_run find v(bias_pd) at=1u
meas tran out_en_start find v(out_en) at=1u
meas tran out_en_run find v(out_en) at=2.15u
meas tran cp_hold_run find v(cp_hold) at=1u
meas tran trim_run find trimbus at=1u

* Time the start after en
meas tran t_en when v(en)=0.6 rise=1
meas tran t_pump when v(cp_hold)=0.6 fall=1
let pump_release_ns = (t_pump - t_en)*1e9
print pump_release_ns

* Time the output gate after the bias
meas tran t_bias when v(bias_pd)=0.6 fall=1
meas tran t_gate when v(out_en)=0.6 rise=1
let gate_open_ns = (t_gate - t_bias)*1e9
print gate_open_ns

* Sample p and code 0.2 ns before each rising edge of clk_div
let k = 0
while k < 240
  let t_sample = 10.8n + k*8n
  let p_sample = -1
  let code_sample = -1
  meas tran p_sample find pbus at=$&t_sample
  meas tran code_sample find codebus at=$&t_sample
  echo sample $&k p $&p_sample code $&code_sample
  let k = k + 1
end
.endc

.end
