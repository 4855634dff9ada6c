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
