#!/usr/bin/env python3
"""Output phases through the manual sequence"""

import shutil
import subprocess
import time

import loop as bench
import looplib
from looplib import (TRANSISTOR_SOLVER, ROOT, bits, buffered, corner_from_environment, deck_head,
                     run_ngspice, run_together, subcircuits)
from spreadclock import edges, manual, waveform

PHASES = 8
PERIOD = 1 / (bench.WORD * bench.F_REF)
LOGIC_EDGE = 50e-12

# The divider keeps its buffer, first cell and converter. Its TSPC cells and
# retimer are left out, as in the outpath bench, because they halve the
# deck's speed and load neither the tank nor the output path.
DIVIDER = ["xmod mod_in 0 vddd 0 sg13g2_buf_1",
           "xcell vdd 0 div_p div_n mod_in p0_b ib_div cell_p cell_n request div23_cml",
           "xconv_div vdd 0 cell_n cell_p div_clk cml2cmos",
           "xw_div_clk div_clk 0 cparasitic C=5f"]

# Disable decks start in the manual run state from the VCO's running state
# at lock, with the gate holding an enabled state. Phases that start in the
# deck's first 4 ns belong to that start, not to the sequence.
DISABLE_AT = 10e-9
DISABLE_SETTLE = 4e-9
DISABLE_TAIL = 5e-9
# The gate's clear reaches the pad through the driver within 0.5 ns at tt
CLEAR_DELAY = 1e-9

# The enable deck starts in idle with the tank at rest, and a 2 uA current
# at 3.2 GHz into one tank node stands in for the noise that starts it.
# The gate opens when the logic opens it, or at ENABLE_WAIT if that is
# sooner, which only shortens the time the oscillator has had to start.
# The tank reached full swing 50 ns after the bias at slow.
ENABLE_AT = 2e-9
ENABLE_WAIT = 150e-9
ENABLE_TAIL = 15e-9
NOISE_CURRENT = 2e-6

SAVED = ["v(clk_out)", "v(out_en_b)", "v(bias_pd_b)", "v(tank_p)", "v(tank_n)", "v(vtune)"]


def logic_timing(corner):
    """Run the manual sequence of the logic in Icarus and return its control times."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} not found")
    folder = corner.workdir / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "manual_tb.vvp"
    sources = [str(path) for path in bench.LOGIC_SOURCES] + [str(ROOT / "benches/logic/manual_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-s", "manual_tb", "-o", str(target), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SystemExit(f"iverilog failed on manual_tb: {build.stderr}")
    run = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, cwd=folder)
    (folder / "manual_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit(f"vvp failed on manual_tb (exit {run.returncode})")
    try:
        timing = manual.sequence_timing(manual.read_edges(run.stdout))
    except ValueError as error:
        raise SystemExit(f"the manual sequence's controls: {error}")
    for phase, times in timing.items():
        print(f"outpath_manual: logic {phase}: " + ", ".join(
            f"{name} at {offset * 1e9:.1f} ns" for name, offset in sorted(times.items(), key=lambda item: item[1])),
            flush=True)
    return timing


def step_source(level_from, level_to, at, vdd):
    """Return a PWL from one logic level to another at a time."""
    start = f"{vdd * level_from:g}"
    return f"pwl(0 {start} {at:.5e} {start} {at + LOGIC_EDGE:.5e} {vdd * level_to:g})"


def flattened_oscillator(nets):
    """Return the oscillator half's own lines at the deck's top level, its ports renamed by nets.

    The tank nodes have to be reachable from the top for the start-up current,
    and ngspice names no inner node in an element line.
    """
    block = subcircuits((ROOT / "spice/pll_oscillator.spice").read_text())["pll_oscillator"]
    body = []
    for line in block:
        words = line.split()
        if not words or words[0].startswith(("*", ".subckt", ".ends", "+")):
            continue
        if words[0] == "xmmd":
            body += DIVIDER
        else:
            body.append(" ".join(nets.get(word, word) for word in words))
    return body


def oscillator_deck(corner, fit, title, controls, stop, extra):
    """Return the oscillator half as placed, with the bias, pump and filter, under the logic's controls."""
    vdd = corner.vdd
    lines = deck_head(corner, title, ["coil", "outpath"])
    lines += [f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}"]

    # logic outputs through the top's kit buffers on vddd
    static = dict(zip(bench.BAND, bits(fit["band"], 5)))
    static["p0"] = bits(bench.P_INTEGER, 4)[-1]
    for net, level in static.items():
        lines.append(f"v{net}_l {net}_l 0 {vdd * level}")
    for net, source in controls.items():
        lines.append(f"v{net}_l {net}_l 0 {source}")
    driven = list(controls) + list(static)
    lines += buffered([net + "_l" for net in driven], [net + "_b" for net in driven], supply="vddd")

    # bias, pump and filter; the PFD is idle, so the pump only holds or presets
    lines += ["xbias vdd 0 bias_pd_b ib_vco ib_div ib_bufd ib_bufo bias",
              "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}", "vhf hold_fast 0 0",
              "xcp vdd 0 up upb dn dnb cp_hold_b hold_fast cp_preset_b vtune cp",
              "xlpf vtune 0 lpf", "xw_vtune vtune 0 cparasitic C=20f"]

    # oscillator half with its loads; the gate is cleared while the bias is down, as in the core
    nets = {net: net + "_b" for net in bench.BAND + ["out_en"]}
    nets.update(vss="0", out_rst="bias_pd_b")
    lines += flattened_oscillator(nets)
    lines += ["rload clk_out pad 50", "cload pad 0 400f"]

    lines += extra
    lines += [f".tran {bench.TRANSISTOR_STEP:.0e} {stop:.5e}", TRANSISTOR_SOLVER,
              ".control", "run", "rusage trantime tranpoints",
              "set wr_singlescale", "set wr_vecnames", "wrdata manual.txt " + " ".join(SAVED),
              ".endc", ".end"]
    return lines


