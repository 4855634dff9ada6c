#!/usr/bin/env python3
"""Noise bench"""

import json
import math
import resource
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

import loop as bench
import looplib
import model as blocks
from looplib import (ROOT, STDCELLS, TRANSISTOR_SOLVER, bits, corner_from_environment, run_ngspice,
                     run_together)
from spreadclock import edges, netlist, noise, oscillator, waveform
from spreadclock.loop import Loop

PROCESSES = 3
CYCLE_STEPS = 200
COIL_HENRY = 2e-9

# Kicks: 20 small ones at evenly spread phases and one of twice the charge in
# each part for the linearity check, 9 cycles apart, so that 2 cycles before
# and 3 cycles from 4 after each kick are free of the next.
KICKS = 20
PARTS = 3
KICK_SPACING = 9
LEAD, GAP, TAIL = 2, 4, 3
KICK_FRACTION = 0.02
KICK_WIDTH = 6e-12
KICK_EDGE = 2e-12
START_CYCLES = 12
BIAS_POINTS = 16

# The detector's edges repeat every 3 ns, which leaves each DTC path low for
# longer than its delay and keeps the deck short.
DETECTOR_PERIOD = 3e-9

# Every internal node of the VCO that moves with the cycle is held at its
# value in the cycle for the operating point, through a large inductor that
# leaves it free at the analysed frequencies.
VCO_HELD = (["tail"] + [f"vg{side}{index}" for side in "pn" for index in (1, 2, 3)]
            + [f"x{side}{index}" for side in "pn" for index in range(5)])
PIN_HENRY = 1e6

NOISE_SWEEP = "dec 10 1e4 1e11"
BAND_LOW, BAND_HIGH = 1e4, 6e7
PLOT_LOW, PLOT_HIGH = 1e4, 1e8
SUPPLY_DENSITY = 100e-9
PUSH_STEP = 0.03
TAIL_STEP = 50e-6


def together(jobs):
    """Run jobs in a thread each; the process cap decides how many ngspice runs go at once."""
    return run_together(jobs, workers=len(jobs))


# flattened decks

def library(corner, levels=()):
    """Return the subcircuits of the corner's cells, the levels and the kit's standard cells."""
    texts = [corner.netlist.read_text(), STDCELLS.read_text()]
    texts += [(ROOT / "spice" / f"{level}.spice").read_text() for level in levels]
    return netlist.read_subcircuits(*texts)


def flat_deck(corner, title, lines, subcircuits):
    """Return a deck whose project cells and standard cells are expanded to kit devices."""
    return [title, f".include {corner.header}"] + netlist.flatten(lines, subcircuits)


def held_lines(voltages, nets):
    """Return the sources that hold nets at their values in the cycle for the operating point only."""
    lines = []
    for index, net in enumerate(sorted(nets)):
        if net not in voltages:
            raise SystemExit(f"no value of net {net} at the bias point")
        lines += [f"lhold{index} {net} hold{index} {PIN_HENRY:g}",
                  f"vhold{index} hold{index} 0 dc {voltages[net]:.6f}"]
    return lines


def noise_control(runs, detail=False):
    """Return a dummy input source and control lines that run each .noise and write its spectrum.

    Each run is (alterations, output, file). The output noise alone is read,
    so every run names one input source that drives nothing. With detail
    each device's share is written too.
    """
    lines = ["vnoise_in noise_in 0 dc 0 ac 1", ".control"]
    if detail:
        lines.append("set wr_vecnames")
    for alterations, output, name in runs:
        lines += alterations
        lines += [f"noise {output} vnoise_in {NOISE_SWEEP}{' 1' if detail else ''}", "setplot previous",
                  f"wrdata {name} {'all' if detail else 'onoise_spectrum'}"]
    return lines + [".endc", ".end"]


def write_raw_control(stop, step):
    """Return control lines that run a transient and write every node to a binary raw file."""
    return [".control", "set filetype=binary", f"tran {step:.3e} {stop:.4e}", "rusage tranpoints",
            "write run.raw", ".endc", ".end"]


def controls(vdd, levels, prefix="xb"):
    """Return static sources and kit buffers that put each net at a logic level."""
    lines = [f"vhigh_src high_src 0 dc {vdd}", "vlow_src low_src 0 dc 0"]
    for index, (net, level) in enumerate(levels.items()):
        lines.append(f"{prefix}{index} {net} {'high_src' if level else 'low_src'} vdd 0 sg13g2_buf_1")
    return lines


# VCO

