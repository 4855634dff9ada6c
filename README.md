# baispreadclock

baispreadclock is a spread-spectrum clock generator IP on IHP SG13G2 (1.2 V ±5 %, -40 to 125 °C). It makes the 3.2 GHz forwarded clock of a die-to-die link from a 125 MHz reference. It is a fractional-N PLL whose MASH1-1 fractional word (25.472 to 25.6) carries a 0.5 % triangular down-spread at fref/4096. A pseudo-differential DTC pair cancels the modulator's quantization error at the PFD, and an LMS loop on a sign sampler calibrates the DTC gain.

```
 ref_in -> refbuf -> DTC(c) -------+        +-------------> bbpd (sign) --> logic
                                   +-> PFD -+
 div_out ---------> DTC(255-c) ----+        +-> CP -> LPF -> vtune
   ^                                                           |
   |                                  bias --> all blocks      v
  MMD <-- cml_buf <------------------ VCO (coil pi model, 5-bit band bank)
 (CML 2/3, TSPC 2/3 x3, retimer)            |
   ^  p[3:0]                                +--> cml_buf -> cml2cmos -> clkgate -> outdrv -> clk_out
 logic: MASH1-1, DTC code, registers, sequencer
```

## Results

Each figure below comes from the whole `signoff run` that `.ci/run` made on a clean clone of commit 575989b (CI3 below), on the schematic. `build/signoff/baispreadclock/spec/table.md` and `values.csv` hold a run's own table, and CI's `signoff run` makes the authoritative one on every landing.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VCO lowest frequency | at most 3.15 GHz | 2.987 | 2.906 | 3.038 | `vco` bench |
| VCO highest frequency | at least 3.23 GHz | 3.383 | 3.320 | 3.408 | `vco` bench |
| Band overlap | at least 16 MHz | 32.7 | 27.5 | 37.2 | `vco` bench |
| Divider fmax, ratios 24 to 27 | at least 3.4 GHz | 3.4 | 3.4 | 3.4 | `divider` bench, sweep ends at 3.4 GHz |
| DTC pair range | at least 700 ps | 1550 | 2423 | 939 | `dtc` bench |
| Fractional spur from DTC INL, mismatch | at most -40 dBc | -53.5 to -48.5 | | | `dtc` bench, 5 mismatch samples at tt, spur model |
| Shortest output phase | at least 125 ps | 151.0 | 136.5 | 148.0 | `outpath` bench |
| Duty cycle under mismatch (stretch) | 47 to 53 % | 49.7 to **54.3** (10 samples) | | | `outpath` bench, 10 mismatch samples at tt |
| Lock at tt | at most 30 ps | 12.2 | | | `loop` bench, settling run |
| Lock, PFD error over the last 16 cycles | at most 30 ps | 12.2 | 21.4 | 9.1 | `loop` bench, settling run |
| Divider counts against the modulator | 0 | 0 | 0 | 0 | `loop` bench, transistor run |
| Unity-gain frequency, worst over bands | 1.05 to 1.95 MHz | 1.352 | 1.333 | 1.670 | `model` bench, linear model |
| Phase margin, worst over bands | at least 50° | 58.6 | 58.1 | 57.6 | `model` bench, linear model |
| Analog power, output loaded | at most 35 mW | 12.9 | | | `loop` bench, transistor run |
| Reset: unknown outputs | 0 | 0 | | | `reset` bench, Icarus |

Rows of the project's own, from the architecture's budgets and the design review:

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VCO tail headroom | at least 0.25 V | 0.346 | 0.275 | 0.408 | `vco` bench |
| VCO tank amplitude | at least 0.5 V | 0.789 | 0.669 | 0.860 | `vco` bench |
| VCO supply pushing | within ±25 MHz/V | **-144** | **-111** | **-185** | `vco` bench |
| DTC extra edges on a code change | 0 | 0 | 0 | 0 | `dtc` bench |
| Pump offset through the PFD, held behind the DTC pair, worst of 0.3 V, mid-rail and vdd - 0.3 V | within ±5 ps | **9.16** | not run | not run | `pfdcp` bench |
| Switch gate width against the PFD's | at most 1 ps | 0.80 | not run | not run | `pfdcp` bench |
| PFD and pump linearity | at most 1 % | 0.83 | not run | not run | `pfdcp` bench |
| Pump mismatch | at most 1 % | 0.053 | 0.087 | 0.045 | `pump` bench |
| Pump current times R1 against typical, -40 and 125 °C | within ±7 % | -5.3 to 4.9 (all corners) | | | `pump` bench |
| Sign sampler offset | within ±5 ps | -0.25 | 0.25 | -0.25 | `bbpd` bench |
| Divider delay change over the ratios | at most 2 ps | 0.77 | 1.18 | 0.31 | `divider` bench |
| Retimer setup and hold margin | at least 30 ps | 114.9 | 73.3 | 110.7 | `divider` bench |

