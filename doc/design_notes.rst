Design notes
============

Each entry is a failure met while building the IP, with its cause and the fix
that went in. Figures name the run that made them.

Loop bench and co-simulation
----------------------------

Logic outputs one nanosecond late
   In the first co-simulation the logic's outputs followed their inputs by
   1 ns. The d_cosim model has a default delay of 1 ns. Every d_cosim model
   line now sets ``delay=1e-12``.

Double clock edges in the logic
   A flip-flop toggled twice on one rising edge. An adc_bridge with
   ``in_low`` below ``in_high`` passes through the unknown state, and Verilog
   takes both 0 to x and x to 1 as rising edges. Both thresholds are now
   vdd/2, so the logic sees no unknown state.

Second co-simulation refused
   With the logic and the behavioural divider as two d_cosim instances,
   ngspice stopped with "This VVP simulation has already run". libvvp serves
   one simulation a process. The settling run's logic and divider now share
   one top, ``benches/behavioural/settling_top.v``.

Steps taken back after the co-simulation moved on
   With a 100 ps step limit, ngspice rejected steps after Icarus had already
   advanced, and the shim reported "time reversal". A divider edge made in
   Icarus could then land tens of ps off. Icarus now only decides the divider
   level for the next VCO edge, one VCO period ahead, and a native XSPICE
   flip-flop clocked by the oscillator makes the edge, so ngspice can roll it
   back. The remaining reversals touch only signals with a VCO period or more
   of slack. The loop bench counts them and prints the count.

MASH pattern left at the PFD
   The first behavioural loop (all detector blocks behavioural, word 25.6)
   settled with a residual of about ±150 ps that repeated every five cycles
   and followed the ratio sequence. The code corrected the edge one divider
   period away from the one it belonged to. The modulator's ratio set at a
   falling edge of clk_div governs the period that ends at the next rising
   edge, so the code must use that same step's edge error
   (``RATIO_LEAD = 0``). The residual then fell to 3 ps after 2.4 µs
   (behavioural run, tt, 300 cycles).

Loop bench cost
   A ring of 202 kit inverters took 8.4 ms of CPU a time point, so the whole
   transistor loop (about 700 PSP devices) could not settle from 300 ps of
   phase error within 30 minutes a corner. The loop bench therefore settles
   with a behavioural oscillator and divider fitted at the corner (a d_osc on
   vtune and a counter), with every other block on transistors, and then runs
   ten reference cycles on transistors alone from lock. The logic's start-up
   takes eleven reference periods, so in the transistor run its clocks run
   at 2 GHz for the first 8 ns while the pump is held.

Divider period counted one VCO edge long
   The first ten-cycle transistor run at tt reported one count error. The
   divider's edge came 0.5 ps before a VCO edge in that period and 0.5 ps
   after it in the others, because its delay lies near a whole number of VCO
   periods and moves a few ps with the ratio sequence. The count now starts
   each period half a VCO period before the VCO edge that caused its divider
   edge, found from the mean lag of the divider edges on a circle. The same
   run then shows no count error.

Ten-cycle transistor run at fast
   Not fixed. In a whole signoff run on a clean clone, the transistor run's
   19 ns probe at fast saw no edge at the PFD inputs after the pump release,
   while tt and slow ran on. The cause is not found yet. The ten-cycle run is
   therefore made at tt only, and lock_count stays open.

Operating point of the loop decks
   Decks with the divider spent minutes in gmin and source stepping, and the
   whole transistor loop failed its operating point outright, transient
   operating point included. The divider's dynamic nodes, the PFD and gate
   latches and the held filter have no single DC solution that the stepping
   finds. The loop and model decks set a shunt on every node (``rshunt``,
   now 100 GΩ, see the static phase error below), and the pump's preset is on
   for the first 0.2 ns, so the filter has a DC path while .ic holds its
   voltage. The operating point then solves by source stepping at tt. At
   slow the VCO characterisation decks still failed with the divider in
   place and solved at once without it, so those decks load each buffer with
   a converter instead, and the behavioural divider's delay is the divider
   bench's 120 ps at tt, a constant offset that the loop absorbs.

Repeated time points in wrdata files
   ngspice writes a breakpoint's time twice, and the waveform reader refused
   such files. The reader now keeps the later of two samples at one time and
   still refuses time that goes back.

Blocks
------

VCO did not oscillate at slow
   At ss, 125 °C and 1.14 V the nMOS Vgs and pMOS Vsg pushed the tail into
   triode, and the amplitude decayed to 0.1 V. Both cross-coupled pairs were
   doubled (nMOS 64 µm, pMOS 128 µm) and the pMOS bulk tied to the tail; the
   slow amplitude is now 0.60 V (vco bench, slow, schematic).

Band steps above binary at the upper bits
   Each bit's switch nodes carry about 1.7 fF of bias-resistor parasitic, so
   the bit-4 step was 0.54 % against 0.30 % for the LSB. Each bit's
   capacitor is now 1.7 fF above binary.

VCO frequency off by 2 to 4 MHz in the bench
   The AC-coupled varactor gates and switch nodes take 10 to 30 ns to settle
   after a large kick. Every bench point now starts fresh from a ±50 mV kick
   about the tank's common mode (0.42·vdd).

Kvco outside 75 to 95 MHz/V
   Not fixed. Each varactor segment's C-V is smeared by about ±0.3 V of tank
   swing, which leaves about 25 % ripple in Kvco inside a band, and Kvco
   rises across bands with frequency cubed. Local slopes run 68 to 98 MHz/V
   at tt (vco bench). The model's bandwidth row, which takes the chosen
   band's local slopes, is met at tt.

CML latch without headroom
   A three-level CML latch (tail, clock pair, data) had no headroom at
   1.14 V, so the clock pair sat in triode and the latches stuck at mid-swing.
   The clock pair is now itself the tail, AC-coupled onto a bias diode.

Modulus path too slow at slow
   At ss and 3.4 GHz the converter, the first TSPC cell's modulus output and
   the NAND took more than two input periods, so p0 acted one period late
   when the ratio changed every period. The converter and cell 1 are now fed
   from the first cell's master latch, which leads by half an input period.

Divider output delay depends on the ratio sequence
   Not fixed. Four asynchronous cells add up to 32 ps peak to peak of delay
   change with the ratio sequence at slow (hand run at 3.4 GHz). A retiming
   flip-flop on div_out, clocked by the buffered VCO, would remove it.

Floating plates in the DTC bank
   The bottom plate of an unused capacitor floated and kept its charge, so
   the 127 to 128 step grew by 5.4 ps at slow. An nMOS per unit now ties the
   idle plate to the ramp node.

Code bits of unequal weight in the DTC
   One gate-driver size for every bit let the large bits' gates bootstrap
   more, and bit 7 came out 2.4 % heavy (11 ps step at 127 to 128 at tt). Each
   capacitor unit now has its own driver unit.

Capacitor mismatch applied once per instance
   The kit applies capacitor mismatch once per instance, not scaled by m, so
   an m = 128 instance overstated the MSB error about 11 times. Each
   capacitor unit of the DTC bank is now its own instance.

PFD reset from kit flip-flops
   With sg13g2_dfrbp_1 the reset pulse was 443 ps, because of the cell's
   250 ps clock-to-Q. The PFD now uses its own pulse-set NAND latches, and
   gates its outputs with the reset, which keeps the gain step around zero
   error within ±0.5 ps at a 291 ps reset (pfd bench, tt).

Sign sampler offset
   A sense amplifier comparing ref against mid-rail had +142 ps of offset.
   A symmetric NAND arbiter ahead of a delayed-clock sense amplifier, with
   matched loads on ref and div, brought it to -0.25 ps (bbpd bench, tt).

Pump replica loop oscillated
   The replica node and the dn bias formed two integrators in one loop and
   held a ±130 mV limit cycle. A 1 pF Miller capacitor with a 10 kΩ zero
   and a 100 kΩ, 2.4 pF filter on the dn gate made it settle without ringing.

Pump preset switches leaked
   They leaked 23 nA at 125 °C. They are now stacked at L = 1 µm, with the
   pMOS four times wider so the preset stays near mid-rail at slow and cold.

Bias power-down leakage
   It was 430 nA at slow. Series switches in each sink and in the core
   bring it to 8.2 nA (bias bench, slow).

Output gate flip-flops too slow at slow
   With reset gates in the data path, clock-to-Q plus setup was about 300 ps
   against a 310 ps period at ss, and the latch went metastable, giving runts
   down to 5 ps. The data path now has plain inverters, the storage nodes
   have clear transistors, and en is held low by a NAND during reset.

Output driver too slow at slow
   A taper of 3 with a 45 Ω last stage never reached full swing at ss. The
   taper is now 2.3 to 2.5 and the last stage 24 Ω (n) and 33 Ω (p).

Converter at slow
   Not fixed. cml2cmos gives no full-swing output at ss, 125 °C and
   3.2 GHz, so the outpath bench prints no figure at slow. A differential
   first stage is the likely fix.

Corner repairs
--------------

False reference edge on a code change
   The logic changes the DTC code 2.5 ns after the divider edge, while the
   reference ramp is still high. Switching plates under the high ramp pulled
   ``ref_out`` to 0 V at a 0 to 255 step (``dtc`` bench with the code step
   case, tt, schematic of the first pair), and the PFD would take that as a
   reference edge. Each bit of ``dtc`` now passes a latch that is open only
   while that path's own input is low, clocked by two inverters from the
   input. The pair then gives no extra edge at tt, slow and fast.

Mismatch spur from the idle-plate ties
   One mismatch sample gave -38.9 dBc. Its mid-code step was 1.25 and 1.05
   LSB off in the two paths, while the kit's capacitor draws at that seed
   explain only 0.02 to 0.08 LSB. The idle-plate tie devices load the ramp
   with their gate channel, and the kit draws one width and length for an
   m = N group, so the error grew with the unit count. A 4 nm wider bit-7
   tie moved the step by 0.36 LSB, a 4 nm wider switch by only 0.04 LSB.
   Each bit's tie is now a quarter of its units, and the five samples give
   -48.6 to -53.5 dBc (``dtc`` bench, tt, 5 samples, schematic). Bits 0 and
   1 cannot go below one tie device, which leaves about 0.2 LSB of
   systematic error at each power-of-two code, so the nominal spur at tt
   rose from -58.3 to -51.2 dBc and the cubic INL from 2.8 to 4.8 ps.

Pump switch drivers cut short pulses
   One nand2_1 and one nor2_1 drove 61 switch gates, so a 205 ps PFD pulse at
   fast reached only 0.49 V on the up gate. Kit nand2_2 and nor2_2 first
   stages then shortened the pulses by 53 ps (up) and 29 ps (dn) at tt,
   because their stacked pull-up is three times slower than the pull-down.
   Each switch group now has its own three- or two-stage driver from
   transistors sized for equal edges, with the hold device three times wider
   in the stack. The up switches are driven from up, not upb, because the
   PFD's upb pulse is 2 to 5 ps narrower. The gates now swing fully at every
   corner (``pfdcp`` bench).

Weak dummy node in the pump
   The replica amplifier gives only microamps, and with a 1 pF dummy
   capacitor the dummy node swung up to 0.4 V at 1 ns of error. Charge
   sharing then gave 1.55 % of gain error at fast and 5 to 7 ps of offset.
   The dummy capacitor is now 10 pF, and the offset is -3.9 ps at tt and
   fast and -5.45 ps at slow (``pfdcp`` bench, schematic).

