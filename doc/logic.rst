Control logic
=============

The control logic ``spreadclock_ctrl`` is synthesisable SystemVerilog in
``rtl/``, one module a file. It starts the PLL, searches the VCO band, locks
the loop, calibrates the sign sampler's offset and the DTC gain, ramps the
spread in and enables the output. It also runs the MASH1-1 modulator that
sets the divider ratio, the DTC code path, the lock and loss-of-reference
monitor with its holdover, the disable sequence and the APB register block.

The logic runs on three clocks. The start-up sequencer runs on ``clk_ref``,
because ``clk_div`` is absent while the bias is powered down. Everything
that follows the divider runs on the falling edge of ``clk_div``, which
comes after both DTC edges of a cycle have left the pair and well before
the next ones. The registers run on ``pclk``.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Clock
     - Contents
   * - ``spreadclock_ctrl``
     - all
     - top level, reset synchronizers, output selection, status synchronizers, p delay
   * - ``spreadclock_apb_regs``
     - ``pclk``
     - register block and read-back copies
   * - ``spreadclock_sequencer``
     - ``clk_ref``
     - ``en`` synchronizer, start timer, disable sequence
   * - ``spreadclock_reference_sampler``
     - ``clk_ref``, ``clk_div`` falling
     - 4-bit Gray counter of the reference, two sampling flops, count of each period,
       one-flop decision on the reference toggle
   * - ``spreadclock_control``
     - ``clk_div`` falling
     - sequence stages, disable seen through ``clk_div``
   * - ``spreadclock_band_search``
     - ``clk_div`` falling
     - SAR over the band bits and the refinement
   * - ``spreadclock_reference_monitor``
     - ``clk_div`` falling
     - lock count, slip, loss of reference, holdover
   * - ``spreadclock_calibration``
     - ``clk_div`` falling
     - offset loop of the trim, sign-sign LMS of the gain and the cubic coefficient
   * - ``spreadclock_triangle``
     - ``clk_div`` falling
     - spread triangle and ramp-in
   * - ``spreadclock_mash``
     - ``clk_div`` falling
     - MASH1-1, ratio and divider edge error
   * - ``spreadclock_dtc_code``
     - ``clk_div`` falling
     - gain product, cubic term, error feedback, clipping
   * - ``spreadclock_snapshot``
     - ``clk_div`` falling, ``pclk``
     - copies of the band, gain, trim and cubic coefficient for read-back
   * - ``spreadclock_reference_watchdog``
     - ``pclk``, ``clk_ref``
     - request and answer through ``clk_ref``, missing-reference flag
   * - ``spreadclock_reset_sync``
     - any
     - asynchronous assertion, synchronous release
   * - ``spreadclock_bit_sync``
     - any
     - two-flop synchronizer

Ports
-----

Bus bits are listed MSB first. The ports are declared in this order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk_div``
     - in
     - 1
     - divider output, about 125 MHz, up to 145 MHz during the band search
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
     - starts the sequence while high and disables the PLL when low, any clock domain
   * - ``sign``
     - in
     - 1
     - sign sampler output, valid 1.6 ns after each rising edge of ``clk_div``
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
     - arms the PFD watchdog, from the first lock on
   * - ``out_en``
     - out
     - 1
     - output clock enable
   * - ``band``
     - out
     - 5
     - VCO band, 0 the lowest frequency
   * - ``p``
     - out
     - 4
     - divider ratio minus 16
   * - ``code``
     - out
     - 8
     - DTC code of the reference path
   * - ``lock``
     - out
     - 1
     - the sequence has finished and the loop is locked
   * - ``lol``
     - out
     - 1
     - a slip since the last lock, until the relock's lock count ends
   * - ``lor``
     - out
     - 1
     - reference missing, until it has returned for 8 periods
   * - ``cal_fail``
     - out
     - 1
     - the gain or the trim has reached an end of its range
   * - ``trim``
     - out
     - 7
     - sign sampler's delay trim, 64 at the centre

Automatic sequence
------------------

The sequence starts when ``en`` rises with ``manual`` clear. The times below
are reference periods (8 ns) or ``clk_div`` periods, which are equal in lock.

