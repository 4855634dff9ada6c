# baispreadclock

baispreadclock is a spread-spectrum clock generator IP on IHP SG13G2 (1.2 V ±5 %, -40 to 125 °C). It makes the 3.2 GHz forwarded clock of a die-to-die link from a 125 MHz reference. It is a fractional-N PLL whose MASH1-1 fractional word (25.472 to 25.6) carries a 0.5 % triangular down-spread at fref/4096. A pseudo-differential DTC pair cancels the modulator's quantization error at the PFD, and an LMS loop on a sign sampler calibrates the DTC gain.

```
 ref_in -> refbuf -> DTC(c) -------+        +-------------> bbpd (sign) --> logic
                                   +-> PFD -+
 div_out ---------> DTC(255-c) ----+        +-> CP -> LPF -> vtune
   ^                                                           |
   |                                  bias --> all blocks      v
  MMD <-- cml_buf <------------------ VCO (coil pi model, 5-bit band bank)
 (CML 2/3, TSPC 2/3 x3)                     |
   ^  p[3:0]                                +--> cml_buf -> cml2cmos -> clkgate -> outdrv -> clk_out
 logic: MASH1-1, DTC code, registers, sequencer
```

## Results

RESULTS_TABLE

## Set-up

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models and the Icarus co-simulation library (`ivlng.so`), Icarus Verilog 13, xschem, Yosys, Python 3.11 and `signoff`. The Makefile installs numpy, scipy, numba, pytest, cocotb and matplotlib from PyPI into `build/venv`.

```
make loop    # closed loop at typical; writes doc/plots/lock_transient.png
make test    # what CI runs: unit tests, then signoff run on every configuration
```

`signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints after each run, with the reason for each open item.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks, one xschem schematic each |
| `spice/` | hand-written levels above the leaves: `coil`, `mmd`, `dtc_pair`, `outpath`, `pll_detector`, `pll_oscillator`, `pll_core`, `baispreadclock` |
| `rtl/` | the logic, `spreadclock_ctrl` and its modules |
| `benches/` | ngspice decks, their posts and the command benches `loop` and `model`; `benches/behavioural/` holds the bench-only behavioural models |
| `python/spreadclock/` | measurement code, the spur model and the linear loop model |
| `tests/` | pytest and cocotb tests, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the project's configuration and `pending` |
| `doc/` | design review, design notes, logic description and plots |