Pump offset and gate widths
   The offset was -5.45 ps at slow against 5 ps. Where the steering pairs
   cross near mid-supply neither switch of a pair conducts for about 30 ps,
   and the bare dn source node fell by 0.2 V there, so the pump gave about
   1.2 fC more up than dn charge at zero error at every corner. A 0.2 pF
   MIM capacitor on each source node holds it, and the offset is now
   -1.90 ps at slow, -2.59 ps at tt and -3.60 ps at fast (``pfdcp`` bench,
   schematic, whole CI run CI2 of commit 329cd64). The held nodes must follow vtune during long pulses, so the
   full-scale gain drops and pfd_linearity rose from 0.45 % to 0.91 % at
   fast. The gain near zero error is unchanged.

Switch gate widths between corners
   Fixed in the third attempt. Before it the gate pulse widths drifted 2 to
   3 ps between corners, and the row read 1.42 ps at tt, 0.30 ps at slow and
   1.39 ps at fast against 1 ps. Two attempts had resized the pump's first
   stage, the NAND on the PFD's up or dn output. The NAND at 0.75 to 1.2 µm,
   a plain inverter, a 10 µm hold device, a matching stack in the next stage
   and larger PFD output drivers each left the pulses 1.3 to 1.9 ps narrower
   at slow and fast than at tt. A change of a stage's pMOS to nMOS ratio
   moves the error by about 1.4 times its tt shift at slow and 0.7 times at
   fast, so it cannot remove an error that peaks at tt. Scaling a whole
   stage moves it in another pattern, but the middle stages had to shrink
   so far that their nodes no longer settled within the shortest pulse, and
   the error then grew with the pulse width by up to 3.6 ps.

   The third attempt looked for a knob with another corner pattern, in a
   side deck of the PFD and the switch drivers alone. The PFD's output edge
   is one. Kit inv_4 output inverters moved the error by +1.3 to +1.5 ps at
   tt and slow but by only +0.1 to +0.2 ps at fast, so a softer edge pulls
   tt and slow down against fast. The PFD's up, upb, dn and dnb outputs are now kit inv_1,
   and the first stage's signal nMOS was trimmed to 0.94 µm on up and
   0.95 µm on dn, with the hold devices kept at three times that. The row
   now reads 0.82 ps at tt, 0.63 ps at slow and 0.90 ps at fast, with full
   gate swing. The offset is -2.27, -1.63 and -3.48 ps and pfd_linearity
   0.77, 0.83 and 0.88 % (``signoff sim`` runs of the ``pfdcp`` bench,
   schematic, one a corner, and within 0.01 ps in CI3, the whole CI run of
   commit 575989b). The margin is thin at fast, where every up gate pulse is
   0.8 to 0.9 ps short except the longest, which gain 0.5 ps. A stronger
   PFD output path, a kit nand2_2 on up_s with a pass gate twice as wide,
   gave no PFD output pulse at all at fast in the side deck and was dropped.

VCO tail out of saturation at slow
   The bias block gives 56.6 µA at slow, so the tail carried about 2.26 mA
   and left 0.19 V across itself. The tail is now a 30:1 mirror of
   8 µm/0.5 µm devices (1.5 mA at tt), the cross-coupled pairs are 1.5 times
   wider, and the band capacitors were trimmed to keep the bands in place.
   The tail keeps 0.275 V at slow and the amplitude is 0.67 V (``vco``
   bench, real bias and loads, schematic).

Supply pushing of the VCO
   Not fixed. On the real bias block the VCO pushes -110 to -186 MHz/V
   against 25 MHz/V (``vco`` bench, schematic). The earlier -61 MHz/V was
   measured with ideal sinks. The bias currents rise about 65 %/V with vdd,
   and the varactor segment biases are taps of vdd. Two attempts were
   recorded. Segment biases from the VCO's reference current in an rppd
   ladder spread from 0.80 to 1.04 V over corners, left the mirror in triode
   at slow, and collapsed Kvco to 9 MHz/V at the top of the range at fast,
   while the pushing improved only to -116 MHz/V at tt. A self-cascoded bias
   core cut the bias block's supply sensitivity to 12 %/V, but lowered its
   output to 41 to 46 µA, which would move every block's current. With both
   changes the pushing reached -35 MHz/V at tt, with Kvco from 28 to
   150 MHz/V across one band.

   A third attempt kept the bias block and changed the VCO cell alone. At tt
   the vdd taps gave -77.5 MHz/V, the bias current -49.8 MHz/V and the
   cell's own supply -19 MHz/V. The segment biases were hung from a
   multiplied gate-voltage reference (vb3 about 0.92 V, flat with vdd), and
   the tail copied vb3 across 13.5 kΩ from a reference unit whose drain an
   amplifier held near the tail's voltage, with a 50 pF MOS capacitor on the
   tail gates. The vco bench then gave +13.0, +24.7 and -7 MHz/V at tt, slow
   and fast (``signoff sim`` runs of the vco bench on the attempt's
   branch, schematic), with every other vco row met. It was not taken into the
   design, because the top segment biased at 0.92 V instead of vdd spread
   the local Kvco to 31 to 119 MHz/V, and the model bench then gave a
   unity-gain frequency of 0.69 to 0.86 MHz (``signoff sim`` run of the
   model bench on that branch) against 1.05 to 1.95 MHz and a
   phase margin of 47° at fast. The tail also took about 100 ns to reach its
   current at slow, and 0.33 MHz/V of margin at slow came from gates still
   settling within the bench's window. A segment reference that tracks the
   tank's common mode, so that Kvco keeps its shape, is the next step.

Chain divided by 8 hot at the low supply
   At ff, 1.14 V and 125 °C the chain divided by 8. In the TSPC flip-flops
   with a NAND input, the first-stage node floats low while the clock is
   high and leaks up, so the second stage discharges and the last cell
   passes its clock straight through. A weak clock-gated keeper now holds
   each first-stage node, and the chain alone divides right at that
   crossing and at ss, -40 °C.

Ratio 25 counts 23 hot at the low supply
   Not fixed. At ff, 1.14 V and 125 °C and 3.0 GHz, on the VCO core, ratio
   25 counts 23. In the swallow cycle the first cell's forcing current adds
   to its tracking current, so both outputs drop to 0.25 to 0.57 V, and the
   converter's single-ended halves make a runt on the first TSPC clock.
   Forcing that steers the tracking current instead of adding to it, or a
   converter that rejects the common-mode dip, would fix it.

No divider output cold at the low supply
   Not fixed. At ss, 1.14 V and -40 °C and 3.4 GHz the tank swings
   ±0.42 V but the divider buffer's output only ±0.2 V and the first
   cell's ±0.12 V, so the first TSPC clock never toggles. The buffer's tail
   appears to carry about 0.4 mA instead of 0.7 mA there, inferred from its
   output common mode and not measured. A larger tail device and a higher
   input bias gained only 15 mV and were taken out again.

Retimer delay moved with the ratio
   The first retimer's flip-flop on the first cell's clock had AC-coupled
   clocked tails, which did not shut off with a 0.4 V clock, so both
   latches stayed partly transparent and div_out moved 18.8 ps peak to
   peak. A current-steered clock pair driven DC from the CML outputs now
   clocks it. Sampling on the VCO's falling edge left 17 ps of setup, so the
   last stage samples on the rising edge (67 to 202 ps of margin).

Divider bench cost
   On the VCO core with the retimer and the whole DTC pair as div_out's
   load, about 480 MOS, one 0.1 GHz step cost about 9 minutes of CPU, so the
   bench took 54 minutes a corner. The DTC's divider path now stands in as
   the two devices that div_out drives, its first chain inverter and its
   latch clock inverter, with their loads as wire capacitors. The sweep stops
   at 3.4 GHz, the row's limit, and at the first step that miscounts, since
   fmax ends there.

Transistor probe at fast saw no PFD edge
   The 19.2 ns probe took divider edges only after 12 ns, a 7.2 ns window
   against an 8 ns period. At fast the divider edges fell at 3.0 and 11.1 ns
   and the next at about 19.3 ns, just past the probe's end, while the
   bias, the VCO and the divider all ran. The probe is gone. The reference
   is placed from the loop bench's divider deck, which runs 2.2 reference
   periods past the release.

Pump released before the modulator ran
   The settling run released the pump at 96 ns, but the divider domain
   left reset at about 105 ns. The logic's clocks now run fast until 8 ns
   and the pump is released at 24 ns.

Settling detector stopped early
   Divider edges that reach Icarus after ngspice has taken a step back are
   timed late, so the co-simulated detector saw the window still at cycle
   118 while the waveforms showed a 10.2 ps trend. The window then had to
   hold for 6 cycles in a row, but single late edges kept resetting it, and
   the run at tt went on to its cap although the waveforms held from cycle
   120 (T5, a ``signoff sim`` run of the loop bench at tt). The detector now drops the window's two largest errors and judges
   the trend on the medians of its halves (``tests/test_settling_detector.py``).
   At 25 ps it stopped the run at slow at cycle 75 with the waveforms'
   last 16 cycles within 35.7 ps (a ``signoff sim`` run of the loop bench
   at slow), so it was set to stop at 20 ps. The bench
   judges the analog waveforms in every case. The detector no longer stops
   the run (see Honest settling).

Truncation tolerance on the loop decks
   ``xtrtol=7`` halves the time points of a divider deck (7,843 against
   16,007), but it shifted the VCO by 0.06 %, pulled vtune from 0.81 to
   0.19 V in one cycle at fast, and stalled the settling run at tt at
   -300 ps, with steps up to 100 ps. The settling deck keeps the default.
   The divider and transistor decks hold their step to 6 ps, where
   ``xtrtol=7`` gave the same counts and power as the default at tt with
   17,237 time points against 31,964 (a hand rerun of the transistor deck
   of a ``signoff sim`` loop run, correlation 0.62 against 0.66). They now
   take it: the transistor run at fast cost 952 s of CPU in CI3 against
   1,736 s in F5, a ``signoff sim`` run of the loop bench before the change.

Converter short of full swing at slow
   The AC-coupled inverters with a replica bias gave 63 % duty or stopped
   short of full swing at ss, depending on the replica's match. ``cml2cmos``
   is now a resistor-loaded nMOS pair AC-coupled into inverters that a
   40 kΩ resistor holds at their own trip points, then two inverters, with a
   balance load on the other phase.

Duty error grew through the gate and driver at slow
   Near their bandwidth limit each stage widens the wider phase, so the
   duty grew from 56 % at the converter to 66 % at the gate and 76 % at the
   pad. The converter's output pMOS now centres its duty at ss, and the
   driver tapers by about 2 with a p/n ratio of 2.95 in the last stage, which
   gives 54.7 % at slow and 51.1 % at tt (``outpath`` bench, schematic).

First output pulse after the gate opens at slow
   The first gated pulse at one enable phase was 95.8 ps at the pad at
   slow. The enable reached the first master through a minimum inverter and
   1 µm pass gates, and the 0.3 µm keepers regenerated slowly, so at ss and
   125 °C the master node reached only about 0.75 V in the half period and
   settled late. A stronger last driver pMOS had raised the pulse only to
   95.8 ps, and a weaker last nMOS stretched the steady duty to 64.6 %. The
   gate's enable buffer, pass gates, keepers and clears are now about twice
   as wide, so each node settles within half a period, and the first pulse
   is 136.6 ps at slow (``outpath`` bench, schematic, CI2). Driving the AND from
   a clock delayed by two inverters was tried and dropped, because the latch
   then opened before the AND closed and cut the last pulse of each burst.