.. list-table::
   :header-rows: 1

   * - Stage
     - Length
     - Outputs
   * - start
     - 3 + 250 ``clk_ref`` cycles (2 µs)
     - ``bias_pd`` low, pump held, ``vtune`` preset
   * - reset release
     - 2 + 16 + 1 ``clk_div`` falling edges, then 3 to prime the sampler
     - as in start
   * - band search
     - 5 windows of 8 + 256 cycles, 2 windows of 8 + 1024 cycles (27.1 µs)
     - ``band`` searched, word at the centre, pump held, preset on
   * - release
     - 4 cycles
     - ``cp_preset`` falls, then ``cp_hold`` falls
   * - lock count
     - 256 cycles with one reference edge each (2.05 µs)
     - ``pfd_guard`` rises at the end
   * - calibration
     - 512 + 512 + 768 cycles in lock (14.3 µs)
     - ``trim`` and the gain move, spread off
   * - ramp-in
     - 1024 cycles (8.2 µs)
     - the triangle runs from its centre to its bottom
   * - output
     - 8 cycles
     - ``out_en`` rises, then ``lock``

With ideal clocks and a VCO that locks as soon as the pump is released, the
whole-sequence testbench raises ``lock`` 54.0 µs after ``en`` (the search
ends at 29.3 µs, the lock count at 31.4 µs and ``out_en`` rises at
54.0 µs). A real loop adds its acquisition time to the lock count.

Start
~~~~~

``en`` passes two flops on ``clk_ref``, and the sequencer clears ``bias_pd``
and times 250 reference cycles with the pump held and ``vtune`` preset. It
then releases the ``clk_div`` domain, which leaves reset through two flops
and ``RELEASE_EDGES`` further falling edges, so that runt edges of a
starting VCO reach no state. The working band, gain, trim and cubic
coefficient are loaded from their registers on the first edge.

Band search
~~~~~~~~~~~

The reference is counted by a free-running 4-bit Gray counter on
``clk_ref``. Its value is sampled on the falling edge of ``clk_div`` through
two flops and converted to binary, and the difference of two successive
samples is the number of reference edges in that ``clk_div`` period. A
window's count is the sum of these differences, so it is right to one edge
whichever clock is faster.

During the search the modulator runs at the centre word (the ``FRAC`` top
word minus 1024 triangle steps, 25.536 for the reset value), so a window of
N periods reads N reference edges at the target frequency and fewer when
the VCO is fast. The VCO's frequency rises with the band code, so a VCO
that is too fast lowers the code. The SAR starts from band 16 and tries each
bit from the most significant down. A bit is cleared when its window reads
fewer than N edges, which means that the VCO runs above the target there,
and kept otherwise. A window that reads exactly N edges may come from a band
just below or just above the target, so the SAR ends on one of the two bands
around the target and the refinement measures the other. Each window follows
8 settling cycles on the new band. The refinement measures the chosen band on a 1024-cycle window, then
its neighbour toward the target (the next lower code if the chosen band is
fast, the next higher one if it is slow) and keeps the band whose count lies
nearer to 1024. On a tie the chosen band is kept. One edge in 1024 is 0.1 % of the frequency.

Lock
~~~~

After the search ``cp_preset`` falls, and ``cp_hold`` falls 4 cycles later.
The monitor then counts ``clk_div`` periods with exactly one reference edge,
and any other period starts the count again. At 256 periods the loop is
locked, the monitor is armed and ``pfd_guard`` rises for good. If the first
lock has not come 4096 cycles (33 µs) after the pump's release, the preset
and the hold return and the band search starts again.

Calibration
~~~~~~~~~~~

Both calibration loops run only while the loop is locked and ``cp_hold`` is
low. They run in three gears that advance only on cycles in which they run.

.. list-table::
   :header-rows: 1

   * - Gear
     - Cycles
     - Gain step
     - Cubic step
     - Offset accumulator limit
   * - 1
     - 512
     - 64/256 code
     - 16/256 code
     - ±8
   * - 2
     - 512
     - 8/256 code
     - 4/256 code
     - ±32
   * - 3
     - 768, then on while the spread is off
     - 1/256 code
     - 1/256 code
     - ±128

