Noise estimate
==============

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the jitter row is an estimate. The ``noise`` bench takes the
VCO's impulse sensitivity from charge kicks in a transient, runs ``.noise``
at the bias points that each source passes through, and shapes every source
by the loop measured in the same run. Every figure it prints is such an
estimate, and none comes from a noise transient. You run it at tt with
``make noise``, which also draws ``doc/plots/phase_noise.png`` with
``benches/noise_plot.py`` from the run's ``phase_noise.json``.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Measured as
     - Reaches the output through
   * - VCO
     - impulse sensitivity from charge kicks, ``.noise`` at 16 bias points of
       one cycle, coil alone, and the frequency's change with the tail
       current (50 µA drawn from the tail node)
     - the closed loop's high pass, abs(1 - H)²
   * - Pump
     - output noise current into vtune held at the lock voltage, both
       sources on and both off, weighted by the PFD's pulse width
     - N² abs(H)² (2π/Icp)²
   * - Filter
     - voltage noise of ``lpf`` at vtune
     - (Kvco/f)² abs(1 - H)²
   * - DTC pair, reference buffer, divider
     - edge jitter at the reference rate from the output noise at the
       switching point over the slope
     - N² abs(H)² (2π fref)²
   * - Output path
     - edge jitter at the VCO rate, as above
     - directly
   * - Supply (kept apart)
     - an assumed 100 nV/√Hz, white, on the VCO supply through the pushing
       measured at the lock point (every supply 30 mV up)
     - (Kpush/f)² abs(1 - H)²

The loop takes Icp, R1, C1 and C2 from the model bench's decks, Kvco from the
chosen band's fit and N from the lock frequency, all at the bench's corner.
The phase noise is integrated from 10 kHz to 60 MHz with the spread off.
``jitter_ps`` holds the device noise alone, and ``jitter_supply_fs`` the
supply term.

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The VCO runs at the lock voltage of the chosen band from its running state,
with both buffers and the loads that the ``vco`` bench gives them, at 200
time steps a cycle. A current source across the tank puts 20 kicks of 2 % of
the tank's charge swing (qmax, the amplitude times the capacitance that
resonates the 2 nH coil) at evenly spread phases, 9 cycles apart, and three
kicks of twice that charge. Each shift is read from the rising zero crossings,
two before the kick and three from the fourth after it, because the tank's
amplitude takes about three cycles to recover and moves the phase while it
does. A Fourier series of 5 harmonics is fitted to the 20 small kicks, and
the large kicks are compared with it (``isf_linearity_pct``). The kicks run as
three transients at once, each from the same start.

Oscillator noise
~~~~~~~~~~~~~~~~

At 16 points of one cycle the tank nodes are held by voltage sources at
their values in that cycle, and the tail, varactor gate and band switch
nodes are held at theirs through 1 MH inductors, which fix the operating
point and leave the nodes free at the analysed frequencies. The output is
the differential short-circuit current of the tank, the same current that
the kicks drive, with each device's share. The noise near the carrier is
weighted by the sensitivity's square over the cycle (Hajimiri and Lee, "A
General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of
Solid-State Circuits, 1998). The coil, which does not change over the
cycle, is analysed on its own nodes and weighted the same way.

Noise near the offset frequency acts on a whole cycle with one value. The
tail current (the tail mirror and the bias block) reaches the tank all on
the conducting side for most of the cycle, where the differential current is
half the tail's, so the tail current's noise is taken as four times the
largest density of those devices over the points. It moves the frequency by
the measured change of the settled frequency with a DC current drawn from
the tail node. The kicks would predict that change from the sensitivity and
the tail's split over the cycle, but their read-out, a few cycles after each
kick, misses the slow change of amplitude and varactor bias that a lasting
change of the tail current makes, and predicts about a third of it. The
measured change holds below about 10 MHz, where the AC-coupled varactor gates
follow (13 ns), and overstates the tail's share above. The sign of the other
devices' slow noise over the cycle is not known, so it is weighted by the
sensitivity's square, which bounds it from above.

