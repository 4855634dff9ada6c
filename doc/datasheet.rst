baispreadclock datasheet
========================

baispreadclock makes the 3.2 GHz forwarded clock of a die-to-die link from a
125 MHz reference on IHP SG13G2. It is a type II, third-order charge-pump
fractional-N PLL with a 1.5 MHz loop bandwidth. The divider ratio comes from
a MASH1-1 modulator on a 24-bit fractional word between 25.472 and 25.6, and
the triangular down-spread of 0.5 % at fref/4096 enters through that word.
A pseudo-differential DTC pair delays the reference edge by code c and the
divider edge by 255 - c, which cancels the modulator's quantization error at
the PFD and the even-order part of the DTC's nonlinearity.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 125 °C. The band is searched at each enable and then held, so
       a part that warms or cools across most of the range after lock loses
       lock. Lower and raise ``en`` to search again.
   * - Reference
     - 125 MHz, driven through 50 Ω with 50 ps edges
   * - Output
     - 3.184 to 3.2 GHz in use, into 50 Ω and 400 fF
   * - Coil
     - 2 nH, Q 7.5 to 13, outside the drawn blocks

Analog top ports
----------------

The analog top ``baispreadclock`` (``spice/baispreadclock.spice``) buffers
every control from the logic with a kit buffer on the logic's supply.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - analog supply and ground
   * - vddd
     - supply
     - supply of the control buffers
   * - ref_in
     - in
     - reference clock
   * - clk_out
     - out
     - gated output clock
   * - clk_div
     - out
     - divider output, the logic's clk_div
   * - sign
     - out
     - sign sampler output, 1 when the reference edge came first
   * - vtune
     - analog
     - tuning voltage, for test
   * - bias_pd, cp_hold, cp_preset, pfd_guard, out_en
     - in
     - controls from the logic
   * - band4..band0, p3..p0, code7..code0
     - in
     - VCO band, divider ratio bits (ratio 16 + p), DTC code
   * - trim6..trim0
     - in
     - sign sampler's delay trim, centred at 64; a higher code delays the reference side

The logic's ports and registers are in ``doc/logic.rst``. The measured
figures, each with the run that made it, are in the README's results table.

Porting
-------

The technique was first shown as a 28 nm bulk CMOS fractional-N PLL on a
900 mV supply ("High-Performance Frequency Synthesizer Circuits and Local
Oscillator Distribution for Radar and Millimeter-Wave Communication
Architectures", sections 5.6.4 to 5.6.7). The following changed in this
port, and why.

Headroom
   The 1.2 V supply leaves room for a complementary cross-coupled VCO with a
   pMOS tail, CML stages and a current-steering pump with 0.3 V of headroom
   at each rail. At 1.14 V and 125 °C the slow lv devices still squeeze the
   tail, so the VCO's pairs are twice the width that tt alone needs, and the
   CML latch uses its clock pair as the tail instead of a three-level stack.

DTC step
   The source used a variable-slope DTC segmented into coarse and fine
   6-bit thermometer stages, with separate paths into a sampling phase
   detector. Here each DTC is an inverter chain whose ramp node carries a
   255-unit binary bank of cap_cmim units, 8 bits in one segment, and each
   code bit passes a latch that is open only while that path's input is
   low, so the code never changes under a high ramp. The pair's mid-code
   differential step is 3.63 ps at fast, 5.97 ps at tt and 9.33 ps at slow
   (``dtc`` bench, schematic), so the range stays above 700 ps at fast. The
   coarser step is met by first-order error-feedback rounding of the code,
   which moves the rounding error above the loop bandwidth.

Divider style
   The source retimed its divider with synchronizing flip-flops and clocked
   it on both VCO edges, which halves the MASH error to one VCO period. Here
   a Vaucher chain of a CML 2/3 cell and three TSPC 2/3 cells counts rising
   edges only, so the DTC pair must cover the full 2 VCO periods (635 ps at
   3.15 GHz). The chain's own delay moves about 32 ps with the ratio
   sequence at slow, so its output is retimed by a cascade that samples the
   last cell on each earlier cell's clock and last on the buffered VCO's
   falling edge. The retimed delay moves 0.77 ps at tt, 1.18 ps at slow and
   0.31 ps at fast (``divider`` bench, schematic, whole CI run CI2 of
   commit 329cd64).

Phase detector
   The source ran a sampling phase detector in lock, with a PFD and pump for
   acquisition only. Here a tri-state PFD and a charge pump run throughout,
   because the pump's V/R current keeps Icp·R1 within -5.3 to +4.9 % over
   corners and -40 to 125 °C (pump bench, schematic),
   and a sense-amplifier sign sampler serves the gain calibration.

Spread
   The triangle adds to the 24-bit fractional word at the reference rate, so
   the spread needs no analog path.