Output path bench cost
   ngspice keeps one step limit for the whole run, so the deck's 5 ps limit
   held through the 70 ns of bias start-up before the oscillator is kicked,
   and one run cost about 7 minutes of CPU at tt and 14 minutes under load.
   A lossless 30 GHz LC struck at 69.9 ns now holds the steps under 5 ps
   only while the oscillator runs, and the enable sweep uses a period of
   5.125 clock periods instead of 8.125. A run costs about 3 minutes, and at
   tt the new deck gives 151.33 ps and 51.069 % against 150.46 ps and
   51.061 % from the old one (``signoff sim`` runs of both decks with the
   new gate, schematic). Starting the sweep 4 ns after the kick
   instead of 6 gave 116.6 ps at slow, because the converter's duty had not
   settled, so the sweep stays 6 ns after the kick.

Time step stop in the output path bench
   Mismatch sample 4 at tt stopped with ngspice's "timestep too small" at
   30.4 ns, inside the bias start-up. Once biased, the divider's first cell
   oscillates on its own while the tank is still, and its converter's
   inverters crossed their trip points inside single steps of about 0.6 ns,
   with trapezoidal ringing on the small nodes, until Newton failed at every
   step size. The step limit before the pacer is now 200 ps, so the start-up
   and that oscillation are resolved. All ten samples at tt and the corner
   runs finish, with 151.08, 136.49 and 148.05 ps of shortest phase at tt,
   slow and fast against 151.33, 136.6 and 148.0 ps before (``signoff sim``
   runs of the outpath bench, schematic), and duty within
   0.02 points of the old deck on every sample that ran on both. With the
   shorter steps the tank starts on its own before the kick at tt (60 to
   66 ns) and at fast (36.6 ns), which the long steps had damped. A run at
   tt takes about 9 % more time points (9,733 against 8,964), and one at
   fast 12,238.

Duty under mismatch
   Not fixed. With the output path deck's 200 ps step limit the ten
   mismatch samples at tt give 49.74 to 54.31 % (sample 6 worst; a
   ``signoff sim`` run of the outpath bench at tt, schematic), so the
   earlier reading of 53.63 % on sample 9 did not repeat. Doubling the
   widths of the converter's inverters, the gate's clock path and AND and
   the driver's first two stages, at the same ratios, brought the ten
   samples to 48.03 to 51.73 % for 1.2 mW more at tt, with output_phase
   134.0 ps at slow (``signoff sim`` runs of the outpath bench on a branch
   that was not merged, schematic). It was not taken in, because the same converter sits
   behind the divider's first cell and the divider and loop benches were
   not run with it. With mismatch seed 1 at slow the converter's output
   swings only 0.29 to 1.16 V at 67 % duty and the gate never opens,
   with and without the wider devices. CI runs the duty samples at tt
   only, so no row holds this case.

Bias start-up in the output path bench
   The bias block takes about 20 ns to start at tt and 60 ns at slow,
   judged from the tank's common mode, so the tank kick now comes at 70 ns
   and the post fails when the tank is not swinging before the first
   enable.

Retimer hold at fast
   At fast the VCO-clocked stage sampled its data 2.3 ps after the data
   edge, so div_out moved 6.86 ps with the ratio sequence. The stage on the
   first cell's clock took its clock-pair gates straight from the CML
   outputs at about 1.0 V of common mode, so its tails were in triode and
   both latches leaked, and its data edge landed anywhere from 2 ps after the
   VCO's rising edge at fast to 228 ps after it at slow. Its clock now comes
   through a 7 kΩ level shift bypassed by MIM capacitors, with 100 µA tails
   and hold pairs twice the tracking pair, and its edge lands 110 to 121 ps
   after the VCO's falling edge at every corner and step. The last stage
   samples on that falling edge, which gives 73 to 115 ps of margin and
   0.31 to 1.18 ps of delay change (``divider`` bench, schematic, CI2). Coupling
   the clock through capacitors made its level follow the first cell's duty,
   which changes with the ratio, and moved div_out 8 ps. A 14 kΩ shift left
   the tails in triode at slow above 3.3 GHz, where the first cell's low
   level dips to 0.43 V, and gave 9.7 ps of margin. Current-source tails in
   the last stage, a second VCO-clocked stage and an RC delay in the last
   stage's clock were tried and dropped.

Divider bench cost, second cut
   Each 0.1 GHz step ran twelve ratio periods over 345 input cycles at 50
   steps a cycle, about 35 minutes of CPU a corner. The ratio sequence is now
   24, 24, 25, 26, 27, which still holds one ratio, steps up through every
   ratio and wraps from 27 to 24, each step runs 8 ns and 160 input cycles
   at 35 steps a cycle, and the static band and ratio bits come from
   sources. A corner costs 9.5 to 11.2 minutes, and the figures agree with
   the longer deck within 0.2 ps a step (``signoff sim`` runs of both
   decks at tt and fast, schematic).

Static phase error in the settling run
   A start 320 ps from lock with a word step of 0.016 left the settling
   run at slow at its 170-cycle cap with the last 16 cycles within
   31.1 ps (CI2). Three causes were found in hand-run decks of the PFD,
   pump and filter behind the DTC pair at slow (not committed). With steps
   up to 100 ps the pump's charge a cycle came out wrong: the zero-charge
   error was +1.8 ps against -3.9 ps with the step held to 10 or 25 ps,
   and +30.9 ps with trtol 7 as well. The settling deck now holds its
   step to 25 ps. A ``signoff sim`` run of the loop bench at slow with it
   took 13.5 s of CPU a cycle, and one at tt with 100 ps steps 13.4 s, so
   the shorter step costs little, though the two runs differ in corner as
   well. Held at one error for 15 cycles, the pump's charge a cycle
   still creeps for about 8 cycles after each step, and its zero-charge
   error settles at -7.3 ps at mid-rail and -8.4 ps at 0.648 V (the lock
   voltage at slow), -5.1 ps at 0.50 V, about -7 ps at tt and -12 to
   -15 ps at fast. The loop's own code sequence, the logic's code timing
   and the divider's 2.47 ns high time each move it by less than 0.2 ps.
   The ``pfdcp`` bench, which changes the error's sign every cycle, reads
   -1.6 to -3.5 ps, so it is kinder than the loop. The creep points at the
   pump's replica bias loop (47 kΩ and 2.4 pF before the dn current
   sources' gates), which follows vtune's ripple. Not fixed. The third
   cause is the settling case itself, below.

Settling case
   After a phase step the loop's slowest pole (about 25 reference periods)
   leaves a tail of one sign, and after a word step a tail of the other.
   With +320 ps and a step of -0.016 both tails added, so the error
   overshot to -134 ps and took 120 cycles at tt to hold (T5). The linear model
   puts the two tails nearly in balance for -320 ps with a step of -0.032
   (settled within 12 ps after about 48 cycles, at every corner's Kvco and
   pump current). That was the sign-off case, with a cap of 120 cycles,
   until it was dropped because it was picked for passing (see Honest
   settling). In CI3 the last 16 cycles held within 12.2, 21.4 and 9.1 ps
   at tt, slow and fast after 77, 120 and 68 cycles (settling run,
   schematic), against 12.7, 31.1 and 20.7 ps before. The full-depth step
   stays a project case.

Transistor run drifts from its start
   Not fixed. The ten-cycle transistor run starts within 1 to 11 ps of
   lock, but its PFD error then moves 7.5 ps a cycle at tt, 4.6 ps at slow
   and 16.6 ps at fast (CI3). With the transistor decks at ``xtrtol=7`` the
   loop bench's divider deck, held at the same tuning voltage, runs the VCO
   at 3.2004 GHz at tt and 3.2030 GHz at fast, 0.01 % and 0.09 % above the
   target, which accounts for about 1 and 7 ps a cycle. The rest is not
   traced. The counts are right and the tuning steps correlate with the
   error at every corner (0.56 to 0.85), which is what the run must show.

Converter and CML bias
----------------------

The CML stages (``cml_buf``, ``div23_cml``, ``div_retime``) take their tail
currents from a V/R reference in ``bias``. An amplifier forces vdd/5 across a
26 kΩ rppd resistor, 1 µm wide like the CML loads, and the resulting 10 µA is
mirrored into the output sinks: seven units for the divider and the divider
buffer (68 µA at tt) and five for the output buffer (50 µA at tt). Each CML
swing I·R is then a ratio of two rppd resistors times vdd/5, so it holds over
process and temperature and follows the supply. The VCO keeps its constant-gm
current (ib_vco), and the ports of ``bias`` are unchanged.

The converter ``cml2cmos`` AC-couples its CML input onto an nMOS pair whose
gates sit 0.3 of the headroom above a reference diode, so the tail source
stays saturated whatever the input's common mode. The pair steers its tail
into a pMOS mirror, and the mirror's output swings from the tail node to near
vdd. It drives a self-biased inverter well past its trip point, which holds
the duty, and two inverters follow.

CML currents followed 1/(µR²)
   The constant-gm core gave 61 % of its typical current at ss, 1.14 V and
   -40 °C, so the CML swings fell where the cold thresholds needed more. The
   V/R sinks give 68.4, 55.5 and 86.4 µA (seven units) at tt, slow and fast,
   55.1 µA at slow_cold and 75.1 µA at fast_hot (``signoff sim
   crossings/baispreadclock_crossings.toml bias --corner
   tt,slow,fast,slow_cold,fast_hot``, schematic). The wcs resistors are
   about 17 % high, so the current falls by that much while the swing holds.
   The bias bench reads 0.36 mW at tt, most of it the output currents.

V/R loop started too slowly
   With 2.4 pF of compensation slewed by 10 µA, the V/R outputs settled 110 ns
   after power-down was released at tt and 173 ns at slow_cold. The
   ``outpath`` bench kicks the oscillator 69 ns after the release, so at
   slow_cold the output buffer still had no tail current and the path gave
   no edge. The compensation is now 0.6 pF and the amplifier takes 20 µA;
   bias_startup reads 69.3, 87.9 and 64.4 ns at tt, slow and fast, 81.6 ns
   at slow_cold and 65.6 ns at fast_hot (same run). The constant-gm core
   takes 50 to 60 ns of that at tt.

Divider missed 3.4 GHz at slow on five V/R units
   With five units the first cell and the divider buffer had 40.6 µA at slow
   against the 56.6 µA that the constant-gm core gave there, and the chain
   miscounted at 3.4 GHz (five periods spanned 130 input cycles, ``divider``
   bench at slow, schematic). The wcs load resistors slow each CML stage by
   their 17 %, and the current no longer rises to make up for it. The divider
   and its buffer now take seven units.

Tank buffer tail in triode
   At an input bias of 2/3 vdd the ``cml_buf`` tail node sat at 88 to 135 mV
   at slow_cold. The input bias is now 0.8 vdd, and a hand run (``cml_buf``
   driven by a 0.3 V sine on each side at 3.4 GHz, schematic) puts the tail
   node at 0.25 V at slow_cold and 0.28 to 0.34 V at tt, slow, fast and
   fast_hot.

Converter without gain at slow_cold
   The self-biased inverter behind a resistor-tailed pair had no gain at ss,
   1.14 V and -40 °C. Two current-mode first stages failed in hand runs
   before the present one (``cml_buf`` and the first divider cell driven by a
   0.3 V sine on each side at 3.4 GHz, the converters loaded by ``clkgate``
   and ``div23_tspc``, schematic):

   * pMOS diode loads mirrored into two push-pull phases. The diode nodes
     turned off too slowly, so each phase moved only between 0.44 and 1.03 V
     and the inverters never switched.
   * A resistor-loaded pair on AC-coupled gates followed by self-biased
     inverters. The pair gave 0.41 to 1.03 V, but the self-biased inverter
     still moved only between 0.40 and 0.77 V.

   The present converter swings from rail to rail at 3.4 GHz at tt, slow,
   fast, slow_cold and fast_hot in the same hand run.

