Crossings
=========

The corners of CI put slow transistors with the hot end and fast transistors
with the cold end. The crossings put them the other way round, and set
typical transistors against slow and fast passives. They are defined in
``crossings/baispreadclock_crossings.toml`` and run by ``make crossings``,
outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - Coil Q
   * - slow_cold
     - ss
     - 1.14 V
     - -40 °C
     - wcs
     - 13
   * - slow_cold_high
     - ss
     - 1.26 V
     - -40 °C
     - wcs
     - 13
   * - slow_hot
     - ss
     - 1.14 V
     - 125 °C
     - wcs
     - 7.5
   * - slow_hot_high
     - ss
     - 1.26 V
     - 125 °C
     - wcs
     - 7.5
   * - fast_cold_low
     - ff
     - 1.14 V
     - -40 °C
     - bcs
     - 13
   * - fast_cold
     - ff
     - 1.26 V
     - -40 °C
     - bcs
     - 13
   * - fast_hot
     - ff
     - 1.14 V
     - 125 °C
     - bcs
     - 7.5
   * - fast_hot_high
     - ff
     - 1.26 V
     - 125 °C
     - bcs
     - 7.5
   * - typical_wcs
     - tt
     - 1.2 V
     - 27 °C
     - wcs
     - 10
   * - typical_bcs
     - tt
     - 1.2 V
     - 27 °C
     - bcs
     - 10

Every combination of ss and ff with 1.14 and 1.26 V and -40 and 125 °C is
listed, with the passives of the same process and the coil's Q of the
temperature. slow_hot and fast_cold are the same points as the slow and fast
corners of CI. slow_cold and fast_hot are also CI rows of the ``divider`` and
``outpath`` benches (``corners = ["slow"]`` with ``at = {temp = [-40],
coil_q = 13}``, and ``corners = ["fast"]`` with ``at = {temp = [125], vdd =
1.14, coil_q = 7.5}``).

Results
-------

Divider and output path with the V/R bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from runs on the schematic on 2026-12-21, after the CML
stages moved to the V/R bias and the converter to a current-mode input stage
(commit 36ee4b6). The CI corners and the two CI crossings ran in one command:

.. code-block:: sh

   signoff sim crossings/baispreadclock_crossings.toml divider outpath \
     --corner slow,slow_cold,tt,fast,fast_hot --samples 0 -j 3

The other crossings ran in two further commands, the ``outpath`` bench at
six crossings and the ``divider`` bench at two:

.. code-block:: sh

   signoff sim crossings/baispreadclock_crossings.toml outpath \
     --corner slow_cold_high,slow_hot_high,fast_cold_low,fast_hot_high,typical_wcs,typical_bcs \
     --samples 0 -j 2
   signoff sim crossings/baispreadclock_crossings.toml divider \
     --corner fast_cold_low,slow_cold_high --samples 0 -j 1

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
   * - divider_fmax (GHz)
     - at least 3.4
     - 3.4
     - 3.4
     - 3.4
     - 3.4
     - 3.4
   * - divider_delay_pp (ps)
     - at most 2
     - 1.41
     - **2.71**
     - 1.36
     - **2.33**
     - 0.84
   * - divider_retime_margin (ps)
     - at least 30
     - 121.0
     - 70.7
     - 112.3
     - 60.2
     - 93.6
   * - output_phase (ps)
     - at least 125
     - 149.6
     - 141.3
     - 147.1
     - 139.1
     - 140.0
   * - converter_swing (V)
     - at least 1.0
     - 1.293
     - 1.177
     - 1.364
     - 1.224
     - 1.208

The ``outpath`` bench's duty cycle without mismatch is 51.6, 53.9, 51.8,
49.1 and 54.5 % at tt, slow, fast, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold_high
     - slow_hot_high
     - fast_cold_low
     - fast_hot_high
     - typical_wcs
     - typical_bcs
   * - output_phase (ps)
     - at least 125
     - 154.3
     - 147.4
     - 145.3
     - 143.4
     - 153.0
     - 145.6
   * - converter_swing (V)
     - at least 1.0
     - 1.379
     - 1.338
     - 1.243
     - 1.335
     - 1.293
     - 1.294
   * - divider_fmax (GHz)
     - at least 3.4
     - 3.4
     - not run
     - 3.4
     - not run
     - not run
     - not run
   * - divider_delay_pp (ps)
     - at most 2
     - 1.32
     - not run
     - 1.84
     - not run
     - not run
     - not run
   * - divider_retime_margin (ps)
     - at least 30
     - 130.8
     - not run
     - 115.1
     - not run
     - not run
     - not run

