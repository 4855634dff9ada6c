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
   finds. The loop and model decks set ``rshunt=1e8``, which draws at most
   13 nA a node (0.3 ps of pump offset on vtune), and the pump's preset is on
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