def vco_lines(corner, band, vtune, kicks=()):
    """Return the VCO at one band and tuning voltage with the vco bench's loads and the kick source."""
    vdd = corner.vdd
    levels = {f"band{index}": level for index, level in zip(range(4, -1, -1), bits(band, 5))}
    levels.update(pd=0, modin=0, p0=0)
    lines = [f"vdd vdd 0 {vdd}", f"vset vset 0 {vtune:.5f}", "rset vset vtune 1k noisy=0",
             "xw_vtune vtune 0 cparasitic C=20f"] + controls(vdd, levels)
    lines += ["xbias vdd 0 pd ib_vco ib_div ib_bufd ib_bufo bias",
              "xvco vdd 0 vtune band4 band3 band2 band1 band0 ib_vco tank_p tank_n vco",
              "xw1 tank_p 0 cparasitic C=10f", "xw2 tank_n 0 cparasitic C=10f"]
    if kicks is not None:
        lines += ["xcoil tank_p tank_n tank_ct 0 coil",
                  "xbufd vdd 0 tank_p tank_n ib_bufd div_p div_n cml_buf",
                  "xw_div_p div_p 0 cparasitic C=8f", "xw_div_n div_n 0 cparasitic C=8f",
                  "xcml vdd 0 div_p div_n modin p0 ib_div cml_p cml_n modout div23_cml",
                  "xconvd vdd 0 cml_n cml_p clk1 cml2cmos", "xw_clk1 clk1 0 cparasitic C=5f",
                  "xbufo vdd 0 tank_p tank_n ib_bufo out_p out_n cml_buf",
                  "xw_out_p out_p 0 cparasitic C=8f", "xw_out_n out_n 0 cparasitic C=8f",
                  "xconvo vdd 0 out_p out_n clk cml2cmos", "xw_clk clk 0 cparasitic C=5f"]
    if kicks:
        points = ["0 0"]
        for start, current in kicks:
            rise, fall = start + KICK_EDGE, start + KICK_WIDTH
            points += [f"{start:.5e} 0", f"{rise:.5e} {current:.5e}", f"{fall:.5e} {current:.5e}",
                       f"{fall + KICK_EDGE:.5e} 0"]
        lines.append("ikick tank_n tank_p pwl(" + " ".join(points) + ")")
    return lines


def isf_part(corner, fit, part, frequency, charge):
    """Run one part of the kicked transient from the lock point's running state."""
    period = 1 / frequency
    state = fit["lock_state"]
    start = START_CYCLES * period
    numbers = list(range(part, KICKS, PARTS))
    kicks = [(start + slot * KICK_SPACING * period + number / KICKS * period, charge / KICK_WIDTH)
             for slot, number in enumerate(numbers)]

    # One kick of twice the charge a part, half a cycle on from a small one
    extra = start + len(numbers) * KICK_SPACING * period + (numbers[0] / KICKS + 0.5 / PARTS) * period
    kicks.append((extra, 2 * charge / KICK_WIDTH))
    stop = kicks[-1][0] + (GAP + TAIL + 1) * period

    subcircuits = library(corner)
    lines = vco_lines(corner, fit["band"], fit["vlock"], kicks)
    deck = flat_deck(corner, f"VCO kicks, part {part}", lines, subcircuits)
    deck = deck[:2] + [f".include {ROOT / 'spice/coil.spice'}"] + deck[2:]
    common, tail = state["common_mode"], corner.vdd - state["tail_drop"]
    held = " ".join(f"v(xvco_{net})" for net in VCO_HELD)
    deck += [f".ic v(tank_p)={common + bench.VCO_KICK:.5f} v(tank_n)={common - bench.VCO_KICK:.5f} "
             f"v(xvco_tail)={tail:.5f}", TRANSISTOR_SOLVER.replace(" xtrtol=7", ""),
             ".control", "set wr_vecnames", "set wr_singlescale",
             f"tran {period / CYCLE_STEPS:.4e} {stop:.5e}", "rusage tranpoints",
             f"wrdata kicks.txt v(tank_p) v(tank_n) {held}", ".endc", ".end"]
    result = run_ngspice(corner, f"isf_part{part}", deck)
    data = waveform.read_wrdata(result.folder / "kicks.txt")
    return {"data": data, "kicks": kicks, "cpu_s": result.cpu_s}


def tank_amplitude(data, after):
    """Return the mean differential peak amplitude of the tank after a time."""
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    inside = data.time > after
    rises = edges.crossings(data.time[inside], tank[inside], 0.0, rising=True)
    peaks = [np.max(np.abs(tank[(data.time >= first) & (data.time < second)]))
             for first, second in zip(rises[:-1], rises[1:])]
    if len(peaks) < 3:
        raise SystemExit("too few tank cycles to read the amplitude")
    return float(np.mean(peaks))


