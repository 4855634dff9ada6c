#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import json
import resource
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from looplib import (TRANSISTOR_SOLVER, PROCESSES, SOLVER, ROOT, bits, buffered,
                     corner_from_environment, deck_head, measured, run_ngspice, run_together)
from spreadclock import agreement, counting, edges, oscillator, pfd, phase_model, settling, waveform

F_REF = 125e6
T_REF = 1 / F_REF
WORD = 25.6
CENTRE_WORD = 25.536
P_INTEGER = 9
RATIO_LEAD = 0
LOCK_WINDOW = 16
LOCK_LIMIT = 30e-12
DRIFT_LIMIT = 3e-12
# The run stops on the analog edges. The co-simulated detector applies the
# same rule for comparison only, because an edge that reaches Icarus after
# ngspice has taken a step back is timed up to that step late.
MINIMUM_START = 300e-12
CAP_POLES = 6
# With steps up to 100 ps the pump's charge a cycle came out several fC off
# (zero-charge error +1.8 ps against -3.9 ps at slow in a PFD, pump and DTC
# deck), so the settling run holds its step to 25 ps.
SETTLING_STEP = 25e-12
FILTER_LOW = 1e4
FILTER_HIGH = 3e7
TRANSISTOR_CYCLES = 10
FAST_START = 8e-9
FAST_PERIOD = 0.5e-9
RELEASE = FAST_START + 2 * T_REF
TRANSISTOR_RELEASE = FAST_START + T_REF
DIVIDER_STOP = TRANSISTOR_RELEASE + 2.2 * T_REF
NOMINAL_REFERENCE = 1e-9
BEHAVIOURAL = []

# VCO runs start from the running common mode and tail of the nearest point
# already settled. From rest the tail sits about 0.1 V above its running level
# and the frequency settles with a time constant of about 8 ns.
VCO_KICK = 0.01
VCO_STEP = 5e-12
VCO_START_UP = 2.5e-9
VCO_EXTEND = 25e-9
VCO_TRIES = 3
VCO_REST_RUN = 75e-9
TRANSISTOR_STEP = 6e-12
VCO_STATES = {}
VCO_LOCK = threading.Lock()
VCO_REST_LOCK = threading.Lock()

# A phase step with the divider late (+) and a word step down both leave a
# negative tail on the loop's slowest pole, so the sign-off case adds the two
# tails (155 cycles to hold in the nominal linear model, against 76 for the
# same step from -320 ps). Other starts and words are in tests/cases.
SETTLING_CASE = {"start_error_ps": 320.0, "word": 25.6, "step_word": 25.568}
SPREAD = (25.472, 25.6)

LOGIC_SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
SETTLING_SOURCES = LOGIC_SOURCES + [ROOT / "benches/behavioural/settling_top.v",
                                    ROOT / "benches/behavioural/oscillator_divider.v"]
LOGIC_INPUTS = (["clk_div", "clk_ref", "pclk", "rst_n", "psel", "penable", "pwrite"]
                + [f"paddr{index}" for index in range(5, -1, -1)]
                + [f"pwdata{index}" for index in range(15, -1, -1)] + ["en", "sign"])
LOGIC_OUTPUTS = ([f"prdata{index}" for index in range(15, -1, -1)]
                 + ["bias_pd", "cp_hold", "cp_preset", "pfd_guard", "out_en"]
                 + [f"band{index}" for index in range(4, -1, -1)]
                 + [f"p{index}" for index in range(3, -1, -1)]
                 + [f"code{index}" for index in range(7, -1, -1)]
                 + ["lock", "lol", "lor", "cal_fail"]
                 + [f"trim{index}" for index in range(6, -1, -1)])
CODE = [f"code{index}" for index in range(7, -1, -1)]
RATIO = [f"p{index}" for index in range(3, -1, -1)]
BAND = [f"band{index}" for index in range(4, -1, -1)]
TRIM = [f"trim{index}" for index in range(6, -1, -1)]
TRIM_CENTRE = 64
SETTLING_RATIO_COLUMN = 4
SETTLING_CODE_COLUMN = 8
MODEL_BAND_STEP = 1.004
MODEL_LOG_EVERY = 10


def fraction_of(word):
    """Return the 24-bit fraction of a fractional word."""
    return round((word - 25) * (1 << 24))


FRACTION = fraction_of(WORD)


# block characterisation at the corner

def vco_deck(corner, band, vtune, start, stop, numerics=None):
    """Return the VCO deck at one band and tuning voltage.

    The tank carries both buffers, each with a converter as its load; the
    divider, gate and driver behind them do not load the tank. The divider
    is left out because its dynamic nodes stop the operating point at slow.
    Without a start the deck begins from its own operating point. The
    numerics are a solver line and a largest step, those of the
    characterisation unless given.
    """
    solver, step = numerics or (SOLVER, VCO_STEP)
    vdd = corner.vdd
    lines = deck_head(corner, f"VCO point band {band} vtune {vtune:.3f}", ["coil"])
    lines += [f"vdd vdd 0 {vdd}", f"vset vset 0 {vtune}", "rset vset vtune 1k",
              "xw_vtune vtune 0 cparasitic C=20f", "vpd pd_in 0 0"]
    controls = {name_: level for name_, level in zip(BAND, bits(band, 5))}
    for net, level in controls.items():
        lines.append(f"v{net}_in {net}_in 0 {vdd * level}")
    lines += buffered([f"{net}_in" for net in controls] + ["pd_in"], list(controls) + ["pd"])
    lines += ["xbias vdd 0 pd ib_vco ib_div ib_bufd ib_bufo bias",
              "xvco vdd 0 vtune " + " ".join(BAND) + " ib_vco tank_p tank_n vco",
              "xcoil tank_p tank_n tank_ct 0 coil",
              "xbufd vdd 0 tank_p tank_n ib_bufd div_p div_n cml_buf",
              "xconvd vdd 0 div_p div_n clk_div cml2cmos",
              "xbufo vdd 0 tank_p tank_n ib_bufo out_p out_n cml_buf",
              "xconv vdd 0 out_p out_n clk cml2cmos",
              "xw1 tank_p 0 cparasitic C=10f", "xw2 tank_n 0 cparasitic C=10f"]
    if start:
        common, tail = start["common_mode"], vdd - start["tail_drop"]
    else:
        common, tail = 0.0, 0.0
    lines += [f".param cm={common:.5f} tail={tail:.5f}",
              f".ic v(tank_p)={{cm+{VCO_KICK}}} v(tank_n)={{cm-{VCO_KICK}}} v(xvco.tail)={{tail}}",
              solver, ".control"]

    # Take the start from the operating point when none is given
    if not start:
        lines += ["op", "let rest = (v(tank_p) + v(tank_n))/2", "let still = v(xvco.tail)",
                  'set srest = "$&rest"', 'set sstill = "$&still"', "alterparam cm = $srest",
                  "alterparam tail = $sstill", "reset"]
    lines += [f"tran {step:.3e} {stop:.4e}", "rusage tranpoints",
              "wrdata vco.txt v(tank_p) v(tank_n) v(xvco.tail)",
              ".endc", ".end"]
    return lines


def settled_state(data, vdd):
    """Return the frequency, window change, common mode and tail drop of a VCO run."""
    tank = data.values[0] - data.values[1]
    rises = edges.crossings(data.time, tank, 0.0, rising=True)
    frequency, change = oscillator.window_error(rises)

    # Average over the last window
    first, last = rises[-1 - oscillator.WINDOW_CYCLES], rises[-1]
    inside = (data.time >= first) & (data.time <= last)
    span = data.time[inside][-1] - data.time[inside][0]
    common = np.trapezoid((data.values[0] + data.values[1])[inside] / 2, data.time[inside]) / span
    tail = np.trapezoid(data.values[2][inside], data.time[inside]) / span
    return {"frequency": frequency, "change": change, "common_mode": float(common),
            "tail_drop": float(vdd - tail)}


