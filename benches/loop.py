#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import subprocess

import numpy as np

from looplib import SOLVER, ROOT, bits, buffered, corner_from_environment, deck_head, measured, run_ngspice
from spreadclock import counting, edges, pfd, waveform

F_REF = 125e6
T_REF = 1 / F_REF
WORD = 25.6
FRACTION = round((WORD - 25) * (1 << 24))
P_INTEGER = 9
RATIO_LEAD = 0
# The behavioural divider's edge follows its VCO edge by the transistor
# divider's delay at tt (divider bench); it is a constant offset that the loop
# absorbs, so it is not fitted at each corner.
DIVIDER_DELAY = 120e-12
LOCK_WINDOW = 16
TARGET_ERROR = 600e-12
SETTLING_CYCLES = 100
TRANSISTOR_CYCLES = 10
RELEASE = 12 * T_REF
FAST_START = 8e-9
FAST_PERIOD = 0.5e-9
TRANSISTOR_RELEASE = FAST_START + T_REF
BEHAVIOURAL = []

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
                 + ["lock", "lol", "lor", "cal_fail"])
CODE = [f"code{index}" for index in range(7, -1, -1)]
RATIO = [f"p{index}" for index in range(3, -1, -1)]
BAND = [f"band{index}" for index in range(4, -1, -1)]


# block characterisation at the corner

def vco_point(corner, band, vtune, name):
    """Return the VCO frequency at one band and tuning voltage.

    The tank carries both buffers, each with a converter as its load; the
    divider, gate and driver behind them do not load the tank. The divider
    is left out because its dynamic nodes stop the operating point at slow.
    """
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
              "xw1 tank_p 0 cparasitic C=10f", "xw2 tank_n 0 cparasitic C=10f",
              f".ic v(tank_p)={0.42 * vdd + 0.1:.3f} v(tank_n)={0.42 * vdd - 0.1:.3f}",
              ".tran 5p 22n",
              SOLVER,
              ".control", "run",
              "let tank = v(tank_p) - v(tank_n)",
              "meas tran t1 when tank=0 rise=25",
              "meas tran t2 when tank=0 rise=55",
              "let frequency = 30/(t2-t1)",
              "print frequency",
              ".endc", ".end"]
    run = run_ngspice(corner, name, lines)
    return measured(run.log, "frequency")


def characterise_vco(corner):
    """Pick the band nearest the target at mid-rail and fit its tuning curve."""
    target = WORD * F_REF
    middle = corner.vdd / 2
    low = vco_point(corner, 0, middle, "vco_band0")
    high = vco_point(corner, 31, middle, "vco_band31")
    band = int(np.clip(round(31 * (target - low) / (high - low)), 0, 31))
    print(f"loop: bands 0 and 31 run at {low / 1e9:.4f} and {high / 1e9:.4f} GHz, "
          f"band {band} chosen", flush=True)

    voltages = [0.3, middle, corner.vdd - 0.3]
    table = [vco_point(corner, band, voltage, f"vco_fit{index}")
             for index, voltage in enumerate(voltages)]
    kvco = (table[2] - table[0]) / (voltages[2] - voltages[0])
    vlock = middle + (target - table[1]) / kvco
    print(f"loop: band {band} tunes {table[0] / 1e9:.4f} to {table[2] / 1e9:.4f} GHz, "
          f"Kvco {kvco / 1e6:.1f} MHz/V, lock at {vlock:.3f} V", flush=True)
    if not 0.3 <= vlock <= corner.vdd - 0.3:
        raise SystemExit(f"band {band} does not reach {target / 1e9:.4f} GHz within the pump's range")
    return {"band": band, "voltages": voltages, "frequencies": table, "kvco": kvco, "vlock": vlock,
            "divider_delay": DIVIDER_DELAY}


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
    return {"step": slope, "skew": skews.tolist()}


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


