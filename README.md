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
 logic: MASH1-1, DTC code, registers, sequencer, band search, offset loop and gain LMS, triangle, lock and loss of reference
```

## Results

The figures below are on the schematic and come from CI10, a `.ci/run` on a clean clone of commit 035bed4 with an empty HOME, which took 50 minutes on 8 cores and ended SIGNOFF OPEN (everything that failed stands in `signoff/pending`). Where a row names another run, the figure is from that run. `build/signoff/baispreadclock/spec/table.md` and `values.csv` hold a run's own table, and CI's `signoff run` makes the authoritative one on every landing.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VCO lowest frequency | at most 3.15 GHz | 2.986 | 2.906 | 3.037 | `vco` bench |
| VCO highest frequency | at least 3.23 GHz | 3.383 | 3.320 | 3.407 | `vco` bench |
| Band overlap | at least 16 MHz | 32.7 | 27.5 | 37.3 | `vco` bench |
| Divider fmax, ratios 24 to 27 | at least 3.4 GHz | 3.4 | 3.4 | 3.4 | `divider` bench, sweep ends at 3.4 GHz |
| DTC pair range | at least 700 ps | 1550 | 2423 | 939 | `dtc` bench |
| Fractional spur from DTC INL, mismatch | at most -40 dBc | -53.5 to -48.6 | | | `dtc` bench, 5 mismatch samples at tt, spur model |
| Fractional spur after gain trim, spread off, worst over the word sweep | at most -40 dBc | | | | `model` bench, logic in the loop, each word reached from a disabled loop, both paths of the pair from the bench's own code sweep at the corner; the bench reads the pair every fourth code and interpolates, which hides the two lowest bits' steps, so its spur figures are optimistic and are not quoted |
| Shortest output phase | at least 125 ps | 149.1 | 141.3 | 147.1 | `outpath` bench |
| Duty cycle under mismatch (stretch) | 47 to 53 % | 48.3 to **53.9** (10 samples) | | | `outpath` bench, 10 mismatch samples at tt |
| Lock at tt | at most 30 ps | 19.1 | | | `loop` bench, settling run |
| Lock, PFD error over the last 16 cycles | at most 30 ps | 19.1 | 19.7 | 8.2 | `loop` bench, settling run |
| Model against transistors on the word step | at most 20 % | 10.11 | 16.22 | 8.49 | `loop` bench, settling run against the event-driven model on the same start, ratios and codes, with the pair's whole skew |
| Divider counts against the modulator | 0 | 0 | 0 | 0 | `loop` bench, transistor run |
| Unity-gain frequency, worst over bands | 1.05 to 1.95 MHz | 1.654 | 1.403 | 1.774 | `model` bench, linear model |
| Phase margin, worst over bands | at least 50° | 58.6 | 58.0 | 57.8 | `model` bench, linear model |
| Enable to lock flag, DTC calibrated, spread on | at most 80 µs | 54.2 | 54.1 | 54.0 | `model` bench, logic closed around the event-driven model with the corner's block figures |
| Loss of reference flagged and pump held | at most 2 periods | 1.33 | 1.34 | 1.34 | `model` bench, worst of 8 stops over the triangle |
| Holdover drift over 100 µs | at most 0.5 % | 0.267 | 0.215 | 0.318 | `model` bench, leakage from the held pump at the corner |
| Relock after the reference returns | at most 20 µs | 2.67 | 3.58 | 2.43 | `model` bench, returns at ±0.3 % |
| Triangle rms deviation (stretch) | at most 2 % of depth | 0.152 | 0.176 | 0.137 | `model` bench |
| Analog power, output loaded | at most 35 mW | 14.2 | | | `loop` bench, transistor run |
| Random jitter, 10 kHz to 60 MHz, spread off | at most 2.5 ps | 2.111 | | | `noise` bench, an estimate from `.noise`, the VCO's impulse sensitivity and its tail gain |
| Logic bench failed checks | 0 | 0 | | | `logic` bench, cocotb around the event-driven model |
| Logic bench cases | at least 6 | 23 | | | `logic` bench |
| Reset: unknown outputs | 0 | 0 | | | `reset` bench, Icarus |

Rows of the project's own, from the architecture's budgets and the design review:

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VCO tail headroom | at least 0.25 V | 0.346 | 0.275 | 0.409 | `vco` bench |
| VCO tank amplitude | at least 0.5 V | 0.788 | 0.669 | 0.859 | `vco` bench |
| VCO supply pushing | within ±25 MHz/V | **-146** | **-111** | **-188** | `vco` bench |
| VCO windows agree, settled bench | at most 0.01 % | 0.0074 | 0.0079 | did not finish | settled `vco` bench, CI5; not printed by CI's `vco` bench |
| Loop bench VCO windows agree | at most 0.01 % | 0.0065 | 0.0035 | 0.0096 | `loop` bench, characterisation |
| Transistor run drift | within ±2 ps a cycle | -0.97 | -1.52 | -1.46 | `loop` bench, transistor run |
| Settling drift over the last 16 cycles | within ±3 ps | 2.89 | 1.64 | 2.51 | `loop` bench, settling run |
| DTC extra edges on a code change | 0 | 0 | 0 | 0 | `dtc` bench |
| Pump offset, held behind the DTC pair, worst of 0.3 V, mid-rail and vdd - 0.3 V | within ±5 ps | **6.87** | **-10.03** | 3.88 | `pfdcp` bench |
| Switch gate width against the PFD's | at most 1 ps | 0.80 | 0.62 | 0.88 | `pfdcp` bench |
| PFD and pump linearity | at most 1 % | 0.83 | 0.84 | **1.12** | `pfdcp` bench |
| Pump mismatch | at most 1 % | 0.046 | 0.082 | 0.059 | `pump` bench |
| Pump current times R1 against typical, -40 and 125 °C | within ±7 % | -0.19 | -5.30 | 4.88 | `pump` bench |
| Pump leakage, 125 °C | at most 40 nA | 6.4 | 1.1 | 20.0 | `pump` bench |
| Sign sampler offset, trim at code 64 | within ±5 ps | -0.25 | -0.25 | 0.25 | `bbpd` bench |
| Sampler trim range about code 64 | at least ±24 ps | 34.8 | 45.8 | 27.6 | `bbpd` bench |
| Sampler trim step | at most 1 ps | 0.60 | 0.77 | 0.50 | `bbpd` bench |
| Sampler trim steps of the wrong sign | 0 | 0 | 0 | 0 | `bbpd` bench |
| Divider delay change over the ratios | at most 2 ps | 1.41 | **2.71** | 1.36 | `divider` bench |
| Retimer setup and hold margin | at least 30 ps | 121.0 | 70.7 | 112.3 | `divider` bench |
| Output converter swing | at least 1.0 V | 1.294 | 1.177 | 1.364 | `outpath` bench |
| Divider fmax at ss, 1.14 V, -40 °C and at ff, 1.14 V, 125 °C | at least 3.4 GHz | | 3.4 | 3.4 | `divider` bench at the crossings |
| Shortest output phase at the same crossings | at least 125 ps | | 139.1 | 140.0 | `outpath` bench at the crossings |
| Shortest output phase, manual disable over 8 phases of a VCO period | at least 125 ps | 149.63 | 140.41 | 149.96 | `outpath_manual` bench |
| Shortest output phase, manual enable from a stopped oscillator | at least 125 ps | 151.66 | 135.69 | 150.87 | `outpath_manual` bench, gate opened 150 ns after the bias |
| Bias start-up | at most 1000 ns | 69.3 | 87.9 | 64.4 | `bias` bench |

Bold figures miss their limit, and each stands in `signoff/pending` with its reason, as does every part not built yet. CI's `vco` bench reads each point in a window from 2 ns after start-up, so its frequencies read up to 0.37 % low. The settled bench (`make vco-settled`) gave 2.9945 and 2.9062 GHz lowest, 3.3995 and 3.3281 GHz highest and 34.6 and 28.6 MHz of overlap at tt and slow in CI5, and did not finish at fast. The crossing rows' slow column is ss, 1.14 V and -40 °C with the cold coil, and their fast column ff, 1.14 V and 125 °C with the hot coil. The pump offset is read with the divider held 20 ps late and 20 ps early behind the DTC pair at each of three tuning voltages until each zero-charge error moves less than 0.2 ps over 8 cycles. The crossings are in `doc/crossings.rst` and the other settling cases in `doc/settling_cases.rst`.

The `outpath_manual` bench runs the logic's manual sequence in Icarus and drives the oscillator half as placed (bias, VCO and coil, the divider's buffer and first cell, the output path into its pad load, and the pump and filter) with those control times, each control through the top's kit buffer. It disables from the running state at 3.2 GHz with the controls moved over 8 phases of a VCO period, and enables from idle with the tank at rest and vtune preset to mid-rail in the same band, started by a 2 µA current at 3.2 GHz into one tank node. The logic opens the gate 2 µs after the bias starts. The deck opens it 150 ns after, which only shortens the oscillator's start, and the tank has reached full swing by then at every corner.

The loop bench first measures the blocks at its corner: the VCO band nearest the spread's centre and its tuning curve from settled points, the DTC pair's gain, and the retimed divider's delay and high time from a divider deck on transistors. Two runs then go at once, as two ngspice processes. The settling run (transistor detector, behavioural oscillator and divider fitted at the corner) starts with the divider 320 ps late and the fractional word stepping from 25.6 to 25.568 at the same moment, so that the slow tails of the two steps add in the linear loop model. It runs until the last 16 cycles lie within 30 ps and drift less than 3 ps across the window, or until its cap of six times the slowest closed-loop pole of the loop fitted at that corner (the pump and filter read at the corner, Kvco from the characterisation). A run that stops at its cap still drifting fails the row lock_hold_drift. The transistor run (every analog block on transistors, the coil's pi model aside) starts from a VCO settled at the lock voltage, with the reference placed from the whole loop's first cycle, and runs ten reference cycles.

| Loop bench in CI9 | tt | slow | fast |
|---|---|---|---|
| Settling: cycles run of the cap, slowest pole | 142 of 165, 219.6 ns | 162 of 249, 330.7 ns | 130 of 142, 188.6 ns |
| Settling: mean error over the hold window | -14.9 ps | -16.0 ps | -5.4 ps |
| Settling: time points, CPU | 83,654, 1,885 s | 82,735, 1,917 s | 81,964, 1,839 s |
| Transistor: time points, CPU | 17,239, 865 s | 17,216, 750 s | 17,293, 899 s |
| Reference placement and divider decks, CPU | 278 s, 125 s | 222 s, 119 s | 290 s, 126 s |
| Tuning step against PFD error, correlation | 0.23 | 0.67 | 0.26 |
| Whole bench, CPU and wall | 3,490 s, 49 min | 3,340 s, 48 min | 3,560 s, 48 min |

The correlation is positive when the pump corrects the error, because Kvco is positive. It is smaller than before because the transistor run now starts settled, so its error moves in small steps. At about 20 to 50 ms of CPU a time point, a whole transistor loop settling from 320 ps would take hours a corner, so the specification's two-run split serves instead. The three corners ran side by side with the other benches on 8 cores, so the wall times are longer than on a quiet machine. CI10's loop bench ran the same time points with the same figures in 45 to 51 % of CI9's CPU time (settling run 853, 870 and 828 s, transistor run 428, 370 and 456 s), because the machine was faster.

| Whole CI run on a clean clone | Commit | Time | Verdict |
|---|---|---|---|
| CI1 | 0c6c108 | 59 min (the loop bench at fast stopped early: its divider deck's operating point failed) | SIGNOFF FAIL on that error |
| CI2 | 329cd64 | 60 min (the loop bench's transistor run failed at tt and fast: its divider deck and transistor deck took different node shunts, and the fast operating point failed) | SIGNOFF FAIL on those errors |
| CI3 | 575989b | 59 min (58 min 34 s) | SIGNOFF OPEN: everything that failed stands in `signoff/pending` |
| CI4 | 92e4ce1 | 59 min (58 min 56 s), the same figures as CI3 | SIGNOFF OPEN: everything that failed stands in `signoff/pending` |
| CI5 | 864f3ec | stopped after 96 min, with the settled `vco` bench at fast still running (about 100 minutes of CPU) and the `pfdcp`, `bbpd` and crossing rows and the faults not finished | not reached |
| CI6 | e84551e | 94 min (5,647 s, the landing run of the repairs of the corners) | green (exit 0, so nothing failed outside `signoff/pending`); its log is not kept here, so its figures are not quoted |
| CI7 | 7a72507 | 67 min (4,029 s; 470 minutes of CPU) | SIGNOFF OPEN: everything that failed stands in `signoff/pending` |
| CI8 | 6cc3f10 | 73 min here (4,379 s); its landing run took 82 min (4,943 s) | SIGNOFF OPEN: everything that failed stands in `signoff/pending` |
| CI9 | 4cfe793 | 92 min (5,515 s; 556 minutes of CPU): the spec checks 65 min and the three planted faults 25 min, which the pump fault's model bench at three corners sets (24 min) | SIGNOFF OPEN: everything that failed stands in `signoff/pending`; all three faults caught |
| CI10 | 035bed4 | 50 min (3,004 s): the spec checks 37 min and the three planted faults 12 min, with the `outpath_manual` bench added; its loop bench's settling and transistor runs took the same time points as CI9's in 45 to 51 % of the CPU time, so the faster machine, not a cut, made the difference | SIGNOFF OPEN: everything that failed stands in `signoff/pending`; all three faults caught |
| CI11 | 743d2d9 | 51 min (3,030 s): the spec checks 36 min and the three planted faults 13 min, after the review's clean-ups of the sequencer and the manual bench | SIGNOFF OPEN with every figure equal to CI10's; all three faults caught |

## Plots

![Lock transient at tt](doc/plots/lock_transient.png)

The lock transient comes from CI3's settling run at tt (transistor detector, behavioural oscillator and divider fitted at tt, start 320 ps before lock with the word step) and is drawn by `benches/lock_plot.py`, which `make loop` runs.

![VCO tuning curves](doc/plots/vco_tuning.png)

The tuning curves of all 32 bands at tt, slow and fast come from the `vco` bench on the schematic and are drawn by `benches/vco_plot.py`. The grey band is 3.15 to 3.23 GHz.

![Output phase noise by source](doc/plots/phase_noise.png)

The phase noise at the output, by source, comes from a `signoff sim` run of the `noise` bench at tt on commit e288f55 (schematic) and is drawn by `benches/noise_plot.py`, which `make noise` runs. It is an estimate from `.noise` at the cycle's bias points, the VCO's impulse sensitivity and the VCO's frequency change with its tail current, and `doc/noise.rst` describes it with its figures by source. The VCO's tail current sets most of it. The supply curve assumes 100 nV/√Hz on the VCO supply and is not part of the total.

## Set-up

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models and the Icarus co-simulation library (`ivlng.so`), Icarus Verilog 13, xschem, Yosys, Python 3.11 and `signoff`. The Makefile installs numpy, scipy, numba, pytest, cocotb and matplotlib from PyPI into `build/venv`, at the versions in `requirements.txt`. numba compiles the event-driven loop model.

```
make loop    # closed loop at typical; writes doc/plots/lock_transient.png
make noise   # jitter estimate at typical; writes doc/plots/phase_noise.png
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
| `benches/` | ngspice decks, their posts and the command benches `loop`, `model`, `noise`, `outpath_manual` and `logic`; `benches/logic/` holds the cocotb logic bench, `benches/behavioural/` the bench-only behavioural models |
| `python/spreadclock/` | measurement code, the spur model, the linear loop model, the event-driven loop model (`phase_model.py`) and the noise estimate |
| `tests/` | pytest and cocotb tests, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the project's configuration and `pending` |
| `crossings/` | the configuration that adds the crossing corners for `make crossings`, outside CI |
| `doc/` | design review, design notes, logic description and plots |