def measure_isf(corner, fit, parts, charge):
    """Read every kick's phase shift and fit the phase shift per unit charge."""
    phases, shifts, charges = [], [], []
    for part in parts:
        data = part["data"]
        tank = data["v(tank_p)"] - data["v(tank_n)"]
        rises = edges.crossings(data.time, tank, 0.0, rising=True)
        times = np.array([start + (KICK_WIDTH + KICK_EDGE) / 2 for start, _ in part["kicks"]])
        phase, shift = noise.kick_shifts(rises, times, LEAD, GAP, TAIL, width=KICK_WIDTH + KICK_EDGE)
        phases += phase.tolist()
        shifts += shift.tolist()
        charges += [current * KICK_WIDTH for _, current in part["kicks"]]
    phases, shifts, charges = map(np.array, (phases, shifts, charges))
    small = charges < 1.5 * charge
    sensitivity = noise.fit_sensitivity(phases[small], shifts[small], charges[small])

    # Compare the large kicks with the small kicks' fit
    expected = sensitivity(phases[~small]) * charges[~small]
    linearity = np.max(np.abs(shifts[~small] - expected)) / (2 * charge * sensitivity.rms())
    residual = np.sqrt(np.mean((shifts[small] / charges[small] - sensitivity(phases[small])) ** 2))
    for phase, shift, size in zip(phases, shifts, charges):
        print(f"noise: kick of {size * 1e15:.2f} fC at {math.degrees(phase):6.1f} deg shifts the "
              f"phase by {shift * 1e3:+.3f} mrad", flush=True)
    return sensitivity, linearity, residual / sensitivity.rms()


def bias_points(corner, part):
    """Return the VCO's node voltages at evenly spread phases of the last cycle before the first kick."""
    data = part["data"]
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    rises = edges.crossings(data.time, tank, 0.0, rising=True)
    rises = rises[rises < part["kicks"][0][0]]
    if rises.size < 2:
        raise SystemExit("no whole cycle before the first kick")
    first, second = rises[-2], rises[-1]
    names = ["tank_p", "tank_n"] + [f"xvco_{net}" for net in VCO_HELD]
    points = []
    for index in range(BIAS_POINTS):
        instant = first + index / BIAS_POINTS * (second - first)
        points.append({name: float(np.interp(instant, data.time, data[f"v({name})"]))
                       for name in names})
    return points


def tail_device(name):
    """Tell whether a device carries the tail current: the tail mirror and the bias block."""
    return any(f".{prefix}" in name for prefix in ("xxvco_xm1.", "xxvco_xm2.", "xxbias_"))


def vco_noise(corner, fit, points, frequency):
    """Run .noise at each bias point of the cycle with the tank held; return the tank current spectra.

    Each spectrum is the short-circuit differential current (half the
    difference of the currents into the held tank nodes), the same current
    that the kick source drives, split into the tail current's devices and
    the rest. The coil, a time-invariant source, is analysed on its own
    nodes in the same deck.
    """
    lines = vco_lines(corner, fit["band"], fit["vlock"], kicks=None)
    lines += ["vtank_p tank_p 0 dc 0", "vtank_n tank_n 0 dc 0",
              "hdiff_p tank_current mid_current vtank_p 0.5",
              "hdiff_n mid_current 0 vtank_n -0.5",
              "xcoil coil_p coil_n coil_ct 0 coil", "vcoil_p coil_p 0 dc 0", "vcoil_n coil_n 0 dc 0",
              "hcoil_p coil_current coil_mid vcoil_p 0.5", "hcoil_n coil_mid 0 vcoil_n -0.5"]
    nets = {f"xvco_{net}" for net in VCO_HELD}
    lines += held_lines({net: 0.0 for net in nets}, nets)
    subcircuits = library(corner)
    deck = flat_deck(corner, "VCO noise at the cycle's bias points", lines, subcircuits)
    deck = deck[:2] + [f".include {ROOT / 'spice/coil.spice'}"] + deck[2:]
    order = sorted(nets)
    runs = []
    for index, point in enumerate(points):
        alterations = [f"alter vtank_p dc = {point['tank_p']:.6f}",
                       f"alter vtank_n dc = {point['tank_n']:.6f}"]
        alterations += [f"alter vhold{number} dc = {point[net]:.6f}" for number, net in enumerate(order)]
        runs.append((alterations, "v(tank_current)", f"point{index}.txt"))
    runs.append(([], "v(coil_current)", "coil.txt"))
    result = run_ngspice(corner, "vco_noise", deck + noise_control(runs, detail=True))

    totals, tails = [], []
    for index in range(len(points)):
        sweep, devices = noise.read_contributions(result.folder / f"point{index}.txt")
        tail = [value for name, value in devices.items() if tail_device(name)]
        if not tail:
            raise SystemExit("no tail device in the VCO's noise contributions")
        totals.append(devices["total"])
        tails.append(sum(tail))
    sweep_coil, coil = noise.read_contributions(result.folder / "coil.txt")
    coil_white = float(noise.log_interpolate(sweep_coil, coil["total"], [frequency])[0])
    return {"frequency": sweep, "total": np.array(totals), "tail": np.array(tails),
            "coil": coil_white, "cpu_s": result.cpu_s}