The duty cycle without mismatch is 50.8, 53.4, 52.1, 53.8, 51.6 and 51.7 % in
the same order. The divider's figures at both crossings come from the
command's own post.

The divider's delay change over the ratios misses at slow and slow_cold.
Both misses come from the 3.0 GHz step (1.93 ps at 3.1 GHz and less above
at slow), where the retimed edge lands late in the VCO period. The cause is
not traced.

Not run
~~~~~~~

The ``divider`` bench was not run at slow_hot_high, fast_hot_high,
typical_wcs and typical_bcs, for lack of time (12 to 15 minutes a run with
three runs side by side). slow_hot and fast_cold were not run under those names, because they
are the slow and fast corners above. The other block benches were not rerun
at any crossing after this change, and their figures below come from the
earlier commit.


At commit 9e1a69f every block bench ran at the four crossings then
defined, on the schematic. Bold figures miss their limit, and "none" marks a run whose bench printed no figure
for the row, which counts as a miss.

Block benches at the earlier commit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from two runs on the schematic at commit 9e1a69f,
before the V/R bias and the present converter. Their divider and output path
rows are replaced by the section above:

.. code-block:: sh

   signoff sim crossings/baispreadclock_crossings.toml vco divider dtc bbpd outpath \
     --corner slow_cold,fast_hot,typical_wcs,typical_bcs --samples 0 -j 2
   signoff sim crossings/baispreadclock_crossings.toml pfdcp \
     --corner slow_cold,fast_hot,typical_wcs,typical_bcs --samples 0 -j 2

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot
     - typical_wcs
     - typical_bcs
   * - vco_low (GHz)
     - at most 3.15
     - 2.932
     - 3.021
     - 2.900
     - 3.077
   * - vco_high (GHz)
     - at least 3.23
     - 3.352
     - 3.379
     - 3.308
     - 3.458
   * - vco_overlap (MHz)
     - at least 16
     - 27.8
     - 31.3
     - 30.7
     - 34.8
   * - vco_tail_headroom (V)
     - at least 0.25
     - 0.272
     - 0.327
     - 0.373
     - 0.314
   * - vco_amplitude (V)
     - at least 0.5
     - 0.759
     - 0.761
     - 0.730
     - 0.848
   * - vco_pushing (MHz/V)
     - ±25
     - **-113.0**
     - **-172.3**
     - **-133.8**
     - **-157.7**
   * - divider_fmax (GHz)
     - at least 3.4
     - **0**
     - 3.4
     - 3.4
     - 3.4
   * - divider_delay_pp (ps)
     - at most 2
     - **none**
     - 0.50
     - 1.33
     - 0.41
   * - divider_retime_margin (ps)
     - at least 30
     - **none**
     - 101.5
     - 122.2
     - 105.7
   * - dtc_range (ps)
     - at least 700
     - 2559
     - 1110
     - 1703
     - 1394
   * - dtc_extra_edges
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - sampler_offset (ps)
     - ±5
     - 0.25
     - 0.25
     - -0.25
     - -0.25
   * - output_phase (ps)
     - at least 125
     - **none**
     - 143.0
     - 154.1
     - 147.5
   * - pfd_linearity (%)
     - at most 1
     - 0.48
     - **1.24**
     - 0.87
     - 0.70
   * - pump_offset (ps)
     - ±5
     - -1.86
     - -3.97
     - -2.08
     - -3.18
   * - pump_gate_width (ps)
     - at most 1
     - **1.57**
     - **4.27**
     - **1.15**
     - **1.73**

The sampler's offset is resolved to half of the bench's 0.5 ps step.

Misses
~~~~~~

The divider and output path misses at slow_cold below belong to commit
9e1a69f and are mended by the V/R bias and the present converter.

The divider fails at slow_cold from the first step of its sweep. At 3.0 GHz
its five periods span 135 input cycles instead of 126 (counts 26, 32, 26, 28
and 23 against 24, 24, 25, 26 and 27). The bias gives 61 % of its typical
current there, and the divider buffer's differential peak falls to 0.24 V
(0.36 V at typical_wcs). The first CML cell then puts out only 0.24 V peak
(0.63 V at typical_wcs), and the converter behind it (``clk1``) falls only to
0.25 to 0.34 V in most cycles, so it drops 3 of its 80 edges in the run. The
delay and retimer rows have no figure at slow_cold because the bench reports
them only when every step divides. At fast_hot the divider divides from 3.0 to
3.4 GHz, so the miss that the earlier retimer had there (ratio 25 counting 23
at 3.0 GHz) is gone.