def disable_deck(corner, fit, timing, phase):
    """Return the disable from the manual run state, its first control edge moved by phase/PHASES of a period."""
    vdd = corner.vdd
    first = DISABLE_AT + phase * PERIOD / PHASES
    offsets = timing["disable"]
    controls = {
        "bias_pd": step_source(0, 1, first + offsets["bias_pd"], vdd),
        "cp_hold": step_source(0, 1, first + offsets["cp_hold"], vdd),
        # the preset gives the filter a DC path for the operating point
        "cp_preset": (f"pwl(0 {vdd} 0.2n {vdd} 0.25n 0 {first + offsets['cp_preset']:.5e} 0 "
                      f"{first + offsets['cp_preset'] + LOGIC_EDGE:.5e} {vdd})"),
        "out_en": step_source(1, 0, first + offsets["out_en"], vdd),
    }
    stop = first + max(offsets.values()) + DISABLE_TAIL
    gate = "xout.xgate."
    extra = [f".ic v(vtune)={fit['vlock']:.4f} v(xlpf.mid)={fit['vlock']:.4f} "
             + bench.running_start(corner, fit, ""),
             f".ic v({gate}master1)={vdd} v({gate}master1_b)=0 v({gate}slave1)=0 v({gate}q1)={vdd}",
             f".ic v({gate}master2)={vdd} v({gate}master2_b)=0 v({gate}slave2)=0 v({gate}q2)={vdd}",
             f".ic v({gate}latch)={vdd}"]
    return oscillator_deck(corner, fit, f"Manual disable, phase {phase} of {PHASES}", controls, stop, extra), first


def enable_deck(corner, fit, timing):
    """Return the enable from idle with the tank at rest."""
    vdd = corner.vdd
    offsets = dict(timing["enable"])
    opened = min(offsets["out_en"], ENABLE_WAIT)
    offsets["out_en"] = opened
    controls = {name: step_source(1 - level, level, ENABLE_AT + offsets[name], vdd)
                for name, level in manual.ENABLED.items()}
    stop = ENABLE_AT + max(max(offsets.values()), ENABLE_WAIT) + ENABLE_TAIL
    extra = [f"inoise 0 tank_p sin(0 {NOISE_CURRENT} {1 / PERIOD:.5e})"]
    return oscillator_deck(corner, fit, "Manual enable from a stopped oscillator", controls, stop, extra), opened


