Settling cases
==============

The loop bench's settling run starts with the divider 320 ps late and the
fractional word stepping from 25.6 to 25.568, so that the slow tails of the
two steps add. The cases below start from the other sign and from the other
end of the spread. They are defined in ``settling/baispreadclock_settling.toml``
with their starts in ``tests/cases`` and run by ``make settling-cases`` at
tt, outside CI. Each runs the loop bench's characterisation and its
settling run alone (transistor detector, behavioural oscillator and divider
fitted at the corner, schematic). The same configuration holds the sign-off
case alone (``settling_signoff``), for a corner that the loop bench had no
time for.

A run stops at the first 16-cycle window within 30 ps whose least-squares
line moves by less than 3 ps, or at its cap of six times the slowest
closed-loop pole of the fitted loop. The linear column gives the cycle at
which the fitted linear loop holds the same case.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Tails
     - Cap (pole)
     - Linear
     - Cycles run
     - Last 16 cycles
     - Drift
     - Mean
     - CPU
     - Verdict
   * - Sign-off: +320 ps, 25.6 to 25.568
     - tt
     - add
     - 150 (199.2 ns)
     - 156
     - 150
     - 15.4 ps
     - +4.46 ps
     - -11.9 ps
     - 2016 s
     - fails lock_hold_drift
   * - Other word: -320 ps, 25.472 to 25.504
     - tt
     - add
     - 158 (210.5 ns)
     - 155
     - 158
     - 10.4 ps
     - -4.53 ps
     - +5.6 ps
     - 2329 s
     - does not hold by its cap
   * - Early start: -320 ps, 25.6 to 25.568
     - tt
     - cancel
     - 150 (199.2 ns)
     - 78
     - 83
     - 3.4 ps
     - +2.26 ps
     - -0.7 ps
     - 917 s
     - holds
   * - Sign-off: +320 ps, 25.6 to 25.568
     - slow
     - add
     - 242 (321.9 ns)
     - 178
     - 152
     - 29.4 ps
     - +2.83 ps
     - -26.8 ps
     - 1889 s
     - holds, 0.6 ps inside the lock row

The CPU column is the settling run's own. The runs were made one at a time
beside other runs, rather than both cases together as ``make
settling-cases`` runs them, with these commands:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Whole bench CPU, wall
   * - Sign-off at tt
     - ``signoff sim signoff/baispreadclock.toml loop --corner tt -j 2``
     - 0909fe4
     - 3151 s, 40 min (with the transistor run)
   * - Other word at tt
     - ``signoff sim settling/baispreadclock_settling.toml settling_low_word --corner tt -j 1``
     - 4cebd64
     - 2665 s, 50 min
   * - Sign-off at slow
     - ``signoff sim settling/baispreadclock_settling.toml settling_signoff --corner slow -j 1``
     - 4cebd64
     - 2239 s, 42 min
   * - Early start at tt
     - ``signoff sim settling/baispreadclock_settling.toml settling_negative --corner tt -j 1``
     - 5ea62b1
     - 1241 s, 21 min

The run at slow holds at cycle 152 with a mean of -26.8 ps, so the pump's
held offset at slow leaves 0.6 ps of the lock row. Both runs at tt go to
their caps still drifting by about 4.5 ps, and the fitted linear loop
itself holds each case only a few cycles after its cap (see the design
notes, Honest settling). The case from 320 ps early, whose tails cancel,
holds at cycle 83 within 3.4 ps. No case was run at fast.
