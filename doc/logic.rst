Control logic
=============

The control logic ``spreadclock_ctrl`` is synthesisable SystemVerilog in
``rtl/``, one module a file. It holds the APB register block, the MASH1-1
modulator that sets the divider ratio, the DTC code path and the start-up
sequencer. This release runs in manual mode only. The band search, the lock
and loss-of-lock detectors, the LMS gain calibration, the triangle and the
loss-of-reference detector are not built yet, and their status outputs are
held low.

The logic runs on three clocks. The sequencer runs on ``clk_ref``, because
``clk_div`` is absent while the bias is powered down. The modulator and the
DTC code run on the falling edge of ``clk_div``, which comes after both DTC
edges of a cycle have left the pair and well before the next ones. The
registers run on ``pclk``.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Clock
     - Contents
   * - ``spreadclock_ctrl``
     - all
     - top level, reset synchronizers, status synchronizers, p delay
   * - ``spreadclock_apb_regs``
     - ``pclk``
     - register block
   * - ``spreadclock_sequencer``
     - ``clk_ref``
     - ``en`` synchronizer, state machine, analog control outputs
   * - ``spreadclock_mash``
     - ``clk_div`` falling
     - MASH1-1, ratio and divider edge error
   * - ``spreadclock_dtc_code``
     - ``clk_div`` falling
     - gain product, error feedback, clipping
   * - ``spreadclock_reset_sync``
     - any
     - asynchronous assertion, synchronous release
   * - ``spreadclock_bit_sync``
     - any
     - two-flop synchronizer

Ports
-----

Bus bits are listed MSB first.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk_div``
     - in
     - 1
     - divider output, about 125 MHz
   * - ``clk_ref``
     - in
     - 1
     - reference, 125 MHz
   * - ``pclk``
     - in
     - 1
     - register port clock
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - 1 each
     - APB control
   * - ``paddr``
     - in
     - 6
     - APB byte address
   * - ``pwdata``
     - in
     - 16
     - APB write data
   * - ``prdata``
     - out
     - 16
     - APB read data, zero while ``psel`` is low
   * - ``en``
     - in
     - 1
     - starts the sequence, any clock domain
   * - ``sign``
     - in
     - 1
     - sign sampler output, not used in manual mode
   * - ``bias_pd``
     - out
     - 1
     - bias power-down
   * - ``cp_hold``
     - out
     - 1
     - tri-states the charge pump
   * - ``cp_preset``
     - out
     - 1
     - ties ``vtune`` to mid-rail
   * - ``pfd_guard``
     - out
     - 1
     - arms the PFD watchdog, low in manual mode
   * - ``out_en``
     - out
     - 1
     - output clock enable
   * - ``band``
     - out
     - 5
     - VCO band
   * - ``p``
     - out
     - 4
     - divider ratio minus 16
   * - ``code``
     - out
     - 8
     - DTC code of the reference path
   * - ``lock``, ``lol``, ``lor``, ``cal_fail``
     - out
     - 1 each
     - status, low in this release

Registers
---------

The registers are 16 bits wide at even byte addresses, and ``paddr[0]`` is
ignored. Every transfer completes without wait states. Writes to the status
register or to an unmapped address are ignored, and reads of an unmapped
address return zero.

The configuration registers cross into the ``clk_ref`` and ``clk_div``
domains without synchronization, so you must write them while ``en`` is low.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Description
   * - 0x00
     - ``CTRL``
     - 0 ``manual``, 1 ``dtc_en``
     - ``RESET_MANUAL``, ``RESET_DTC_EN``
     - ``manual`` selects the manual sequence. ``dtc_en`` low holds the code at 128.
   * - 0x02
     - ``FRAC_LO``
     - 15:0
     - ``RESET_FRAC[15:0]``
     - fraction of the word, low bits
   * - 0x04
     - ``FRAC_HI``
     - 7:0
     - ``RESET_FRAC[23:16]``
     - fraction of the word, high bits
   * - 0x06
     - ``GAIN``
     - 15:0
     - ``RESET_GAIN``
     - DTC gain g in codes per VCO period, unsigned with 8 fraction bits
   * - 0x08
     - ``BAND``
     - 4:0
     - ``RESET_BAND``
     - VCO band in manual mode
   * - 0x0A
     - ``STATUS``
     - 0 ``lock``, 1 ``lol``, 2 ``lor``, 3 ``cal_fail``, 4 ``running``
     - 0
     - read only, synchronized into ``pclk``

The fractional word is 25 + ``FRAC``/2\ :sup:`24`. The specification's range
of 25.472 to 25.600 is ``FRAC`` 0x78D4FE to 0x99999A.

Parameters
----------