def vco_settle(corner, band, vtune, name, start=None, numerics=None):
    """Run the VCO at one point until its last two 30-cycle windows agree; return its state.

    The run starts from the running state of the nearest point measured so
    far, or from the corner's first settled run.
    """
    if start is None:
        start = nearest_state(corner, band, vtune)
    stop = VCO_START_UP + 2.1 * oscillator.WINDOW_CYCLES / (0.9 * start["frequency"])
    for attempt in range(VCO_TRIES):
        run = run_ngspice(corner, name, vco_deck(corner, band, vtune, start, stop, numerics))
        state = settled_state(waveform.read_wrdata(run.folder / "vco.txt"), corner.vdd)
        if abs(state["change"]) <= oscillator.WINDOW_TOLERANCE:
            break
        print(f"loop: {name} windows differ by {state['change'] * 100:.4f} % after "
              f"{stop * 1e9:.1f} ns, running longer", flush=True)
        stop += VCO_EXTEND
    else:
        raise SystemExit(f"{name}: band {band} at {vtune:.3f} V did not settle within "
                         f"{stop * 1e9:.0f} ns")
    state.update(band=band, vtune=vtune)
    with VCO_LOCK:
        VCO_STATES.setdefault(corner.name, []).append(state)
    print(f"loop: {name} band {band} at {vtune:.3f} V runs {state['frequency'] / 1e9:.5f} GHz, "
          f"windows within {state['change'] * 100:+.4f} %, common mode "
          f"{state['common_mode']:.4f} V", flush=True)
    return state


def nearest_state(corner, band, vtune):
    """Return the measured state nearest a point, settling one from rest first if none exists."""
    with VCO_REST_LOCK:
        if corner.name not in VCO_STATES:
            middle = corner.vdd / 2
            run = run_ngspice(corner, "vco_rest", vco_deck(corner, 16, middle, None, VCO_REST_RUN))
            state = settled_state(waveform.read_wrdata(run.folder / "vco.txt"), corner.vdd)
            if abs(state["change"]) > oscillator.WINDOW_TOLERANCE:
                raise SystemExit(f"the VCO run from rest did not settle in {VCO_REST_RUN * 1e9:.0f} ns "
                                 f"({state['change'] * 100:+.4f} %)")
            state.update(band=16, vtune=middle)
            print(f"loop: VCO settled from rest at {state['frequency'] / 1e9:.5f} GHz, common mode "
                  f"{state['common_mode']:.4f} V, tail drop {state['tail_drop']:.4f} V", flush=True)
            with VCO_LOCK:
                VCO_STATES[corner.name] = [state]
    with VCO_LOCK:
        states = list(VCO_STATES[corner.name])
    return min(states, key=lambda state: (abs(state["band"] - band), abs(state["vtune"] - vtune)))


def vco_point(corner, band, vtune, name):
    """Return the settled VCO frequency at one band and tuning voltage."""
    return vco_settle(corner, band, vtune, name)["frequency"]


def window_error_pct(corner):
    """Return the largest window change of the VCO points run at this corner, in percent."""
    with VCO_LOCK:
        changes = [state["change"] for state in VCO_STATES.get(corner.name, [])]
    if not changes:
        raise SystemExit("no VCO point was run")
    return abs(oscillator.worst(changes)) * 100


def choose_band(corner, extra=()):
    """Pick the band nearest the spread's centre word at mid-rail.

    The band search runs at the centre word, so both ends of the spread lie
    within one band's tuning range. Bands 0 and 31 give a first guess, which
    is measured at mid-rail together with its neighbour on the target's side,
    as the search's refinement does. Extra jobs run alongside, and their
    results are returned after the band and its mid-rail frequency.
    """
    target = CENTRE_WORD * F_REF
    middle = corner.vdd / 2
    low, high = run_together([lambda: vco_point(corner, 0, middle, "vco_band0"),
                              lambda: vco_point(corner, 31, middle, "vco_band31")])
    guess = int(np.clip(round(31 * (target - low) / (high - low)), 0, 31))

    # Measure the guess, then its neighbour on the target's side
    def refine():
        middle_guess = vco_point(corner, guess, middle, "vco_fit1")
        side = 1 if middle_guess < target else -1
        neighbour = guess + side if 0 <= guess + side <= 31 else guess - side
        return middle_guess, neighbour, vco_point(corner, neighbour, middle, "vco_neighbour")

    (middle_guess, neighbour, middle_neighbour), *results = run_together([refine] + list(extra))
    candidates = {guess: middle_guess, neighbour: middle_neighbour}
    band = min(candidates, key=lambda key: abs(candidates[key] - target))
    print(f"loop: bands 0 and 31 run at {low / 1e9:.4f} and {high / 1e9:.4f} GHz; bands "
          + " and ".join(f"{key} at {value / 1e9:.4f}" for key, value in sorted(candidates.items()))
          + f" GHz at mid-rail; band {band} chosen", flush=True)
    return band, candidates[band], results


def fit_band(corner, band, table):
    """Return the tuning fit of a band from its three measured points."""
    target = WORD * F_REF
    voltages = [0.3, corner.vdd / 2, corner.vdd - 0.3]
    kvco = (table[2] - table[0]) / (voltages[2] - voltages[0])
    if not table[0] < table[1] < table[2]:
        raise SystemExit(f"band {band} does not tune upwards with vtune: "
                         + ", ".join(f"{value / 1e9:.4f}" for value in table) + " GHz")
    fit = {"band": band, "voltages": voltages, "frequencies": list(table), "kvco": kvco}

    # Lock where the settling run starts, on the measured points
    fit["vlock"] = tuning_voltage(corner, fit, WORD)
    print(f"loop: band {band} tunes {table[0] / 1e9:.4f} to {table[2] / 1e9:.4f} GHz, "
          f"Kvco {kvco / 1e6:.1f} MHz/V, lock at {fit['vlock']:.3f} V", flush=True)
    return fit


def fit_ends(corner, band, middle, extra=()):
    """Measure a band at the pump's range ends, with extra jobs alongside, fit it and settle at lock."""
    jobs = [lambda: vco_point(corner, band, 0.3, "vco_fit0"),
            lambda: vco_point(corner, band, corner.vdd - 0.3, "vco_fit2")] + list(extra)
    low, high, *results = run_together(jobs)
    fit = fit_band(corner, band, [low, middle, high])
    fit.update(lock_voltage(corner, fit))
    return fit, results


def lock_voltage(corner, fit):
    """Settle the VCO at the fitted lock voltage and correct it by the local slope.

    The three-point fit is linear between its points, so its lock voltage
    misses by the curvature of the band; the correction takes the slope of
    the fit segment that holds the lock point. The run takes the transistor
    decks' step and tolerances, which read 0.033 % lower than the
    characterisation's at tt, so that the transistor run starts at lock.
    """
    target = WORD * F_REF
    state = vco_settle(corner, fit["band"], fit["vlock"], "vco_lock",
                       numerics=(TRANSISTOR_SOLVER, TRANSISTOR_STEP))
    segment = 0 if fit["vlock"] < fit["voltages"][1] else 1
    slope = ((fit["frequencies"][segment + 1] - fit["frequencies"][segment])
             / (fit["voltages"][segment + 1] - fit["voltages"][segment]))
    vlock = fit["vlock"] - (state["frequency"] - target) / slope
    if not 0.3 <= vlock <= corner.vdd - 0.3:
        raise SystemExit(f"the lock voltage {vlock:.3f} V falls outside the pump's range")
    print(f"loop: at {fit['vlock']:.4f} V the VCO runs {state['frequency'] / 1e9:.5f} GHz, "
          f"{(state['frequency'] / target - 1) * 100:+.4f} % from the word, so lock is at "
          f"{vlock:.4f} V", flush=True)
    return {"vlock": vlock, "lock_state": {key: state[key] for key in
                                           ("frequency", "common_mode", "tail_drop")}}


def characterise_vco(corner):
    """Pick the band for the spread's centre and fit its tuning curve."""
    band, middle, _ = choose_band(corner)
    return fit_ends(corner, band, middle)[0]


def tuning_voltage(corner, fit, word):
    """Return the tuning voltage that puts the fitted band at a fractional word."""
    voltage = float(np.interp(word * F_REF, fit["frequencies"], fit["voltages"],
                              left=np.nan, right=np.nan))
    if not np.isfinite(voltage) or not 0.3 <= voltage <= corner.vdd - 0.3:
        raise SystemExit(f"band {fit['band']} does not reach word {word} within the pump's range")
    return voltage


