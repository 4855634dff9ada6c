Logic bench
===========

The logic bench runs ``spreadclock_ctrl`` in Icarus under cocotb, closed
around the event-driven phase model (``PhaseLoop``) at its typical
parameters. You run it with ``signoff sim signoff/baispreadclock.toml logic
--corner tt`` or ``build/venv/bin/python benches/logic.py``. It prints one
line per case, then ``failures`` (failed checks) and ``cases``. A case fails
by its own checks, and an exception inside a case is recorded as a failed
check of that case. The bench itself fails when the cocotb run does not
complete, when it records no case or when its results file is missing or
garbled.

Drivers
-------

Each case builds the rising edges of ``clk_ref`` in advance, with its stops,
returns, frequency offsets and dropped edges. The same array goes to
``PhaseLoop`` and onto ``clk_ref``. A clock stopped in the high half of its
period is held high.

``clk_div`` is absent while ``bias_pd`` is high. For 1 µs after ``bias_pd``
falls the bench toggles ``clk_div`` with seeded random widths, and then starts
the model's VCO in the band that the logic drives, with vtune at the preset
voltage, at the case's phase of the reference grid. At each falling edge of
``clk_div`` the bench reads the logic's outputs (ratio 16 + ``p``, ``code``,
``band``, ``trim``, ``cp_hold``, ``cp_preset``, ``pfd_guard``) and calls
``PhaseLoop.divider_cycle``, which gives the next rising and falling edges
and the sampler's decision. ``sign`` is set 1.6 ns after each rising edge.
``pclk`` runs at 100 MHz, and the bench reads the status register every
0.5 µs for the sequence's stage. Every seed is fixed.

Cases
-----

Phases, offsets and seeds are set by rule. The VCO factor scales the model's
band table so that band 16 runs at that factor of the target (25.536 times
f_ref) with vtune at the preset voltage. The target fraction places the
target that fraction of a band step above band 16, toward band 17. The band
table rises with the band code, as the VCO does, so a band found slow must
be followed by a higher code and a band found fast by a lower one.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Checks
   * - ``lock_with_spread``
     - start with the spread on, one triangle period after the lock flag
     - lock flag within 150 µs; span of the 256-cycle mean word within 0.0128
       of 0.112 (0.128 less one window's slope); top within 0.0128 of 25.6;
       no ``cal_fail``, ``lol`` or ``lor``
   * - ``calibration_cannot_succeed``
     - ``sign`` held at 1, then at 0
     - ``cal_fail`` rises
   * - ``band_search_vco_F``
     - F = 0.94, 0.97, 0.995, 1.005, 1.03, 1.06
     - at least five bands measured; each decision moves toward the target
       unless the band lies within one count of its window (1/256, or 1/1024
       in the refinement); the final band is the nearest within 1/1024
   * - ``band_search_target_X``
     - X = 0.1, 0.5, 0.9 of a band step
     - as above
   * - ``starts_vco_F``
     - F = 0.99, 1.01, 0.94, 1.06, sixteen starts at k/16 of a reference
       period
     - ``lor`` stays low until ``pfd_guard`` arms at lock; lock reached
   * - ``reference_stop_and_return``
     - sixteen stops in lock 22 µs apart, at (k mod 8)/8 of a period, held
       1 µs, returned at k/16 of the old grid, +0.3 % for even k and -0.3 %
       for odd k
     - ``cp_hold`` and ``lor`` within 2 periods of the first missing edge;
       lock flag again within 20 µs of the return; no second ``lor``; no
       ``lol`` after the relock
   * - ``start_without_divider_clock``
     - irregular edges of 0.05 to 2 ns
     - no ``clk_div`` edge before ``bias_pd`` falls; lock flag
   * - ``forced_slip``
     - one reference edge dropped in lock
     - ``lol`` within 4 periods; no ``lor``
   * - ``disable_locked``
     - ``en`` falls in lock
     - ``out_en`` falls within 1 µs, ``bias_pd`` rises within 2 µs and at
       least one period after ``out_en``
   * - ``disable_without_reference``
     - reference stopped in lock, ``en`` falls 2 µs later; then a start with
       the reference gone
     - as above; status shows ``lor``; the missing-reference bit is clear
       while the reference runs and set 10 µs after ``en``
   * - ``offset_between_zeros``
     - the pump's zero 15 ps from the sampler's
     - gain register within 1 % of the gain that cancels E[n] through the
       pair at the measured VCO frequency; sign mean within 0.05 of 0.5 over
       the last 1024 cycles of calibration
   * - ``stop_during_calibration``
     - reference stopped for 1 µs half way through calibration (found by a
       run without the stop)
     - trim within one code and gain within one step of the gear in use of
       their values at the stop, 256 cycles after the pump is released
   * - ``trim_beyond_range``
     - the sampler's zero 1.5 times the trim's reach from the pump's
     - ``cal_fail`` rises with the trim at a rail

Results
-------

The run below is ``signoff sim signoff/baispreadclock.toml logic --corner
tt`` on commit cd9ba63, with the model's typical parameters, its bands
rising with the band code, and the monitor deciding from its single flop in
lock only. It took 192 s of CPU in one process, ran 23 cases and counted no
failed check.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ``lock_with_spread``
     - lock flag 54.33 µs after ``en``; span 0.1172, top 25.5938
   * - ``calibration_cannot_succeed``
     - ``cal_fail`` 35.8 µs after ``en`` at either level
   * - ``band_search_*``
     - every judged decision right; final band the nearest in all nine,
       within 1/1024 at 0.97 (band 25 at +0.180 % against band 24 at
       -0.179 %) and at the target fraction 0.5; at 0.94 band 31 still runs
       0.81 % slow, and at 1.06 band 0 runs 0.09 % fast
   * - ``starts_vco_*``
     - no ``lor`` in 64 starts; lock 22.9 to 31.9 µs after ``en``
   * - ``reference_stop_and_return``
     - ``cp_hold`` 0.28 to 0.35 and ``lor`` 1.29 to 1.34 periods after the
       first missing edge; relock 2.12 to 3.20 µs after the return; no second
       ``lor``, no ``lol`` after the relock
   * - ``start_without_divider_clock``
     - lock flag 54.33 µs after ``en``
   * - ``forced_slip``
     - ``lol`` 2.35 periods after the dropped edge, no ``lor``
   * - ``disable_locked``
     - ``out_en`` 20 ns after ``en`` falls, ``bias_pd`` 32 ns after ``out_en``
   * - ``disable_without_reference``
     - ``out_en`` 22.7 ns, ``bias_pd`` 63.9 ns after ``out_en``; status 0x1f74
       after the disable, 0x0060 10 µs after a start without reference
   * - ``offset_between_zeros``
     - gain 13409 against 13434 (-0.19 %); sign mean 0.498; trim 64 to 91
   * - ``stop_during_calibration``
     - trim 76 and gain 13456 at the stop and after the relock
   * - ``trim_beyond_range``
     - ``cal_fail`` 35.8 µs after ``en`` with the trim at 127

With the reversed LMS sign of ``tests/faults/logic_lms_sign.patch`` applied
to a copy of commit cd9ba63, ``build/venv/bin/python benches/logic.py``
counts 3 failed checks instead of none. ``cal_fail`` rises in
``lock_with_spread`` and ``offset_between_zeros``, and the gain reaches
32512 against 13434.
