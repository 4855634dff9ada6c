Event-driven loop model
=======================

The event-driven model in ``python/spreadclock/phase_model.py`` follows the
loop edge by edge in the phase domain. Between two events the pump current
is constant, so the filter and the VCO phase are advanced by their exact
solutions and no time step is taken. The core is compiled by numba. The
logic bench drives it one ``clk_div`` period at a time through
``PhaseLoop``, and ``benches/model_rate.py`` runs it on its own with a fixed
word.

Blocks
------

The model's time error at the PFD is e = t_div - t_ref, with both edges
taken after their DTC, so a late divider edge gives a positive error and an
up pulse.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - DTC pair
     - the reference edge is delayed by ``dtc_table[c]``, the divider edge
       by ``dtc_divider_table[c]``, which defaults to ``dtc_table[255 - c]``;
       a code set at a falling edge of ``clk_div`` applies to the reference
       edges after it and to the next divider edge
   * - PFD
     - tri-state; the first edge sets its flip-flop, the second starts a
       reset pulse of ``reset_delay`` with both currents on, and an edge
       that finds its flip-flop set or resetting is lost (counted in
       ``slips``); while ``pfd_guard`` is high a lone pulse is cut after
       ``watchdog`` until the next edge pair
   * - Pump
     - up Icp (1 + m/2), down Icp (1 - m/2) with m the mismatch; the
       offset shifts the reference edge that the pump sees, so the loop
       settles at e = -pump_offset; ``cp_hold`` and the watchdog's cut
       tri-state the pump, which then passes only its held current
       (leakage), and ``cp_preset`` ties vtune and C1 to
       ``preset_voltage``
   * - Filter
     - R1 in series with C1, C2 in shunt; vtune stays inside
       ``vtune_min`` to ``vtune_max``, where the pump holds it as long as
       it carries the current that R1 draws
   * - VCO
     - f = band_frequency[band] + kvco[band] (vtune - vtune_reference).
       The frequency rises with the band code, as on the VCO, and a
       ``band_frequency`` that does not rise is refused.
   * - Divider
     - counts ``ratio`` VCO periods from its last count; the output rises
       ``divider_delay`` after the count and falls ``high_cycles`` VCO
       periods later
   * - Sampler
     - sign 1 when the reference edge, delayed by its DTC, the trim
       (trim - 64) ``trim_step`` and ``sampler_offset``, is high at the
       divider edge; the reference is taken as high for half its period

For a constant current I into vtune the total charge C1 v1 + C2 v2 grows
as I t, and the voltage across R1 relaxes with tau = R1 C1 C2 / (C1 + C2)
towards I R1 C1 / (C1 + C2). vtune is then a line plus one exponential,
and the VCO's phase its integral in closed form. A divider count is found
by Newton's method on that closed form, and a rail by bisection between
bounds of vtune. The test ``tests/test_phase_model.py`` checks each block
against a known answer and the loop against the linear model.

Use
---

Build ``ModelParameters`` (SI units) or take ``typical_parameters()``,
which holds the tt figures of the project's runs, each with its source
in a comment. Its bands run from 3.0101 GHz (band 0) to 3.3638 GHz
(band 31) at the reference voltage of 0.6 V. Give ``PhaseLoop`` the
rising edges of ``clk_ref`` before the DTC, as a rising array. A stopped
reference is a gap in the array, and a reference that returns off
frequency is a change of its spacing.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
     - Meaning
   * - ``PhaseLoop(parameters, reference_edges)``
     -
     - checks the parameters and the edges
   * - ``start_time(reference_edge, error=0, code=128)``
     - time
     - start time whose first divider edge reaches the PFD ``error`` late
   * - ``start(time, band, vtune, code, trim, cp_hold, cp_preset, pfd_guard)``
     - t_rise, t_fall, sign
     - VCO count at ``time`` with the filter settled at ``vtune``, then the
       first high phase
   * - ``divider_cycle(ratio, code, band, trim, cp_hold, cp_preset, pfd_guard)``
     - t_rise, t_fall, sign
     - call at each falling edge of ``clk_div`` with the logic's outputs
       after it; integrates to the next falling edge
   * - ``vtune``, ``c1_voltage``, ``frequency``, ``time``
     -
     - state at the last falling edge
   * - ``last_error``
     -
     - e of the last divider edge, NaN when no reference edge paired with
       it by the falling edge
   * - ``slips``
     -
     - edges lost by the PFD so far