def characterise_dtc(corner):
    """Return the differential delay per code step of the DTC pair near mid-code."""
    vdd = corner.vdd
    codes = [32, 80, 128, 176, 224]
    lines = deck_head(corner, "DTC pair gain", ["dtc_pair"], BEHAVIOURAL)
    lines += [f"vdd vdd 0 {vdd}",
              f"vclock clock 0 pulse(0 {vdd} 2n 50p 50p {T_REF / 2 - 50e-12} {T_REF})",
              "xbref ref_in clock vdd 0 sg13g2_buf_1", "xbdiv div_in clock vdd 0 sg13g2_buf_1"]
    for index, net in enumerate(CODE):
        points = []
        for step, code in enumerate(codes):
            level = vdd * bits(code, 8)[index]
            start = step * T_REF
            points += [f"{start + 1e-12:.4e} {level}", f"{start + T_REF - 50e-12:.4e} {level}"]
        lines.append(f"v{net}_in {net}_in 0 pwl(" + " ".join(points) + ")")
    lines += buffered([f"{net}_in" for net in CODE], CODE)
    lines += ["xpair vdd 0 ref_in div_in " + " ".join(CODE) + " ref_out div_out dtc_pair",
              "xlr1 lr1 ref_out vdd vdd 0 sg13g2_nand2_1", "xlr2 lr2 ref_out vdd vdd 0 sg13g2_nand2_1",
              "xld1 ld1 div_out vdd vdd 0 sg13g2_nand2_1", "xld2 ld2 div_out vdd vdd 0 sg13g2_nand2_1",
              f".tran 5p {len(codes) * T_REF + 2e-9:.4e}", SOLVER,
              ".control", "run"]
    for step in range(len(codes)):
        lines += [f"meas tran r{step} when v(ref_out)={vdd / 2} rise={step + 1}",
                  f"meas tran d{step} when v(div_out)={vdd / 2} rise={step + 1}",
                  f"let skew{step} = r{step} - d{step}", f"print skew{step}"]
    lines += [".endc", ".end"]
    run = run_ngspice(corner, "dtc_gain", lines)
    skews = np.array([measured(run.log, f"skew{step}") for step in range(len(codes))])
    slope, offset = np.polyfit(codes, skews, 1)
    if slope <= 0:
        raise SystemExit(f"the DTC pair's delay falls with the code ({slope * 1e12:.3f} ps a code)")
    print(f"loop: DTC pair {slope * 1e12:.3f} ps a code, skew at code 128 "
          f"{(offset + 128 * slope) * 1e12:.1f} ps", flush=True)
    return {"step": slope, "codes": codes, "skew": skews.tolist()}


def characterise(corner):
    """Measure the VCO band and the DTC pair, two decks at a time."""
    band, middle, dtc = choose_band(corner, [lambda: characterise_dtc(corner)])
    fit, _ = fit_ends(corner, band, middle)
    return fit, dtc[0]


# logic

def compile_logic(corner, top, sources, parameters):
    """Compile one co-simulation top with Icarus for this corner's presets."""
    folder = corner.workdir / "logic"
    folder.mkdir(exist_ok=True)
    target = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed on {top}: {result.stderr}")
    return target


def logic_presets(gain, band, word=WORD):
    """Return the register presets of the loop benches."""
    return {"RESET_FRAC": f"24'd{fraction_of(word)}", "RESET_GAIN": f"16'd{gain}",
            "RESET_BAND": f"5'd{band}", "RATIO_LEAD": str(RATIO_LEAD)}


def bridges(corner):
    """Return the bridges and start-up sources around the logic."""
    vdd = corner.vdd
    return [f"vrst rst_in 0 pwl(0 0 1n 0 1.05n {vdd})", f"ven en_in 0 {vdd}",
            f"vclkl clk_logic 0 pulse(0 {vdd} 0.5n 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF})",
            f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
            "rise_delay=1p fall_delay=1p)",
            f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)",
            "azero zero low", ".model low d_pulldown"]


def static_sources(static):
    """Return the bench's sources for controls that stay put during a run."""
    return [f"v{net}_l {net}_l 0 {source}" for net, source in static.items()]


def fast_start_clock(corner, stop):
    """Return a PWL clock at FAST_PERIOD until FAST_START, then at the reference period."""
    vdd = corner.vdd
    points, edge, time_now = [], 50e-12, 0.5e-9
    while time_now < stop:
        period = FAST_PERIOD if time_now < FAST_START else T_REF
        points += [(time_now, 0), (time_now + edge, vdd), (time_now + period / 2, vdd),
                   (time_now + period / 2 + edge, 0)]
        time_now += period
    return "pwl(0 0 " + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def transistor_logic(corner, vvp, stop):
    """Return the logic alone in co-simulation, clocked by the divider's output.

    The logic's start-up takes eleven reference periods, so its clocks run at
    FAST_PERIOD until FAST_START, while the pump is still held, and the
    divider's output takes over the logic's divider clock from then on.
    """
    lines = bridges(corner)
    lines = [line for line in lines if not line.startswith("vclkl")]
    lines += [f"vclkl clk_logic 0 {fast_start_clock(corner, stop)}",
              f"bclkdiv clk_div_logic 0 v = time < {FAST_START:.4e} ? v(clk_logic) : v(div_in)",
              "aadc [clk_div_logic clk_logic clk_logic rst_in en_in sign] "
              "[d_clk_div d_clk_ref d_pclk d_rst_n d_en d_sign] to_logic"]
    named = {"clk_div": "d_clk_div", "clk_ref": "d_clk_ref", "pclk": "d_pclk",
             "rst_n": "d_rst_n", "en": "d_en", "sign": "d_sign"}
    inputs = [named.get(name, "zero") for name in LOGIC_INPUTS]
    outputs = [f"d_{name}" for name in LOGIC_OUTPUTS]
    driven = RATIO + CODE
    lines += [f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
              f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
              f"adac [{' '.join('d_' + net for net in driven)}] "
              f"[{' '.join(net + '_l' for net in driven)}] from_logic"]
    return lines


def static_controls(corner, release):
    """Return the bench's static controls: pump held until release, no guard.

    The preset is on for the first 0.2 ns only. It gives the filter a DC path,
    without which the operating point of the pump and PFD latches fails; the
    filter's initial voltage is forced by .ic meanwhile.
    """
    vdd = corner.vdd
    return {"cp_hold": f"pwl(0 {vdd} {release:.4e} {vdd} {release + 50e-12:.4e} 0)",
            "cp_preset": f"pwl(0 {vdd} 0.2n {vdd} 0.25n 0)", "pfd_guard": "0",
            **{net: f"{vdd * level}" for net, level in zip(TRIM, bits(TRIM_CENTRE, 7))}}


def reference_source(corner, delay):
    """Return the reference generator, through 50 Ohm with 50 ps edges."""
    return [f"vref ref_src 0 pulse(0 {corner.vdd} {delay:.5e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF})",
            "rref ref_src ref_in 50"]


def place_reference(delay):
    """Return a reference delay moved by whole periods into the pulse's first period."""
    return 0.2e-9 + (delay - 0.2e-9) % T_REF


# divider timing on transistors

def running_start(corner, fit, path):
    """Return the initial conditions that start the VCO at its running state at lock."""
    state = fit["lock_state"]
    common, tail = state["common_mode"], corner.vdd - state["tail_drop"]
    return (f"v({path}tank_p)={common + VCO_KICK:.4f} v({path}tank_n)={common - VCO_KICK:.4f} "
            f"v({path}xvco.tail)={tail:.4f}")