The output path gives no output at slow_cold. The tank oscillates at 0.94 V
peak and the output buffer gives 0.41 V differential peak (0.55 V at
typical_wcs), but the output converter (``xout.clk``) moves only between 0.60
and 1.05 V at 3.2 GHz, so the gate and driver never switch and the post finds
fewer than three output crossings. The buffer and converter figures come from
a copy of the ``outpath`` deck that adds only measures of the buffer output and
the converter output, run at slow_cold and typical_wcs. The converter's input
pair has a resistor tail, so its current falls with the slow thresholds in the
cold and the wcs resistors, which is the likely cause but was not probed
further. The same converter sits behind the divider's first cell, where it
falls only to 0.25 to 0.34 V at slow_cold, so it is weak in both paths at slow
transistors, -40 °C and 1.14 V.

The pushing row misses at every crossing, as it does at the corners of CI,
because the varactor segments' supply taps and the bias current follow the
supply.

At fast_hot each pump pulse starts with about 400 µA in its first 100 ps and
settles to 275 to 285 µA, so short pulses carry more charge per picosecond
than long ones. The gain within ±60 ps is 11 % above the full-scale fit, and
the worst residual is +12.4 ps at +50 ps (-10.1 ps at +1 ns), which gives the
1.24 %. The same surge is smaller at the other crossings (3 to 7 % gain near
zero). The charge held on the switch source nodes (``nu`` and ``nd``) is the
likely source, but this was not confirmed by a separate run.

The pump's gate pulses miss at every crossing. At fast_hot both gate drivers
delay the leading edge about 4 ps more than the trailing edge (135.4 against
131.7 ps for up, 102.9 against 98.9 ps for dn), and this loss is the same for
every pulse width from 240 ps to 1.24 ns. At typical_wcs the gate pulse is
0.8 ps longer than the PFD pulse instead.

Figures without a row
~~~~~~~~~~~~~~~~~~~~~

The ``dtc`` bench's spur without mismatch is -48.5, -49.6, -51.3 and
-50.5 dBc at the four crossings. The ``outpath`` bench's duty cycle without
mismatch is 53.26 % at fast_hot, already above the 53 % of the duty row
before any mismatch, and 51.13 and 51.03 % at typical_wcs and typical_bcs.
The DTC pair's step is 10.0 ps at slow_cold and 4.4 ps at fast_hot, so one
VCO period at 3.2 GHz spans 31 codes at slow_cold and 72 codes at fast_hot.

Bias, PFD and pump
~~~~~~~~~~~~~~~~~~

These figures come from an earlier run on the schematic, ``signoff sim
crossings/baispreadclock_crossings.toml bias pfd bbpd pump --corner
slow_cold,fast_hot,typical_wcs,typical_bcs --samples 0 -j 1``. It was stopped
while the ``bbpd`` bench was running, and the sampler's figures above come from
the later run. The pump rows with ``at`` ran at -40 and 125 °C at each
crossing, and the table gives the worst of the two.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot
     - typical_wcs
     - typical_bcs
   * - bias_startup (ns)
     - at most 1000
     - 96.7
     - 108.5
     - 71.8
     - 33.9
   * - pfd_watchdog_disarmed
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pump_icp_r1 (%)
     - ±7
     - -5.31
     - -5.22
     - -0.17
     - -0.24
   * - pump_mismatch (%)
     - at most 1
     - 0.087
     - 0.061
     - 0.048
     - 0.067
   * - pump_leakage at 125 °C (nA)
     - at most 40
     - 1.06
     - 17.7
     - 6.37
     - 6.36
   * - pump_watchdog_step (V)
     - at most 0.15
     - 0.129
     - 0.116
     - 0.111
     - 0.130

Every row in this table is met. The bias current is 30.7 µA at slow_cold and
79.3 µA at fast_hot, against 50 µA at tt, because a constant-gm reference
follows 1/(µR²).

Benches not run
---------------

The ``loop`` and ``model`` benches are whole-loop benches, not block benches,
and were not run at the crossings. The ``reset`` bench has no corners. The
mismatch rows dtc_spur_mismatch and duty do not run with ``--samples 0`` and
were not run at the crossings.