def oscillator_noise(spectra, sensitivity, points, carrier, tail_gain):
    """Return the free-running VCO's phase noise, its parts and the tail gain that the kicks predict.

    The white noise near the carrier and the coil are weighted by the
    sensitivity over the cycle, and the other devices' slow noise by its
    square, a bound. The tail current reaches the tank all on one side for
    most of the cycle, where the differential current is half the tail's,
    so the tail current's slow noise is four times the largest density over
    the points. It moves the frequency by the measured tail gain (Hz/A),
    because the kicks' read-out misses the slow change of amplitude and
    varactor bias that a lasting change of the tail current makes.
    """
    sweep = spectra["frequency"]
    at_carrier = np.array([[noise.log_interpolate(sweep, row, [carrier])[0] for row in spectra[part]]
                           for part in ("total", "tail")])
    rest = spectra["total"] - spectra["tail"]
    excess = np.clip(rest - (at_carrier[0] - at_carrier[1])[:, None], 0.0, None)
    tail_excess = np.clip(spectra["tail"] - at_carrier[1][:, None], 0.0, None)
    tail_current = 4 * tail_excess.max(axis=0)
    phases = 2 * np.pi * np.arange(len(points)) / len(points)
    weights = sensitivity(phases)
    parts = {"white": noise.oscillator_phase_noise(sweep, weights, at_carrier[0], stationary=spectra["coil"]),
             "bound": noise.oscillator_phase_noise(sweep, weights, np.zeros(len(points)), excess=excess),
             "tail": noise.frequency_modulation(sweep, tail_gain, tail_current)}

    # Tail gain that the kicks alone predict, with the sign of the side that conducts
    sides = np.sign([point["tank_p"] - point["tank_n"] for point in points])
    index = int(np.argmin(np.abs(sweep - 1e5)))
    if tail_current[index] > 0:
        split = sides * np.sqrt(tail_excess[:, index] / tail_current[index])
        predicted = abs(np.mean(weights * split)) / (2 * np.pi)
    else:
        predicted = 0.0
    return sweep, sum(parts.values()), parts, predicted


def settled_frequency(corner, fit, name, supply_step=0.0, sink=0.0):
    """Settle the kicked deck's VCO, without kicks, at the lock point; return its frequency.

    supply_step moves every supply, and sink draws a DC current from the
    tail node, so that less of the tail current reaches the tank.
    """
    state = fit["lock_state"]
    supply = replace(corner, vdd=corner.vdd + supply_step)
    lines = vco_lines(supply, fit["band"], fit["vlock"], kicks=[])
    if sink:
        lines.append(f"isink xvco_tail 0 dc {sink:.4e}")
    deck = flat_deck(corner, f"VCO at the lock point, {name}", lines, library(corner))
    deck = deck[:2] + [f".include {ROOT / 'spice/coil.spice'}"] + deck[2:]
    common, tail = state["common_mode"], corner.vdd - state["tail_drop"]
    stop = bench.VCO_START_UP + 2.1 * oscillator.WINDOW_CYCLES / (0.9 * state["frequency"])
    for attempt in range(bench.VCO_TRIES):
        control = [f".ic v(tank_p)={common + bench.VCO_KICK:.5f} v(tank_n)={common - bench.VCO_KICK:.5f} "
                   f"v(xvco_tail)={tail:.5f}", looplib.SOLVER, ".control",
                   f"tran {bench.VCO_STEP:.3e} {stop:.4e}", "rusage tranpoints",
                   "wrdata vco.txt v(tank_p) v(tank_n) v(xvco_tail)", ".endc", ".end"]
        result = run_ngspice(corner, name, deck + control)
        settled = bench.settled_state(waveform.read_wrdata(result.folder / "vco.txt"), supply.vdd)
        if abs(settled["change"]) <= oscillator.WINDOW_TOLERANCE:
            break
        stop += bench.VCO_EXTEND
    else:
        raise SystemExit(f"{name}: the VCO did not settle within {stop * 1e9:.0f} ns")
    print(f"noise: {name} runs {settled['frequency'] / 1e9:.6f} GHz, windows within "
          f"{settled['change'] * 100:+.4f} %", flush=True)
    return settled["frequency"]


def sensitivities(corner, fit):
    """Return the VCO's supply pushing (Hz/V) and its frequency change with the tail current (Hz/A)."""
    nominal, supply, tail = together([
        lambda: settled_frequency(corner, fit, "vco_nominal"),
        lambda: settled_frequency(corner, fit, "vco_supply", supply_step=PUSH_STEP),
        lambda: settled_frequency(corner, fit, "vco_tail", sink=TAIL_STEP)])
    return (supply - nominal) / PUSH_STEP, (nominal - tail) / TAIL_STEP


# pump and filter