The offset loop adds +1 to a signed 9-bit accumulator for each sign of 1 and
-1 for each sign of 0. When the accumulator reaches the gear's limit, the
trim steps up by one code (sign mostly 1: the reference reaches the sampler
early, so its delay grows) and the accumulator clears, and at minus the
limit the trim steps down. The trim is held inside 0 to 127.

The gain LMS is sign-sign on the sign and sgn(E[n]). A gain that is too
small leaves the residual with the sign of E, so the gain steps up when the
sign equals (E > 0) and down otherwise. Cycles with E = 0 leave it alone.
The gain is held inside 0x1000 to 0x7F00 (16 to 127 codes a VCO period).

``cal_fail`` rises when the trim reaches 0 or 127, or the gain reaches
either end of its range, and stays high until the next start.

The sign that the logic registers at falling edge k belongs to the rising
edge just before it. That edge carries the code set at falling edge k - 1,
which the code pipeline made from the edge error registered at k - 3. The
calibration registers the sign once and pairs it with the edge error
delayed by three edges, so each sign meets the E of its own code.

When the spread is on, both loops stop for good when the ramp-in starts,
because the ramp holds the loop 12 to 15 ps off zero. When the spread is
off, they go on in the third gear after the output is enabled.

Spread
~~~~~~

The triangle lowers the word from the ``FRAC`` top word by 1049/2\ :sup:`24`
a cycle for 2048 cycles and raises it back over the next 2048, so its period
is 4096 reference periods and its depth 2048 × 1049/2\ :sup:`24` = 0.12805
of the word (0.5 % at 25.6). It starts at its centre on the way down, so the
amplitude grows from zero to the full depth over the first 1024 cycles, the
ramp-in. ``out_en`` then rises, and ``lock`` 8 cycles later. The triangle
advances only while the loop is locked and the pump is not held.