Bold figures miss their limit, and each stands in `signoff/pending` with its reason, as does every part not built yet. The pump offset row comes from the `pfdcp` bench's held run, which holds the divider 20 ps late and 20 ps early behind the DTC pair at three tuning voltages until each zero-charge error settles. At tt it settles at -5.03, -2.20 and +9.16 ps at 0.3 V, mid-rail and 0.9 V. The slow and fast corners of the present pump were not run. The bench costs about 40 minutes of CPU a corner. The crossings are in `doc/crossings.rst`.

The loop bench first measures the blocks at its corner: the VCO band nearest the spread's centre and its tuning curve, the DTC pair's gain, and the retimed divider's delay and high time from a divider deck on transistors. Two runs then go at once, as two ngspice processes. The settling run (transistor detector, behavioural oscillator and divider fitted at the corner) starts with the divider 320 ps late and the fractional word stepping from 25.6 to 25.568 at the same moment, so that the slow tails of the two steps add in the linear loop model. It runs until the last 16 cycles lie within 30 ps and drift less than 3 ps across the window, or until its cap of six times the slowest closed-loop pole of the loop fitted at that corner (the pump and filter read at the corner, Kvco from the characterisation). A run that stops at its cap still drifting fails the row lock_hold_drift. The other start sign and the other end of the spread are run by `make settling-cases` (`doc/settling_cases.rst`). The transistor run (every analog block on transistors, the coil's pi model aside) runs ten reference cycles from the characterised lock point.

| Loop bench in CI3 | tt | slow | fast |
|---|---|---|---|
| Settling: cycles run, holding from, time points, CPU | 77, 73, 45,556, 1,057 s | 120, 79, 61,400, 1,366 s | 68, 68, 43,530, 1,001 s |
| Transistor: time points, CPU | 17,242, 925 s | 17,219, 822 s | 17,290, 952 s |
| Divider deck, CPU | 108 s | 102 s | 122 s |
| Tuning step against PFD error, correlation | 0.56 | 0.79 | 0.85 |
| Whole bench, wall | 26 min | 31 min | 25 min |

The correlation is positive when the pump corrects the error, because Kvco is positive. At about 20 to 50 ms of CPU a time point, a whole transistor loop settling from 320 ps would take hours a corner, so the specification's two-run split serves instead. The three corners ran side by side with the other benches on 8 cores, so the wall times are longer than on a quiet machine. At slow the co-simulated detector did not stop the run, so it ran to its cap, and the waveforms held from cycle 79.

| Whole CI run on a clean clone | Commit | Time | Verdict |
|---|---|---|---|
| CI1 | 0c6c108 | 59 min (the loop bench at fast stopped early: its divider deck's operating point failed) | SIGNOFF FAIL on that error |
| CI2 | 329cd64 | 60 min (the loop bench's transistor run failed at tt and fast: its divider deck and transistor deck took different node shunts, and the fast operating point failed) | SIGNOFF FAIL on those errors |
| CI3 | 575989b | 59 min (58 min 34 s) | SIGNOFF OPEN: everything that failed stands in `signoff/pending` |
| CI4 | 92e4ce1 | 59 min (58 min 56 s), the same figures as CI3 | SIGNOFF OPEN: everything that failed stands in `signoff/pending` |

## Plots

![Lock transient at tt](doc/plots/lock_transient.png)

The lock transient comes from CI3's settling run at tt (transistor detector, behavioural oscillator and divider fitted at tt, start 320 ps before lock with the word step) and is drawn by `benches/lock_plot.py`, which `make loop` runs.

![VCO tuning curves](doc/plots/vco_tuning.png)

The tuning curves of all 32 bands at tt, slow and fast come from the `vco` bench on the schematic and are drawn by `benches/vco_plot.py`. The grey band is 3.15 to 3.23 GHz.

## Set-up

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models and the Icarus co-simulation library (`ivlng.so`), Icarus Verilog 13, xschem, Yosys, Python 3.11 and `signoff`. The Makefile installs numpy, scipy, pytest, cocotb and matplotlib from PyPI into `build/venv`, at the versions in `requirements.txt`. numba, which the specification lists, is not installed, because no code of the project needs it yet.

```
make loop    # closed loop at typical; writes doc/plots/lock_transient.png
make test    # what CI runs: unit tests, then signoff run on every configuration
```

`make crossings` runs each block's short bench at the crossings of the operating ranges (slow transistors cold, fast transistors hot at 1.14 V, typical transistors with slow and with fast passives). It is not part of CI, and its last table is in `doc/crossings.rst`.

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
| `crossings/` | the configuration that adds the crossing corners for `make crossings`, outside CI |
| `doc/` | design review, design notes, logic description and plots |