def pump_filter_noise(corner, vlock):
    """Return the pump's noise current with both sources on and both off, and the filter's voltage noise."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd}"]
    for net in ("up", "upb", "dn", "dnb", "hold", "hold_fast", "preset"):
        lines += [f"v{net}_src {net}_src 0 dc 0", f"xb_{net} {net} {net}_src vdd 0 sg13g2_buf_1"]
    lines += ["xcp vdd 0 up upb dn dnb hold hold_fast preset vtune cp",
              f"vtune vtune 0 dc {vlock:.5f}", "hpump pump_current 0 vtune 1",
              "xlpf fvtune 0 lpf", f"lfilter fvtune fset {PIN_HENRY:g}", f"vfilter fset 0 dc {vlock:.5f}"]
    subcircuits = library(corner)
    deck = flat_deck(corner, "Pump and filter noise", lines, subcircuits)
    on = [f"alter v{net}_src dc = {vdd}" for net in ("up", "dn")]
    off = [f"alter v{net}_src dc = 0" for net in ("up", "dn")]
    on += [f"alter v{net}_src dc = 0" for net in ("upb", "dnb")]
    off += [f"alter v{net}_src dc = {vdd}" for net in ("upb", "dnb")]
    runs = [(on, "v(pump_current)", "pump_on.txt"), (off, "v(pump_current)", "pump_off.txt"),
            ([], "v(fvtune)", "filter.txt")]
    result = run_ngspice(corner, "pump_filter_noise", deck + noise_control(runs))
    return {name: noise.read_spectrum(result.folder / f"{name}.txt")
            for name in ("pump_on", "pump_off", "filter")}, result.cpu_s


# driven blocks

def edge_noise(corner, name, lines, subcircuits, stop, step, probes, fixed):
    """Run a driven block, then .noise at each probed edge's switching point.

    probes maps a name to (net, time, rising), the edge taken being the first
    mid-rail crossing after that time, and fixed lists the nets that sources
    drive, which are not held. Returns the jitter of each edge, the CPU time
    and the transient's vectors.
    """
    deck = flat_deck(corner, f"{name} edges", lines, subcircuits)
    body = deck + [TRANSISTOR_SOLVER.replace(" xtrtol=7", "")]
    result = run_ngspice(corner, f"{name}_edges", body + write_raw_control(stop, step))
    names, data = netlist.read_raw(result.folder / "run.raw")
    time_axis = data[:, 0]
    keep = np.concatenate((np.diff(time_axis) > 0, [True]))
    column = {vector: index for index, vector in enumerate(names)}
    nets = netlist.nets_of(deck[2:]) - set(fixed)
    vdd = corner.vdd
    cpu = result.cpu_s

    figures = {}
    snapshots = {}
    for probe, (net, after, rising) in probes.items():
        trace = data[keep, column[f"v({net})"]]
        crossings = edges.crossings(time_axis[keep], trace, vdd / 2, rising=rising)
        crossings = crossings[crossings > after]
        if crossings.size == 0:
            raise SystemExit(f"{name}: {net} has no edge after {after * 1e9:.3f} ns")
        instant = crossings[0]
        delta = 1e-12
        slope = (np.interp(instant + delta, time_axis[keep], trace)
                 - np.interp(instant - delta, time_axis[keep], trace)) / (2 * delta)
        snapshots[probe] = (instant, slope, netlist.node_voltages(names, data, instant))

    # one deck a probe, each holding every net at that edge's values
    def analyse(probe):
        instant, slope, voltages = snapshots[probe]
        net = probes[probe][0]
        held = held_lines(voltages, nets)
        deck_probe = deck + held + noise_control([([], f"v({net})", "edge.txt")])
        outcome = run_ngspice(corner, f"{name}_{probe}_noise", deck_probe)
        sweep, density = noise.read_spectrum(outcome.folder / "edge.txt")
        sigma = noise.edge_jitter(sweep, density, slope, vdd)
        print(f"noise: {name} {probe} edge at {instant * 1e9:.4f} ns, slope {slope * 1e-9:.2f} V/ns, "
              f"jitter {sigma * 1e15:.2f} fs rms", flush=True)
        return sigma, outcome.cpu_s

    results = together([lambda probe=probe: analyse(probe) for probe in probes])
    for probe, (sigma, seconds) in zip(probes, results):
        figures[probe] = sigma
        cpu += seconds
    return figures, cpu, (names, data)


def detector_edges(corner, vlock):
    """Edges of the reference buffer and both DTC paths at code 128, loaded by the PFD, pump and sampler."""
    vdd = corner.vdd
    period = DETECTOR_PERIOD
    levels = {f"code{index}": level for index, level in zip(range(7, -1, -1), bits(128, 8))}
    levels.update({f"trim{index}": level for index, level in zip(range(6, -1, -1), bits(64, 7))})
    levels.update(guard=0, hold=0, preset=0)
    lines = [f"vdd vdd 0 {vdd}",
             f"vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
             "rref ref_src ref_in 50 noisy=0",
             f"vdiv_src div_src 0 pulse(0 {vdd} 1.03n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
             "xbdiv div_in div_src vdd 0 sg13g2_buf_4", "xw_div div_in 0 cparasitic C=20f",
             "xrefbuf vdd 0 ref_in ref_b refbuf", "xw_ref_b ref_b 0 cparasitic C=8f",
             "xpair vdd 0 ref_b div_in " + " ".join(f"code{index}" for index in range(7, -1, -1))
             + " ref_d div_d dtc_pair",
             "xpfd vdd 0 ref_d div_d guard up upb dn dnb hold_fast pfd",
             "xcp vdd 0 up upb dn dnb hold hold_fast preset vtune cp",
             f"vtune vtune 0 dc {vlock:.5f}",
             "xbbpd vdd 0 ref_d div_d " + " ".join(f"trim{index}" for index in range(6, -1, -1))
             + " sign bbpd",
             "xw_sign sign 0 cparasitic C=10f"] + controls(vdd, levels)
    subcircuits = library(corner, ["dtc_pair"])
    after = 0.5e-9 + period
    probes = {"refbuf": ("ref_b", after, True), "dtc_ref": ("ref_d", after, True),
              "dtc_div": ("div_d", after, True)}
    fixed = ["vdd", "ref_src", "div_src", "high_src", "low_src", "vtune"]
    return edge_noise(corner, "detector", lines, subcircuits, 3e-9 + period, 5e-12, probes, fixed)




def pulse_width(names, data, net, vdd, after):
    """Return the high time of the first pulse on a net after a time."""
    time_axis = data[:, 0]
    keep = np.concatenate((np.diff(time_axis) > 0, [True]))
    trace = data[keep, names.index(f"v({net})")]
    rises = edges.crossings(time_axis[keep], trace, vdd / 2, rising=True)
    falls = edges.crossings(time_axis[keep], trace, vdd / 2, rising=False)
    rises = rises[rises > after]
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise SystemExit(f"no whole pulse on {net} after {after * 1e9:.2f} ns")
    return float(falls[falls > rises[0]][0] - rises[0])


def tank_drive(corner, frequency, common, amplitude):
    """Return the tank's two sides as sine sources through noiseless resistors."""
    half = amplitude / 2
    return [f"vtank_p_src tank_p_src 0 sin({common:.5f} {half:.5f} {frequency:.6e} 0 0 0)",
            f"vtank_n_src tank_n_src 0 sin({common:.5f} {half:.5f} {frequency:.6e} 0 0 180)",
            "rtank_p tank_p_src tank_p 100 noisy=0", "rtank_n tank_n_src tank_n 100 noisy=0",
            "xw1 tank_p 0 cparasitic C=10f", "xw2 tank_n 0 cparasitic C=10f"]