``fractional_loop(pars, band_frequency, kvco, dtc_table, divider_table,
band, fraction, gain, cycles)`` runs the loop from lock on a fixed 24-bit fraction through
MASH1-1, with the code 128 + gain E[n] rounded by first-order error
feedback, and returns the error and sign of every divider edge. Pass
``parameters.packed()``, the parameters' tables and
``parameters.divider_table()``.

A single ``dtc_table`` read in reverse for the divider path holds only the
odd part of the pair's differential delay about mid-code. Give
``dtc_divider_table`` as well when the pair's two paths are measured, so
that an even part (a bow common to both ends of the code range) reaches the
PFD.

Rate
----

``benches/model_rate.py`` runs the standalone loop for a million reference
cycles five times at 25.536 and prints the median and lowest rate in
reference cycles a second. The aim is at least a million a second.

Closed loop at a corner
-----------------------

The model bench (``signoff sim signoff/baispreadclock.toml model --corner
C``) measures the blocks at corner C and prints ``bandwidth_mhz`` and
``phase_margin_deg`` first. It then runs ``spreadclock_ctrl`` in Icarus
under cocotb, closed around ``PhaseLoop`` through the logic bench's harness,
with parameters taken from its own decks at that corner. The runs are in
``benches/logic/model_bench.py`` and the figures are computed by
``python/spreadclock/closed_loop.py``. The bench fails when the cocotb run
does not complete, when it records nothing or when a record is missing or
garbled.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source at the corner
   * - Icp, pump mismatch
     - up and down currents into the lock voltage (pump deck)
   * - leakage
     - held pump at the lock voltage, each of the four input states, the
       largest taken with its sign (four ``.op`` decks)
   * - R1, C1, C2
     - fit to the filter's impedance (``.ac``)
   * - band table, Kvco
     - the chosen band and its neighbours, each a line through the spread's
       bottom and top (or through its mid-rail point with the chosen band's
       gain where it cannot reach the spread); the other bands on a
       geometric step fitted to their mid-rail frequencies
   * - DTC tables
     - both paths of the pair at every fourth code (``dtc_table`` deck,
       below), the codes between them interpolated
   * - pump offset, sampler offset, trim step, PFD reset delay, divider
       delay
     - not measured at the corner; the typical figures of
       ``typical_parameters()`` are used, and the bench says so

The model's band m is the VCO's band code m; both run faster as the code rises.

The reference runs at 125 MHz from 100 ns with a fixed seed. Each run
starts from reset, raises ``en`` with the DTC and the spread on, and waits
for the lock flag.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - ``lock_time_us``
     - ``en`` to the first rise of the lock flag
   * - ``lor_periods``, ``cp_hold_periods``
     - first missing reference edge to the rise of ``lor`` (or
       ``cp_hold``), in reference periods, the worst of eight stops
   * - ``holdover_pct``
     - largest |f - f_loss| / f_loss over the 100 µs after the first
       missing edge, with f the model's VCO frequency at each falling edge
       of ``clk_div`` and f_loss the last one before the loss, the worst of
       eight stops
   * - ``relock_us``
     - return of the reference to the lock flag, the worst of eight stops
   * - ``triangle_rms_pct``
     - rms deviation of the mean VCO frequency of each divider period from
       a least-squares triangle of period 4096 reference periods, over one
       triangle period from the lock flag, as a share of the spread's depth
       (0.128 f_ref, 16 MHz)

The eight stops are eight runs of the same seed, each stopped at k/8 of the
triangle's period (k = 0 to 7), at least 1024 cycles after the lock flag.
The triangle's phase register is read at the lock flag of a first run, and
the same seed repeats that run up to the stop. The reference stops at k/8
of its period, stays away for 100.5 µs and returns at k/8 of the old grid,
0.3 % fast for even k and 0.3 % slow for odd k.