def logic_presets(gain, band):
    """Return the register presets of the loop benches."""
    return {"RESET_FRAC": f"24'd{FRACTION}", "RESET_GAIN": f"16'd{gain}", "RESET_BAND": f"5'd{band}",
            "RATIO_LEAD": str(RATIO_LEAD)}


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
            "cp_preset": f"pwl(0 {vdd} 0.2n {vdd} 0.25n 0)", "pfd_guard": "0"}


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


def settling_deck(corner, fit, vvp, ref_delay, stop):
    """Return the settling run: transistor detector, behavioural oscillator and divider."""
    vdd = corner.vdd
    lines = deck_head(corner, "Closed loop settling, behavioural oscillator and divider",
                      ["dtc_pair", "pll_detector"], BEHAVIOURAL)
    lines += [f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}",
              f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.5e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF})",
              "rref ref_src ref_in 50"]
    static = static_controls(corner, RELEASE)
    lines += bridges(corner) + static_sources(static)
    lines += oscillator_model(corner, fit)
    lines += ["aadc [clk_logic rst_in en_in sign] [d_clk_ref d_rst_n d_en d_sign] to_logic",
              "alogic [vco_d div_d d_clk_ref d_rst_n d_en d_sign] "
              f"[div_next {' '.join('d_' + net for net in RATIO + CODE)}] logic",
              f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
              "adivider div_next vco_d zero zero div_d div_dn divider",
              f".model divider d_dff(clk_delay={fit['divider_delay']:.4e} set_delay=1e-12 "
              "reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
              f"adac [div_d {' '.join('d_' + net for net in RATIO + CODE)}] "
              f"[div_a {' '.join(net + '_l' for net in RATIO + CODE)}] from_logic",
              "xbdiv div_in div_a vdd 0 sg13g2_buf_4",
              "xw_div div_in 0 cparasitic C=20f"]
    lines += buffered([net + "_l" for net in CODE + list(static)],
                      [net + "_b" for net in CODE + list(static)], supply="vddd", prefix="xbl")
    lines += ["xdet vdd 0 ref_in div_in " + " ".join(net + "_b" for net in CODE)
              + " cp_hold_b cp_preset_b pfd_guard_b vtune sign pll_detector"]
    lines += [f".ic v(vtune)={fit['vlock']:.4f} v(xdet.xlpf.mid)={fit['vlock']:.4f}",
              f".tran 100p {stop:.5e}", SOLVER,
              ".control", "run", "rusage trantime tranpoints traniter",
              "wrdata settling.txt v(xdet.ref_d) v(xdet.div_d) v(vtune) v(p3_l) v(p2_l) v(p1_l) v(p0_l)",
              ".endc", ".end"]
    return lines


def pfd_edges(corner, path, after):
    """Return reference and divider edge times at the PFD inputs after a time."""
    data = waveform.read_wrdata(path)
    time_axis = data.time
    ref = edges.crossings(time_axis, data.values[0], corner.vdd / 2, rising=True)
    div = edges.crossings(time_axis, data.values[1], corner.vdd / 2, rising=True)
    return ref[ref > after], div[div > after - T_REF / 2], data