Loss of reference and holdover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While the monitor is in lock, it decides from one flop that samples the
reference toggle (the counter's lowest bit) on the falling edge of
``clk_div``. The flop reads whether the period that has just ended held a
reference edge, and no other flop samples the toggle. It needs no
synchronizer because in lock the reference edge lies within a few ps of the
divider's rising edge, 8 VCO periods (about 2.5 ns) before the falling edge.
The toggle reads two edges in one period as none, so two empty periods are
a lost reference only when the synchronized count of the first one is zero
as well. The synchronized count still gives the lock count and the two-edge
slip. The rules are as follows, where a flag that rises "at" a falling edge
follows that edge combinationally and is registered at the next one.

.. list-table::
   :header-rows: 1

   * - Periods
     - Result
   * - one empty period
     - ``cp_hold`` rises at the falling edge that ends it
   * - two empty periods in a row
     - ``lor`` rises and ``lock`` falls at the falling edge that ends the
       second, holdover from the next falling edge
   * - an empty period, then one with an edge
     - slip: ``cp_hold`` falls at the falling edge that ends the second
       period, ``lol`` rises at the next, relock
   * - two edges in one period
     - slip (the pump is held for the period after it)

In lock ``cp_hold`` therefore rises 0.31 and ``lor`` 1.31 reference periods
after the first missing reference edge (2.5 ns and 10.5 ns in the sampler
and monitor testbench). In the whole-sequence testbench, whose divider
phase is arbitrary, they rise 6.6 ns and 14.6 ns after it, when the period
that holds the missing edge ends 6.5 ns after it. The PFD watchdog, armed by
``pfd_guard``, has tri-stated the pump 1 ns after that edge.

A reference edge that meets the falling edge of ``clk_div`` after an empty
period is read once, by the decision flop. Read before the edge, it makes a
slip and ``lol``, read after it, a lost reference and ``lor``, and the monitor
reaches one of these two states in either case.

Out of lock the monitor uses the synchronized count alone. This holds before
the first lock, in holdover and during every relock, after a return or a
slip, until the relock's lock count ends. The reference is then lost when
the count stands still for 4 ``clk_div`` periods, and ``lor`` and
``cp_hold`` rise at the sixth falling edge after the first missing edge. A
single empty period holds nothing, and no slip is counted. Out of lock the
reference edge may lie anywhere in the period. Near the falling edge of
``clk_div`` the fractional divider's dither of one VCO period then gives
periods of none and of two edges in turn, which the toggle would read as two
empty periods and a lost reference. The decision flop also has no
synchronizer for an edge that meets the falling edge. During a relock the
PFD watchdog, still armed by ``pfd_guard``, tri-states the pump 1 ns after a
missing reference edge.

The reference has returned when the synchronized count has shown an edge in
8 periods in a row. ``lor`` and ``cp_hold`` then fall at the second falling
edge after the eighth period. Before the first lock, a lost reference also
raises ``cp_preset``, and the band search starts again once the reference
has returned.

Holdover freezes the band, the gain, the trim, the cubic coefficient, the
word and the triangle. A relock, after holdover or a slip, runs the
256-period lock count again with the frozen codes, and the calibration and
the triangle resume from where they stopped. ``lol`` falls when the relock's
count ends.

Disable
~~~~~~~

When ``en`` falls, in the automatic and in the manual sequence, the
sequencer first clears ``out_en``, waits 4 reference cycles for the output
gate to close, then raises ``bias_pd``, and only one cycle later resets the
``clk_div`` domain. In the whole-sequence testbench ``out_en`` falls 21 ns
and ``bias_pd`` rises 55 ns after ``en``.

Without a reference the sequencer can't see ``en`` fall. The ``clk_div``
domain therefore synchronizes ``en`` too, while the VCO runs in holdover:
when it falls, it clears ``out_en`` and raises ``bias_pd`` 8 ``clk_div``
cycles later (17 ns and 81 ns after ``en`` in the testbench). When the
reference returns, the sequencer sees that the bias was powered down and
goes through its disable states, and it starts again if ``en`` is high.

The register port reports a missing reference by itself. It sends a
request toggle through a synchronizer on ``clk_ref`` and waits for it to
return. A request unanswered for 256 ``pclk`` cycles sets the
``missing_reference`` status bit, and the next answer clears it. This
shows why a start-up does not progress, because without ``clk_ref`` the
sequencer's own status stands still.

Manual sequence
---------------

While ``en`` is low, the sequencer is idle. The bias is powered down, the
pump is held with ``vtune`` preset to mid-rail, the output is disabled and
the ``clk_div`` domain is held in reset with ``p`` = 9 and ``code`` = 128.

When ``en`` rises with ``manual`` set, ``en`` passes two flops on
``clk_ref`` and the sequencer enters its manual state on the next edge.
``bias_pd``, ``cp_hold`` and ``cp_preset`` fall and ``pfd_guard`` stays
low. ``out_en`` rises ``START_CYCLES`` reference cycles later, once the
bias and the VCO have started, because the output gate would otherwise pass
the short phases of the growing oscillation. The band, gain, trim and cubic
coefficient are taken from their registers, and the word from ``FRAC``.
There is no search, calibration or triangle, and ``lock``, ``lol``, ``lor``
and ``cal_fail`` stay low. The ``clk_div`` domain leaves reset through two
flops and ``RELEASE_EDGES`` further falling edges, and the modulator and the
code run with the registered word and gain. When ``en`` falls, the
sequencer leaves through the stop and off states of the disable, so the
output gate closes 4 reference cycles before the bias powers down.

With ``clk_ref`` at 125 MHz, the pump is released 25 ns after ``en`` rises
and ``out_en`` rises 2 µs after ``bias_pd`` falls (co-simulation smoke
deck). With the default ``RELEASE_EDGES``, ``p`` first leaves 9 about
200 ns after ``en``. In the manual testbench ``benches/logic/manual_tb.sv``,
``out_en`` falls 16.7 ns after ``en`` and ``bias_pd`` rises 32 ns after
``out_en``.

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
     - 0 ``manual``, 1 ``dtc_en``, 2 ``spread_en``, 3 ``cubic_en``
     - ``RESET_MANUAL``, ``RESET_DTC_EN``, 1, 0
     - ``manual`` selects the manual sequence. ``dtc_en`` low holds the code
       at 128. ``spread_en`` low keeps the word at the centre and the
       calibration running. ``cubic_en`` adds the cubic term to the code and
       lets the LMS move its coefficient.
   * - 0x02
     - ``FRAC_LO``
     - 15:0
     - ``RESET_FRAC[15:0]``
     - fraction of the word, low bits
   * - 0x04
     - ``FRAC_HI``
     - 7:0
     - ``RESET_FRAC[23:16]``
     - fraction of the word, high bits: the fixed word in manual mode, the
       top of the spread otherwise
   * - 0x06
     - ``GAIN``
     - 15:0
     - ``RESET_GAIN``
     - DTC gain g in codes per VCO period, unsigned with 8 fraction bits;
       a write sets the preset, a read returns the calibrated gain
   * - 0x08
     - ``BAND``
     - 4:0
     - ``RESET_BAND`` (0)
     - VCO band in manual mode, 0 the lowest frequency; a read returns the
       searched band
   * - 0x0A
     - ``STATUS``
     - 0 ``lock``, 1 ``lol``, 2 ``lor``, 3 ``cal_fail``, 4 ``running``,
       5 ``missing_reference``, 6 ``cp_hold``, 10:8 stage, 13:11 sequencer state
     - 0
     - read only, synchronized into ``pclk``
   * - 0x0C
     - ``TRIM``
     - 6:0
     - 64
     - sampler trim preset; a read returns the calibrated trim
   * - 0x0E
     - ``CUBIC``
     - 15:0
     - 0
     - cubic coefficient h in codes, signed with 8 fraction bits; a read
       returns the calibrated value

The fractional word is 25 + ``FRAC``/2\ :sup:`24`. The specification's range
of 25.472 to 25.600 is ``FRAC`` 0x78D4FE to 0x99999A, and the reset value
0x99999A is the top of the spread.

The stage field counts 0 load, 1 band search, 2 release, 3 lock count,
4 calibration, 5 ramp-in, 6 output enable and 7 running. The sequencer state
is 0 idle, 1 manual, 2 start, 3 run, 4 stop and 5 off. Each bit passes its
own synchronizer, so a field read while it changes may show a mix of two
values.

The calibrated band, gain, trim and cubic coefficient are copied every 64
``clk_div`` cycles while the ``clk_div`` domain runs and sees ``en`` high,
and the copy crosses into ``pclk`` behind a toggle, so a read never shows a
torn value. Copying stops two ``clk_div`` edges after ``en`` falls, well
before the domain is reset. The
copy needs ``pclk`` above about 6 MHz. A write sets both the preset and the
value read back, and in manual mode the presets read back unchanged. After a
disable the last copy stays readable.

Parameters
----------

The reset values and the sequence's lengths are parameters, so a testbench
can start the loop at chosen codes without APB transfers (``iverilog -P``)
or run a shorter sequence.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - ``RESET_FRAC``
     - 24'h99999A
     - word 25.6, the top of the spread
   * - ``RESET_GAIN``
     - 16'h3458
     - g = 52.34 codes a VCO period, from the pair's mid-code step of
       5.970 ps at tt (``dtc`` bench, schematic, with the code latches)
   * - ``RESET_BAND``
     - 5'd0
     - lowest-frequency band, so that the divider starts from the VCO's
       lowest frequency
   * - ``RESET_MANUAL``
     - 0
     - automatic sequence; set 1 for the manual mode from reset
   * - ``RESET_DTC_EN``
     - 1
     - DTC correction on
   * - ``RATIO_LEAD``
     - 0
     - divider periods between a new ``p`` and the period it sets, 0 or 1
   * - ``RELEASE_EDGES``
     - 16
     - further ``clk_div`` falling edges before the ``clk_div`` domain starts
   * - ``START_CYCLES``
     - 250
     - start timer in ``clk_ref`` cycles, at most 256
   * - ``SEARCH_WINDOW``
     - 256
     - SAR window in ``clk_div`` cycles
   * - ``REFINE_WINDOW``
     - 1024
     - refinement window in ``clk_div`` cycles
   * - ``LOCK_CYCLES``
     - 256
     - periods with one reference edge before lock
   * - ``GEAR1_CYCLES``, ``GEAR2_CYCLES``, ``GEAR3_CYCLES``
     - 512, 512, 768
     - calibration cycles in each gear, each at most 4095
   * - ``ACQUIRE_LIMIT``
     - 4096
     - cycles from the pump's release to the first lock before the search
       starts again, at most 8192

Driving the logic
-----------------

Hold ``rst_n`` low while the supplies come up and release it with
``clk_ref`` running; ``pclk`` must run for register access. Write the
registers with ``en`` low, then raise ``en`` and hold it high. The logic
needs no ``clk_div`` edge before the start timer ends, and ``sign`` is read
only from the lock on. Lower ``en`` to disable. The sequencer finishes the
disable before it starts again, so ``en`` may rise again at any time.

The logic starts its own sequence by default. A testbench that needs the
manual mode sets ``RESET_MANUAL`` to 1 or writes ``CTRL`` before ``en``
rises. The loop bench's transistor and settling runs, the co-simulation
wrapper, the reset test and the modulator and release unit tests do so.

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
reference edge by the same time. With the pair's mid-code steps in the
datasheet (DTC step), g is about 86 at the fast corner, 52 at typical and 33
at the slow corner, and ``RESET_GAIN`` holds the typical value. In the
manual mode, preset ``GAIN`` from the step of your corner. Codes stay inside
0 to 255 for g up to 127, and are clipped beyond.

E is floored to 16 fraction bits. The product g E is truncated to 8
fraction bits and rounded by first-order error feedback: the
fraction left over at one edge is added at the next. The rounding error of
the code is then e[n-1] - e[n], with e in [0, 1), which stays within one code
step and lies above the loop bandwidth instead of forming an in-band tone.
The two truncations add a constant offset of about -0.002 codes, which the
loop absorbs.

With ``cubic_en`` set, the cubic term h E (E\ :sup:`2` - 3/8) is added to g E
before the rounding, where h is the cubic coefficient. The term is formed on
E truncated to 8 fraction bits. Its shape is registered beside the gain
product and multiplied by h at the rounding, so the code keeps its latency. Its shape is nearly orthogonal to E over the
triangular spread of the MASH1-1's edge errors, so the sign-sign LMS moves h
on sign and the sign of E (E\ :sup:`2` - 3/8) without pulling g along. With
``cubic_en`` clear the code is bit for bit the linear one.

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
single ``clk_div`` edge. Every output is a flop with a reset, a constant, or
a gate or selection of such flops and the static registers. The read-back
copies and the Gray counter are reset by ``rst_n`` alone, so a disable does
not clear what the register port shows.

Verification
------------

The unit tests run the RTL in Icarus under cocotb, each in a few seconds.

.. list-table::
   :header-rows: 1

   * - Test
     - Bench
     - Checks
   * - ``tests/test_mash.py``
     - ``mash_bench``
     - ``p`` and ``code`` against the closed form of the MASH1-1 at word
       25.5, at both ends of the range and at random words and gains, with
       ``RATIO_LEAD`` 1 and 0 and ``RELEASE_EDGES`` 16 and 0; the edge error
       minus the code's correction within 1 + 2\ :sup:`-7` code steps; a
       clipping gain and the DTC switched off; the cubic term at two
       coefficients of either sign, bit for bit
   * - ``tests/test_release.py``
     - ``release_bench``
     - the ``clk_div`` domain leaves reset after 2 + 16 + 1 edges
   * - ``tests/test_logic_units.py``
     - ``count_bench``
     - each search window's Gray count within one edge of its exact value
       with the VCO at 0.94, 0.97, 0.995, 1.005, 1.03 and 1.06 of the target
   * -
     - ``search_bench``
     - SAR and refinement decisions against scripted counts, including
       windows that read exactly their length and both ends of the band
       range; a band model, band 0 the slowest, with the target at 0.1, 0.5
       and 0.9 of a band step and beyond either end
   * -
     - ``monitor_bench``
     - sampler and monitor with ``clk_ref`` and ``clk_div`` edges: lock
       after 256 single periods; ``cp_hold`` at the first and ``lor`` at the
       second falling edge after the missing edge (0.31 and 1.31 reference
       periods); an empty period and an edge is a slip, two edges are a
       slip, two periods of two edges raise no ``lor``; four still periods
       before lock; return after 8 periods and relock without a second
       ``lor``; a returned edge 200 ps before the falling edge and moved one
       VCO period across it every sixth period, which raises no ``cp_hold``,
       ``lol`` or ``lor`` in the relock, whose count ends 256 periods after
       the last period of two edges; a stop during a relock is lost after
       four still periods; an edge 1 ps before, on and 1 ps after the
       falling edge that ends an empty period settles to a slip or a lost
       reference
   * -
     - ``triangle_bench``
     - step, depth, period, ramp-in from the centre, freeze
   * -
     - ``calibration_bench``
     - gain up when the sign agrees with E and down otherwise, with the
       sign-to-E alignment of three edges; trim direction and ``cal_fail`` at
       both trim ends and both gain ends; freeze and resume; gear steps; the
       cubic coefficient's direction at large and small E
   * -
     - ``sequence_bench``
     - the whole automatic sequence with ideal clocks and a sampler model
       (DTC gain 60, sampler offset 10 ps, trim step 0.5 ps): band, stage
       order, calibrated gain within 1 % and trim within 2 codes, read-back,
       spread step, ``cp_hold`` at the first and ``lor`` at the second
       falling edge after the missing edge, frozen codes, relock without a second
       ``lor``, disable order
   * -
     - ``manual_bench``
     - the manual sequence: ``bias_pd``, ``cp_hold``, ``cp_preset`` and the
       ``clk_div`` domain start on one edge and ``out_en`` rises 250
       reference cycles later; on disable ``out_en`` falls 4 cycles before
       ``bias_pd`` rises and the ``clk_div`` domain stops one cycle after
       that; ``en`` falling in the start leaves ``out_en`` low
   * -
     - ``disable_bench``
     - with short windows: ``missing_reference`` without ``clk_ref``, disable
       without a reference and restart, reference lost during the search,
       search restarted when the first lock does not come

The reset test ``benches/reset.py`` compiles the RTL with a testbench in
Icarus, asserts reset with ``clk_div`` stopped while ``clk_ref`` and ``pclk``
run, and counts output bits that are unknown at each checkpoint: in reset,
after reset, after ``en``, during APB reads, with ``clk_div`` running, after
the start timer, while stopping and after the disable in manual mode, and
then in the automatic sequence (after ``en`` with ``clk_div`` stopped, in the
band search, while stopping and after the disable). It checks the sequencer's outputs at each step and
prints ``unknown_outputs = N``. It exits non-zero when Icarus is missing or
a checkpoint is not reached.

The co-simulation smoke deck ``benches/logic/cosim_smoke.sp`` runs the logic
inside ngspice through ``d_cosim`` and prints ``p`` and ``code`` before each
rising edge of ``clk_div``. The unit test runs it and compares the sequences
with the closed form, and checks the trim at 64.

Co-simulation
-------------

``benches/logic/spreadclock_cosim.sv`` wraps the logic with one input vector
and two output vectors and leaves the register port idle, so the registers
keep their reset values and the wrapper's ``RESET_MANUAL`` of 1 selects the
manual mode. Set the word, gain and band through the parameters. The trim
has its own vector because ``d_cosim`` stops advancing with an Icarus port
wider than 32 bits.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits, MSB first
   * - ``digital_in[4:0]``
     - ``clk_div clk_ref rst_n en sign``
   * - ``digital_out[25:0]``
     - ``bias_pd cp_hold cp_preset pfd_guard out_en band[4:0] p[3:0] code[7:0]
       lock lol lor cal_fail``
   * - ``digital_trim[6:0]``
     - ``trim[6:0]``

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
spreadclock_ctrl`` without latches, to 8488 generic cells and 693 flops.
Most of the cells are the multipliers of the gain product and the cubic
term.