def divider_deck(corner, fit, vvp, stop):
    """Return the oscillator and divider on transistors, started as the transistor run starts.

    The tuning voltage is held at the lock point through the filter and the
    logic sets the ratios. The DTC pair's inputs and the output path's gate
    are stood in for by their first stages (the DTC's input inverter is the
    size of sg13g2_inv_1, the output path starts with a converter), because
    the DTC pair's switched banks would double the deck's cost.
    """
    vdd = corner.vdd
    lines = deck_head(corner, "Divider timing on the oscillator", ["coil", "mmd"])
    lines += [f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}"]
    lines += reference_source(corner, NOMINAL_REFERENCE)
    static = {"bias_pd": "0"}
    for net, level in zip(BAND, bits(fit["band"], 5)):
        static[net] = f"{vdd * level}"
    lines += transistor_logic(corner, vvp, stop) + static_sources(static)
    controls = list(static) + RATIO
    lines += buffered([net + "_l" for net in controls], [net + "_b" for net in controls],
                      supply="vddd", prefix="xbl")
    lines += ["xbias vdd 0 bias_pd_b ib_vco ib_div ib_bufd ib_bufo bias",
              f"vset vset 0 {fit['vlock']:.4f}", "rset vset vtune 1k", "xlpf vtune 0 lpf",
              "xw_vtune vtune 0 cparasitic C=20f",
              "xvco vdd 0 vtune " + " ".join(net + "_b" for net in BAND) + " ib_vco tank_p tank_n vco",
              "xcoil tank_p tank_n tank_ct 0 coil",
              "xbufd vdd 0 tank_p tank_n ib_bufd div_p div_n cml_buf",
              "xmmd vdd 0 div_p div_n " + " ".join(net + "_b" for net in RATIO) + " ib_div div_in mmd",
              "xbufo vdd 0 tank_p tank_n ib_bufo out_p out_n cml_buf",
              "xconv vdd 0 out_p out_n clk cml2cmos",
              "xw_tank_p tank_p 0 cparasitic C=10f", "xw_tank_n tank_n 0 cparasitic C=10f",
              "xw_div_p div_p 0 cparasitic C=8f", "xw_div_n div_n 0 cparasitic C=8f",
              "xw_div_out div_in 0 cparasitic C=20f", "xldiv ldiv div_in vdd 0 sg13g2_inv_1",
              "xrefbuf vdd 0 ref_in ref_b refbuf", "xw_ref_b ref_b 0 cparasitic C=8f",
              "xlref lref ref_b vdd 0 sg13g2_inv_1",
              f".ic v(vtune)={fit['vlock']:.4f} v(xlpf.mid)={fit['vlock']:.4f} "
              + running_start(corner, fit, ""),
              f".tran {TRANSISTOR_STEP:.0e} {stop:.5e}", TRANSISTOR_SOLVER,
              ".control", "run", "rusage trantime tranpoints traniter",
              "wrdata divider.txt v(ref_b) v(div_in) v(tank_p,tank_n) "
              + " ".join(f"v({net}_l)" for net in RATIO + CODE),
              ".endc", ".end"]
    return lines


def ratios_before(data, times, vdd, first):
    """Return the ratio that the logic holds just before each time."""
    levels = np.array([np.interp(times - 0.1e-9, data.time, data.values[first + index]) > vdd / 2
                       for index in range(4)])
    return 16 + levels[0] * 8 + levels[1] * 4 + levels[2] * 2 + levels[3] * 1


def codes_before(data, times, vdd, first):
    """Return the DTC code that the logic holds just before each time."""
    weights = 1 << np.arange(7, -1, -1)
    levels = np.array([np.interp(np.asarray(times) - 0.1e-9, data.time, data.values[first + index]) > vdd / 2
                       for index in range(8)])
    return (weights[:, None] * levels).sum(axis=0)


def code_before(data, time_at, vdd, first):
    """Return the DTC code that the logic holds just before a time."""
    return int(codes_before(data, [time_at], vdd, first)[0])


def reference_for(error, data, vdd, after, dtc, code_column):
    """Return the reference delay that gives a PFD error at the first divider edge after a time.

    The deck's reference buffer output (column 0) and divider output (column
    1) are taken, and the DTC pair's skew at that cycle's code comes from its
    characterisation.
    """
    ref = edges.crossings(data.time, data.values[0], vdd / 2, rising=True)
    div = edges.crossings(data.time, data.values[1], vdd / 2, rising=True)
    div = div[div > after]
    if div.size == 0:
        raise SystemExit(f"the divider gave no edge after {after * 1e9:.1f} ns")
    code = code_before(data, div[0], vdd, code_column)
    skew = float(np.interp(code, dtc["codes"], dtc["skew"]))
    ref_path = ref[0] - NOMINAL_REFERENCE
    reference = place_reference(div[0] - skew - error - ref_path)
    print(f"loop: divider edge at {div[0] * 1e9:.4f} ns with code {code}, DTC skew {skew * 1e12:.1f} ps, "
          f"reference buffer {ref_path * 1e12:.1f} ps, so for {error * 1e12:.0f} ps the reference "
          f"starts at {reference * 1e9:.4f} ns", flush=True)
    return reference


def divider_run(corner, fit, vvp, dtc):
    """Time the transistor divider behind the VCO and place the transistor run's reference."""
    vdd = corner.vdd
    run = run_ngspice(corner, "divider", divider_deck(corner, fit, vvp, DIVIDER_STOP))
    data = waveform.read_wrdata(run.folder / "divider.txt")
    tank = edges.crossings(data.time, data.values[2], 0.0, rising=True)
    rises = edges.crossings(data.time, data.values[1], vdd / 2, rising=True)
    falls = edges.crossings(data.time, data.values[1], vdd / 2, rising=False)
    rises = rises[rises > FAST_START + 0.5e-9]
    if rises.size < 3:
        raise SystemExit(f"the divider gave {rises.size} edges after {FAST_START * 1e9:.0f} ns")
    ratios = ratios_before(data, rises[1:], vdd, 3)
    timing = counting.divider_timing(tank, rises, falls, ratios)
    frequency = edges.frequency(tank[tank > FAST_START])
    delays = ", ".join(f"{ratio} {delay * 1e12:.1f} ps" for ratio, delay in timing["delays"].items())
    print(f"loop: divider follows the VCO by {delays} (ratios {sorted(set(ratios.tolist()))} seen), "
          f"high for {timing['high_cycles']} VCO periods ({timing['high_s'] * 1e12:.0f} ps), "
          f"VCO at {frequency / 1e9:.5f} GHz", flush=True)
    counts = counting.count_errors(tank, rises, ratios)
    if counts:
        raise SystemExit(f"the divider miscounted {counts} of {ratios.size} periods at the lock point")
    reference = reference_for(0.0, data, vdd, TRANSISTOR_RELEASE, dtc, 7)
    return {"delays": timing["delays"], "high_cycles": timing["high_cycles"],
            "reference": reference, "frequency": frequency,
            "divider_steps": run.steps, "divider_cpu_s": run.cpu_s}


# settling run: transistor detector, behavioural oscillator and divider

def oscillator_model(corner, fit):
    """Return the behavioural oscillator fitted at this corner, held to the pump's range ends."""
    voltages = [0.0] + fit["voltages"] + [corner.vdd]
    low = fit["frequencies"][0] - (fit["frequencies"][1] - fit["frequencies"][0]) / (
        voltages[2] - voltages[1]) * voltages[1]
    high = fit["frequencies"][2] + (fit["frequencies"][2] - fit["frequencies"][1]) / (
        voltages[3] - voltages[2]) * (voltages[4] - voltages[3])
    frequencies = [low] + fit["frequencies"] + [high]
    return ["aosc vtune vco_d oscillator",
            ".model oscillator d_osc(cntl_array=[" + " ".join(f"{v:.4f}" for v in voltages) + "] "
            "freq_array=[" + " ".join(f"{f:.6e}" for f in frequencies) + "] "
            "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"]


def divider_model(delays, period):
    """Return one flip-flop a ratio, each with its fitted delay, and their OR as div_d.

    A delay near a whole VCO period is kept on one side of it for every ratio,
    because a flip-flop cannot take a negative delay.
    """
    values = np.array([delays[ratio] for ratio in range(24, 28)])
    values = values % period
    if np.ptp(values) > period / 2:
        values = np.where(values < period / 2, values + period, values)
    values = np.maximum(values, 1e-12)
    lines = []
    for index, value in enumerate(values):
        lines += [f"aflop{index} next{index} vco_d zero zero div{index} div{index}_n flop{index}",
                  f".model flop{index} d_dff(clk_delay={value:.4e} set_delay=1e-12 "
                  "reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)"]
    lines += ["aor [div0 div1 div2 div3] div_d any", ".model any d_or(rise_delay=1e-12 fall_delay=1e-12)"]
    return lines