The reset values are parameters, so a testbench can start the loop at chosen
codes without APB transfers (``iverilog -P``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - ``RESET_FRAC``
     - 24'h89374C
     - word 25.536, the centre of the spread
   * - ``RESET_GAIN``
     - 16'h3458
     - g = 52.34 codes a VCO period, from the pair's mid-code step of
       5.970 ps at tt (``dtc`` bench, schematic, with the code latches)
   * - ``RESET_BAND``
     - 5'd31
     - lowest-frequency band, taking a set band bit to switch its capacitor in
   * - ``RESET_MANUAL``
     - 1
     - manual mode, the only mode of this release
   * - ``RESET_DTC_EN``
     - 1
     - DTC correction on
   * - ``RATIO_LEAD``
     - 0
     - divider periods between a new ``p`` and the period it sets, 0 or 1
   * - ``RELEASE_EDGES``
     - 16
     - further ``clk_div`` falling edges before the modulator starts

Manual sequence
---------------

While ``en`` is low, the sequencer is idle. The bias is powered down, the
pump is held with ``vtune`` preset to mid-rail, the output is disabled and
the ``clk_div`` domain is held in reset with ``p`` = 9 and ``code`` = 128.

When ``en`` rises with ``manual`` set, ``en`` passes two flops on
``clk_ref`` and the sequencer enters its manual state on the next edge.
``bias_pd``, ``cp_hold`` and ``cp_preset`` fall, ``out_en`` rises and
``pfd_guard`` stays low. The band is taken from ``BAND``. The ``clk_div``
domain then leaves reset through two flops and ``RELEASE_EDGES`` further
falling edges, so that runt edges of a starting VCO reach no state, and the
modulator and the code run with the registered word and gain. When ``en``
falls, the sequencer returns to idle.

With ``clk_ref`` at 125 MHz, the pump is released 25 ns after ``en`` rises.
With the default ``RELEASE_EDGES``, ``p`` first leaves 9 about 200 ns
after ``en``.

Modulator
---------

The MASH1-1 adds the 24-bit fraction x into the first accumulator and the
first residue r1 into the second. The ratio is 25 + y with

   y[n] = c1[n] + c2[n] - c2[n-1] = x - (r2[n] - 2 r2[n-1] + r2[n-2]),

where c1 and c2 are the carries and r2 is the second residue as a fraction
in [0, 1). y is -1 to +2, so the ratio is 24 to 27 and ``p`` = 9 + y is 8
to 11. Both accumulators start from zero when the ``clk_div`` domain leaves
reset.

The first stage is registered before the second, so the two carry chains
never add up in one clock period. The second stage works on the residue
that the first stage left one edge earlier, with c1 delayed to match, and
forms y[n] one falling edge after the first stage has added step n.

Summing y[m] - x over the periods up to step n gives the time error of the
divider edge that ends the period of step n, against an ideal fractional
divider:

   E[n] = r2[n-1] - r2[n] = c2[n] - r1[n]   (in VCO periods, -1 < E < +1).

A positive E means that the divider edge is late. The logic forms E from
the second form, which needs no further adder after the carry.

DTC code
--------

The reference path of the DTC pair takes ``code`` and the divider path takes
255 - ``code``. The code is

   code = 128 + g E[n],

where g is the number of codes per VCO period of differential delay (the VCO
period divided by the change of the reference-path delay minus the
divider-path delay for one code). A late divider edge therefore delays the
reference edge by the same time. g is about 114 at the fast corner, 78 at
typical and 47 at the slow corner. Codes stay inside 0 to 255 for g up to 127,
and are clipped beyond.

E is floored to 16 fraction bits. The product g E is truncated to 8
fraction bits and rounded by first-order error feedback: the
fraction left over at one edge is added at the next. The rounding error of
the code is then e[n-1] - e[n], with e in [0, 1), which stays within one code
step and lies above the loop bandwidth instead of forming an in-band tone.
The two truncations add a constant offset of about -0.002 codes, which the
loop absorbs.

The product is registered before the error feedback, so the code of step n
leaves the pipeline at the second falling edge after the step.

Which edge a code corrects
--------------------------

Let R\ :sub:`k` be a rising edge of ``clk_div`` and F\ :sub:`k` the falling
edge after it. The modulator forms y[n] and E[n] at F\ :sub:`n`. With the
``RATIO_LEAD`` of 1, the timing is as follows.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - F\ :sub:`n`
     - step n forms y[n] and E[n]
   * - F\ :sub:`n+1`
     - ``p`` shows 9 + y[n]
   * - R\ :sub:`n+2`
     - the divider starts the period of ratio 25 + y[n]
   * - F\ :sub:`n+2`
     - ``code`` shows 128 + g E[n]
   * - R\ :sub:`n+3`
     - the period of step n ends, E[n] VCO periods late, and the DTC pair
       applies the code of step n to both edges

The divider must therefore take the ``p`` that it finds at one of its
output edges for the period that starts at that edge. A divider that
samples ``p`` late in the period and applies it to the period in progress
needs ``RATIO_LEAD`` = 0, which delays ``p`` by one more edge so that the
code still meets its own edge. The divider of this IP reads ``p`` late in
the period in progress (divider bench, ratio sequence changing every
period), so the default is 0. A code one edge out of place leaves a
residual of E[n] - E[n-1], up to 2 VCO periods, which is worse than no DTC.

Reset
-----

``rst_n`` is asserted asynchronously in every domain and released
synchronously on the clock of each domain. The ``clk_div`` domain is also
held in reset while the sequencer is idle, so its flops are known without a
single ``clk_div`` edge. Every output is driven from a flop with a reset or
from a constant.

Verification
------------

The unit test runs the RTL in Icarus under cocotb, with ``RATIO_LEAD`` 1 and
0 and with ``RELEASE_EDGES`` 16 and 0.
It writes the word and gain through APB, raises ``en``, and records ``p`` and
``code`` after each falling edge of ``clk_div`` that the modulator takes. It
compares both sequences with a closed form of the MASH1-1 computed in the
test, at word 25.5, at both ends of the range and at six random words with
random gains. It then sums the ratio error of the recorded ``p`` sequence to
get each divider edge error, and checks that the edge error minus the code's
correction at the exact gain stays within 1 + 2\ :sup:`-7` code steps. A
clipping gain and the DTC switched off are checked against the closed form
too. Run it with

.. code-block:: sh

   build/venv/bin/python -m pytest -q tests/test_mash.py

The reset test ``benches/reset.py`` compiles the RTL with a testbench in
Icarus, asserts reset with ``clk_div`` stopped while ``clk_ref`` and ``pclk``
run, and counts output bits that are unknown at seven checkpoints: in reset,
after reset, after ``en``, during two APB reads, with ``clk_div`` running and
after ``en`` falls. It also checks that the sequencer leaves idle on ``en``
and returns to it, and prints ``unknown_outputs = N``. It exits non-zero when
Icarus is missing or a checkpoint is not reached.

The co-simulation smoke deck ``benches/logic/cosim_smoke.sp`` runs the logic
inside ngspice through ``d_cosim`` and prints ``p`` and ``code`` before each
rising edge of ``clk_div``. The unit test runs it and compares the sequences
with the closed form.

Co-simulation
-------------

``benches/logic/spreadclock_cosim.sv`` wraps the logic with one input vector
and one output vector and leaves the register port idle, so the registers
keep their reset values. Set the word, gain and band through the parameters.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits, MSB first
   * - ``digital_in[4:0]``
     - ``clk_div clk_ref rst_n en sign``
   * - ``digital_out[25:0]``
     - ``bias_pd cp_hold cp_preset pfd_guard out_en band[4:0] p[3:0] code[7:0]
       lock lol lor cal_fail``

Build it with Icarus, for example at word 25.5 and g = 78:

.. code-block:: sh

   iverilog -g2012 -s spreadclock_cosim \
     -Pspreadclock_cosim.RESET_FRAC=24\'h800000 \
     -Pspreadclock_cosim.RESET_GAIN=16\'h4E00 \
     -o build/logic/spreadclock_cosim.vvp rtl/*.sv benches/logic/spreadclock_cosim.sv

In the deck, give the clocks and controls an ``adc_bridge`` with one threshold
and 1 ps delays, the logic a ``d_cosim`` model with a 1 ps delay, and the
outputs a ``dac_bridge`` with real edges:

.. code-block:: spice

   ain [clk_div clk_ref rst_n en sign] [d_clk_div d_clk_ref d_rst_n d_en d_sign] in_bridge
   .model in_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
   alogic [d_clk_div d_clk_ref d_rst_n d_en d_sign] [d_bias_pd ... d_cal_fail] logic
   .model logic d_cosim simulation="ivlng" sim_args=["build/logic/spreadclock_cosim.vvp"] delay=1p
   .model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

Note these points:

- A bridge with separate low and high thresholds passes a slow edge through
  the unknown state, and Icarus takes 0 to X and X to 1 as two edges.
- ``d_cosim`` delays its outputs by 1 ns unless ``delay`` is set.
- The path in ``sim_args`` is relative to the directory where ngspice runs.
- The outputs of a ``dac_bridge`` are 0 V at the operating point and take
  their values at the first time step.

Synthesis
---------

The RTL synthesises in Yosys with ``read_slang`` and ``synth -top
spreadclock_ctrl`` without latches. Most of its cells are the 17 by 17 bit
multiplier of the gain product.