The runs below are ``signoff sim signoff/baispreadclock.toml model --corner
C`` (schematic). Slow and fast ran on commit b7a1d59, before the logic took
the VCO's band order and before the monitor kept its single flop to lock,
so a band map stood in the bench and some relocks held twice. tt ran again
on commit 7b3fdd2 with both fixes, and gave the same figures within 0.04 µs
of lock time and 0.02 µs of relock (lock 54.203 µs, relock 2.690 µs, the
rest unchanged), with no second hold. Every closed-loop row was met at the
three corners. The closed-loop part added about 140 s of CPU a corner (80 to
91 s of cocotb, 41 to 53 s of the DTC deck and 8 s of the four leakage
decks).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``bandwidth_mhz``
     - 1.6541
     - 1.4032
     - 1.7737
   * - ``phase_margin_deg``
     - 58.647
     - 57.982
     - 57.763
   * - Icp (µA), up / down
     - 301.5 / 302.3
     - 257.4 / 257.6
     - 357.1 / 358.2
   * - held pump leakage at lock (nA)
     - 0.259
     - 0.478
     - 0.078
   * - fitted band step
     - 0.380 %
     - 0.419 %
     - 0.300 %
   * - DTC pair step (ps a code)
     - 6.024
     - 9.426
     - 3.655
   * - ``lock_time_us``
     - 54.243
     - 54.171
     - 54.411
   * - ``cp_hold_periods``
     - 0.337
     - 0.344
     - 0.344
   * - ``lor_periods``
     - 1.332
     - 1.337
     - 1.331
   * - ``holdover_pct``
     - 0.267
     - 0.215
     - 0.340
   * - ``relock_us``
     - 2.674
     - 3.702
     - 2.843
   * - ``triangle_rms_pct``
     - 0.152
     - 0.175
     - 0.128
   * - wall time, CPU (s)
     - 511, 556
     - 427, 463
     - 612, 661

The worst holdover deviation comes at the first falling edge of ``clk_div``
after the missing edge, 2.5 ns after it. The divider edge that finds no
reference starts a down pulse, which the PFD watchdog cuts after 1 ns, and
its charge lands on C2 before it spreads into C1. From 1 µs after the loss
to the end of the 100 µs the frequency stays within 0.035 % (tt), 0.035 %
(slow) and 0.038 % (fast) of its value at the loss. On commit b7a1d59, in
1 of the 8 stops at tt, 5 at slow and 3 at fast, ``lor`` and ``cp_hold``
rose again 0.3 to 1.5 µs after the return and before the lock flag, and
the bench prints such stops. The triangle's stops
came at phases 0, 512, 1024, 1537, 2049, 2561, 3073 and 3585 of 4096 at
each corner.

The planted fault ``tests/faults/pump_hold_unwired.patch`` draws the hold
gates of the pump's down switch driver on the supply, so the held pump
still passes ``dn``. In a patched copy the held pump read 127 µA in its
``down`` state at tt, and the holdover row read 1.30 % against 0.5 %, with
the other closed-loop rows met (``signoff sim`` of the model bench at tt on
commit 423f620, schematic). CI plants it on a copy and expects the
holdover row to fail.

Fractional spur sweep
---------------------

The model bench measures the fractional spur with the logic in the loop,
the spread off and both calibration loops running, at the DTC pair's own
delays at the corner.

Pair table
~~~~~~~~~~

The ``dtc_table`` deck drives ``dtc_pair`` as the ``dtc`` bench does: kit
buffers on both inputs, the code lines through kit inverters that change
0.5 ns after the inputs fall, and each output loaded by two NAND inputs. It
holds one code for each 8 ns period after a lead-in period, at every fourth
code from 36 to 220 and at 0 and 255, and reads the first output edge of
each path in each period. The 256-code tables are built by linear
interpolation between the measured codes, and the delay common to both
paths is taken out. The reference path's delay at code c becomes
``dtc_table[c]`` and the divider path's ``dtc_divider_table[c]``, so the
model carries the pair's real differential delay with its even part. The
loop uses the codes 128 ± (g + 1), which lie inside the measured span for a
gain of up to 91 codes a VCO period, and the sweep fails when a word uses a
code outside it. Every closed-loop run of the bench uses these tables.

