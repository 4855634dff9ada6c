Design review
=============

The plan was reviewed twice by reading and arithmetic before circuits
existed. Each failing case found is listed with its severity, the fix that
went into the design (or the reason for none) and the test or run that covers
it. Where that test belongs to a part not built yet, the row says so, and the
part stands in ``signoff/pending``.

Figures of the ``logic`` bench come from its ``signoff sim`` runs at tt,
which the logic bench guide lists with their commits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1. At the slow corner a 50 MHz/V VCO gives 13 MHz of band overlap, and
       a SAR ending one band off puts the top of the spread outside the pump's
       0.30 to 0.84 V range, so cycles slip at every turning point.
     - High
     - Kvco 75 to 95 MHz/V over 0.3 V to vdd - 0.3 V at every corner. The
       search ends with a 1024-cycle refinement between two bands.
     - ``vco`` bench at tt, slow and fast (rows vco_low, vco_high,
       vco_overlap, with Kvco and band step printed). The logic's unit test
       checks the search's decisions against scripted counts. The ``logic``
       bench, closed around the event-driven model at typical parameters,
       places the target at 0.1, 0.5 and 0.9 of a band step and ends on the
       nearest band each time. The ``model`` bench runs the logic around the
       model with each corner's measured bands from enable to lock with the
       spread on, and over a whole triangle after it, at tt, slow and fast
       (lock 54.2, 54.1 and 54.0 µs, triangle rms 0.152, 0.175 and 0.133 %
       of the depth; CI7, schematic).
   * - DR2. Counting reference toggles sampled by clk_div misses one edge in
       every period that holds two, so each search step reads fast and the
       search ends on the lowest band.
     - High
     - A free-running 4-bit Gray counter on clk_ref, sampled into clk_div;
       the window count is the difference of two samples.
     - The logic's unit test reads every search window with clk_div at 0.94,
       0.97, 0.995, 1.005, 1.03 and 1.06 of clk_ref, within one edge of the
       exact count. The ``logic`` bench with the model VCO at the same six
       factors of the target judges every decision and ends on the nearest
       band.
   * - DR3. "One clk_div period without a reference toggle" fires whenever
       the clocks differ, so loss of reference trips during search and
       relock and freezes the sequencer.
     - High
     - Out of lock (before the first lock, in holdover and during every
       relock), the Gray count standing still for 4 clk_div periods. In
       lock, the first empty period holds the pump and the second raises
       lor. One empty period followed by a toggle is a slip.
     - The logic's unit tests check each rule on scripted counts and, with
       ideal clocks, the hold and lor times, the frozen codes and the relock
       without a second lor, also with the returned edge moved one VCO
       period across the falling edge of clk_div. The ``logic`` bench starts
       at 16 phases with the VCO at ±1 % and ±6 % (no lor before lock), stops
       the reference in lock at 8 phases and returns it at 16 with ±0.3 %
       (lor 1.28 to 1.34 periods after the first missing edge, relock 2.12 to
       3.17 µs, no second lor), and drops one reference edge (lol, no lor).
   * - DR4. When the reference stops, dn stays high until the logic holds
       the pump, and 1.6 pC on C2 moves the frequency 0.7 to 1.3 %.
     - High
     - A pulse-width watchdog in the PFD, armed by pfd_guard, tri-states the
       pump 1 ns after up or dn rose.
     - ``pump`` bench with the reference edge missing at two divider phases
       (dn width and vtune step). The model's holdover row at slow is not
       built yet.
   * - DR5. With bias_pd high there is no clk_div, so a sequencer on clk_div
       never sees en.
     - High
     - The en synchroniser, bias enable and start timer run on clk_ref; the
       clk_div domain leaves reset only after 16 clk_div edges.
     - ``reset`` bench (Icarus, clk_div stopped): no unknown output, and the
       sequencer leaves idle on en. The ``logic`` bench gives no clk_div
       while bias_pd is high and irregular edges for 1 µs after, and the
       sequence reaches lock.
   * - DR6. Coding the residue r2 instead of the edge error
       E[n] = r2[n-1] - r2[n], or changing the code under the edges, leaves
       residuals worse than no DTC.
     - High
     - code = 128 + g·E[n], with the modulator and code registers on the
       falling edge of clk_div.
     - Unit test of the logic at word 25.5 and at random words against the
       closed form (``tests/test_mash.py``). The loop bench's ten-cycle
       transistor run prints the PFD error edge by edge; the comparison with
       the DTC bench's table at ff is not built yet.
   * - DR7. An 8-bit code without shaping makes in-band tones up to
       -33.5 dBc, and 4 ps of cubic INL alone gives -39.9 dBc.
     - High
     - First-order error-feedback rounding on the code's fraction bits;
       cubic INL budget of 2 ps peak for the pair; cubic predistortion as a
       register mode.
     - Closed-form tests of the spur model (``tests/test_spur.py``);
       ``dtc`` bench spur from the measured INL. The ``model`` bench sweeps
       the word with the logic in the loop (its code arithmetic bit for bit),
       the spread off and the gain from the LMS, over the spread's ends and
       centre, words beside low-order fractions and the words near
       (k + 0.003)/⌊g⌋ and (k + 0.008)/⌊g⌋, with the pair's two path tables
       measured at the corner. Its spur figures are optimistic and are not
       quoted, because the bench reads the pair every fourth code and
       interpolates, which hides the steps of the two lowest code bits.
   * - DR8. A constant-gm pump current makes Icp·R1 follow 1/(µR), so the
       crossover leaves 1.05 to 1.95 MHz at slow and fast.
     - High
     - The pump current is a fraction of vdd across an rppd resistor matched
       to R1, so Icp·R1 holds within ±7 %.
     - ``pump`` bench prints Icp·R1 against its typical value from -40 to
       125 °C. The ``model`` bench prints the unity-gain frequency and phase
       margin, worst over the bands the search can choose and the spread's
       tuning voltages, at tt, slow and fast (1.654, 1.403 and 1.774 MHz;
       58.6, 58.0 and 57.8°; CI7, schematic). The crossings are not run by
       the ``model`` bench.
   * - DR9. The whole transistor loop may take 27 to 53 minutes a corner.
     - Medium
     - The loop bench settles with a behavioural oscillator and divider
       fitted at the corner, then runs ten reference cycles on transistors
       alone from lock, as the specification allows.
     - The loop bench prints its time points and CPU seconds for both runs.
       At tt the settling run took 40,247 points and 804 s, and the ten-cycle
       transistor run 35,145 points and 1,288 s at about 37 ms a point, so a
       whole transistor settling run would take well over an hour.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The band is chosen once, and the die then warms from -40 to 125 °C
       while locked. Coil Q falling from 13 to 7.5 was estimated to lower the
       tank by 19 MHz and run vtune out of range.
     - Medium
     - None yet. The case fails. A band searched at one end of the
       temperature range and held to the other leaves 3.184 to 3.2 GHz
       outside the VCO's tuning range over vtune 0.3 V to vdd - 0.3 V,
       because the VCO's tail current follows the constant-gm bias.
     - Pending. The band must be searched again (``en`` lowered and raised)
       after a large temperature change.
   * - en falls while locked; the bias collapses before the output gate has
       closed, so runts leave.
     - High
     - A disable sequence in the logic: out_en falls first, bias_pd rises
       4 reference cycles later, after the gate has closed.
     - The ``outpath`` bench disables the gate with en first and cuts the
       bias 3 ns later. The logic's unit test with ideal clocks gives out_en
       low 21 ns and bias_pd high 55 ns after en falls.
   * - In manual mode the bias and the output gate switched on one edge and
       cut output phases.
     - High
     - The gate closes 4 cycles before the bias powers down and opens 250
       cycles after it starts.
     - ``outpath_manual`` bench; ``manual_bench`` unit test.
   * - en falls while the reference is missing; the en synchroniser on
       clk_ref never sees it, and at start no status is reported.
     - High
     - Take the falling edge of en through clk_div while the VCO runs, and
       report a missing reference on pclk through a request that clk_ref
       must answer.
     - The logic's unit test: without clk_ref the status shows the missing
       reference; en falling in holdover closes the gate (17 ns) and powers
       the bias down (81 ns), and the sequence starts again when the
       reference returns. The ``logic`` bench disables in lock and with the
       reference stopped, and starts without a reference.
   * - The output gate's dynamic flip-flops lose their state while the VCO
       is stopped, so start-up runts can pass.
     - High
     - The gate uses static flip-flops and a static latch, cleared while
       its rst input is high. rst is driven by bias_pd, so the gate stays
       cleared until the bias is up.
     - ``outpath`` bench start-up case: gate nodes start high with rst high,
       the VCO starts, rst falls.
   * - frac_spur reads the schematic DTC's INL, not the extracted layout's.
     - High
     - The DTC pair layout gets its own analog configuration, and frac_spur
       takes its INL from the extracted netlist.
     - Pending with the layout and the model.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1. The code changes 2.5 ns after the divider edge while the
       reference ramp is still high, and a 0 to 255 step pulls ``ref_out``
       to 0 V, a false reference edge.
     - High
     - Each path of the pair takes every code bit through a latch that is
       open only while that path's own input is low.
     - ``dtc`` bench case stepping the code 2.5 ns after the inputs rise
       (0, 255, 127, 128 among the steps), own row dtc_extra_edges (0) at
       tt, slow and fast.
   * - RV2. One nand2_1 and one nor2_1 drive 61 switch gates, so short PFD
       pulses reach the gates as runts and the pump has -44 ps of offset at
       fast.
     - High
     - A tapered driver from transistors for each switch group, sized for
       equal edges.
     - ``pfdcp`` bench (real PFD, pump and filter): own rows pump_offset
       (±5 ps) and pump_gate_width (1 ps), and pfd_linearity from the
       pump's charge. A 0.2 pF capacitor on each switch source node brought
       the offset to -1.6 to -3.5 ps. The PFD's output inverters went to
       inv_1 and the pump's first-stage nMOS was trimmed, which brought the
       gate widths to within 0.82, 0.63 and 0.90 ps at tt, slow and fast
       (``signoff sim`` runs, schematic). Held at one error for many
       cycles, the pump's zero-charge error settles at -7 to -8 ps at tt
       and slow in hand-run decks, so the bench's alternating errors are
       kinder than the loop. That stands in ``signoff/pending``.
   * - RV3. The divider divides by 8 at ff, 1.14 V and 125 °C, and at the
       VCO's own swing it miscounts at 3.4 GHz at slow.
     - High
     - Clock-gated keepers on the TSPC cells' first-stage nodes. The
       ``divider`` bench now runs from the VCO core through ``cml_buf`` on
       the bias block's currents, from 3.0 to 3.4 GHz in 0.1 GHz steps.
     - ``divider`` bench at tt, slow and fast, and ``make crossings`` at the
       crossings, which are not CI rows because CI has no time left for
       more divider runs. With the present retimer the divider meets its
       rows at fast_hot, typical_wcs and typical_bcs, and miscounts from
       3.0 GHz at slow_cold, where the bias gives 61 % of its typical
       current. That crossing is pending.
   * - RV4. The divider's delay moves 32 ps peak to peak with the ratio
       sequence at slow.
     - High
     - ``div_retime`` inside ``mmd``, its last stage on the VCO's falling
       edge.
     - ``divider`` bench, own row divider_delay_pp (2 ps): 0.77, 1.18 and
       0.31 ps at tt, slow and fast (CI2, schematic).
   * - RV5. The settling run's divider is tt's at every corner, and the run
       stops after a fixed 100 cycles before it has settled.
     - High
     - The loop bench fits the divider's delay and high time at each
       corner from its own divider deck, starts with at least 300 ps of
       error and a word step together, and runs until the last 16 cycles
       hold. The sign-off case is now the one of RV18, whose tails add,
       and the full-depth step is a project case.
     - ``loop`` bench at tt, slow and fast; the cases with a start of each
       sign and the upward word step are files in ``tests/cases`` for the
       bench's ``--case`` option.
   * - RV6. The VCO tail leaves saturation at slow, and the supply pushes the
       frequency by -61 MHz/V.
     - Medium
     - Tail as a 30:1 mirror of 8 µm/0.5 µm devices with 0.275 V across it
       at slow. The pushing is not fixed.
     - ``vco`` bench on the bias block with its real loads: own rows
       vco_tail_headroom, vco_amplitude and vco_pushing. Pushing reads
       -110 to -186 MHz/V on the real bias and stands in
       ``signoff/pending``. A third attempt met the row but spread the
       local Kvco, so the loop's bandwidth fell below its row, and it was
       not taken in.
   * - RV7. The bandwidth and margin rows take two slopes of one band.
     - Medium
     - The model bench measures the chosen band and both neighbours at the
       spread's bottom, centre and top, and takes the worst.
     - ``model`` bench at every corner; ``tests/test_loop.py`` checks the
       worst pick in both orders.
   * - RV8. Block benches take ideal bias currents and stand-in loads.
     - Medium
     - The ``vco``, ``divider`` and ``outpath`` benches take their currents
       from ``bias`` and load each block with its next stage and the tank
       routes.
     - Those benches at every corner.
   * - RV9. The output-phase row never sees the pump's holdover step, and
       ``rst`` is not raised on disable.
     - Medium
     - The ``outpath`` bench drives vtune through the real filter from the
       real pump and raises ``rst`` with ``bias_pd`` on disable.
     - ``outpath`` bench at every corner.
   * - RV10. Doubling the DTC table's gain, dropping the rounding-point
       words, releasing the divider domain after 8 edges and picking the
       best bandwidth all pass the tests; the reset gain is 78 against 59
       measured.
     - Medium
     - A test for each. The reset gain is 52.34 codes a VCO period, from
       the pair's typical mid-code step.
     - ``tests/test_dtc_table.py``, ``tests/test_spur_words.py``,
       ``tests/test_release.py``, ``tests/test_loop.py`` and
       ``tests/test_gain_default.py``.
   * - RV11. The transistor loop costs 37 ms a point and CI took 63 minutes
       with the transistor run at tt only.
     - Medium
     - No probe runs. The settling and transistor runs are two ngspice
       processes at once inside the loop command, the settling run stops
       once its window holds and is capped by a cycle count, and the
       transistor decks take ``xtrtol=7`` at their 6 ps step limit.
     - The loop bench prints steps and CPU seconds of each run, and the
       README gives the whole CI time.
   * - RV12. The crossings, the ratio-dependent delay and the DR6 comparison
       at ff had no entry in the pending list.
     - Low
     - Each has its own entry until it is built.
     - ``signoff/pending``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC1. One retiming flip-flop on the VCO can sit in its own setup and
       hold window at some supply and temperature, and then the divider edge
       moves by a whole VCO period with the modulator.
     - High
     - A cascade: the last cell's output is sampled on cell 2's clock, on
       cell 1's clock through a level shift, and last on the buffered VCO's
       falling edge, where the data lands 110 to 121 ps after that edge at
       every corner.
     - ``divider`` bench own row divider_retime_margin (30 ps) over ratios
       24 to 27 and 3.0 to 3.4 GHz at each corner. The sweep over
       temperature at each process corner is not run in CI, because CI is
       at its time limit, and stands in ``signoff/pending``.
   * - RC2. A separate word-step run does not fit CI's time.
     - Medium
     - The word step is applied with the phase error at the start of the
       one settling run. The code latches are transistors, not kit cells.
     - ``loop`` bench. After its settling run it runs the event-driven
       model on the same start, ratios and codes with the corner's pump,
       filter, oscillator, DTC and divider figures, and prints
       step_error_pct, the largest difference of the two error responses
       over the transistor response's peak: 10.11, 16.22 and 8.49 % at tt,
       slow and fast (CI10, a clean CI run of 035bed4), from the model and
       the schematic.
   * - RC3. A 2 % pump mismatch breaks the 5 ps offset row.
     - Medium
     - Mismatch at most 1 % over the output range.
     - ``pump`` bench, own row pump_mismatch (1 %).
   * - RC4. Switch-driver edges under 30 ps cannot be built at slow.
     - Medium
     - Pulse fidelity instead: full swing at the switch gates for the
       shortest pulse, and gate widths within 1 ps of the PFD's.
     - ``pfdcp`` bench, own row pump_gate_width.