def settling_parts(corner, fit, vvp, ref_delay, delays, start_voltage, stop, detector=True):
    """Return the settling deck's sources, logic and behavioural blocks, clocked until stop."""
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}"] + reference_source(corner, ref_delay)
    lines += [line for line in bridges(corner) if not line.startswith("vclkl")]
    lines += oscillator_model(corner, fit)
    pfd_inputs = "xdet.ref_d xdet.div_d" if detector else "zero_a zero_a"
    outputs = " ".join("d_" + net for net in RATIO + CODE)
    lines += [f"vclkl clk_logic 0 {fast_start_clock(corner, stop + T_REF / 2)}",
              f"bclkdiv clk_div_logic 0 v = time < {FAST_START:.4e} ? v(clk_logic) : v(div_a)",
              f"aadc [clk_div_logic clk_logic rst_in en_in sign {pfd_inputs}] "
              "[d_clk_div d_clk_ref d_rst_n d_en d_sign d_ref_pfd d_div_pfd] to_logic",
              "alogic [vco_d d_clk_div d_clk_ref d_rst_n d_en d_sign d_ref_pfd d_div_pfd] "
              f"[next3 next2 next1 next0 {outputs} d_settled] logic",
              f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12']
    lines += divider_model(delays, 1 / (WORD * F_REF))
    lines += [f"adac [div_d {outputs} d_settled] "
              f"[div_a {' '.join(net + '_l' for net in RATIO + CODE)} settled] from_logic",
              "xbdiv div_in div_a vdd 0 sg13g2_buf_4",
              "xw_div div_in 0 cparasitic C=20f"]
    if detector:
        lines.append(f".ic v(vtune)={start_voltage:.4f}")
    else:
        lines += ["vzero zero_a 0 0", f"vtune vtune 0 {start_voltage:.4f}",
                  "xrefbuf vdd 0 ref_in ref_b refbuf", "xw_ref_b ref_b 0 cparasitic C=8f",
                  "xlref lref ref_b vdd 0 sg13g2_inv_1", "xldiv ldiv div_in vdd 0 sg13g2_inv_1"]
    return lines


def settling_deck(corner, fit, vvp, ref_delay, delays, start_voltage, stop, cap):
    """Return the settling run, which stops once the last window holds or at its cap."""
    lines = deck_head(corner, "Closed loop settling, behavioural oscillator and divider",
                      ["dtc_pair", "pll_detector"], BEHAVIOURAL)
    lines += settling_parts(corner, fit, vvp, ref_delay, delays, start_voltage, stop)
    static = static_controls(corner, RELEASE)
    lines += static_sources(static)
    lines += buffered([net + "_l" for net in CODE + list(static)],
                      [net + "_b" for net in CODE + list(static)], supply="vddd", prefix="xbl")
    lines += ["xdet vdd 0 ref_in div_in " + " ".join(net + "_b" for net in CODE)
              + " cp_hold_b cp_preset_b pfd_guard_b " + " ".join(net + "_b" for net in TRIM)
              + " vtune sign pll_detector"]
    lines += [f".ic v(xdet.xlpf.mid)={start_voltage:.4f}",
              f".tran 100p {stop:.5e} 0 {SETTLING_STEP:.3e}", SOLVER, ".control"]
    lines += hold_check(corner, cap)
    lines += ["rusage trantime tranpoints traniter",
              "wrdata settling.txt v(xdet.ref_d) v(xdet.div_d) v(vtune) v(settled) v(p3_l) v(p2_l) v(p1_l) "
              "v(p0_l) " + " ".join(f"v({net}_l)" for net in CODE),
              ".endc", ".end"]
    return lines


def hold_check(corner, cap):
    """Return control lines that stop the run once the last window holds on the analog edges.

    The run is interrupted after every reference cycle from the sixteenth
    on. Each cycle's error is the first divider rise minus the first
    reference rise at the PFD after half a period before that cycle's
    reference edge, and the window's drift is the least-squares line's
    change across it, as in the bench's own judgement. The error is taken
    as one trig-targ measure, because measured edge times keep only seven
    digits, 0.1 ps at 1 us.
    """
    half = corner.vdd / 2
    centre = (LOCK_WINDOW - 1) / 2
    spread = sum((index - centre) ** 2 for index in range(LOCK_WINDOW))
    return [f"let period = {T_REF:.6e}", f"let limit = {LOCK_LIMIT:.4e}", f"let drift_limit = {DRIFT_LIMIT:.4e}",
            f"let check_at = {RELEASE + T_REF:.6e}", "stop when time > $&check_at", "run",
            "let first_ref = -1", f"meas tran first_ref when v(xdet.ref_d)={half} rise=1 td={RELEASE:.6e}",
            f"if first_ref < {RELEASE:.6e}", "echo settling check failed: no reference edge after the release",
            "quit 1", "end",
            f"let cycles = {LOCK_WINDOW}", "let held = 0",
            "dowhile held < 1",
            "delete all", "let check_at = first_ref + (cycles - 0.5) * period",
            "stop when time > $&check_at", "resume",
            "let moment = 0", "let worst = 0", "let k = 0",
            f"while k < {LOCK_WINDOW}",
            f"let after = first_ref + (cycles - {LOCK_WINDOW} + k - 0.5) * period",
            "let cycle_error = 1",
            f"meas tran cycle_error trig v(xdet.ref_d) val={half} rise=1 td=$&after "
            f"targ v(xdet.div_d) val={half} rise=1 td=$&after",
            "if abs(cycle_error) >= period / 2",
            "echo settling check failed: no edge pair in cycle $&cycles", "quit 1", "end",
            f"let moment = moment + (k - {centre}) * cycle_error",
            "if abs(cycle_error) > worst", "let worst = abs(cycle_error)", "end",
            "let k = k + 1", "end",
            f"let drift = {LOCK_WINDOW - 1} * moment / {spread}",
            "echo settling check at cycle $&cycles: worst $&worst drift $&drift",
            "if worst <= limit", "if abs(drift) < drift_limit", "let held = 1", "end", "end",
            f"if cycles >= {cap}", "let held = 2", "end",
            "let cycles = cycles + 1",
            "end"]


def timing_deck(corner, fit, vvp, delays, start_voltage, stop):
    """Return the settling run's logic, divider and buffers alone, on a held tuning voltage."""
    lines = deck_head(corner, "Divider edges of the settling run")
    lines += settling_parts(corner, fit, vvp, NOMINAL_REFERENCE, delays, start_voltage, stop,
                            detector=False)
    lines += [f".tran 100p {stop:.5e}", SOLVER, ".control", "run",
              "wrdata timing.txt v(ref_b) v(div_in) " + " ".join(f"v({net}_l)" for net in CODE),
              ".endc", ".end"]
    return lines


def settling_reference(corner, fit, vvp, delays, dtc, start_voltage, start_error):
    """Place the reference for the wanted PFD error at the release.

    The behavioural oscillator and divider are deterministic, so their edges
    before the release come from a deck without the detector.
    """
    run = run_ngspice(corner, "timing", timing_deck(corner, fit, vvp, delays, start_voltage,
                                                    RELEASE + 1.5 * T_REF))
    data = waveform.read_wrdata(run.folder / "timing.txt")
    return reference_for(start_error, data, corner.vdd, RELEASE, dtc, 2)


def pump_filter_deck(corner, vtune):
    """Return a deck that reads the pump's up and down currents at vtune and the filter's admittance."""
    vdd = corner.vdd
    lines = deck_head(corner, "Pump current and loop filter at the corner")
    lines += [f"vdd vdd 0 {vdd}", f"von on_in 0 {vdd}", "voff off_in 0 0",
              "xbon on on_in vdd 0 sg13g2_buf_1", "xbon_n on_n on_in vdd 0 sg13g2_inv_1",
              "xboff off off_in vdd 0 sg13g2_buf_1", "xboff_n off_n off_in vdd 0 sg13g2_inv_1",
              "xcpup vdd 0 on on_n off off_n off off off out_up cp", f"vup out_up 0 {vtune:.4f}",
              "xcpdn vdd 0 off off_n on on_n off off off out_dn cp", f"vdn out_dn 0 {vtune:.4f}",
              f"vfilter filter 0 dc {vtune:.4f} ac 1", "xlpf filter 0 lpf",
              SOLVER, ".control", "op",
              "let icp_up = i(vup)", "let icp_dn = -i(vdn)", "print icp_up", "print icp_dn"]
    for name, frequency in [("low", FILTER_LOW), ("high", FILTER_HIGH)]:
        lines += [f"ac lin 1 {frequency} {frequency}",
                  f"let {name}_re = -real(i(vfilter))", f"let {name}_im = -imag(i(vfilter))",
                  f"print {name}_re", f"print {name}_im"]
    lines += [".endc", ".end"]
    return lines


def pump_filter_figures(log):
    """Return the pump's up and down currents and R1, C1 and C2 from the pump and filter deck's log."""
    up, down = measured(log, "icp_up"), measured(log, "icp_dn")
    if up <= 0 or down <= 0:
        raise SystemExit(f"the pump gave {up * 1e6:.1f} uA up and {down * 1e6:.1f} uA down")
    low = complex(measured(log, "low_re"), measured(log, "low_im"))
    high = complex(measured(log, "high_re"), measured(log, "high_im"))
    try:
        r1, c1, c2 = settling.filter_from_admittance(FILTER_LOW, low, FILTER_HIGH, high)
    except ValueError as error:
        raise SystemExit(f"the fitted loop failed: {error}")
    return {"up": up, "down": down, "r1": r1, "c1": c1, "c2": c2}


def fitted_cap(corner, fit, case):
    """Return the settling cap from the linear loop with this corner's pump, filter and tuning curve."""
    vtune = tuning_voltage(corner, fit, case["word"])
    run = run_ngspice(corner, "pump_filter", pump_filter_deck(corner, vtune))
    pump = pump_filter_figures(run.log)
    up, down, r1, c1, c2 = (pump[key] for key in ("up", "down", "r1", "c1", "c2"))
    try:
        loops = settling.fitted_loops((up + down) / 2, r1, c1, c2, (fit["voltages"], fit["frequencies"]),
                                      [case["word"], case["step_word"]], F_REF)
        cap, tau = settling.settling_cap(loops, F_REF, CAP_POLES)

        # Predict the hold from the linear loop at the step word
        times = np.arange(2 * cap) * T_REF
        linear = (loops[-1].phase_step(case["start_error_ps"] * 1e-12, times).time_error
                  + loops[-1].word_step(case["step_word"] - case["word"], times).time_error)
        predicted = settled(linear)
    except ValueError as error:
        raise SystemExit(f"the fitted loop failed: {error}")

    # Compare the tails only where the slowest pole is real; a complex pair rings with no single sign
    try:
        phase_tail, word_tail = settling.slow_tail(loops[-1], case["start_error_ps"] * 1e-12,
                                                   case["step_word"] - case["word"])
        tails = (f"its tails {phase_tail * 1e12:+.0f} ps from the start and {word_tail * 1e12:+.0f} ps "
                 f"from the word step {'add' if phase_tail * word_tail > 0 else 'cancel'}")
        tails_add = bool(phase_tail * word_tail > 0)
    except ValueError as error:
        tails, tails_add = f"{error}", None
    print(f"loop: pump {up * 1e6:.1f} uA up and {down * 1e6:.1f} uA down at {vtune:.3f} V, filter "
          f"R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.2f} pF, Kvco "
          + " and ".join(f"{loop.kvco / 1e6:.1f}" for loop in loops) + " MHz/V at the two words", flush=True)
    print(f"loop: slowest closed-loop pole {tau * 1e9:.1f} ns ({tau * F_REF:.1f} cycles), so the settling "
          f"cap is {cap} cycles; {tails}; the linear loop holds from cycle "
          f"{predicted if predicted else 'none within ' + str(2 * cap)}", flush=True)
    return {"cap": cap, "tau": tau, "icp": (up + down) / 2, "up": up, "down": down,
            "r1": r1, "c1": c1, "c2": c2, "kvco": [loop.kvco for loop in loops], "tails_add": tails_add,
            "predicted": predicted}


def settled(errors):
    """Return the cycle count at which the last LOCK_WINDOW errors first held, or None."""
    return settling.first_hold(errors, LOCK_WINDOW, LOCK_LIMIT, DRIFT_LIMIT)


def complete_cycles(ref, div):
    """Drop trailing reference edges whose divider edge the run did not reach."""
    while ref.size and (div.size == 0 or np.min(np.abs(div - ref[-1])) >= T_REF / 2):
        ref = ref[:-1]
    return ref


def settling_run(corner, fit, vvp, reference, start_voltage, cap):
    """Settle from the preset phase error and word step, and return the figures."""
    stop = RELEASE + (cap["cap"] + 0.5) * T_REF
    run = run_ngspice(corner, "settling", settling_deck(corner, fit, vvp, reference,
                                                      fit["delays"], start_voltage, stop, cap["cap"]))
    if run.steps <= 0:
        raise SystemExit("the settling run printed no time point count")
    if "settling check failed" in run.log:
        raise SystemExit(f"the settling run's hold check failed; see {run.folder / 'settling.log'}")
    data = waveform.read_wrdata(run.folder / "settling.txt")
    vdd = corner.vdd
    response = settling_response(data, vdd)
    ref, errors = response["ref"], response["errors"]

    # Note where the co-simulated detector saw the window hold
    flagged = data.time[data.values[3] > vdd / 2]
    detector = int(np.count_nonzero(ref + T_REF / 2 < flagged[0])) if flagged.size else None
    cycles = np.arange(errors.size)
    np.savetxt(corner.workdir / "settling_errors.txt", np.column_stack([cycles, ref, errors]),
               header="cycle time_s error_s", fmt=["%d", "%.6e", "%.6e"])
    if abs(errors[0]) < MINIMUM_START:
        raise SystemExit(f"the settling run started from {errors[0] * 1e12:.1f} ps, "
                         f"under {MINIMUM_START * 1e12:.0f} ps")

    # Judge the last window on the analog edges
    worst = settling.window_worst(errors, LOCK_WINDOW)
    drift = settling.window_drift(errors, LOCK_WINDOW)
    mean = settling.window_mean(errors, LOCK_WINDOW)
    held = settled(errors)
    print(f"loop: settling ran {errors.size} cycles of a cap of {cap['cap']} "
          f"({CAP_POLES} times the {cap['tau'] * 1e9:.1f} ns pole), "
          f"{'holding from cycle ' + str(held) if held else 'not holding'}; last {LOCK_WINDOW} "
          f"within {worst * 1e12:.1f} ps, drift {drift * 1e12:+.2f} ps, mean {mean * 1e12:+.1f} ps; "
          f"the co-simulated detector {'flagged cycle ' + str(detector) if detector else 'flagged none'}",
          flush=True)
    if held != errors.size and errors.size < cap["cap"]:
        print(f"loop: the run's hold check stopped at cycle {errors.size}, which the bench's own "
              f"judgement does not confirm", flush=True)
    figures = {"phase_error_ps": worst * 1e12, "hold_drift_ps": drift * 1e12, "hold_mean_ps": mean * 1e12,
               "initial_error_ps": errors[0] * 1e12, "settling_cycles": errors.size,
               "settling_cap_cycles": cap["cap"], "slowest_pole_ns": cap["tau"] * 1e9,
               "settling_steps": run.steps, "settling_cpu_s": run.cpu_s, "settling_wall_s": run.wall_s}
    return figures, response


def settling_response(data, vdd):
    """Return the settling run's PFD errors from the release, with each cycle's ratio and code.

    Cycle k's ratio is the one that set the divider period ending at its
    divider edge, and its code the one that both its edges passed the pair
    with. Both were set at the falling edge of clk_div before that edge
    (RATIO_LEAD = 0), and the code latches of the pair pass a code only
    while their own input is low, so both are read just before the earlier
    of the cycle's two edges at the PFD.
    """
    ref = edges.crossings(data.time, data.values[0], vdd / 2, rising=True)
    div = edges.crossings(data.time, data.values[1], vdd / 2, rising=True)
    ref = complete_cycles(ref[ref > RELEASE], div)
    try:
        errors = pfd.time_error(ref, div)
    except ValueError as error:
        raise SystemExit(f"the settling run's PFD edges do not pair: {error}")
    earlier = np.minimum(ref, ref + errors)
    return {"ref": ref, "errors": errors,
            "ratios": ratios_before(data, earlier, vdd, SETTLING_RATIO_COLUMN),
            "codes": codes_before(data, earlier, vdd, SETTLING_CODE_COLUMN)}


# model against the settling run

def model_parameters(vdd, fit, dtc, pump, case):
    """Return the model's parameters from what the bench measured at the corner.

    The pump's offset, the PFD's reset delay, the sampler's offset and trim
    step and the leakage are the model's typical ones, since the bench does
    not measure them at the corner.
    """
    typical = phase_model.typical_parameters()
    low_word, high_word = sorted((case["word"], case["step_word"]))
    try:
        vtune_reference, frequency, kvco = agreement.word_line(
            fit["voltages"], fit["frequencies"], low_word, high_word, F_REF)
        table = agreement.pair_table(dtc["codes"], dtc["skew"])
    except ValueError as error:
        raise SystemExit(f"the model's parameters failed: {error}")

    # Run the fitted band only, with the others a band step apart
    bands = np.arange(phase_model.BANDS) - fit["band"]
    icp = (pump["up"] + pump["down"]) / 2
    try:
        return phase_model.ModelParameters(
            f_ref=F_REF, vdd=vdd, icp=icp, pump_mismatch=(pump["up"] - pump["down"]) / icp,
            pump_offset=typical.pump_offset, leakage=typical.leakage,
            r1=pump["r1"], c1=pump["c1"], c2=pump["c2"],
            vtune_min=0.3, vtune_max=vdd - 0.3, preset_voltage=vdd / 2,
            band_frequency=frequency * MODEL_BAND_STEP ** bands,
            kvco=np.full(phase_model.BANDS, kvco), vtune_reference=vtune_reference,
            divider_delay=float(np.mean(list(fit["delays"].values()))),
            high_cycles=fit["high_cycles"], dtc_table=table,
            dtc_divider_table=np.zeros(phase_model.CODES),
            sampler_offset=typical.sampler_offset, trim_step=typical.trim_step,
            reset_delay=typical.reset_delay, watchdog=typical.watchdog)
    except ValueError as error:
        raise SystemExit(f"the model's parameters failed: {error}")


def model_run(parameters, band, start_voltage, response):
    """Run the model from the settling run's first error with its ratios and codes; return its errors.

    The model's reference is periodic, and its first divider edge is placed
    so that its first PFD error equals the transistor run's.
    """
    errors, ratios, codes = response["errors"], response["ratios"], response["codes"]
    first = response["ref"][0] - parameters.dtc_table[codes[0]]
    reference = first + np.arange(-2, errors.size + 4) * T_REF
    try:
        model = phase_model.PhaseLoop(parameters, reference)
        model.start(model.start_time(reference[2], errors[0], int(codes[0])), band, start_voltage,
                    code=int(codes[0]), trim=TRIM_CENTRE)
        result = [model.last_error]
        for ratio, code in zip(ratios[1:], codes[1:]):
            model.divider_cycle(int(ratio), int(code), band, TRIM_CENTRE, False, False, False)
            result.append(model.last_error)
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"the model run failed: {error}")
    return np.array(result)