Sweep
~~~~~

The ``fractional_sweep`` case reaches every word as you would in use, with
the loop disabled while ``FRAC`` is written. For each word the bench lowers
``en`` and reads ``STATUS`` until the sequencer state is idle and the
running bit is clear, which shows that the disable sequence has finished.
It then writes ``FRAC`` (low half first), writes ``CTRL`` with ``dtc_en``
alone and raises ``en``. The logic runs its whole automatic sequence at the
new word: start timer, band search, lock count and the three gears of the
gain LMS. There is no ramp-in, so the lock flag rises after the gears,
about 46 µs after ``en``. With the spread off the modulator runs the
``FRAC`` word less the triangle's half depth (1024 × 1049), so the bench
writes the fraction plus that offset.

The first word is the spread's bottom, 25.472, which is the lowest word of
every sweep. 160 cycles after its lock the bench reads the calibrated gain
from ``GAIN``. With G the whole part of that gain, the words are:

* the spread's bottom, centre and top (25.472, 25.536 and 25.6);
* 25.501 and 25.504, whose even harmonics fall in band at 250 kHz and
  1 MHz;
* 25 + (k + 0.003)/G and 25 + (k + 0.008)/G for every k with k/G inside
  the range, where plain rounding of the code would put a tone at about
  375 kHz and 1 MHz.

The words are taken in rising order, each from its own disable. The gain
and the trim start from their presets at each enable and are calibrated
again. The sweep fails on a word that does not lock within 150 µs of
``en``, on a stage other than running after the lock, and, from the lock to
the end of the record, on a rise of ``lol``, ``lor`` or ``cp_hold``, a fall
of ``lock`` or a PFD slip. It also fails on a word whose ratios over the
record count more than 4 VCO periods off the written word.

At each word the bench waits 1024 cycles after the lock and then records
8192 divider periods. The VCO phase at divider rising edge k is

   phi[k] = 2 pi (sum of the ratios up to edge k - f_c t[k])

with f_c the word times 125 MHz. The mean and a linear trend against k
are removed. ``closed_loop.largest_phase_tone`` then measures the largest
tone of phi with a Blackman-Harris window over the band that the record
resolves (8 bins above zero to 8 bins below 62.5 MHz, 122 kHz to 62.4
MHz). Every bin and each of the word's fractional harmonics is a
candidate, and the largest is refined within a bin either side. A tone of
phase amplitude phi is 20 log10(phi/2) dBc. ``frac_spur_dbc`` is the worst
over the words, printed with ``frac_spur_word`` and ``frac_spur_tone_mhz``.
The records stay in the run folder (``closed_loop/model_records.json``).

Results
~~~~~~~

The runs are ``signoff sim signoff/baispreadclock.toml model --corner C``
(schematic) at commit 10b7dbe, with each word reached from a disabled loop.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - DTC pair step at mid-code (ps a code)
     - 6.013
     - 9.393
     - 3.647
   * - INL about a line, even part, over the 256 interpolated codes (ps
       peak)
     - 5.10, 0.61
     - 8.98, 0.58
     - 2.78, 0.31
   * - calibrated gain at the first lock (codes a VCO period)
     - 52.602
     - 33.820
     - 86.430
   * - words, codes used
     - 19, 75 to 180
     - 13, 94 to 162
     - 27, 42 to 215
   * - ``frac_spur_dbc``
     - not quoted
     - not quoted
     - not quoted
   * - word, tone
     - 25.504, 0.9952 MHz
     - 25.504, 0.9985 MHz
     - 25.504, 1.0001 MHz
   * - ``dtc_table`` deck CPU (s)
     - 106.6
     - 82.5
     - 117.1
   * - ``fractional_sweep`` CPU (s)
     - 142.3
     - 91.2
     - 159.8