Converter tail is not V/R
   The converter has no current port, because the loop bench instantiates it
   with five nodes. Its tail comes from its own reference, an rppd resistor
   from vdd into a diode, so it follows (vdd - Vgs)/R and not vdd/R. The
   first stage switches its whole tail, so its swing is set by the steering
   and not by I·R, and the cost is speed at the slow corners only.

Output duty at the slow corners
   The clock gate and the driver magnify any duty error of the converter
   about four times at slow and three times at slow_cold (3.2 GHz). With the
   converter at 47.2 % at slow the pad had 38.5 % and output_phase read
   99.4 ps (``outpath`` bench at slow, schematic). With 54.4 % it had 67.9 %
   (the same deck run by hand with a smaller pMOS in the second inverter).
   The old converter held its duty near half at slow with skewed output
   stages. The present converter's second inverter has a pMOS of 3.0 µm
   against 1.6 µm, which gives 49.9, 51.1 and 50.3 % at slow_cold, slow and
   tt in the hand run at 3.2 GHz, and output_phase now reads 149.6, 141.3
   and 147.1 ps at tt, slow and fast, and 139.1 and 140.0 ps at slow_cold
   and fast_hot (runs in ``doc/crossings.rst``).

Divider delay change at slow
   Not fixed. With the V/R bias the delay from the buffered VCO to div_out
   changes by 2.71 ps over the ratio sequence at slow and 2.33 ps at
   slow_cold, both at the 3.0 GHz step (1.93 ps at 3.1 GHz, at most 1.31 ps
   from 3.2 GHz up), against 1.18 ps at slow in CI3. It read 6.0 ps at slow
   while the divider buffer had five units, so the buffered VCO's swing
   bears on it, and the retimed edge lands late in the VCO period at
   3.0 GHz. The cause is not traced further (``divider`` bench, schematic,
   run named in ``doc/crossings.rst``). A second attempt gave the divider
   buffer nine units instead of seven, and the change fell to 2.13 ps at
   slow, still at the 3.0 GHz step (``signoff sim signoff/baispreadclock.toml
   divider --corner slow -j 1`` on that change, schematic). It was not taken
   in, because the row is still missed and the other corners were not run
   with it.
Settled VCO figures
-------------------

Tail started at rest
   Every VCO deck began from ``.ic`` at 0.42·vdd ±50 mV and read its
   frequency within 4 ns, so every figure was taken while the oscillator
   still settled. Moving the tank's start to its running common mode was not
   enough. In hand-run probe decks at tt (band 31 at 0.3 V, schematic) a
   start at the running 0.4067 V still rose from 3.3403 to 3.3422 GHz over
   30 ns, with a time constant of about 8 ns. A survey of every coupled and
   bias node found the cause in the tail: at the operating point it sits at
   0.906 V, against 0.810 V running, and the tail source's drain-gate
   capacitance drags the mirror gate (``ib_vco``) 5.5 mV low as the swing
   builds, which it then recovers through the mirror diode. Started with the
   tail at its running average as well, the first 30-cycle window from 4 ns
   was within 1.3e-5 of the settled frequency and later windows within
   1e-6. The varactor gates need no start of their own. No DC flows through
   their coupling capacitors, so their running average is their DC bias
   (0.6605 V running against 0.6607 V at the operating point for ``vgp1``),
   and the operating point with the tank and tail held places them there.
   Gate starts offset by their measured early deviation left the frequency
   unchanged to five digits. This is a bench fix, and no schematic changed.

   Every VCO deck now starts with the tank's common mode and the tail at
   their running averages, and takes a frequency only when its last two
   30-cycle windows agree within 0.01 %. Where they do not, the point is run
   again 25 ns longer, at most twice.

   The ``vco`` bench runs its first point from its own operating point for
   75 ns. Each band end then starts from the running state of the same end
   of the band below, and each middle point and supply point from its band's
   lower end. A point runs 2.5 ns plus 63 cycles of the frequency it starts
   from. The deck writes both window lengths of every point to
   ``vco_windows.txt``, and ``benches/vco_post.py`` prints the worst change
   as ``window_error_pct`` (row ``vco_window``).

   The loop bench settles its first point from rest at band 16 and mid-rail
   for 75 ns, and starts every later point from the nearest point settled so
   far. After the band fit it settles at the fitted lock voltage and corrects
   that voltage by the fit's local slope, because the three-point fit is
   linear between its points. At tt the fitted 0.7438 V ran 3.20109 GHz,
   0.034 % above the word (2.7 ps a reference cycle), and lock moved to
   0.7312 V. The step and tolerances matter as much. At 0.7312 V the VCO
   deck ran 3.19997 GHz with the characterisation's 5 ps step, and
   3.19891 GHz with the transistor decks' 6 ps step, ``xtrtol=7`` and
   ``rshunt=1e8`` (hand runs of the loop bench's VCO deck at tt,
   schematic), 0.033 % lower. The lock run therefore takes the transistor
   decks' numerics. The divider and transistor decks start from the lock
   point's running state. The transistor run's reference comes from a run of its own
   first cycle after the release, in which the reference buffer and the
   retimed divider drive the DTC pair and the PFD and sampler load it. The
   characterised pair, driven by kit buffers, gives only the first guess.
   The run prints the least-squares slope of its PFD error over the ten
   cycles as ``drift_ps_cycle`` (row ``loop_drift``) and the worst window
   change of its VCO points (row ``loop_vco_window``).

   The ``vco`` bench figures before and after the change, at tt and slow
   (``signoff sim`` runs, schematic). The earlier figures are those of the
   last CI run in the README. The fast corner was not run with the settled
   bench. A copy of the deck cut to bands 0 and 1 (outside the repository)
   ran at fast, with band 0 at 3.0593 GHz at 0.3 V and every window change
   within 0.0085 %, and checked the window table's format.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before
        - tt settled
        - slow before
        - slow settled
      * - Lowest frequency (GHz)
        - 2.987
        - 2.9945
        - 2.906
        - 2.9062
      * - Highest frequency (GHz)
        - 3.383
        - 3.4003
        - 3.320
        - 3.3282
      * - Band overlap (MHz)
        - 32.7
        - 34.6
        - 27.5
        - 28.6
      * - Tail headroom (V)
        - 0.346
        - 0.385
        - 0.275
        - 0.295
      * - Tank amplitude (V)
        - 0.789
        - 0.697
        - 0.669
        - 0.584
      * - Supply pushing (MHz/V)
        - -144
        - -138.5
        - -111
        - -120.7
      * - Local Kvco (MHz/V)
        -
        - 73.3 to 97.7
        -
        - 78.7 to 99.9
      * - Window change (%)
        -
        - 0.0075
        -
        - 0.0082

   The amplitude fell because the old window caught the start-up overshoot.
   The window changes are the deck's own, from the last two windows of every
   point. The printed ``window_error_pct`` of these runs, 0.0083 % and
   0.0082 %, came from edge times that ``echo`` had rounded to six digits,
   so the table now holds the two window lengths in ps. One point at slow
   and two at tt (the supply points, started 30 mV off their band's state)
   ran 25 ns longer.

Cost of the settled VCO bench
   Not fixed. A settled point needs about 24 ns, 60 cycles and the start,
   against 3.9 ns before. At tt the bench ran 99 points (64 band ends,
   33 middle steps of 11 bands in use, two supply points), about 400,000
   time points and 51 minutes of CPU; at slow 96 points and 45 minutes.
   That is above the 20 minutes aimed at, and above the 30 minutes at which
   the bands are to be split across processes. The middle steps are a third
   of the cost. The bench carries ``minutes = 60``.

Transistor run from a settled lock point
   In a ``signoff sim`` run of the loop bench at tt (schematic) band 16 was
   chosen with Kvco 84.9 MHz/V. Under the transistor decks' numerics the
   fitted 0.7438 V ran 3.20003 GHz, and lock moved to 0.7434 V. The
   reference placed from the characterised pair gave a first error of
   5.5 ps, which the run of the first cycle removed. The ten cycles started
   0.03 ps from lock and drifted -1.42 ps a cycle (errors 0 to -15.6 ps),
   against 7.1 ps a cycle before, and the worst window change of the VCO
   points was 0.0067 %. The divider deck at the same voltage ran the VCO at
   3.19955 GHz, 0.014 % low (1.1 ps a cycle), so most of the remaining
   drift comes from the tank's loads, which differ between the VCO deck
   (both buffers into converters) and the loop (divider and output path).
   An earlier run that settled the lock point with the characterisation's
   numerics ran the divider deck at 3.19845 GHz, 0.048 % low. The tuning
   steps still correlate with the error (0.18), though less than in CI3
   (0.56 to 0.85), because the error now moves one way in small steps. The
   VCO runs of the characterisation cost about 5 minutes of CPU, the first
   cycle's placement run 266 s and the transistor run 855 s, while the
   settling run alongside took 1311 s.
Held pump offset
----------------

Pump offset read on alternating errors
   The ``pfdcp`` sweep changes the error's sign every cycle, so the pump's
   dummy node and its replica-biased dn gates never see the one-sided
   charge of lock. The bench is now a command bench that runs two decks.
   The sweep deck is unchanged and gives pfd_linearity and pump_gate_width.
   The held deck drives six copies of the detector (reference buffer, DTC
   pair at code 128, PFD, pump, filter and sign sampler, with the loop's
   wire loads). Each copy starts at 0.3 V, mid-rail or vdd - 0.3 V and
   holds the divider 20 ps late or early at the PFD. Every cycle the deck
   reads each copy's charge, and the zero-charge error at each voltage is
   where the line through the late and the early copy's charge of that
   cycle crosses zero. Taking the gain from the two held copies, not from
   the sweep, keeps the held state's lower gain out of the zero (194 to
   226 µA at tt, against 298 µA near zero in the sweep). The deck stops
   once every voltage's zero has moved less than 0.15 ps over 8 cycles, or
   at 40 cycles, and the post fails the row unless the measured zero moved
   less than 0.2 ps. pump_offset is the worst of the three settled zeros.

Start of the held copies
   The preset's release put about 35 fC on vtune (10 mV on C2), and the
   replica loop then pulled the dn gates for 14 cycles, so the zero swung
   from -9 to -16 ps and back to -1.5 ps (hand-run deck, one pair at
   mid-rail, tt). The held copies now start with the preset off, their
   filter set by ``.ic`` and a 100 GΩ shunt on every node for the operating
   point, and the pump on hold through the first cycle, whose PFD state is
   arbitrary.

Held charge and the time step
   On one held copy at tt the charge a cycle was 0.57 fC low with 25 ps
   steps and 0.17 fC high with 10 ps steps, against 2.1 ps steps. The zero
   moves by the charge error over the held gain, so on a pair at mid-rail
   25 ps steps read the zero 4.5 ps more negative than 10 ps steps. The held
   deck takes 10.3 ps steps, which leave about 0.7 ps against 2.1 ps.

Slow dn gate filter
   R22 measures 99.4 kΩ at tt (rppd, 1 µm by 47.22 µm with 7 bends), and
   with C3 (2.4 pF) and the 61 dn gates (about 0.27 pF, estimated) the
   filter was about 265 ns, 33 reference cycles. A first cut to
   25 kΩ and 0.4 pF (17 ns) let the steering kicks and the replica
   amplifier's swing through: the sweep's zero-charge error went from
   -2.27 to -7.95 ps and pfd_linearity from 0.77 to 1.08 % at tt, and with
   the dummy buffer at its old current -8.41 ps and 0.98 % (hand-run sweep
   deck). C3 is back at
   2.4 pF and R22 is 7.5 kΩ (1 µm by 28.9 µm), 20 ns at tt and about 24 ns
   with wcs passives. The sweep then reads -6.47 ps, 0.826 % and a gate
   width error of 0.80 ps at tt (hand-run sweep deck, schematic).

