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

Figures come from `signoff sim` runs of this revision's benches on the schematic, one bench at a time, unless the row says otherwise. CI's `signoff run` makes the authoritative table (`build/signoff/baispreadclock/spec/table.md`) on every landing.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VCO lowest frequency | at most 3.15 GHz | 2.977 | 2.879 | 3.048 | `vco` bench, schematic |
| VCO highest frequency | at least 3.23 GHz | 3.374 | 3.293 | 3.426 | `vco` bench, schematic |
| Band overlap | at least 16 MHz | 32.4 | 28.1 | 37.3 | `vco` bench, schematic |
| Divider fmax, ratios 24 to 27 | at least 3.4 GHz | 4.2 | 3.4 | 3.8 | `divider` bench, schematic |
| DTC pair range | at least 700 ps | 1360 | 2159 | 806 | `dtc` bench, schematic |
| Fractional spur from DTC INL, mismatch | at most -40 dBc | **-55.1 to -38.9** | | | `dtc` bench, 5 mismatch samples at tt, schematic and spur model |
| Shortest output phase | at least 125 ps | 147.7 | **93.8** | 145.3 | `outpath` bench, schematic |
| Duty cycle under mismatch (stretch) | 47 to 53 % | **43.8 to 58.7** | | | `outpath` bench, 10 samples at tt, schematic |
| Lock, PFD error over the last 16 cycles | at most 30 ps | 13.4 | 12.3 | 27.9 | `loop` bench, settling run: transistor detector, behavioural oscillator and divider fitted at the corner; `signoff run` on a clean clone |
| Divider counts against the modulator | 0 | 0 | | | `loop` bench, ten cycles on transistors from lock |
| Analog power, output loaded | at most 35 mW | 12.4 | | | `loop` bench, ten cycles on transistors |
| Unity-gain frequency | 1.05 to 1.95 MHz | 1.392 | 1.371 | 1.451 | `model` bench: linear model on Kvco, Icp and R1, C1, C2 measured at the corner |
| Phase margin | at least 50° | 58.7 | 58.4 | 57.9 | `model` bench, as above |
| Reset: unknown outputs | 0 | 0 | | | `reset` bench, Icarus |

Bold figures miss their limit. The lock row comes from a whole `signoff run` on a clean clone. The other loop figures at tt, the plot and the run times below come from the bench's settling and ten-cycle functions, run by hand with the band (18) and DTC gain (58.9 codes a VCO period) that the bench's own characterisation found at tt; that settling run gave 10.2 ps. Every unmet row, and every part not built yet, stands in `signoff/pending` with its reason. The settling run at tt started from 413 ps of phase error, settled within 30 ps after 0.38 µs, and took 40,247 time points and 804 s of CPU. The ten-cycle transistor run at tt started 50 ps from lock and moved vtune against the error; its waveform, read again with the corrected period count of the design notes, shows every divider period counted right. It took 35,145 time points and 1,288 s of CPU (plus a 19 ns probe of 292 s that places the reference). A whole transistor loop settling from 300 ps would need about 45 ms of CPU a time point over more than 150,000 points, far beyond 30 minutes, so the specification's two-run split serves instead. The settling run is made at every corner, and the ten-cycle transistor run at tt only so far (the bench's `--transistor-corners` option), which leaves lock_count at slow and fast open. A whole CI run on a clean clone took 62 minutes on 8 cores and ended SIGNOFF OPEN.

## Plots

![Lock transient at tt](doc/plots/lock_transient.png)

The lock transient comes from the same settling run at tt (transistor detector, behavioural oscillator and divider) and is drawn by `benches/lock_plot.py`, which `make loop` runs.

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