The bench reads the pair every fourth code and interpolates, which hides
the steps of the two lowest code bits, so its spur figures are optimistic
and are not quoted. The worst word is 25.504 at every corner, and its
largest tone is the second harmonic of the quantization error at 1 MHz, made by the pair's
INL. 25.501 follows within 1.1 dB, with its tone at 250 kHz at slow and
fast and at 500 kHz at tt.
At the words near the rounding points the tone at the rounding offset
(0.003 or 0.008 of 125 MHz) reads -79.1 dBc or lower at tt, -76.2 dBc or
lower at slow and -80.4 dBc or lower at fast, so the first-order error
feedback keeps the rounding tone far below the row. Every word locked 45.7
to 46.4 µs after ``en`` and held lock with no PFD slip to the end of its
record. The gain that each enable calibrated stayed within 1.1 % of the
first lock's and the trim within one code. Tones closer to the carrier than
122 kHz are not resolved by the 8192-period record and are not measured.

A word costs about 15,000 reference cycles (the lock, 1024 settling cycles
and the record), so the sweep took 6 to 7.5 s of CPU a word and 91 to
160 s a corner. The walk that it replaces, which wrote ``FRAC`` with
``en`` high, took 69 to 128 s. The
``dtc_table`` deck ran 69 to 93 s a corner on a quieter machine before, and
the CPU figures above were read with other runs loading the machine. The
other figures of the bench did not change with the sweep (tt 54.203 µs,
1.332 periods, 0.2671 %, 2.674 µs, 0.152 %, 1.6541 MHz, 58.647°; slow
54.123, 1.337, 0.2149, 3.646, 0.176, 1.4032, 57.982; fast 53.979, 1.337,
0.318, 2.426, 0.137, 1.7737, 57.763 for ``lock_time_us``, ``lor_periods``,
``holdover_pct``, ``relock_us``, ``triangle_rms_pct``, ``bandwidth_mhz`` and
``phase_margin_deg``). Against the CI figures in the README only relock at
fast moved, from 2.32 to 2.43 µs, because the closed-loop runs take the
pair's measured tables in place of a linear one.

The present sweep at ``typical_parameters()``, outside the bench, read
-73.4 dBc at 25.6 (2.06 MHz) as its worst. At a word this close to 3/5 the
first residue repeats every five cycles with an offset d that the
modulator's history leaves, so the pattern of the second residue drifts at
d times the reference frequency and puts a tone wherever d sets it. Each
enable now starts the modulator from its reset, which sets d as in use.
The chain was also checked once with the earlier walk at
``typical_parameters()``. With a quadratic bow of 10 ps at mid-code on the
divider path (zero at E = ±1), 25.501 read -52.9 dBc at 246 kHz, against
-53.5 dBc from the linear loop and the cleared modulator of
``spur.fractional_spur_dbc``. That check was not repeated with the present
sweep.

Agreement with the transistors
------------------------------

