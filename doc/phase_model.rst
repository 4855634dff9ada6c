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
       settles at e = -pump_offset; leakage always flows; ``cp_hold``
       tri-states the pump and ``cp_preset`` ties vtune and C1 to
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