def read_run(run):
    """Return the time and the saved traces of a run."""
    data = waveform.read_wrdata(run.folder / "manual.txt")
    return data.time, {name: data[name] for name in SAVED}


def disable_figures(run, vdd, first, timing):
    """Return the shortest output phase of a disable run, checking that the output stops."""
    t, traces = read_run(run)
    half = vdd / 2
    width, start = manual.shortest_phase(t, traces["v(clk_out)"], half, DISABLE_SETTLE)
    powered_down = edges.crossings(t, traces["v(bias_pd_b)"], half, rising=True)[-1]
    late = manual.crossings_after(t, traces["v(clk_out)"], half, powered_down + CLEAR_DELAY)
    if late:
        raise SystemExit(f"{run.folder.name}: the output toggles {late} times after the bias power-down")
    tank = traces["v(tank_p)"] - traces["v(tank_n)"]
    rises = edges.crossings(t[t < first], tank[t < first], 0.0, rising=True)
    frequency = edges.frequency(rises[rises > DISABLE_SETTLE])
    return width, start, frequency


def enable_figures(run, vdd, opened):
    """Return the shortest output phase of the enable run and the tank's swing when the gate opens."""
    t, traces = read_run(run)
    width, start = manual.shortest_phase(t, traces["v(clk_out)"], vdd / 2, 0.0)
    tank = traces["v(tank_p)"] - traces["v(tank_n)"]
    at_open = ENABLE_AT + opened
    before = manual.swing(t, tank, at_open - PERIOD, at_open)
    final = manual.swing(t, tank, t[-1] - 10 * PERIOD, t[-1])
    return width, start, before, final


def main():
    corner = corner_from_environment()
    looplib.limit_processes(looplib.PROCESSES[0])
    started = time.time()
    print(f"outpath_manual: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    timing = logic_timing(corner)
    fit = bench.characterise_vco(corner)
    print(f"outpath_manual: band {fit['band']}, 3.2 GHz at {fit['vlock']:.4f} V", flush=True)

    # run the enable and every disable phase
    enable_lines, opened = enable_deck(corner, fit, timing)
    if opened < timing["enable"]["out_en"]:
        print(f"outpath_manual: the logic opens the gate {timing['enable']['out_en'] * 1e9:.0f} ns after "
              f"the bias starts; the enable deck opens it at {opened * 1e9:.0f} ns", flush=True)
    disables = [disable_deck(corner, fit, timing, phase) for phase in range(PHASES)]
    jobs = [lambda: run_ngspice(corner, "enable", enable_lines)]
    jobs += [lambda lines=lines, phase=phase: run_ngspice(corner, f"disable{phase}", lines)
             for phase, (lines, _) in enumerate(disables)]
    enable_run, *disable_runs = run_together(jobs)

    # shortest phases
    widths = []
    for phase, (run, (_, first)) in enumerate(zip(disable_runs, disables)):
        width, start, frequency = disable_figures(run, corner.vdd, first, timing)
        widths.append(width)
        print(f"outpath_manual: disable phase {phase}: controls from {first * 1e9:.4f} ns, VCO "
              f"{frequency / 1e9:.4f} GHz, shortest output phase {width * 1e12:.1f} ps at "
              f"{start * 1e9:.3f} ns", flush=True)
    width, start, before, final = enable_figures(enable_run, corner.vdd, opened)
    print(f"outpath_manual: enable: tank swing {before:.3f} V in the period before the gate opens, "
          f"{final:.3f} V at the end; shortest output phase {width * 1e12:.1f} ps at {start * 1e9:.3f} ns",
          flush=True)
    cpu = enable_run.cpu_s + sum(run.cpu_s for run in disable_runs)
    print(f"outpath_manual: {cpu:.0f} s of CPU in the decks, {time.time() - started:.0f} s in all", flush=True)

    print(f"disable_min_phase_ps = {min(widths) * 1e12:.2f}")
    print(f"enable_min_phase_ps = {width * 1e12:.2f}")


if __name__ == "__main__":
    main()