The loop bench compares the model with its own settling run at each corner
and prints ``step_error_pct``. The settling run has the detector (DTC pair,
PFD, pump, filter and sampler) on transistors, a behavioural oscillator and
divider fitted at the corner and the logic in co-simulation. It starts with
the divider 320 ps late and the word stepping from 25.6 to 25.568 at the
release. After it, the bench runs ``PhaseLoop`` from the same start with
the same word step and takes the PFD error of every cycle from the release
in both. The figure is the largest difference between the two responses,
cycle by cycle, as a percentage of the transistor response's peak. It comes
from the model and the schematic. The comparison is
``python/spreadclock/agreement.py`` and its tests are
``tests/test_agreement.py``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - Icp, pump mismatch
     - up and down currents into the start voltage, measured at the corner
       (``pump_filter`` deck)
   * - R1, C1, C2
     - fit to the filter's admittance at 10 kHz and 30 MHz, measured at
       the corner (``pump_filter`` deck)
   * - band frequency, Kvco
     - the line through the fitted band's tuning curve at 25.568 and 25.6,
       which the behavioural oscillator follows (piecewise linear through
       the three settled points); it is the local slope where both words
       lie on one segment
   * - DTC table
     - piecewise linear through the pair's skew at codes 32, 80, 128, 176
       and 224 and along the end segments beyond them, all of it on the
       reference path and none on the divider path, so that the skew's even
       part reaches the PFD (``dtc_gain`` deck at the corner)
   * - divider delay, high time
     - mean of the divider deck's fitted delays of ratios 24 to 27, and its
       high time, at the corner
   * - start
     - the settling run's start voltage on both filter capacitors, and the
       first divider edge placed by ``start_time`` so that the first PFD
       error equals the transistor run's
   * - ratio and code of each cycle
     - read from the settling run's ``p`` and ``code`` traces
   * - pump offset, PFD reset delay, sampler offset, trim step, leakage
     - typical figures of ``typical_parameters()``, not measured by the
       loop bench

Each cycle's ratio and code are read just before the earlier of its two
PFD edges. That ratio was set at the falling edge of ``clk_div`` before the
divider edge and set the period that ends there (``RATIO_LEAD`` = 0). The
pair's code latches are transparent only while their own input is low, so
both edges of the cycle passed the pair with the code set at that same
falling edge. The model receives them in ``divider_cycle`` at that falling
edge. At tt the difference between the two responses then moves by 2.1 ps
rms from cycle to cycle. With the ratios or the codes one cycle early or
late it moves by 385 to 389 ps, and the figure is 158 to 176 %.

To compute the figure again from a loop bench's run folder of one corner,
run ``benches/loop_agreement.py FOLDER``. It reads the folder's
``characterisation.json``, ``header.spice``, ``pump_filter/pump_filter.log``
and ``settling/settling.txt``, and fails if any is missing or garbled.

The first version of the bench split the skew half and half between the
two paths, read in reverse for the divider path, which kept only the
skew's odd part about mid-code. CI9, a clean CI run of commit 4cfe793,
printed 9.58, 14.17 and 6.69 % with it. The bench now puts the whole skew
on the reference path through the model's divider-path table. The table
gives the figure computed from CI9's recorded run folders by
``benches/loop_agreement.py`` on commit 70fd7c6, from the model and the
schematic. At tt the bench itself (``signoff sim
signoff/baispreadclock.toml loop --corner tt`` on commit ac3b07f, which
holds the same code) printed 10.1131 %, with every other loop figure as in
CI9. CI10, a clean CI run of commit 035bed4, printed 10.11, 16.22 and
8.49 % at tt, slow and fast. The specification allows 20 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``step_error_pct``
     - 10.11
     - 16.22
     - 8.49
   * - transistor response's peak (ps)
     - 324.4
     - 326.4
     - 317.9
   * - largest difference (ps), at cycle
     - 32.8, 24
     - 52.9, 26
     - 27.0, 17
   * - cycles compared
     - 142
     - 162
     - 130
   * - Kvco of the model's line (MHz/V)
     - 86.4
     - 89.3
     - 85.0

The largest differences come as the response swings through its negative
peak, 17 to 30 cycles after the release. The figures in the rest of this
paragraph, and the alignment check above, come from CI8's runs (commit
6cc3f10) with the skew's odd part only, on commit 0836fc8. There the transistor response
overshoots further than the model's (at tt -172.2 ps against -153.7 ps at
cycle 30). At the end of the runs the transistor errors hold -12 to -16 ps
at tt and slow and about -4 ps at fast, while the model settles towards
+6.9 ps, the typical pump offset. With the model's pump offset set to
each run's own mean over its last 16 cycles the figures were 11.40, 18.98
and 4.02 %, so the settled offset does not set the figure. In the settling
run, vtune rises by 5.6 to 6.9 mV while the pump is held before the
release. Shared over C1 and C2 as a start voltage of the model, this moved
the figures by 0.3 to 0.4 % only, so the model keeps the run's start
voltage.