Driven blocks
~~~~~~~~~~~~~

Each driven block runs in a short transient: the reference buffer and both
DTC paths at code 128 loaded by the PFD, pump and sampler, the retimed
divider at ratio 25 driven from a sine of the tank's measured amplitude and
common mode through its buffer, and the output path into 50 Ω and 400 fF.
At the output's mid-rail crossing every net is held at its value through an
inductor, and ``.noise`` gives the output's voltage noise. The noise that
moves the edge is its change over the transition time T (the swing over the
slope), so the density is weighted by 4 sin²(πfT), capped at 1, and the
edge jitter is the rms voltage over the slope.

Results
-------

The figures below come from ``signoff sim signoff/baispreadclock.toml noise
--corner tt`` on commit e288f55 (schematic), which met the specification's
2.5 ps with 2.11 ps. The bench took 676 s of ngspice CPU and 377 s of wall
time in three processes, above the 10 minutes of CPU aimed at. Of the CPU,
the band choice and lock point that the model bench also runs took 227 s,
the three kicked transients 255 s and the nominal, supply and tail points
96 s. An earlier run of the same bench on a busier machine took 798 s.

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate
     - Jitter, 10 kHz to 60 MHz (fs rms)
   * - VCO
     - -91.4 dBc/Hz free-running at 1 MHz
     - 2103
   * - of which the tail current's slow noise
     - -91.4 dBc/Hz at 1 MHz, through -46.9 MHz/mA
     - 2097
   * - of which the white noise near the carrier and the coil
     - -117.6 dBc/Hz at 1 MHz
     - 112
   * - of which the bound on the other devices' slow noise
     - -116.8 dBc/Hz at 1 MHz
     - 105
   * - Pump
     - each source on for 310 ps a cycle
     - 167
   * - Filter
     - R1 9.97 kΩ
     - 54
   * - DTC pair
     - 138.7 and 139.1 fs an edge, reference and divider paths
     - 44
   * - Divider
     - 48.4 fs an edge
     - 11
   * - Reference buffer
     - 31.3 fs an edge
     - 7
   * - Output path
     - 16.2 fs an edge at the VCO rate
     - 3
   * - Device noise in total (``jitter_ps``)
     -
     - 2111
   * - Supply, kept apart
     - 100 nV/√Hz through -141.9 MHz/V
     - 854

The VCO's three parts, and the sources, add in quadrature to their totals.
The kicks gave an impulse sensitivity of 0.733 rms and -0.006 mean,
normalised by a charge swing of 0.934 pC (tank amplitude 0.755 V at
3.19978 GHz). The 20 small kicks scatter about the fitted series by 0.5 % of
its rms, and the three large kicks lie within 1.1 % of it, so a kick of
18.7 fC is small. From the kicks and the tail's split over the cycle the
tail gain would be 17.1 MHz/mA in size, against the 46.9 MHz/mA measured. The
loop had Icp 301.9 µA, Kvco 84.9 MHz/V, R1 9.97 kΩ, C1 37.96 pF, C2 3.22 pF
and N 25.598, with its unity gain at 1.470 MHz. The coil alone gives the
noise of 380 Ω in parallel.

.. image:: plots/phase_noise.png

The plot is drawn from this run's ``phase_noise.json`` by
``benches/noise_plot.py``.

What is left out
----------------

The estimate leaves out the reference source's own noise, the DTC's
quantization after error feedback (a model figure, 40 fs in the
architecture's budget), the sign sampler and the LMS, the spread, and noise
on any supply but the VCO's. Noise in the tank's common mode is not counted,
and the reference-side edge jitter is taken as white up to half the
reference rate, without aliasing. The DTC pair is read at code 128 alone,
although the modulator moves the code over the whole range, and the pump at
the lock voltage alone. The VCO's slow noise outside the tail current is a
bound, and the tail current's share is overstated above about 10 MHz. The
bench runs at tt only, without mismatch, on the schematic.