def settling_run(corner, fit, vvp):
    """Settle from a preset phase error and return the figures of the last cycles."""
    # find the phase at release with a short run, then shift the reference
    probe_stop = RELEASE + 3 * T_REF
    nominal = 1e-9
    run_ngspice(corner, "settling_probe", settling_deck(corner, fit, vvp, nominal, probe_stop))
    ref, div, _ = pfd_edges(corner, corner.workdir / "settling.txt", RELEASE)
    first = pfd.time_error(ref[:2], div)[0]
    shift = (first - TARGET_ERROR) % T_REF
    ref_delay = nominal + (shift if shift < T_REF / 2 else shift - T_REF)
    if ref_delay < 0.2e-9:
        ref_delay += T_REF
    print(f"loop: probe error {first * 1e12:.1f} ps, reference moved to {ref_delay * 1e9:.4f} ns",
          flush=True)

    stop = RELEASE + SETTLING_CYCLES * T_REF
    run = run_ngspice(corner, "settling", settling_deck(corner, fit, vvp, ref_delay, stop))
    ref, div, data = pfd_edges(corner, corner.workdir / "settling.txt", RELEASE)
    errors = pfd.time_error(ref[:-1], div)
    worst = pfd.worst_abs_last(errors, LOCK_WINDOW)
    settled = np.flatnonzero(np.abs(errors) > 30e-12)
    settle_time = ref[settled[-1] + 1] - RELEASE if settled.size else 0.0
    np.savetxt(corner.workdir / "settling_errors.txt", np.column_stack([ref[:-1], errors]))
    vtune = np.interp(ref[-LOCK_WINDOW:], data.time, data.values[2])
    return {"phase_error_ps": worst * 1e12, "initial_error_ps": errors[0] * 1e12,
            "settle_us": settle_time * 1e6, "vtune_locked": float(np.mean(vtune)),
            "settling_steps": run.steps, "settling_cpu_s": run.cpu_s}


def transistor_deck(corner, fit, vvp, ref_delay, stop, vlock):
    """Return the whole loop on transistors, started in lock."""
    vdd = corner.vdd
    lines = deck_head(corner, "Closed loop on transistors",
                      ["coil", "dtc_pair", "mmd", "outpath", "pll_detector", "pll_oscillator", "pll_core",
                       "baispreadclock"])
    lines += [f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}",
              f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.5e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF})",
              "rref ref_src ref_in 50"]
    static = static_controls(corner, TRANSISTOR_RELEASE)
    static.update({"bias_pd": "0", "out_en": f"{vdd}"})
    for net, level in zip(BAND, bits(fit["band"], 5)):
        static[net] = f"{vdd * level}"
    lines += transistor_logic(corner, vvp, stop) + static_sources(static)
    lines += ["xtop vdd vddd 0 ref_in clk_out div_in sign vtune bias_pd_l cp_hold_l cp_preset_l "
              "pfd_guard_l out_en_l " + " ".join(net + "_l" for net in BAND + RATIO + CODE)
              + " baispreadclock",
              "rload clk_out load 50", "cload load 0 400f",
              f".ic v(vtune)={vlock:.4f} v(xtop.xcore.xdet.xlpf.mid)={vlock:.4f}"
              f" v(xtop.xcore.xosc.tank_p)={0.42 * vdd + 0.05:.3f}"
              f" v(xtop.xcore.xosc.tank_n)={0.42 * vdd - 0.05:.3f}",
              f".tran 6p {stop:.5e}", SOLVER,
              ".control", "run", "rusage trantime tranpoints traniter",
              "wrdata transistor.txt v(xtop.xcore.xdet.ref_d) v(xtop.xcore.xdet.div_d) v(vtune) "
              "v(xtop.xcore.xosc.tank_p,xtop.xcore.xosc.tank_n) v(div_in) "
              "v(p3_l) v(p2_l) v(p1_l) v(p0_l) i(vdd)",
              ".endc", ".end"]
    return lines