def model_agreement(vdd, fit, dtc, pump, case, start_voltage, response):
    """Compare the model's response with the settling run's, cycle by cycle; return the figure."""
    parameters = model_parameters(vdd, fit, dtc, pump, case)
    print(f"loop: model at the corner's pump ({pump['up'] * 1e6:.1f} uA up, {pump['down'] * 1e6:.1f} uA "
          f"down), filter (R1 {pump['r1'] / 1e3:.2f} kOhm, C1 {pump['c1'] * 1e12:.2f} pF, C2 "
          f"{pump['c2'] * 1e12:.2f} pF), VCO line ({parameters.kvco[0] / 1e6:.1f} MHz/V through both "
          f"words of band {fit['band']}), divider delay {parameters.divider_delay * 1e12:.1f} ps (mean of "
          f"the fitted ratios), DTC pair piecewise linear through codes "
          + " ".join(str(code) for code in dtc["codes"])
          + f" and start at {start_voltage:.4f} V; typical pump offset "
          f"{parameters.pump_offset * 1e12:+.2f} ps, reset delay {parameters.reset_delay * 1e12:.0f} ps, "
          f"sampler offset {parameters.sampler_offset * 1e12:.2f} ps and leakage "
          f"{parameters.leakage * 1e9:.1f} nA", flush=True)
    model = model_run(parameters, fit["band"], start_voltage, response)
    transistor = response["errors"]

    # Log both responses every few cycles
    print("loop: cycle, ratio, code, transistor and model PFD error (ps)", flush=True)
    for cycle in list(range(0, transistor.size, MODEL_LOG_EVERY)) + [transistor.size - 1]:
        print(f"loop: {cycle:4d} {response['ratios'][cycle]:3d} {response['codes'][cycle]:4d} "
              f"{transistor[cycle] * 1e12:8.1f} {model[cycle] * 1e12:8.1f}", flush=True)
    try:
        figure = agreement.step_error_pct(model, transistor)
    except ValueError as error:
        raise SystemExit(f"the model comparison failed: {error}")
    worst = int(np.argmax(np.abs(model - transistor)))
    difference = abs(model[worst] - transistor[worst])
    print(f"loop: model and transistors differ by up to {difference * 1e12:.1f} ps (cycle {worst}) over "
          f"{transistor.size} cycles, {figure:.2f} % of the transistor response's peak of "
          f"{np.max(np.abs(transistor)) * 1e12:.1f} ps", flush=True)
    return {"step_error_pct": figure}