def divider_edges(corner, frequency, common, amplitude):
    """Edge of the retimed divider at ratio 25, driven by the tank's swing through its buffer, into a DTC."""
    vdd = corner.vdd
    levels = {f"p{index}": level for index, level in zip(range(3, -1, -1), bits(25 - 16, 4))}
    levels.update(pd=0)
    lines = [f"vdd vdd 0 {vdd}"] + tank_drive(corner, frequency, common, amplitude)
    lines += ["xbias vdd 0 pd ib_vco ib_div ib_bufd ib_bufo bias",
              "xbufd vdd 0 tank_p tank_n ib_bufd div_p div_n cml_buf",
              "xw_div_p div_p 0 cparasitic C=8f", "xw_div_n div_n 0 cparasitic C=8f",
              "xmmd vdd 0 div_p div_n p3 p2 p1 p0 ib_div div_out mmd",
              "xload load_out div_out vdd 0 sg13g2_inv_1", "xw_div_out div_out 0 cparasitic C=10f"]
    lines += controls(vdd, levels)
    subcircuits = library(corner, ["mmd"])
    period = 25 / frequency
    # Take the first edge after half a divider period, because the one that
    # follows the operating point may be a runt.
    probes = {"divider": ("div_out", 0.5 * period, True)}
    fixed = ["vdd", "tank_p_src", "tank_n_src", "high_src", "low_src"]
    figures, cpu, _ = edge_noise(corner, "divider", lines, subcircuits, 1.6 * period, 5e-12, probes, fixed)
    return figures["divider"], cpu


def output_edges(corner, frequency, common, amplitude):
    """Edge of the output path into 50 Ohm and 400 fF, gate open."""
    vdd = corner.vdd
    levels = {"pd": 0, "en": 1}
    lines = [f"vdd vdd 0 {vdd}"] + tank_drive(corner, frequency, common, amplitude)
    lines += ["xbias vdd 0 pd ib_vco ib_div ib_bufd ib_bufo bias",
              "xout vdd 0 tank_p tank_n ib_bufo en pd clk_out outpath",
              "rload clk_out pad 50 noisy=0", "cload pad 0 400f"] + controls(vdd, levels)
    subcircuits = library(corner, ["outpath"])
    probes = {"output": ("clk_out", 6 / frequency, True)}
    fixed = ["vdd", "tank_p_src", "tank_n_src", "high_src", "low_src"]
    figures, cpu, _ = edge_noise(corner, "output", lines, subcircuits, 8 / frequency, 2e-12, probes, fixed)
    return figures["output"], cpu


# budget