def transistor_run(corner, fit, vvp, vlock):
    """Run ten reference cycles on transistors from lock and check count and correction."""
    vdd = corner.vdd
    probe_stop = TRANSISTOR_RELEASE + 0.4 * T_REF
    nominal = 1e-9
    run_ngspice(corner, "transistor_probe", transistor_deck(corner, fit, vvp, nominal, probe_stop, vlock))
    ref, div, _ = pfd_edges(corner, corner.workdir / "transistor.txt", TRANSISTOR_RELEASE)
    if ref.size == 0 or div.size == 0:
        raise SystemExit("the transistor probe gave no PFD edge after the release")
    first = div[np.argmin(np.abs(div - ref[0]))] - ref[0]
    shift = (first - 50e-12) % T_REF
    ref_delay = nominal + (shift if shift < T_REF / 2 else shift - T_REF)
    if ref_delay < 0.2e-9:
        ref_delay += T_REF
    print(f"loop: transistor probe error {first * 1e12:.1f} ps, reference moved to "
          f"{ref_delay * 1e9:.4f} ns", flush=True)

    stop = TRANSISTOR_RELEASE + (TRANSISTOR_CYCLES + 0.5) * T_REF
    run = run_ngspice(corner, "transistor", transistor_deck(corner, fit, vvp, ref_delay, stop, vlock))
    ref, div, data = pfd_edges(corner, corner.workdir / "transistor.txt", TRANSISTOR_RELEASE)
    errors = pfd.time_error(ref, div)

    # count VCO cycles in each divider period against the ratio held during it
    tank = edges.crossings(data.time, data.values[3], 0.0, rising=True)
    divider = edges.crossings(data.time, data.values[4], vdd / 2, rising=True)
    divider = divider[divider > TRANSISTOR_RELEASE - T_REF]
    levels = np.array([np.interp(divider[1:] - 0.1e-9, data.time, data.values[5 + index]) > vdd / 2
                       for index in range(4)])
    ratios = 16 + levels[0] * 8 + levels[1] * 4 + levels[2] * 2 + levels[3] * 1
    count_errors = counting.count_errors(tank, divider, ratios)
    print(f"loop: counts {counting.edge_counts(tank, divider).tolist()} against ratios "
          f"{ratios.tolist()}", flush=True)

    # the pump must move vtune against the error
    vtune = np.interp(ref, data.time, data.values[2])
    moved = vtune[-1] - vtune[0]
    sign = np.sign(moved) * np.sign(np.mean(errors)) * np.sign(fit["kvco"])
    window = data.time > TRANSISTOR_RELEASE
    power = -np.trapezoid(data.values[9][window], data.time[window]) / np.ptp(data.time[window]) * vdd
    return {"count_errors": count_errors, "correction_sign": float(sign),
            "transistor_error_ps": float(np.max(np.abs(errors))) * 1e12,
            "power_mw": power * 1e3, "transistor_steps": run.steps, "transistor_cpu_s": run.cpu_s}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["settling", "loop"], default="loop")
    parser.add_argument("--transistor-corners", default="tt",
                        help="comma-separated corners that also run ten cycles on transistors")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated detector blocks taken from the behavioural models")
    args = parser.parse_args()
    BEHAVIOURAL.extend(name for name in args.behavioural.split(",") if name)
    corner = corner_from_environment()
    print(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # characterise the blocks at this corner
    fit = characterise_vco(corner)
    dtc = characterise_dtc(corner)
    period = 1 / (WORD * F_REF)
    gain = round(period / dtc["step"] * 256)
    print(f"loop: DTC gain {gain / 256:.2f} codes a VCO period", flush=True)
    presets = logic_presets(gain, fit["band"])

    # settle with the behavioural oscillator and divider
    settling_vvp = compile_logic(corner, "settling_top", SETTLING_SOURCES, presets)
    settling = settling_run(corner, fit, settling_vvp)
    figures = {"phase_error_ps": settling["phase_error_ps"],
               "initial_error_ps": settling["initial_error_ps"],
               "settle_us": settling["settle_us"],
               "settling_steps": settling["settling_steps"],
               "settling_cpu_s": settling["settling_cpu_s"]}

    # ten cycles on transistors from lock
    transistor_corners = [name for name in args.transistor_corners.split(",") if name]
    if args.stage == "loop" and corner.name not in transistor_corners:
        print(f"loop: no ten-cycle transistor run at {corner.name}; it is made at "
              f"{', '.join(transistor_corners)} only", flush=True)
    if args.stage == "loop" and corner.name in transistor_corners:
        presets.update(RESET_MANUAL="1'b1", RELEASE_EDGES="1")
        vvp = compile_logic(corner, "spreadclock_ctrl", LOGIC_SOURCES, presets)
        transistor = transistor_run(corner, fit, vvp, settling["vtune_locked"])
        figures.update(transistor)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