# transistor run: every analog block on transistors, from lock

def transistor_deck(corner, fit, vvp, ref_delay, stop, vlock):
    """Return the whole loop on transistors, started in lock."""
    vdd = corner.vdd
    lines = deck_head(corner, "Closed loop on transistors",
                      ["coil", "dtc_pair", "mmd", "outpath", "pll_detector", "pll_oscillator", "pll_core",
                       "baispreadclock"])
    lines += [f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}"] + reference_source(corner, ref_delay)
    static = static_controls(corner, TRANSISTOR_RELEASE)
    static.update({"bias_pd": "0", "out_en": f"{vdd}"})
    for net, level in zip(BAND, bits(fit["band"], 5)):
        static[net] = f"{vdd * level}"
    lines += transistor_logic(corner, vvp, stop) + static_sources(static)
    lines += ["xtop vdd vddd 0 ref_in clk_out div_in sign vtune bias_pd_l cp_hold_l cp_preset_l "
              "pfd_guard_l out_en_l " + " ".join(net + "_l" for net in BAND + RATIO + CODE + TRIM)
              + " baispreadclock",
              "rload clk_out load 50", "cload load 0 400f",
              f".ic v(vtune)={vlock:.4f} v(xtop.xcore.xdet.xlpf.mid)={vlock:.4f} "
              + running_start(corner, fit, "xtop.xcore.xosc."),
              f".tran {TRANSISTOR_STEP:.0e} {stop:.5e}", TRANSISTOR_SOLVER,
              ".control", "run", "rusage trantime tranpoints traniter",
              "wrdata transistor.txt v(xtop.xcore.xdet.ref_d) v(xtop.xcore.xdet.div_d) v(vtune) "
              "v(xtop.xcore.xosc.tank_p,xtop.xcore.xosc.tank_n) v(div_in) "
              "v(p3_l) v(p2_l) v(p1_l) v(p0_l) i(vdd)",
              ".endc", ".end"]
    return lines