Dummy buffer current
   The dummy buffer A1 ran its pairs from 2.5 µA tails. By estimate its
   transconductance was about 0.25 mS, so the 10 pF dummy node followed
   vtune with a time constant of about 40 ns and sat millivolts off it
   while a held error drew a microamp from it. Each millivolt between the
   dummy and vtune moves about 0.43 fC (twice 216 fF) at every steering
   event. Both tails now take 10 µA (four units), which adds 52 µA to the
   pump. With this change alone the sweep read -8.41 ps against -7.95 ps
   (above) and pfd_linearity 0.98 against 1.08 %; its effect on the held
   zero was not run on its own.

Offset at the ends of the output range
   Not fixed. Held behind the DTC pair at tt the zero settles at -5.03 ps at
   0.3 V, -2.20 ps at mid-rail and +9.16 ps at 0.9 V, so pump_offset reads
   +9.16 ps against 5 ps. The zeros at mid-rail and 0.3 V moved less than
   0.2 ps over 8 cycles from the 9th and the 11th cycle on, while the one
   at 0.9 V drifted about 0.02 ps a cycle and met the limit only at the
   22nd. The same run's sweep gives pfd_linearity 0.826 %, pump_gate_width
   0.797 ps and a sweep zero of -6.47 ps (``signoff sim`` of the ``pfdcp``
   bench at tt, schematic). That run exited on the word "error" in the held
   deck's title, since renamed, so the figures come from its waveforms
   through ``pfdcp_post``.
   The zero grows with vtune by about 24 ps a volt, so the cause lies in a
   part that changes with the output voltage. The dummy buffer is one
   suspect, because near each end of the range only one of its input pairs
   conducts. The slow and fast corners were not run.

Held bench cost
   The held deck costs about 17 s of CPU a copy and cycle (10.3 ps steps,
   six copies), most of it in the DTC pairs' 510 unit capacitors. At tt it
   ran 23 cycles in 1905 s, and with the 443 s sweep the bench took about
   40 minutes, four times the 10 minutes it should take. Finer steps only
   around each cycle's pulses, with 50 to 100 ps steps between them, would
   keep the accuracy of 2.1 ps steps at about the present cost, and a zero
   that settles sooner would need fewer cycles.
Sampler trim
------------

The sign sampler's reference input passes a 7-bit delay trim before the
arbiter, and its divider input passes a fixed twin of the same stage held at
code 64, so the centre code adds no skew. Each stage is an inverter whose
falling output (nMOS 1 µm) is loaded by 127 binary-weighted nMOS capacitor
units of 0.31 by 0.15 µm, followed by a kit inv_1. A unit adds load only
while its plate is low, because a channel then forms under its gate, so a
set bit pulls its plates low. A higher code delays the reference side, and
the sampler's zero moves to a reference that leads by as much more. The
logic's trim lines drive gates only: each plate has its own driver inside
the block, one 0.15 µm transistor pair per load unit, on both sides.

The step spreads 1.65 times between slow and fast, against the 2.4 times of
the DTC's slope driver, so any unit size that gives a mean step at slow
between about 0.63 and 0.95 ps meets both the step and the range at every
corner. The unit was set near the middle of that window.

.. list-table:: ``bbpd`` bench, schematic, ``signoff sim`` at each corner
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Offset at code 64 (ps)
     - -0.25
     - -0.25
     - 0.25
   * - Range about code 64, smaller side (ps)
     - 34.85
     - 45.81
     - 27.58
   * - Largest step (ps)
     - 0.595
     - 0.766
     - 0.502
   * - Mean step (ps)
     - 0.558
     - 0.734
     - 0.445
   * - Steps that add no delay
     - 0
     - 0
     - 0
   * - Delay of the reference side, code 0 to 127 (ps)
     - 229 to 300
     - 329 to 422
     - 161 to 218

The bench drives the sampler through the loop's reference buffer and two
kit inv_1 cells on each input, which stand in for the DTC's last stages,
with the DTC's 10 fF route and the PFD's input gates on the same nets. The
trim bits come through kit buffers. A first run holds code 64 and slides the
divider edge over ±10 ps in 0.5 ps steps for the offset. A second run counts
the code through all 128 values at a 4 ns period, updating it 0.75 ns after
each reference edge, and ``bbpd_post.py`` times each reference edge to the
arbiter's input. A corner costs 7.2, 7.1 and 6.4 minutes of CPU at tt, slow
and fast on a loaded machine, of which the offset run takes about two
thirds. At the crossings slow_cold and fast_hot the range is 41.81 and
33.92 ps, the largest step 0.709 and 0.593 ps, every step adds delay and the
offset at code 64 is 0.25 ps (``signoff sim`` of
``crossings/baispreadclock_crossings.toml``, schematic).