def spectra(loop, frequency, carrier, parts):
    """Shape every source by the loop; return the output phase noise (rad^2/Hz) by source."""
    f_ref = loop.f_ref
    out = {
        "vco": noise.oscillator_side(loop, frequency, parts["vco"]),
        "pump": noise.pump_side(loop, frequency, parts["pump"]),
        "filter": noise.tuning_side(loop, frequency, parts["filter"]),
        "dtc": noise.reference_side(loop, frequency, noise.edge_density(parts["dtc"], f_ref)),
        "divider": noise.reference_side(loop, frequency, noise.edge_density(parts["divider"], f_ref)),
        "refbuf": noise.reference_side(loop, frequency, noise.edge_density(parts["refbuf"], f_ref)),
        "output": noise.output_side(carrier, noise.edge_density(parts["output"], carrier))
        * np.ones_like(frequency),
    }
    supply = noise.tuning_side(loop, frequency, SUPPLY_DENSITY**2, parts["pushing"])
    return out, supply


def plot(folder, frequency, shaped, total, carrier):
    """Write the phase noise by source and in total for the plotting script."""
    table = {"frequency_hz": frequency.tolist(), "carrier_hz": carrier,
             "total": noise.single_sideband_dbc(total).tolist()}
    table.update({name: noise.single_sideband_dbc(np.maximum(value, 1e-300)).tolist()
                  for name, value in shaped.items()})
    path = Path(folder) / "phase_noise.json"
    path.write_text(json.dumps(table))
    return path


