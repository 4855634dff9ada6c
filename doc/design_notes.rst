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