def place_from_pair(corner, fit, vvp, reference):
    """Return the reference delay that puts the transistor run's first PFD error at zero.

    The first cycle after the release is run on the whole loop, so the DTC
    pair is driven by the reference buffer and the retimed divider and loaded
    by the PFD and the sampler. The pump is held until then, so that cycle's
    error does not depend on the rest of the run.
    """
    stop = TRANSISTOR_RELEASE + T_REF + 1.5e-9
    run = run_ngspice(corner, "transistor_start",
                      transistor_deck(corner, fit, vvp, reference, stop, fit["vlock"]))
    data = waveform.read_wrdata(run.folder / "transistor.txt")
    ref = edges.crossings(data.time, data.values[0], corner.vdd / 2, rising=True)
    div = edges.crossings(data.time, data.values[1], corner.vdd / 2, rising=True)
    ref = ref[ref > TRANSISTOR_RELEASE]
    if ref.size == 0:
        raise SystemExit("the reference gave no edge at the PFD after the release")
    first = float(div[np.argmin(np.abs(div - ref[0]))] - ref[0])
    if abs(first) >= T_REF / 2:
        raise SystemExit("no divider edge within half a period of the first reference edge")
    placed = place_reference(reference + first)
    print(f"loop: with the reference at {reference * 1e9:.4f} ns the first PFD error is "
          f"{first * 1e12:.1f} ps, so it starts at {placed * 1e9:.4f} ns", flush=True)
    return placed, run


def transistor_run(corner, fit, vvp, reference):
    """Run ten reference cycles on transistors from lock; check count, correction, drift and power."""
    vdd = corner.vdd
    reference, start_run = place_from_pair(corner, fit, vvp, reference)
    stop = TRANSISTOR_RELEASE + (TRANSISTOR_CYCLES + 0.5) * T_REF
    run = run_ngspice(corner, "transistor", transistor_deck(corner, fit, vvp, reference, stop, fit["vlock"]))
    if run.steps <= 0:
        raise SystemExit("the transistor run printed no time point count")
    data = waveform.read_wrdata(run.folder / "transistor.txt")
    ref = edges.crossings(data.time, data.values[0], vdd / 2, rising=True)
    div = edges.crossings(data.time, data.values[1], vdd / 2, rising=True)
    ref = ref[(ref > TRANSISTOR_RELEASE) & (ref < data.time[-1] - 1e-9)]
    errors = pfd.time_error(ref, div)
    drift = settling.drift(errors)
    print("loop: transistor PFD errors " + " ".join(f"{error * 1e12:.1f}" for error in errors) + " ps, "
          f"drifting {drift * 1e12:+.2f} ps a cycle", flush=True)

    # count VCO cycles in each divider period against the ratio held during it
    tank = edges.crossings(data.time, data.values[3], 0.0, rising=True)
    divider = edges.crossings(data.time, data.values[4], vdd / 2, rising=True)
    divider = divider[divider > TRANSISTOR_RELEASE - T_REF]
    ratios = ratios_before(data, divider[1:], vdd, 5)
    count_errors = counting.count_errors(tank, divider, ratios)
    print(f"loop: counts {counting.edge_counts(tank, divider).tolist()} against ratios "
          f"{ratios.tolist()}", flush=True)

    # correlate each cycle's tuning step with its PFD error
    before = np.minimum(ref, ref + errors) - 0.1e-9
    after = np.maximum(ref, ref + errors) + 0.8e-9
    steps = pfd.tuning_steps(data.time, data.values[2], before, after)
    correlation = pfd.correction_correlation(steps, errors)
    slope = np.polyfit(errors, steps, 1)[0]
    print(f"loop: tuning step against PFD error: correlation {correlation:.3f}, "
          f"{slope * 1e-9:.3f} mV a ps", flush=True)

    window = data.time > TRANSISTOR_RELEASE
    power = -np.trapezoid(data.values[9][window], data.time[window]) / np.ptp(data.time[window]) * vdd
    return {"count_errors": count_errors, "correction_correlation": correlation,
            "correction_mv_per_ps": slope * 1e-9,
            "transistor_error_ps": float(np.max(np.abs(errors))) * 1e12,
            "transistor_start_ps": float(errors[0]) * 1e12, "drift_ps_cycle": drift * 1e12,
            "vco_window_error_pct": window_error_pct(corner),
            "power_mw": power * 1e3, "transistor_steps": run.steps, "transistor_cpu_s": run.cpu_s,
            "transistor_wall_s": run.wall_s, "placement_steps": start_run.steps,
            "placement_cpu_s": start_run.cpu_s}


def read_case(path):
    """Return a settling case from a JSON file, refusing unknown or missing keys."""
    case = json.loads(Path(path).read_text())
    if set(case) != set(SETTLING_CASE):
        raise SystemExit(f"{path} must give exactly {', '.join(sorted(SETTLING_CASE))}")
    if abs(case["start_error_ps"]) < MINIMUM_START * 1e12:
        raise SystemExit(f"{path} starts under {MINIMUM_START * 1e12:.0f} ps")
    for key in ("word", "step_word"):
        if not SPREAD[0] <= case[key] <= SPREAD[1]:
            raise SystemExit(f"{path} gives {key} {case[key]} outside {SPREAD[0]} to {SPREAD[1]}")
    if case["word"] == case["step_word"]:
        raise SystemExit(f"{path} gives no word step")
    return case


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", help="settling case (JSON); runs the settling run alone")
    parser.add_argument("--stage", choices=["divider", "all"], default="all",
                        help="stop after the divider timing, or run the loop")
    parser.add_argument("--processes", type=int, default=2, choices=[1, 2],
                        help="ngspice processes run at once")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated detector blocks taken from the behavioural models")
    args = parser.parse_args()
    BEHAVIOURAL.extend(name for name in args.behavioural.split(",") if name)
    PROCESSES[0] = args.processes
    case = read_case(args.case) if args.case else SETTLING_CASE
    corner = corner_from_environment()
    started = time.time()
    print(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C, settling from "
          f"{case['start_error_ps']:+.0f} ps with the word stepping from {case['word']} to "
          f"{case['step_word']}", flush=True)

    # characterise the blocks at this corner
    fit, dtc = characterise(corner)
    period = 1 / (WORD * F_REF)
    gain = round(period / dtc["step"] * 256)
    print(f"loop: DTC gain {gain / 256:.2f} codes a VCO period", flush=True)
    presets = logic_presets(gain, fit["band"])
    presets.update(RESET_MANUAL="1'b1", RELEASE_EDGES="1")
    vvp = compile_logic(corner, "spreadclock_ctrl", LOGIC_SOURCES, presets)
    fit.update(divider_run(corner, fit, vvp, dtc))
    characterisation = {"fit": fit, "dtc": dtc, "gain": gain, "case": case}
    (corner.workdir / "characterisation.json").write_text(json.dumps(characterisation, indent=1) + "\n")
    if args.stage == "divider":
        return

    # place the settling run's reference and step
    start_voltage = tuning_voltage(corner, fit, case["word"])
    settling_presets = logic_presets(gain, fit["band"], case["word"])
    settling_presets.update(HIGH_CYCLES=str(fit["high_cycles"]),
                            STEP_FRAC=f"24'd{fraction_of(case['step_word'])}",
                            STEP_AT=f"{RELEASE * 1e12:.1f}", T_REF=f"{T_REF * 1e12:.1f}",
                            LOCK_AFTER=f"{RELEASE * 1e12:.1f}", WINDOW=str(LOCK_WINDOW),
                            LIMIT=f"{LOCK_LIMIT * 1e12:.1f}", DRIFT=f"{DRIFT_LIMIT * 1e12:.2f}")
    settling_vvp = compile_logic(corner, "settling_top", SETTLING_SOURCES, settling_presets)
    reference, cap = run_together([
        lambda: settling_reference(corner, fit, settling_vvp, fit["delays"], dtc, start_voltage,
                                   case["start_error_ps"] * 1e-12),
        lambda: fitted_cap(corner, fit, case)])

    # settle and run ten cycles on transistors as two processes
    jobs = [lambda: settling_run(corner, fit, settling_vvp, reference, start_voltage, cap)]
    if not args.case:
        jobs.append(lambda: transistor_run(corner, fit, vvp, fit["reference"]))
    (figures, response), *others = run_together(jobs)
    for result in others:
        figures.update(result)

    # run the model on the settling run's start, ratios and codes
    figures.update(model_agreement(corner.vdd, fit, dtc, cap, case, start_voltage, response))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update(divider_steps=fit["divider_steps"], divider_cpu_s=fit["divider_cpu_s"],
                   cpu_s=children.ru_utime + children.ru_stime, wall_s=time.time() - started)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