The delay is a stand-in for the decision threshold, so the threshold was
checked by hand at tt with the offset sweep at static codes and a 4 ns
period (decks run outside the repository from the bench's tt deck). It sat
at 0.0 ps at code 64, +36.5 ps at code 0, +18.4 ps at code 32 and -35.7 ps
at code 127, against delay changes of -36.0, -17.9 and +34.7 ps from code
64. The threshold therefore moves 1.4 to 2.9 % more than the delay, within
one or two sweep steps of 0.5 ps, so the range row is conservative and the
step is about 3 % larger than printed.

The trim adds its own delay (161 to 422 ps) ahead of the decision, so the
bench now reads sign 1.6 ns after each reference edge instead of 0.9 ns, and
the logic should take it no earlier. The offset run's supply power rose from 60 to 174 µW at
tt at its 500 MHz rate, about 28 µW more at the reference rate.

Trim lines kicked by the load bank
   The first trim put pMOS capacitor units on a rising node with their plates
   on the trim lines themselves, and the twin's plates on the rails. The
   channel charge of the 64-unit bit lifted its kit buffer's output to
   1.35 V on each edge, so the reference side ran 11.7 ps early (hand-run
   deck at tt), and the bbpd bench read +11.75 ps of offset at code 64
   (``signoff sim`` at tt, schematic of commit 95319f1). Every plate now has
   a local driver sized with its units, on both sides, so every unit sees
   the same kick and the twin the same drive. The offset at code 64 is back
   at -0.25 ps at tt. Schematic.

Trim delay depended on the previous code
   At a 2 ns period the load node at slow had not recovered from the falling
   edge before the next rising one, and code 64 read 0.47 ps apart after
   code 64 and after code 63 (``signoff sim`` at slow). The code sweep now
   runs at a 4 ns period, where the repeats agree within 0.0001 ps at every
   corner, and the post fails a run whose repeated codes differ by more than
   a quarter of the mean step. In the same 2 ns run at tt, code 64, read on
   the first edge after the operating point and again after code 63,
   averaged 0.77 ps above the line of its neighbours, so the first edge is
   now left out as well. Bench.

Step limit of the code sweep
   With steps up to 50 or 100 ps the delays of successive codes wandered by
   up to 3 ps from a run held to 2 ps (hand-run decks at tt, 21 codes). Held
   to 20 ps they agree within 0.03 ps. The bench holds them to 19.7 ps, off
   the 50 ps grid of the edges, as the offset run's 1.7 ps stays off its
   0.5 ps grid. A longer limit for the offset run was tried to save time,
   but with 3.7 ps it stopped with a time step too small at slow and fast
   (hand-run decks), so it keeps its 1.7 ps. Bench.
Honest settling
---------------

Settling case picked because it passed
   The sign-off case started 320 ps early with the word stepping down a
   quarter of the spread, because the slow tails of the two steps nearly
   cancel, and a run that reached its 120-cycle cap failed nothing. The
   case now starts with the divider 320 ps late and the word stepping from
   25.6 to 25.568. In the linear loop (the state space of
   ``python/spreadclock/loop.py``) a late start and a downward word step
   both leave a negative tail on the slowest pole, -609 and -522 ps on the
   nominal loop and -1119 and -872 ps on the loop fitted at tt, so the two
   add. The nominal loop holds that case after 155 cycles, against 76 for
   the same step from 320 ps early. The run stops at the first 16-cycle
   window within 30 ps whose least-squares line moves by less than 3 ps
   from its first cycle to its last. It is capped at six times the slowest
   closed-loop pole of the loop fitted at the corner. The pump's up and
   down currents are read at the lock voltage from an operating point of
   the ``cp`` cell, R1, C1 and C2 from the ``lpf`` cell's admittance at
   10 kHz and 30 MHz, and Kvco is the characterised band's local slope at
   both words. A run that stops at its cap still drifting fails the row
   lock_hold_drift (within ±3 ps), and the bench prints the window's mean
   error as hold_mean_ps.

Co-simulated detector stopped the run early
   In the first run of the new case the Verilog detector flagged the window
   at cycle 124 and stopped the run, while the analog edges' last 16
   cycles reached 28.6 ps and drifted +7.7 ps (``signoff sim`` run of the
   loop bench at tt, commit e0b9310, schematic). ngspice took 158 steps
   back under co-simulation, and an edge that reaches Icarus after such a
   step is stamped at Icarus' later time. The deck now stops on the analog
   edges. Its control section interrupts the run after every cycle from the
   sixteenth, measures the last 16 errors and applies the rule. The
   detector keeps the same rule, and the bench prints the cycle it flagged
   for comparison (cycle 124 again in the second run at tt). Measured edge
   times keep only seven digits, 0.1 ps at 1 µs, so each cycle's error is
   taken as one trig-targ measure. The runs at commits 0909fe4 and 4cebd64
   were made before that change, so their checks read drifts up to 0.1 ps
   off the bench's own.

Cap shorter than the case at tt
   Not fixed. At tt the fitted loop (304.6 µA, R1 9.97 kΩ, C1 37.96 pF,
   C2 3.22 pF, Kvco 82.4 MHz/V) has its poles at 47, 132 and 199 ns. The
   two slower poles lie close together, so their tails are large and of
   opposite sign, and the sum decays more slowly than the slowest pole
   alone. The linear loop holds the case after 156 cycles, against a cap
   of 150. The run went to the cap with the last 16 cycles within 15.4 ps,
   a mean of -11.9 ps and a drift of +4.46 ps, so lock_hold_drift fails
   (``signoff sim signoff/baispreadclock.toml loop --corner tt -j 2``,
   commit 0909fe4, schematic). A fit of the run's errors from cycle 70 on
   gives a tail of 209 ns, close to the linear pole, about 1.3 times the
   linear amplitude and an offset of -6 ps. The error also falls more
   slowly in the first ten cycles (127 ps at cycle 10 against 95 ps), and
   undershoots to -192 ps against -155 ps. That early difference was not
   traced. The case from 320 ps early at the other end of the spread
   (25.472 to 25.504, tails adding) did the same at tt: cap 158, linear
   hold at 155, and at the cap the last 16 cycles were within 10.4 ps with
   a drift of -4.53 ps (``settling_low_word``, doc/settling_cases.rst). A
   cap that holds these cases needs the tails' amplitudes as well as the
   slowest pole, which is a change to the architecture's rule.

Settling at slow
   The sign-off case at slow held at cycle 152 of a cap of 242 (slowest
   pole 321.9 ns of the fitted loop with 257.8 µA, R1 11.16 kΩ,
   C1 41.75 pF, C2 3.54 pF and Kvco 85.9 MHz/V), with the last 16 cycles
   within 29.4 ps, a drift of +2.83 ps and a mean of -26.8 ps
   (``signoff sim settling/baispreadclock_settling.toml settling_signoff
   --corner slow -j 1``, commit 4cebd64, schematic). The lock row is met
   by 0.6 ps, because the window's mean sits at the pump's held offset
   plus the tail. The offset is the open pump_offset row and was not
   traced further here. The co-simulated detector flagged no
   window.

Sampler without its trim in the held pump deck
   The held pump deck instantiated ``bbpd`` with its old ports, so at slow
   and fast ngspice stopped on "too few nodes" once the trim was in
   (``signoff sim signoff/baispreadclock.toml pfdcp`` at slow and fast on
   the merged tree, schematic). The held chains now hold the sampler's trim
   at its centre code 64 from the same kit buffers as the DTC code.

Complex slowest pole at fast
   At fast the loop bench stopped before its settling run with "the slowest
   pole is complex". The fitted loop's two slower poles form a complex pair
   there, and the check that the phase and word tails add needs one real
   slowest pole (``signoff sim signoff/baispreadclock.toml loop --corner
   fast`` on the merged tree, schematic). The cap uses the pair's real part
   as before, and the bench now prints the tails' signs only where the
   slowest pole is real.

Settled VCO bench too long for CI
   In CI5 (a clean clone of 864f3ec) the settled ``vco`` bench took 51 and
   45 minutes of CPU at tt and slow, and at fast it had read 69 of about
   100 points after 70 minutes of CPU, so the whole run would have passed
   CI's time. CI's ``vco`` bench is again the deck that reads each point in
   a window from 2 ns after start-up, whose figures read up to 0.37 % low,
   and prints no window figure, so the row vco_window stays open. The
   settled deck is ``benches/vco_settled.sp`` and runs by ``make
   vco-settled``. The loop bench's own VCO points stay settled.

Held pump deck in one process
   The held ``pfdcp`` deck ran its six chains in one ngspice process for
   about 40 minutes of CPU a corner and started late in CI's queue. The
   sweep and the three held voltages now run as four processes, and each
   voltage stops when its own zero holds. One deck of all six chains read
   +9.16 ps at tt at 0.9 V after 22 cycles, the deck of that voltage alone
   +6.87 ps after 14 cycles (``signoff sim signoff/baispreadclock.toml
   pfdcp --corner tt``, schematic), so the figure depends on the deck's
   time steps by about 2 ps, as the note on the held charge and the time
   step found for one chain. The row is missed either way.

CI time
-------

Whole run past 60 minutes
   The whole CI run is to take at most 60 minutes on 8 cores. Two cuts
   are recorded and neither reached it. The first shortened the block
   benches (the divider deck from about 35 to 10 minutes of CPU a corner,
   the output path deck from 7 to 14 minutes of CPU to about 3, the PFD bench's transfer
   sweep dropped, the truncation tolerance on the divider and transistor
   decks), and CI3 and CI4 then took 59 minutes, but with the settling run
   stopped early by the co-simulated detector. The second moved the settled
   VCO deck out of CI (``make vco-settled``) and split the held pump deck
   into four processes, after the honest settling run and the held pump
   deck had taken CI5 past 96 minutes. The landing run CI6 (e84551e) then
   took 94 minutes (5,647 s). Its CPU is about 11 hours, led by the loop
   bench (about 68 minutes of CPU a corner, of which the settling run is
   about 38), the held pump deck (about 40 minutes a corner) and the DTC
   bench (8 to 10 minutes a run, eight runs with the mismatch samples), so
   even perfect packing on 8 cores needs about 83 minutes. The settling run
   is serial in time and sets the loop bench's 57 minutes of wall time, so
   a run under 60 minutes needs the settling run itself cut by about half.
   CI7, a clean clone of 7a72507 run here with the logic and noise benches
   and the model bench's closed loop added, then took 67 minutes with 470 minutes of CPU. Its
   loop bench took 41 to 42 minutes of wall time a corner, with the same
   time points as CI5 at about three quarters of the CPU, so on this
   machine the run is bound by the total CPU on 8 cores, and the last
   rows to start (the divider's crossing rows, about 9.5 minutes each)
   end it. The entries below are the third cut. CI9, a clean clone of
   4cfe793 run here after it, with the model bench's word sweep and the
   planted pump fault added, took 92 minutes with 556 minutes of CPU. Its
   spec checks took 65 minutes, against 68 in CI8, and its planted faults
   25 minutes, set by the pump fault, whose model bench ran at three
   corners for 24 minutes after the spec checks had ended. CI10, a clean
   clone of 035bed4 with the ``outpath_manual`` bench added, took 50
   minutes (spec checks 37, planted faults 12). Its loop bench's settling
   and transistor runs took the same time points as CI9's in 45 to 51 % of
   the CPU time, so the machine was faster, and no cut made the difference.

Truncation tolerance on the settling run
   The third attempt raised the settling deck's truncation tolerance and
   left its 25 ps step limit and everything else unchanged. ngspice takes
   trtol=1 in a deck with XSPICE models, so the deck takes about 600 time
   points a reference cycle where the step limit alone would give 320. The
   change was to be taken only if every cycle's PFD error stayed within
   1 ps of the trtol=1 run, and the last window's worst error, drift and
   mean within 1 ps, at every corner. ``xtrtol=3`` and ``xtrtol=7`` both
   missed at tt and at fast, so slow was not run and the deck keeps
   trtol=1. With 25 ps steps ``xtrtol=7`` did not collapse vtune at fast,
   as it had with 100 ps steps, but it moved the errors by up to 10.6 ps
   a cycle and ended the run 10 cycles earlier.

   The trtol=1 figures are those of CI8, a clean clone of 6cc3f10. The
   others come from ``signoff sim`` runs of the sign-off case alone in the
   settling configuration at the same commit with only the deck's options
   line changed, two runs at once beside other work on this machine. Their
   characterisation printed the same figures as CI8. The largest change is
   the largest difference of one cycle's PFD error from the trtol=1 run.

   .. list-table::
      :header-rows: 1

      * - Corner and tolerance
        - Time points
        - CPU (s)
        - Held from cycle
        - Worst (ps)
        - Drift (ps)
        - Mean (ps)
        - Largest change (ps)
      * - tt, trtol=1
        - 83,654
        - 1,796
        - 142
        - 19.1
        - +2.89
        - -14.9
        - 0
      * - tt, ``xtrtol=3``
        - 64,998
        - 1,599
        - 146
        - 17.4
        - +2.89
        - -12.9
        - 7.7
      * - tt, ``xtrtol=7``
        - 55,955
        - 1,429
        - 143
        - 17.6
        - +1.86
        - -13.3
        - 6.9
      * - fast, trtol=1
        - 81,964
        - 1,737
        - 130
        - 8.2
        - +2.51
        - -5.4
        - 0
      * - fast, ``xtrtol=3``
        - 61,513
        - 1,498
        - 130
        - 6.1
        - +1.87
        - -2.8
        - 6.7
      * - fast, ``xtrtol=7``
        - 49,385
        - 1,213
        - 120
        - 11.2
        - +2.54
        - -6.4
        - 10.6

   The tolerance cut the time points by 22 to 40 % and the CPU by 11 to
   30 %. The settling run keeps its 29 to 30 minutes of CPU a corner, and
   the whole run is still bound by its total CPU on 8 cores.

Sweep deck of the PFD and pump bench held to 2.1 ps
   The ``pfdcp`` sweep deck held its step to 2.1 ps over all 134 ns, so
   most of its 64,194 time points fell in the 6 ns of each cycle after the
   pump has turned off. Two 170 GHz sources in quadrature, each on a 1 pF
   capacitor and gated on from 150 ps before each cycle's first edge to
   1.5 ns after its last one, now hold the step near 1.95 ps (2.2 ps at
   most) there, and the limit is 197.3 ps. Each source rides on ten times its
   swing, which keeps the truncation error's tolerance and so the step
   nearly even over the cycle. A single gated sine at 80 GHz, with a
   47.1 ps limit, was tried first. The figures at tt and fast, with the
   CPU of the deck alone (``signoff sim`` runs of the sweep deck on its
   own, schematic):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 2.1 ps
        - tt, single pacer
        - tt, quadrature pacer
        - fast, 2.1 ps
        - fast, quadrature pacer
      * - gain_error_pct
        - 0.82552
        - 0.82579
        - 0.82650
        - 1.11755
        - 1.11816
      * - gate_width_error_ps
        - 0.7968
        - 0.7917
        - 0.7945
        - 0.8832
        - 0.8837
      * - sweep_offset_ps
        - -6.4744
        - -6.4804
        - -6.5198
        - -6.4828
        - -6.4873
      * - zero_gain_pct
        - 8.2295
        - 8.2191
        - 8.2416
        - 11.0286
        - 11.0451
      * - gain_ua
        - 275.309
        - 275.311
        - 275.315
        - 310.201
        - 310.203
      * - Time points
        - 64,194
        - 31,387
        - 23,677
        - 64,194
        - 23,689
      * - CPU
        - 368 s
        - 192 s
        - 148 s
        - 336 s
        - 140 s

   The quadrature pacer was taken. It moves pfd_linearity and
   pump_gate_width by at most 0.0011 % and 0.0023 ps, against a tenth of
   their margins at fast (0.012 % and 0.012 ps), and saves about 200 s of
   CPU a corner.

DTC bench step limit
   Not taken. The ``dtc`` deck holds its step to 50 ps with trtol=1
   (56,324 time points and about 435 s of CPU at tt), and the limit binds
   in 32,816 of those steps, nearly all in the idle 1.5 to 4 ns and 5.5 to
   8 ns of each 8 ns period. Those steps cost little, however. With the
   limit at 200 ps the run took 40,108 time points and 434 s, and at
   500 ps 35,966 and 388 s, while the differential delays moved by 1.38
   and 1.42 ps rms (5.5 ps at worst), the INL peak from 5.23 to 4.86 and
   4.82 ps, the cubic part from 4.84 to 2.50 and 2.43 ps and the spur from
   -51.21 to -48.67 and -51.35 dBc. A pacer of two 3.4 GHz sources in
   quadrature, gated on through the edges of each half period and the
   step case, with a 500 ps limit between, took 54,882 time points and
   458 s and moved the INL peak to 5.79 ps (0.42 ps rms). The ramps
   themselves take 50 ps steps, so none of the three kept the INL within
   0.1 ps (``signoff sim`` runs of the deck at tt with only the step
   changed, schematic), and the deck keeps its 50 ps limit.

Held decks of the PFD and pump bench
   Not taken. The held decks hold their step to 10.3 ps through each 8 ns
   cycle, while the pump conducts only from about 0.9 to 1.6 ns after the
   source edge. A pacer of two 34 GHz sources in quadrature held the step
   near 9.7 ps (10.6 ps at most) from 0.2 ns before each source edge to
   2.8 ns after it, with a 197.3 ps limit between. At tt the deck at 0.3 V then
   took 6,217 time points and 271 s of CPU against 12,400 and 420 s, and
   the one at mid-rail 5,183 and 187 s against 11,577 and 383 s. The
   settled zero moved from -3.57 to -3.24 ps at 0.3 V and from -1.45 to
   -1.07 ps at mid-rail, more than a tenth of their margins to the
   specification's 5 ps (0.14 and 0.36 ps). The charge a cycle changed by
   0.05 to 0.07 fC, all of it while the pump conducts, so the zero
   depends on where the steps fall on the pulse as well as on their length
   (see Held charge and the time step). These are ``signoff sim`` runs of
   the held decks one after another at tt, schematic, and the deck at
   vdd - 0.3 V was stopped once the first two had missed.

Offset run of the sampler bench held to 1.7 ps
   The ``bbpd`` offset run held its step to 1.7 ps over all 41 cycles of
   2 ns, and 49,227 of its 51,296 steps at tt took that limit. Two 205 GHz
   sources in quadrature, gated on from 0.1 ns before each reference edge
   to 1.05 ns after it, now hold the step near 1.6 ps (1.8 ps at most)
   while the sampler decides, with a 47.3 ps limit between. The trim run
   starts the pacer after its end and keeps its own steps, and its time
   points and iterations came out the same as before at every corner. Between
   the windows the falling edges still hold the steps near 1.7 ps, so the
   saving is a fifth of the offset run's iterations (``signoff sim`` runs of
   the bench at each corner, schematic):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 1.7 ps
        - tt, paced
        - slow, 1.7 ps
        - slow, paced
        - fast, 1.7 ps
        - fast, paced
      * - offset_ps
        - -0.25
        - -0.25
        - -0.25
        - -0.25
        - 0.25
        - 0.25
      * - trim_range_ps
        - 34.845
        - 34.845
        - 45.810
        - 45.810
        - 27.582
        - 27.582
      * - trim_step_ps
        - 0.5953
        - 0.5953
        - 0.7664
        - 0.7664
        - 0.5023
        - 0.5023
      * - power_uw
        - 173.57
        - 173.86
        - 149.50
        - 149.61
        - 199.68
        - 202.11
      * - Offset run, time points
        - 51,296
        - 41,453
        - 51,296
        - 41,490
        - 51,296
        - 41,493
      * - Offset run, iterations
        - 141,282
        - 110,048
        - 149,462
        - 115,611
        - 131,380
        - 105,155
      * - Offset run, CPU
        - 206 s
        - 177 s
        - 210 s
        - 181 s
        - 193 s
        - 137 s

   trim_wrong_steps stayed 0 and sign_flips 1 everywhere. power_uw, which
   no row reads, is the mean supply current over the offset run, and the
   longer steps between the windows move it by up to 1.2 %. The CPU was
   read on a loaded machine, where the trim run, with the same iterations,
   took 112 s in the first runs and 152 s in the paced ones at tt and slow,
   so the iterations are the better measure of the saving.

Output path and divider benches
   Not changed. The output path deck's pacer holds 4.3 to 4.9 ps from the
   tank's strike at 69.9 ns to its end at 108 ns, and the tank swings
   through all of it. Only the last 2.4 ns, after the bias powers down,
   are read for nothing but the absence of output edges. A 1 Ω switch
   that damped the pacer from 105.6 ns cut a run at tt from 14,169 to
   13,615 time points and from 45,709 to 44,173 iterations (184 and
   180 s of CPU). The switch changed the steps from the start, through its
   1 TΩ off resistance or its own step control, so min_phase_ps moved from 149.08 to 149.54 ps and
   vtune_step_v from 0.1090 to 0.1092 V, with duty_pct at 51.601 % in both
   (``signoff sim`` runs of the outpath bench at tt, schematic). A saving
   of 3 % would have needed the ten duty samples rerun, and it was not
   taken. The divider deck takes 35 steps a VCO cycle through each
   frequency step while the VCO and the divider run, and already sets
   ``xtrtol=7`` for its XSPICE sequencer, so it was not run here.

Offset run of the sampler bench, window over the rising edges only
   Not taken. The ``bbpd`` bench cost 292 s of CPU at tt and 373 s at
   slow (``signoff sim`` runs, schematic), of which the offset run takes
   about 150 s at tt and the trim run 140 s. Two 200 GHz sources in
   quadrature, each on 1 pF and gated on from 150 ps before each reference
   edge to 800 ps after it, held the step near 1.66 ps there, and the
   limit between was 197.3 ps. The offset run then took 34,571 time points
   and 109 s and read the same offset of -0.25 ps, but the supply power
   rose from 173.57 to 176.39 µW, since the falling edges 1 ns after the
   rising ones lay outside the window (hand run of the bench's tt deck). A
   second window over the falling edges (850 to 1,350 ps) made the run
   slower than the plain 1.7 ps limit, because the sampler holds its own
   steps near 3 ps between the windows (a three-cycle hand run). The
   window taken instead runs to 1.05 ns after each reference edge and so
   covers the falling edges (Offset run of the sampler bench held to
   1.7 ps, above).

Trim run of the sampler bench held to 19.7 ps
   Not taken. The trim run's limit binds for most of each 4 ns period
   (33,128 time points at tt). Two 17.5 GHz sources in quadrature, gated
   on from 150 ps before each reference edge to 650 ps after it, held the
   step near 17 ps and under 20 ps there, and the limit between was
   197.3 ps. Twelve periods then took 2,031 time points and 9.2 s against
   3,006 and 13.9 s (hand runs at tt). The whole bench at tt read a range
   of 34.726 ps against 34.845 ps and a largest step of 0.5923 ps against
   0.5953 ps, but each code's delay moved by 0.13 ps rms and by 0.22 ps at
   worst, against the 0.03 ps that the 19.7 ps limit holds, and the bench
   took 285 s of CPU against 292 s. At slow the trim run stopped with a
   time step too small in the reference buffer at 59.03 ns, 1.03 ns after
   a reference edge (``signoff sim`` runs of the bench with the pacer,
   schematic). The trim run keeps its 19.7 ps limit.

Pump bench held to 10 ps
   Not taken. The ``pump`` deck cost 96 s of CPU at tt, of which its three
   transients took 74 s with 2,800, 2,800 and 2,658 time points, so the
   10 ps limit binds nearly throughout (hand run of the bench's tt deck).
   Two 34 GHz sources in quadrature, gated on around each group of edges
   (from 200 ps before the rising edges to 2 to 3 ns after them, and for
   0.9 ns at the falling edges), with a 197.3 ps limit between, cut the
   transients to 1,994, 1,988 and 1,838 time points and about 56 s.
   vtune_step_v moved from 0.113325 to 0.113323 V, and dn_width_ns and
   power_mw by less than 0.001 %, but offset_ps fell from 3.945 to
   3.121 ps. The third transient alone, with the pacer on throughout and
   steps near 7 ps (3,546 time points), read a net charge of 1.907 fC
   against 2.408 fC, so the net charge follows the pattern of the steps
   and the 10 ps deck's offset_ps holds to about 0.8 ps only. The deck
   keeps its 10 ps limit. The pump_offset row is read from the ``pfdcp``
   bench, not from this figure.

Truncation tolerance and re-parsing on the block decks
   The ``bbpd``, ``pump`` and ``vco`` decks hold no XSPICE instance, so
   ngspice keeps its default trtol of 7 and ``xtrtol`` has nothing to
   relax. Each ``alterparam`` and ``reset`` of the pump and sampler decks
   re-reads the netlist in 0.6 to 1.1 s, which was left as it is.

Failed direct Newton attempt at each operating point
   Every operating point of the ``vco`` and ``pump`` decks first ran
   ngspice's direct Newton attempt to its limit of 100 iterations, failed,
   and was then found by dynamic gmin stepping. The VCO deck solves one
   before each of its 93 to 105 points and the pump deck eleven in a run.
   Both decks now set ``noopiter``, which starts with gmin stepping. At tt
   the VCO deck then took 251,638 Newton iterations against 261,938 and
   550.8 s of CPU against 571.7 s (the bench's tt deck run twice side by
   side), and every point's frequency, amplitude, headroom and swing
   printed the same to six digits, as did every figure. At slow all 93
   points printed the same as in CI8, a run of the same deck before the
   change. At fast 24 of 105 points moved, the frequency by at most
   1.5e-5 of itself, the amplitude by 0.12 % and the buffer swing by
   0.08 %, and f_high_ghz read 3.40665 against 3.40668, tail_headroom_v
   0.408505 V against 0.408516 V and swing_v 0.707274 V against
   0.706893 V, while the other figures printed the same. These moves lie
   far inside a tenth of each row's margin (17.7 MHz and 15.9 mV). Their
   cause was not traced. Gmin stepping that starts afresh may end on an
   operating point that differs within the solver's tolerance, and the
   VCO's AC-coupled nodes carry it into the window read from 2 ns.
   These slow and fast runs were hand runs of the bench's decks, and the
   tt figures were checked again by a ``signoff sim`` run of the changed
   bench. The pump deck took 100 iterations fewer at each operating point
   (697 against 797 for the one before each transient at tt). Its
   ``signoff sim`` runs at tt, slow and fast with their crossing
   temperatures printed every figure as in CI8, except leak_na at slow and
   fast at -40 °C, which moved in the sixth digit, where the leakage row
   does not read it. Its saving, about 1,100 iterations a run, was smaller
   than the spread that the machine's load gave two back-to-back runs (72
   and 98 s of CPU with the same transient iterations).

Logic bench
-----------

Loss of reference flagged late through the synchroniser
   With the reference stopped in lock, ``cp_hold`` rose 2.28 to 2.36 and
   ``lor`` 3.29 to 3.36 reference periods after the first missing edge in
   the logic bench's sixteen stops, against the 2 periods of the
   loss-of-reference test. The Gray count passed two flip-flops on the
   falling edge of ``clk_div`` before its period's count existed, and the
   monitor registered the empty period one edge later. The monitor now
   watches the first flop once armed, which gives ``cp_hold`` 1.28 to 1.34
   periods and ``lor`` 2.29 to 2.34 periods (``signoff sim
   signoff/baispreadclock.toml logic --corner tt``). The second empty
   period can't be seen before the falling edge after the second missing
   edge, 1.3 periods after the first, and ``lor`` is registered one edge
   later, so ``lor`` still missed the 2 periods (mended later, see Loss of
   reference still a period late). The PFD watchdog tri-states the pump
   1 ns after the missing edge in either case.

Phase model stalls after its last reference edge
   ``PhaseLoop.divider_cycle`` did not return once the model had used the
   last edge of its reference array, so a case whose reference never
   returned hung the logic bench, while a gap followed by further edges ran
   normally. The model's later core, which keeps its state in locals, runs
   past the last edge (400 divider cycles after it in a direct call), and
   the bench's case with the reference gone for good runs to its end.
Sequence logic
--------------

Co-simulation stuck with a wide port
   With the trim appended to the smoke deck's wrapper, its output vector
   grew from 26 to 33 bits, and ngspice ran for over 13 minutes of CPU
   without passing 100 ns of a 2 µs transient that had taken 2.3 s. The
   same deck with the vector cut to 32 bits ran in 0.5 s. The ``d_cosim``
   shim stops advancing with an Icarus port wider than 32 bits. The trim now
   leaves the wrapper in a vector of its own. The loop bench's decks map
   ``spreadclock_ctrl``'s own ports, none wider than 16 bits.

Loss of reference seen a period late
   With the reference counted through both sampling flops, the
   whole-sequence testbench raised ``cp_hold`` 30 ns and ``lor`` 38 ns after
   the reference stopped, one ``clk_div`` period later than the rule of an
   empty period and a second one asks. Once armed, the monitor now reads
   the period's count from the first flop, which is safe in lock because
   the reference edge leads the falling edge of ``clk_div`` by more than
   2 ns, and ``cp_hold`` rises 14.6 ns and ``lor`` 22.6 ns after the first
   missing edge. Before lock the count still passes both flops.

Lock flag a period behind the monitor
   The lock flag was registered from the monitor's lock state, so it fell one
   period after ``lor`` rose. It is now the monitor's lock state gated by
   the final stage, which is entered by one bit and never left, so the flag
   falls with ``lor`` and has no glitch.

Output phases cut in the manual mode
   The manual sequence raised ``bias_pd`` and cleared ``out_en`` on one
   reference edge, and the bias's clear of the output gate cut a phase to
   105.6 ps at tt. On enable it opened the gate with the bias, so the gate
   passed the growing oscillation, with phases down to 85.4 ps at slow. The
   manual sequence now leaves through the stop and off states and opens the
   gate 250 reference cycles after the bias starts. The figures come from
   ``signoff sim`` runs of the ``outpath_manual`` bench of 755e379 with the
   sequencer of 52a1509, on the schematic. With the change CI10 gives
   140.41 ps (disable) and 135.69 ps (enable) at slow, the worst corner.

Event-driven model
------------------

Reference counts in the model's core
   The first numba core passed its state, integer state and parameter
   arrays to each helper, and each array passed costs two atomic reference
   counts. It ran about 0.33 million reference cycles a second, most of it
   in numba's reference counting. The core now keeps its state in locals
   for a whole run of divider periods and its helpers take scalars and one
   tuple of filter constants, which gave about 1.1 to 1.5 million a second
   on a shared machine (``benches/model_rate.py``).

Model stalled with no edge pending
   With the reference stopped and the watchdog's cut in place, no event
   was pending before the divider's next count was found, and the core
   asked the filter to move by an infinite time, which left the time at
   infinity and the loop without progress. The move is now capped at the
   time the slowest VCO of the band (vtune at the pump's lower limit) takes
   to reach the next count.

BLAS threads beside the rate script
   With numpy's OpenBLAS threads left at their default the rate script's
   median was 1.03 million reference cycles a second, and with
   ``OPENBLAS_NUM_THREADS=1`` 1.52 million, in back-to-back runs on the
   same loaded machine. The script sets one BLAS thread before it imports
   numpy.

Held pump current applied in lock
   The model let the held pump's current flow at all times, on top of the
   pump's pulses. That current is read with the pump held, so a pump whose
   down driver ignored hold read 127 µA at tt and would have been modelled
   as a 127 µA leak in lock as well, where the real pump passes only its
   pulses. The held current now flows only while ``cp_hold``,
   ``cp_preset`` or the watchdog's cut holds the pump (``tests/test_phase_model.py``
   checks that it moves no error in lock).

One DTC table held only the odd part of the pair
   The model delayed the reference edge by ``dtc_table[c]`` and the divider
   edge by ``dtc_table[255 - c]``, so the differential delay at c and at
   255 - c were always equal and opposite about mid-code. An even error of
   the pair, such as a bow that is common to both ends of the code range
   and gives the second harmonic of the quantization error, could not be
   given to the model at all. The model bench also gave it a linear table
   from five codes of a gain deck, so the fractional spur row could not see
   the pair's INL. The model now takes a divider-path table
   (``dtc_divider_table``, indexed by the code register), which defaults to
   the reversed reference table, and the model bench fills both tables from
   its own code sweep of the pair at the corner. A test puts a 10 ps bow on
   the divider path and checks the PFD error edge by edge.
The spur sweep wrote FRAC while the loop ran
   The ``fractional_sweep`` case walked ``FRAC`` over APB in steps of 0.004
   with ``en`` high, but ``FRAC`` crosses into the ``clk_div`` domain
   without a synchronizer and must be written only while ``en`` is low. The
   RTL simulation cannot show the metastability that this risks, so the
   sweep measured the IP in a way that its user may not run it. Each word
   is now reached from a disabled loop. The bench lowers ``en``, reads
   ``STATUS`` until the sequencer is idle, writes ``FRAC`` and enables the
   loop with ``dtc_en`` alone, and the record starts 1024 cycles after the
   lock. Each word then costs a full lock (about 46 µs) instead of a walk.

Agreement model kept only the pair's odd skew
   The loop bench's model split the DTC pair's five-code skew half and half
   between the two paths and read the divider path in reverse, the same
   limit as the model's single table, so the skew's even part never reached
   the PFD. Its figures in CI9 were 9.58, 14.17 and 6.69 %. The whole skew
   now goes on the reference path through the model's divider-path table,
   and CI9's run folders recomputed by ``benches/loop_agreement.py`` give
   10.11, 16.22 and 8.49 % at tt, slow and fast.

Noise estimate
--------------

Tail current sets the VCO's phase noise
   Not fixed. The ``noise`` bench at tt gives the free-running VCO
   -91.4 dBc/Hz at 1 MHz, nearly all of it from the tail current's slow
   noise, against -117.6 dBc/Hz from the white noise near the carrier
   (``signoff sim`` run of the noise bench on commit e288f55, schematic).
   The VCO's share of the jitter is 2.10 ps against 150 fs in the
   architecture's budget, and the whole estimate, 2.11 ps, meets the
   specification's 2.5 ps with little margin. The tail is a 30:1 mirror of
   the bias block's ``ib_vco`` with only wire capacitance on its gates, so
   the bias block's noise reaches the tank 30 times larger, and the
   frequency moves by -46.9 MHz/mA with the tail current. An RC filter on the
   tail mirror's gates, with its pole well below 10 kHz, would remove the
   bias block's share and leave the tail devices' own flicker.

   A first try put an rppd of about 52 kOhm (0.5 by 100 µm) between the
   mirror's diode and the tail device's gate and a 9.6 pF cap_cmim (80 by
   80 µm) from that gate to vdd, a pole near 320 kHz, by hand in a scratch
   copy of the netlist and not in the schematic. The ``noise`` bench at tt
   then gave 0.644 ps in all, the VCO's share 618 fs and the tail's 489 fs
   (``signoff sim`` on commit 2c4c8bd with that netlist, schematic). It was
   not taken in, because the filter's 0.5 µs time constant slows the tail's
   start after the bias powers up: the output path bench strikes the tank
   70 ns after the bias starts, and the sequencer's start timer allows 2 µs
   for the bias and the VCO. No other bench was run with it. A filter that
   is bypassed while the bias starts would keep both.

Kicks miss the tail current's slow effect
   Read from the kicks, with the tail current flowing into the conducting
   side, the tail gain came out 17.1 MHz/mA in size, and the tail's share of
   the jitter 764 fs (``signoff sim`` run on commit 9a16ea9). Settled VCO runs
   with 50 µA drawn from or added to the tail node gave -49.2 MHz/mA (hand
   runs at tt). Each kick's shift is read 4 to 7 cycles after it, and a
   lasting change of the tail current also moves the amplitude and the
   AC-coupled varactor gates (13 ns), whose effect on the frequency the
   read-out misses. The bench now measures the tail gain from a settled run
   with 50 µA drawn from the tail, which holds below about 10 MHz.

First bound on the VCO's slow noise
   The bench first weighted every device's noise near the offset frequency
   by the sensitivity's square over the cycle, a bound that holds whatever
   the noise's sign over the cycle. With the tail current in it the VCO read
   -90 dBc/Hz at 1 MHz (hand run on one kicked part, tt). The signed sum
   over the cycle gave 9 dB less but missed the tail current's slow effect
   (previous entry), and the measured tail gain gives -91.4 dBc/Hz. The tail
   current now counts through its measured gain, and only the other devices
   keep the bound.

Kick on a zero crossing
   One kick whose centre fell 0.1° after a rising crossing read +0.47 mrad
   against about +20 mrad for its neighbours, because the crossing that the
   kick had moved was taken as the last one before it. The fitted
   sensitivity then scattered by 19 % and the large kicks missed it by 17 %
   (``signoff sim`` run of the noise bench, tt). A crossing during a kick now
   counts as the first after it, and the kick's phase comes from the line
   fitted before it. The scatter fell to 0.5 % and the large kicks' error to
   1.1 %.

Kicks before the VCO had settled
   From the lock point's running state the VCO had not settled after
   8 cycles: the first kick's two crossings before it lay 0.35 and 0.13 ps
   off the line of the settled period (hand run at tt). The kicks now start
   after 12 cycles.

Loss of reference still a period late
   The closed-loop logic bench measured ``cp_hold`` 1.28 to 1.34 and ``lor``
   2.29 to 2.34 reference periods after the first missing edge, against the
   specification's 2 periods for ``lor``. The monitor took the first flop's
   count but registered its decision at the next falling edge of
   ``clk_div``, one period after the flop had seen the empty period. One flop
   in the sampler now samples the reference toggle and is itself the
   decision that the period just ended was empty, and the monitor passes it
   to ``cp_hold`` and ``lor`` combinationally. It is the only flop that
   samples the toggle, so a marginal sample on a slip gives one decision. In
   the sampler and monitor testbench ``cp_hold`` rises 0.31 and ``lor`` 1.31
   reference periods after the missing edge. A toggle reads two edges in one
   period as none, so ``lor`` also needs a zero synchronized count for the
   first empty period.

Second loss of reference in a relock
   With the decision flop on the reference toggle, the logic bench's
   ``reference_stop_and_return`` missed 3 of 96 checks (``signoff sim
   signoff/baispreadclock.toml logic --corner tt`` on commit f3624eb). Three
   returns at -0.3 % (events 5, 7 and 13) raised a second ``lor`` 0.30,
   0.36 and 0.95 µs after the return, and event 7 relocked only 13.1 µs
   after it. The monitor kept the decision flop after the return, while the
   relock pulled the reference edge across the falling edge of ``clk_div``.
   There the divider's dither of one VCO period gave periods of one, none
   and two edges. The toggle reads both the empty period and the one with
   two edges as empty, and the synchronized count of the first was zero, so
   the monitor took the pair for a lost reference. The decision flop now
   serves only while the monitor is in lock, and in holdover and every
   relock the synchronized count rules as before the first lock: 4 still
   periods for a loss, 8 periods with an edge for the return, and no slip.
   The return is therefore counted one ``clk_div`` period later. The
   monitor testbench now moves a returned edge one VCO period across the
   falling edge during the relock, which raised ``lor`` on the old monitor.
   The same bench run on commit 0d0660c counts no failed check, with the
   relock 2.12 to 3.17 µs after the return. The model bench saw the same
   second ``lor`` in 1 of its 8 stops at tt, 5 at slow and 3 at fast
   (``signoff sim`` runs on commit b7a1d59), and none at tt on commit
   7b3fdd2 after the fix.
Band order
----------

Band search and model ran the bands the wrong way round
   The logic and the event-driven model took band 0 as the fastest VCO band.
   The VCO runs faster as its band code rises (in the vco bench band 0 at the
   lowest vtune is its lowest frequency, about 2.99 GHz at tt, and band 31 its
   highest, about 3.40 GHz), and the logic's band output drives the VCO's band
   input directly. The SAR would therefore have searched away from the target
   on silicon, and the band register reset to band 31, the fastest band. The
   SAR now clears a bit when its window reads fewer reference edges than its
   length, that is when the VCO runs above the target there, and the
   refinement measures the next lower code after a fast band and the next
   higher one after a slow band. The band register and ``RESET_BAND`` reset
   to 0, the lowest-frequency band. The model's band table rises with the
   band code and a table that does not rise is refused. The unit testbenches'
   band models and the logic bench's direction checks follow the same order,
   and the search testbench fails on the old direction.

Band search one band off after the reversal
   The first reversed SAR kept a bit only when its window read more edges
   than its length. In the logic bench's case with the target 0.9 of a band
   step above band 16, band 16 ran 0.322 % slow, read exactly 256 edges and
   lost its bit. The SAR ended on band 15, the refinement compared bands 15
   and 16, and band 16 was kept against the nearest band 17 at +0.036 %
   (``signoff sim`` run of the logic bench, tt). A window count is the true
   count rounded either way, so exactly N edges can come from a band on
   either side of the target. The SAR now keeps the bit on exactly N, so it
   ends on the band just below the target or the one just above it, and the
   refinement measures the other one. The old order had the same rule the
   other way round (a bit kept on at most N edges), which is why it did not
   show there.
