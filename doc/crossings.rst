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
   * - fast_hot
     - ff
     - 1.14 V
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

Results
-------

The figures below come from ``signoff sim
crossings/baispreadclock_crossings.toml bias pfd bbpd pump --corner
slow_cold,fast_hot,typical_wcs,typical_bcs --samples 0 -j 1``, on the
schematic. The run was stopped while the ``bbpd`` bench was still running, to
free the machine for the loop runs, so the sampler has no figure here. The pump
rows with ``at`` ran at -40 and 125 °C at each crossing, and the table gives the
worst of the two.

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

Every row in the table is met. The bias current is 30.7 µA at slow_cold and
79.3 µA at fast_hot, against 50 µA at tt, because a constant-gm reference
follows 1/(µR²).

The divider was checked at two crossings during its design, with one-step
copies of the ``divider`` deck on the schematic. At fast_hot (ff, 1.14 V,
125 °C) ratio 25 counts 23 at 3.0 GHz. At slow_cold (ss, 1.14 V, -40 °C) the
chain gives no output at 3.4 GHz, because the divider buffer's swing is too
small with the bias at 61 % of its typical current. Both stand in
``signoff/pending``.

Not run at the crossings: ``vco``, ``divider`` (the whole sweep), ``dtc``,
``pfdcp``, ``bbpd`` and ``outpath``. They are listed in ``signoff/pending``.