Review of the corner repairs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV13. The loop locks where the pump's net charge is zero and the sign
       sampler decides at its own zero, so sign-sign LMS stalls with a dead
       zone as wide as the offset between them (-14 ps at slow in a
       settling run, about -27 dBc at the words near 25.5).
     - High
     - ``bbpd`` takes a 7-bit monotonic delay trim on its reference input,
       and the logic's offset loop steps it from an accumulator of the sign
       so the sign averages zero. The loop decks hold the trim at its centre
       code 64.
     - ``bbpd`` bench own rows on the trim's range, largest step and
       wrong-sign steps at tt, slow and fast. With ideal clocks and a
       sampler 10 ps off, the logic's unit test reaches the model's trim
       within 2 codes and its gain within 1 %. The ``logic`` bench with 15 ps
       between the two zeros ends with the gain 0.11 % from the value that
       cancels E[n] and the sign's mean at 0.502. The model bench's
       frac_spur sweep runs with both loops active and the sampler offset
       and pump offset at their typical figures (the pump's offset and the
       sampler's are not measured by that bench at the corner).
   * - RV14. The output converter has no gain at ss, 1.14 V and -40 °C, so
       the output stops and the divider miscounts, and the constant-gm
       bias shrinks every CML swing there.
     - High
     - ``bias`` gains a V/R reference (vdd/5 across rppd matched to the
       CML loads) that feeds the tails of both buffers, ``div23_cml`` and
       ``div_retime``. ``cml2cmos`` has a current-mode first stage, whose
       tail still comes from its own rppd and diode reference and so follows
       (vdd - Vgs)/R (listed in ``signoff/pending``). The buffers' input
       bias is 0.8 vdd, so their tails stay saturated.
     - divider_fmax and output_phase as own rows at ss, 1.14 V, -40 °C
       (coil_q 13) and at ff, 1.14 V, 125 °C (coil_q 7.5) in CI; the
       ``outpath`` bench prints the converter's swing at every corner;
       ``make crossings`` runs the divider and output path at every
       combination of process, supply and temperature corner
       (``doc/crossings.rst``).
   * - RV15. Every VCO figure is read before the oscillator settles, which
       is the transistor run's drift.
     - High
     - Every VCO deck starts at the running common mode with the varactor
       gates at their running bias, and a frequency is taken when two
       successive 30-cycle windows agree within 0.01 %. The transistor run
       starts from a VCO settled at the lock voltage.
     - ``loop`` bench own rows on its VCO windows and on the transistor
       run's drift (2 ps a cycle) at tt, slow and fast. The ``vco`` bench's
       own row on the windows' disagreement stays open, because the settled
       deck costs 45 to 100 minutes of CPU a corner and runs outside CI
       (``make vco-settled``).
   * - RV16. The VCO's supply pushing turns supply noise into jitter.
     - High on a shared supply
     - Not fixed. Three attempts are recorded in the design notes, and the
       row stays open until the rest is built.
     - ``vco`` bench row vco_pushing. The ``noise`` bench prints the supply
       term apart from the random jitter: 854 fs for an assumed 100 nV/√Hz
       through the measured -141.9 MHz/V (``signoff sim`` at tt,
       schematic).
   * - RV17. The pump's offset row is read on an error whose sign changes
       every cycle, which the loop never has.
     - Medium
     - The ``pfdcp`` bench holds each error until its zero-charge error
       settles, and the replica gate's time constant is cut.
     - pump_offset on the held bench at tt, slow and fast; the settling
       run prints its mean error over the hold window.
   * - RV18. The settling case was the kindest by construction, and a run
       that never settled failed nothing.
     - Medium
     - The run starts +320 ps from lock with the word stepping down a
       quarter of the spread, whose tails add, stops when the last 16
       cycles hold within 30 ps and drift less than 3 ps, and is capped at
       six times the slowest pole of that corner's fitted loop.
     - ``loop`` bench at every corner with the own row on the drift across
       the window; ``make settling-cases`` runs the other sign and word.

Review of the answers to the corner repairs
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC5. A 6-bit trim can't give ±24 ps with steps under 1 ps at every
       corner, because its step spreads 2.4 times over corners.
     - High
     - 7 bits, and ``cal_fail`` also rises at either end of the trim.
     - ``bbpd`` bench rows on range, step and monotonicity. The logic's unit
       test drives the trim to both rails and to both gain limits and checks
       ``cal_fail``. The ``logic`` bench puts the sampler's zero 1.5 times
       the trim's reach from the pump's, and ``cal_fail`` rises with the trim
       at 127.
   * - RC6. A cap taken from the nominal pole makes a healthy loop fail at
       slow.
     - Medium
     - The cap is six times the slowest closed-loop pole of the corner's
       fitted loop, the step is fixed at 0.032, and the trend test is
       numeric (under 3 ps across the window).
     - ``loop`` bench, which prints the pole and the cap with each run.
   * - RC7. Sixteen held cycles read the pump's offset before it settles.
     - Medium
     - Each error is held until its zero-charge error moves less than
       0.2 ps over 8 cycles, and the replica gate's time constant is at
       most 25 ns.
     - ``pfdcp`` bench at tt, slow and fast.
   * - RC8. Sixty nanoseconds for every VCO point would make the vco bench
       the longest run.
     - Medium
     - Each point starts at the running common mode and is read when two
       successive 30-cycle windows agree.
     - Not met: the settled deck still costs 45 to 100 minutes of CPU a
       corner in one process, so it runs outside CI until the bands are
       split across processes.
   * - RC9. Holdover and relock walk the offset loop to a rail.
     - Medium
     - Both sign-driven loops run only while lock holds and ``cp_hold`` is
       low, and resume from their frozen values after the relock's lock
       count.
     - The logic's unit test freezes the loops while they are not allowed to
       run and resumes them from the frozen values in the same gear. The
       ``logic`` bench stops the reference half way through calibration, and
       after the relock the trim (76) and the gain (13384) are those at the
       stop.
   * - RC10. The fast-hot crossing row would use the cold coil.
     - Low
     - The crossing rows set coil_q in ``at`` (7.5 hot, 13 cold).
     - The crossing rows of divider_fmax and output_phase.