def main():
    corner = corner_from_environment()
    looplib.PROCESSES[0] = PROCESSES
    looplib.limit_processes(PROCESSES)
    started = time.time()
    print(f"noise: corner {corner.name}, {corner.vdd} V, {corner.temp} C; every figure is an estimate "
          "from .noise at bias points, the VCO's impulse sensitivity and its measured tail and supply "
          "gains, not a noise transient", flush=True)

    # find the VCO band and lock point, with the filter alongside
    def oscillator():
        fit = bench.characterise_vco(corner)
        folder = corner.workdir / "vco_lock"
        lock = waveform.read_wrdata(folder / "vco.txt")
        amplitude = tank_amplitude(waveform.Waveform(lock.time, lock.values,
                                                     ("v(tank_p)", "v(tank_n)", "v(tail)")),
                                   lock.time[-1] / 2)
        return fit, amplitude

    (fit, amplitude), filter_fit = together([oscillator, lambda: blocks.filter_values(corner)])
    frequency = fit["lock_state"]["frequency"]
    qmax = noise.tank_charge(frequency, COIL_HENRY, amplitude)
    charge = KICK_FRACTION * qmax
    print(f"noise: band {fit['band']}, lock at {fit['vlock']:.4f} V, {frequency / 1e9:.5f} GHz, "
          f"tank amplitude {amplitude:.3f} V, charge swing {qmax * 1e12:.3f} pC, kicks of "
          f"{charge * 1e15:.2f} fC", flush=True)

    # run the kicks, the VCO's gains, the pump and filter and the driven blocks
    common = fit["lock_state"]["common_mode"]
    jobs = [lambda part=part: isf_part(corner, fit, part, frequency, charge) for part in range(PARTS)]
    jobs += [lambda: sensitivities(corner, fit),
             lambda: blocks.pump_current(corner, fit["vlock"]),
             lambda: pump_filter_noise(corner, fit["vlock"]),
             lambda: detector_edges(corner, fit["vlock"]),
             lambda: divider_edges(corner, frequency, common, amplitude),
             lambda: output_edges(corner, frequency, common, amplitude)]
    *parts, (push, tail_gain), (up, down), (pump_filter, _), detector, divider, output = together(jobs)
    sensitivity, linearity, residual = measure_isf(corner, fit, parts, charge)
    print(f"noise: impulse sensitivity rms {sensitivity.rms() * qmax:.4f}, dc {sensitivity.dc * qmax:+.4f} "
          f"(normalised by the charge swing); large kicks off the fit by {linearity * 100:.1f} % of the "
          f"rms, small kicks scatter {residual * 100:.1f} %", flush=True)
    points = bias_points(corner, parts[0])
    spectra_vco = vco_noise(corner, fit, points, frequency)
    sweep, free_running, vco_parts, predicted = oscillator_noise(spectra_vco, sensitivity, points, frequency,
                                                                 tail_gain)
    print(f"noise: the VCO moves {tail_gain / 1e9:+.1f} MHz/mA with the tail current into the tank, "
          f"against {predicted / 1e9:.1f} MHz/mA in size from the kicks and the tail's split over the cycle",
          flush=True)
    print(f"noise: VCO bias points took {spectra_vco['cpu_s']:.1f} s of CPU", flush=True)
    temperature = corner.temp + 273.15
    at_1mhz = {name: float(noise.single_sideband_dbc(noise.log_interpolate(sweep, value, [1e6])[0]))
               for name, value in dict(vco_parts, total=free_running).items()}
    print(f"noise: coil loss {4 * noise.BOLTZMANN * temperature / spectra_vco['coil']:.0f} Ohm in parallel; "
          f"free-running VCO at 1 MHz {at_1mhz['total']:.1f} dBc/Hz: white {at_1mhz['white']:.1f}, "
          f"tail current {at_1mhz['tail']:.1f}, bound on the other devices' slow noise "
          f"{at_1mhz['bound']:.1f}", flush=True)

    # build the loop from the blocks measured in this run
    detector_figures, _, (names, data) = detector
    width = np.mean([pulse_width(names, data, net, corner.vdd, 1e-9 + DETECTOR_PERIOD - 0.2e-9)
                     for net in ("up", "dn")])
    duty = width / bench.T_REF
    icp = (up + down) / 2
    r1, c1, c2 = filter_fit
    loop = Loop(icp=icp, kvco=fit["kvco"], r1=r1, c1=c1, c2=c2, n=frequency / bench.F_REF, f_ref=bench.F_REF)
    print(f"noise: loop Icp {icp * 1e6:.1f} uA, Kvco {fit['kvco'] / 1e6:.1f} MHz/V, R1 {r1 / 1e3:.2f} kOhm, "
          f"C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.2f} pF, N {loop.n:.4f}, unity gain "
          f"{loop.unity_gain_hz() / 1e6:.3f} MHz; each pump source on for {width * 1e12:.0f} ps a cycle",
          flush=True)

    # shape each source by the loop and integrate
    grid = np.geomspace(PLOT_LOW, PLOT_HIGH, 601)
    pump_sweep, pump_on = pump_filter["pump_on"]
    pump_off = pump_filter["pump_off"][1]
    parts_in = {
        "vco": noise.log_interpolate(sweep, free_running, grid),
        "pump": noise.log_interpolate(pump_sweep, noise.gated_density(pump_sweep, pump_on, pump_off, duty),
                                      grid),
        "filter": noise.log_interpolate(*pump_filter["filter"], grid),
        "dtc": math.hypot(detector_figures["dtc_ref"], detector_figures["dtc_div"]),
        "divider": divider[0], "refbuf": detector_figures["refbuf"], "output": output[0],
        "pushing": push,
    }
    shaped, supply = spectra(loop, grid, frequency, parts_in)
    total = sum(shaped.values())
    jitter = {name: noise.integrated_jitter(grid, value, frequency, BAND_LOW, BAND_HIGH)
              for name, value in shaped.items()}
    total_jitter = noise.integrated_jitter(grid, total, frequency, BAND_LOW, BAND_HIGH)
    supply_jitter = noise.integrated_jitter(grid, supply, frequency, BAND_LOW, BAND_HIGH)
    vco_split = {name: noise.integrated_jitter(
        grid, noise.oscillator_side(loop, grid, noise.log_interpolate(sweep, value, grid)),
        frequency, BAND_LOW, BAND_HIGH) for name, value in vco_parts.items()}
    plot(corner.workdir, grid, dict(shaped, supply=supply), total, frequency)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"noise: per-edge jitter refbuf {parts_in['refbuf'] * 1e15:.1f} fs, DTC reference path "
          f"{detector_figures['dtc_ref'] * 1e15:.1f} fs, DTC divider path "
          f"{detector_figures['dtc_div'] * 1e15:.1f} "
          f"fs, divider {divider[0] * 1e15:.1f} fs, output path {output[0] * 1e15:.2f} fs", flush=True)
    print(f"noise: supply term assumes {SUPPLY_DENSITY * 1e9:.0f} nV/sqrt(Hz) white on the VCO supply "
          f"through the measured pushing of {push / 1e6:.1f} MHz/V, and is kept out of jitter_ps", flush=True)
    print(f"noise: {children.ru_utime + children.ru_stime:.0f} s of ngspice CPU, "
          f"{time.time() - started:.0f} s of wall time", flush=True)
    print(f"jitter_ps = {total_jitter * 1e12:.5f}")
    for name, value in jitter.items():
        print(f"jitter_{name}_fs = {value * 1e15:.3f}")
    print(f"jitter_supply_fs = {supply_jitter * 1e15:.3f}")
    for name, value in vco_split.items():
        print(f"jitter_vco_{name}_fs = {value * 1e15:.3f}")
    print(f"pushing_mhz_v = {push / 1e6:.2f}")
    print(f"tail_gain_mhz_ma = {tail_gain / 1e9:.3f}")
    print(f"isf_rms = {sensitivity.rms() * qmax:.5f}")
    print(f"isf_dc = {sensitivity.dc * qmax:.5f}")
    print(f"isf_linearity_pct = {linearity * 100:.3f}")
    print(f"vco_phase_noise_1mhz_dbc = {at_1mhz['total']:.2f}")
    print(f"pump_duty_pct = {duty * 100:.3f}")


if __name__ == "__main__":
    main()
