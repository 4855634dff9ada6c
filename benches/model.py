#!/usr/bin/env python3
"""Loop model bench"""

import json
import resource
import shutil
import time
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

import dtc_table
import loop as bench
from looplib import (ROOT, SOLVER, bits, buffered, corner_from_environment, deck_head, measured,
                     run_cocotb, run_ngspice)
from spreadclock import closed_loop, spur, waveform
from spreadclock.loop import Loop, worst_case
from spreadclock.phase_model import BANDS, CODE_CENTRE, CODES, ModelParameters, typical_parameters

# The spread's bottom, centre and top, where the local tuning slopes are taken
SPREAD_WORDS = (25.472, 25.536, 25.6)
REFERENCE_PERIOD = 8e-9
TRIANGLE_PERIOD = 4096 * REFERENCE_PERIOD
SPREAD_DEPTH = 0.128 * bench.F_REF
STOPS = 8
HOLDOVER = 100e-6
UNMEASURED = ("pump_offset", "sampler_offset", "trim_step", "reset_delay", "divider_delay")

# Codes of the pair's table deck, the rest interpolated. Every fourth code
# from 36 to 220 covers 128 +- (g + 1) up to g = 91 codes a VCO period (85 at
# fast), and the ends only anchor the table, to hold the deck near two
# minutes of CPU.
TABLE_CODES = (0,) + tuple(range(36, 221, 4)) + (CODES - 1,)
TABLE_PERIOD = 8e-9
TABLE_START = 5e-9
TABLE_EDGE = 50e-12
TABLE_UPDATE = 4.5e-9
SWEEP_RECORD = 1 << 13
STAGE_RUN = 7


def pump_current(corner, vtune):
    """Return the pump's up and down currents into a held tuning voltage."""
    vdd = corner.vdd
    lines = deck_head(corner, "Pump current")
    lines += [f"vdd vdd 0 {vdd}", f"vout vtune 0 {vtune:.4f}"]
    # hold each direction on for 5 ns in turn, both off in between
    def pulse(start, stop, high, low):
        return (f"pwl(0 {low} {start}n {low} {start + 0.05:.2f}n {high} {stop}n {high} "
                f"{stop + 0.05:.2f}n {low})")

    lines += [f"vup up_in 0 {pulse(2, 7, vdd, 0)}", f"vupb upb_in 0 {pulse(2, 7, 0, vdd)}",
              f"vdn dn_in 0 {pulse(9, 14, vdd, 0)}", f"vdnb dnb_in 0 {pulse(9, 14, 0, vdd)}",
              "vhold hold_in 0 0"]
    lines += buffered(["up_in", "upb_in", "dn_in", "dnb_in", "hold_in", "hold_in", "hold_in"],
                      ["up", "upb", "dn", "dnb", "hold", "hold_fast", "preset"])
    lines += ["xcp vdd 0 up upb dn dnb hold hold_fast preset vtune cp",
              ".tran 5p 16n", SOLVER, ".control", "run",
              "meas tran iup avg i(vout) from=5n to=7n",
              "meas tran idn avg i(vout) from=12n to=14n",
              "meas tran ioff avg i(vout) from=0.5n to=1.9n",
              "print iup idn ioff", ".endc", ".end"]
    run = run_ngspice(corner, "pump_current", lines)
    off = measured(run.log, "ioff")
    # ngspice counts current into the source's positive node, so up reads positive
    return measured(run.log, "iup") - off, -(measured(run.log, "idn") - off)


def filter_values(corner):
    """Return R1, C1 and C2 fitted to the filter's impedance."""
    lines = deck_head(corner, "Filter impedance")
    lines += ["iin 0 vtune ac 1", "xlpf vtune 0 lpf", "rdc vtune 0 1e12",
              ".ac dec 20 1k 10g", ".control", "run",
              "let zreal = real(v(vtune))", "let zimag = imag(v(vtune))",
              "let ilow = zimag[0]",
              "meas ac zhigh find zimag at=5e9", "meas ac rmid find zreal at=1e4",
              "print ilow", ".endc", ".end"]
    run = run_ngspice(corner, "filter", lines)
    total = -1 / (2 * np.pi * 1e3 * measured(run.log, "ilow"))
    shunt = -1 / (2 * np.pi * 5e9 * measured(run.log, "zhigh"))
    series = total - shunt
    resistance = measured(run.log, "rmid") * (total / series) ** 2
    return resistance, series, shunt


def band_slopes(corner, fit):
    """Return the local tuning slopes of every band that the search can choose, and each band's line.

    The search ends on the band nearest the spread's centre at mid-rail, or on
    its neighbour when the count cannot tell them apart, so the chosen band and
    both neighbours are measured at the tuning voltages of the spread's bottom,
    centre and top. A band that does not reach the whole spread within the
    pump's output range cannot hold lock and is left out of the slopes. The
    line of a band is its frequency at mid-rail and its gain: through the
    spread's bottom and top for a band that reaches it, through its mid-rail
    point with the chosen band's gain otherwise.
    """
    middle = corner.vdd / 2
    targets = np.array(SPREAD_WORDS) * bench.F_REF
    slopes, lines = {}, {}
    for band in (fit["band"] - 1, fit["band"], fit["band"] + 1):
        if not 0 <= band <= 31:
            continue
        if band == fit["band"]:
            centre = fit["frequencies"][1]
        else:
            centre = bench.vco_point(corner, band, middle, f"vco_band{band}_middle")
        lines[band] = (centre, fit["kvco"])
        voltages = middle + (targets - centre) / fit["kvco"]
        if voltages.min() < 0.3 or voltages.max() > corner.vdd - 0.3:
            print(f"model: band {band} needs {voltages.min():.3f} to {voltages.max():.3f} V "
                  "for the spread, outside the pump's range; left out", flush=True)
            continue
        frequencies = np.array([bench.vco_point(corner, band, voltage, f"vco_band{band}_{index}")
                                for index, voltage in enumerate(voltages)])
        local = np.diff(frequencies) / np.diff(voltages)
        print(f"model: band {band} at {', '.join(f'{v:.3f}' for v in voltages)} V runs "
              f"{', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz, local Kvco "
              f"{', '.join(f'{k / 1e6:.1f}' for k in local)} MHz/V", flush=True)
        slopes[band] = local
        gain = (frequencies[-1] - frequencies[0]) / (voltages[-1] - voltages[0])
        lines[band] = (frequencies[0] + gain * (middle - voltages[0]), gain)
    if not slopes:
        raise SystemExit("no band reaches the whole spread within the pump's range")
    return slopes, lines


def band_table(lines, chosen):
    """Band frequencies at mid-rail and gains of all 32 bands, from lines keyed by the VCO's code.

    The measured bands keep their lines. The others follow a geometric step
    fitted to the measured bands' mid-rail frequencies, with the chosen
    band's gain scaled by frequency.
    """
    bands = np.array(sorted(lines))
    if bands.size < 2:
        raise SystemExit("fewer than two bands measured, so no band step can be fitted")
    logs = np.log([lines[band][0] for band in bands])
    slope, intercept = np.polyfit(bands, logs, 1)
    frequencies = np.exp(intercept + slope * np.arange(BANDS))
    gains = lines[chosen][1] * frequencies / lines[chosen][0]
    for band in bands:
        frequencies[band], gains[band] = lines[band]
    step = np.expm1(slope)
    if not step > 0:
        raise SystemExit(f"the bands do not step up in frequency with the code ({step:+.4%} a band)")
    return frequencies, gains, step


def dtc_pair_table(corner, codes=TABLE_CODES):
    """Return the pair's reference and divider path delays at every code, and the deck's CPU.

    The deck drives the pair as the dtc bench does and reads both paths at
    the given codes, one 8 ns period each after a lead-in period. The
    256-code tables are interpolated linearly between the measured codes,
    and the delay common to both paths is taken out.
    """
    vdd = corner.vdd
    codes = list(codes)
    if codes[0] != 0 or codes[-1] != CODES - 1 or np.any(np.diff(codes) <= 0):
        raise SystemExit("the table codes must rise from 0 to 255")
    periods = len(codes) + 1
    lines = deck_head(corner, "DTC pair table", ["dtc_pair"], bench.BEHAVIOURAL)
    high = TABLE_PERIOD / 2 - TABLE_EDGE
    lines += [f"vdd vdd 0 {vdd}",
              f"vclock clock 0 pulse(0 {vdd} {TABLE_START:.4e} {TABLE_EDGE:.4e} {TABLE_EDGE:.4e} "
              f"{high:.4e} {TABLE_PERIOD:.4e})",
              "xbuf_ref ref_in clock vdd 0 sg13g2_buf_1", "xbuf_div div_in clock vdd 0 sg13g2_buf_1"]

    # Change each code 0.5 ns after the inputs fall, through kit inverters
    sequence = [codes[0]] + codes
    for index, net in enumerate(bench.CODE):
        levels = [vdd * (1 - bits(code, 8)[index]) for code in sequence]
        points = [f"0 {levels[0]}"]
        for period in range(1, periods):
            change = TABLE_START + (period - 1) * TABLE_PERIOD + TABLE_UPDATE
            points += [f"{change:.4e} {levels[period - 1]}",
                       f"{change + TABLE_EDGE:.4e} {levels[period]}"]
        lines.append(f"v{net}_in {net}_in 0 pwl(" + " ".join(points) + ")")
        lines.append(f"xdrive_{net} {net} {net}_in vdd 0 sg13g2_inv_1")

    # Load each output with two NAND inputs, as the PFD and the sampler
    stop = TABLE_START + periods * TABLE_PERIOD
    lines += ["xpair vdd 0 ref_in div_in " + " ".join(bench.CODE) + " ref_out div_out dtc_pair",
              "xload_ref ref_load ref_out ref_out vdd 0 sg13g2_nand2_1",
              "xload_div div_load div_out div_out vdd 0 sg13g2_nand2_1",
              # A 50 ps step limit with trtol=1, as in the dtc bench, keeps the
              # edges within about 0.3 ps rms of a 5 ps run at a third of its CPU
              SOLVER, ".options trtol=1", f".tran 50p {stop:.4e}",
              ".save v(ref_in) v(ref_out) v(div_in) v(div_out)",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              "wrdata dtc_table_wave.txt v(ref_in) v(ref_out) v(div_in) v(div_out)",
              ".endc", ".end"]
    run = run_ngspice(corner, "dtc_table", lines)

    # Read the first output edge of every input period on each path
    try:
        data = waveform.read_wrdata(run.folder / "dtc_table_wave.txt")
    except (OSError, ValueError) as error:
        raise SystemExit(f"the pair table's waveform is garbled: {error}")
    vectors = ("v(ref_in)", "v(ref_out)", "v(div_in)", "v(div_out)")
    if data.names != vectors:
        raise SystemExit(f"the pair table's waveform holds {data.names}, not {vectors}")
    time = data.time
    delays = {}
    for name, source, output in (("reference", 0, 1), ("divider", 2, 3)):
        starts = dtc_table.rising_crossings(time, data.values[source], vdd / 2)
        if starts.size != periods:
            raise SystemExit(f"pair table: {starts.size} {name} input edges, expected {periods}")
        ends = dtc_table.edges_per_period(starts, dtc_table.rising_crossings(
            time, data.values[output], vdd / 2), time[-1])
        if any(edges.size != 1 for edges in ends):
            counts = [edges.size for edges in ends]
            raise SystemExit(f"pair table: the {name} path gave {counts} output edges a period, "
                             "not one each")
        measured_delays = np.array([edges[0] for edges in ends]) - starts
        if not np.all((measured_delays > 0) & (measured_delays < TABLE_PERIOD / 2)):
            raise SystemExit(f"pair table: a {name} path delay lies outside 0 to 4 ns")
        delays[name] = np.interp(np.arange(CODES), codes, measured_delays[1:])
    common = min(delays["reference"].min(), delays["divider"].min())
    reference, divider = delays["reference"] - common, delays["divider"] - common
    differential = reference - divider
    if not np.all(np.diff(differential) > 0):
        raise SystemExit("pair table: the differential delay does not rise with the code")
    print(f"model: DTC pair table from {len(codes)} codes at {corner.name} (every "
          f"{codes[2] - codes[1]} codes from {codes[1]} to {codes[-2]}, with 0 and 255), the "
          f"other codes interpolated linearly; {run.cpu_s:.1f} s of CPU", flush=True)
    return reference, divider, run.cpu_s


def pair_figures(reference, divider):
    """Mid-code step, and INL about a line and peak even part over all 256 codes, of the differential."""
    codes = np.arange(CODES)
    differential = reference - divider
    middle = slice(32, 225)
    step = np.polyfit(codes[middle], differential[middle], 1)[0]
    line = np.polyval(np.polyfit(codes, differential, 1), codes)
    offsets = np.arange(1, CODE_CENTRE)
    even = (0.5 * (differential[CODE_CENTRE + offsets] + differential[CODE_CENTRE - offsets])
            - differential[CODE_CENTRE])
    return step, float(np.max(np.abs(differential - line))), float(np.max(np.abs(even)))


def pump_leakage(corner, vtune):
    """Return the held pump's current out of vtune (positive discharges it), the worst input state."""
    vdd = corner.vdd
    states = {"idle": (0, 0), "up": (1, 0), "down": (0, 1), "both": (1, 1)}
    currents = {}
    for name, (up, down) in states.items():
        lines = deck_head(corner, f"Held pump leakage, {name}")
        lines += [f"vdd vdd 0 {vdd}", f"vout vtune 0 {vtune:.4f}",
                  f"vup up_in 0 {vdd * up}", f"vupb upb_in 0 {vdd * (1 - up)}",
                  f"vdn dn_in 0 {vdd * down}", f"vdnb dnb_in 0 {vdd * (1 - down)}",
                  f"vhold hold_in 0 {vdd}", "vpre pre_in 0 0"]
        lines += buffered(["up_in", "upb_in", "dn_in", "dnb_in", "hold_in", "hold_in", "pre_in"],
                          ["up", "upb", "dn", "dnb", "hold", "hold_fast", "preset"])
        lines += ["xcp vdd 0 up upb dn dnb hold hold_fast preset vtune cp",
                  ".op", SOLVER, ".control", "run",
                  "let ileak = i(vout)", "print ileak", ".endc", ".end"]
        run = run_ngspice(corner, f"pump_leakage_{name}", lines)
        # ngspice counts current into the source's positive node, so a charging pump reads positive
        currents[name] = -measured(run.log, "ileak")
    worst = max(currents, key=lambda name: abs(currents[name]))
    print("model: held pump leakage at " f"{vtune:.3f} V "
          + ", ".join(f"{name} {value * 1e9:+.3f} nA" for name, value in currents.items())
          + f"; the worst ({worst}) is taken", flush=True)
    return currents[worst]


def corner_parameters(corner, fit, lines, up, down, leakage, filter_parts, pair):
    """The phase model's parameters from this corner's measurements, the rest typical."""
    typical = typical_parameters()
    frequencies, gains, step = band_table(lines, fit["band"])
    r1, c1, c2 = filter_parts
    icp = (up + down) / 2
    print(f"model: band table from bands {sorted(lines)} as measured, the others on a fitted "
          f"geometric step of {step:.4%} a band", flush=True)
    reference, divider = pair
    step, inl, even = pair_figures(reference, divider)
    print(f"model: DTC pair {step * 1e12:.3f} ps a code at mid-code, INL {inl * 1e12:.2f} ps "
          f"about a line, even part {even * 1e12:.2f} ps peak, both paths as measured", flush=True)
    print("model: not measured at this corner, typical figures taken: "
          + ", ".join(f"{name} {getattr(typical, name) * 1e12:+.3f} ps" for name in UNMEASURED),
          flush=True)
    vdd = corner.vdd
    return replace(typical, vdd=vdd, icp=icp, pump_mismatch=(up - down) / icp, leakage=leakage,
                   r1=r1, c1=c1, c2=c2, vtune_min=0.3, vtune_max=vdd - 0.3, preset_voltage=vdd / 2,
                   band_frequency=frequencies, kvco=gains, vtune_reference=vdd / 2,
                   dtc_table=reference, dtc_divider_table=divider)


def run_closed_loop(parameters, work):
    """Run the logic around PhaseLoop at these parameters; return the records."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SystemExit("closed loop: iverilog or vvp not found")
    work.mkdir(parents=True, exist_ok=True)
    parameter_file = work / "model_parameters.json"
    records_file = work / "model_records.json"
    records_file.unlink(missing_ok=True)
    data = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
            for key, value in asdict(parameters).items()}
    parameter_file.write_text(json.dumps(data, indent=1))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    print("closed loop: running the logic around PhaseLoop", flush=True)
    try:
        tests = run_cocotb(work, "model_bench", {"MODEL_PARAMETERS": str(parameter_file),
                                                 "MODEL_RECORDS": str(records_file)})
    except Exception as error:  # noqa: BLE001
        raise SystemExit(f"closed loop: the cocotb run did not complete: {type(error).__name__}: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"closed loop: cocotb took {time.monotonic() - started:.0f} s, {cpu:.0f} s of CPU", flush=True)
    for case in tests:
        print(f"closed loop: {case.get('name')} took {float(case.get('time', 'nan')):.1f} s",
              flush=True)

    failed = [case.get("name") for case in tests if case.find("failure") is not None
              or case.find("error") is not None]
    if failed:
        raise SystemExit(f"closed loop: cocotb tests failed: {', '.join(failed)}")
    if not records_file.is_file():
        raise SystemExit("closed loop: the run recorded nothing")
    try:
        records = json.loads(records_file.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"closed loop: the records are garbled: {error}")
    return records


def closed_loop_figures(records):
    """Print the closed-loop figures from the run's records; fail on a missing or garbled record."""
    lock = records.get("lock")
    if not isinstance(lock, dict):
        raise SystemExit("closed loop: no record of the lock run")
    for key, value in records.items():
        if isinstance(value, dict) and value.get("errors"):
            raise SystemExit(f"closed loop: a driver of {key} stopped: {value['errors'][0]}")
    if "locked" not in lock:
        raise SystemExit("closed loop: the lock flag never rose")
    lock_time = closed_loop.lock_time(lock["enabled"], lock["lock_rises"])
    share, fitted = closed_loop.triangle_deviation(lock["rise"], lock["ratio"], TRIANGLE_PERIOD,
                                                   SPREAD_DEPTH)
    print(f"closed loop: lock flag {lock_time * 1e6:.2f} us after en; triangle fitted over one "
          f"period after lock, depth {fitted / 1e6:.3f} MHz against {SPREAD_DEPTH / 1e6:.3f} MHz",
          flush=True)
    for name in ("lol_rises", "lor_rises", "cal_fail_rises"):
        rises = [moment for moment in lock.get(name, []) if moment >= lock["locked"]]
        if rises:
            print(f"closed loop: {name.split('_rises')[0]} rose {(rises[0] - lock['locked']) * 1e6:.2f} us "
                  "after lock in the lock run", flush=True)

    # Stops, holdover and returns
    stops = []
    for point in range(STOPS):
        stop = records.get(f"stop{point}")
        if not isinstance(stop, dict) or "missing" not in stop:
            raise SystemExit(f"closed loop: no record of stop {point}: {stop}")
        if stop["lock_at_stop"] != 1:
            raise SystemExit(f"closed loop: not locked at stop {point}")
        stops.append(stop)
    detection = {}
    for name in ("cp_hold", "lor"):
        delays = [closed_loop.worst_delay([stop["missing"]], stop[f"{name}_rises"], name,
                                          REFERENCE_PERIOD)[0] for stop in stops]
        detection[name] = delays
    drifts = [closed_loop.holdover_drift(stop["fall"], stop["frequency"], stop["missing"], HOLDOVER)
              for stop in stops]
    relocks = [closed_loop.worst_delay([stop["back"]], stop["lock_rises"], "relock")[0]
               for stop in stops]
    for index, stop in enumerate(stops):
        print(f"closed loop: stop {index} at triangle phase {stop['phase_at_stop']}/4096, "
              f"cp_hold {detection['cp_hold'][index]:.2f} and lor {detection['lor'][index]:.2f} "
              f"periods, holdover drift {drifts[index] * 100:.4f} %, return {stop['offset']:+.1%}, "
              f"relock {relocks[index] * 1e6:.2f} us", flush=True)
    second = [index for index, stop in enumerate(stops)
              if any(moment >= stop["back"] for moment in stop["lor_rises"])]
    if second:
        print(f"closed loop: lor rose again after the return in stops {second}", flush=True)
    print(f"lock_time_us = {lock_time * 1e6:.3f}")
    print(f"lor_periods = {max(detection['lor']):.3f}")
    print(f"cp_hold_periods = {max(detection['cp_hold']):.3f}")
    print(f"holdover_pct = {max(drifts) * 100:.4f}")
    print(f"relock_us = {max(relocks) * 1e6:.3f}")
    print(f"triangle_rms_pct = {share * 100:.3f}")


def spur_figures(sweep, parameters):
    """Print the largest VCO phase tone of each word of the sweep and the worst of them."""
    if not isinstance(sweep, dict):
        raise SystemExit("spur sweep: no record of the sweep")
    if sweep.get("errors"):
        raise SystemExit(f"spur sweep: a driver stopped: {sweep['errors'][0]}")
    words = sweep["words"]
    if not words or words[0]["locked"] is None:
        raise SystemExit("spur sweep: the first word never locked")
    print(f"spur sweep: gain {sweep['gain']:.3f} codes a VCO period at the first lock, "
          f"{len(words)} words, each from en low with FRAC written while idle", flush=True)
    if len(words) < 5:
        raise SystemExit(f"spur sweep: only {len(words)} words recorded")

    # Every word must lock, finish its gears and hold lock to the record's end
    misses = []
    for entry in words:
        word = entry["word"]
        if entry["locked"] is None:
            misses.append(f"word {word:.7f} never locked")
            continue
        if entry["stage"] != STAGE_RUN:
            misses.append(f"word {word:.7f} showed stage {entry['stage']} after lock")
        during = closed_loop.events_between(sweep["events"], entry["locked"], entry["end"])
        if during or entry["slips"]:
            misses.append(f"word {word:.7f} lost lock ({entry['slips']} PFD slips"
                          + "".join(f", {name} at {moment * 1e6:.2f} us" for moment, name in during)
                          + ")")
    if misses:
        raise SystemExit("spur sweep: " + "; ".join(misses))

    worst = None
    f_ref = parameters.f_ref
    for entry in words:
        word = entry["word"]
        ratios = np.asarray(entry["ratio"], dtype=float)
        if ratios.size != SWEEP_RECORD:
            raise SystemExit(f"spur sweep: word {word:.7f} has {ratios.size} edges")
        if entry["code_low"] < TABLE_CODES[1] or entry["code_high"] > TABLE_CODES[-2]:
            raise SystemExit(f"spur sweep: word {word:.7f} used codes {entry['code_low']} to "
                             f"{entry['code_high']}, beyond the table's measured {TABLE_CODES[1]} "
                             f"to {TABLE_CODES[-2]}")
        error = closed_loop.count_error(ratios, word)
        if abs(error) > 4:
            raise SystemExit(f"spur sweep: word {word:.7f} divided by {ratios.mean():.7f} on "
                             f"average, {error:+.1f} VCO periods over the record")
        tones = spur.fractional_tones(word, f_ref, f_ref / 2)
        level, frequency = closed_loop.largest_phase_tone(entry["rise"], ratios, word * f_ref,
                                                          f_ref, tones)
        print(f"spur sweep: word {word:.7f}, lock {(entry['locked'] - entry['enabled']) * 1e6:.2f} us "
              f"after en, codes {entry['code_low']} to {entry['code_high']}, gain "
              f"{entry['gain']:.3f}, trim {entry['trim']}: largest tone {level:.2f} dBc at "
              f"{frequency / 1e6:.4f} MHz", flush=True)
        if worst is None or level > worst[0]:
            worst = (level, word, frequency)
    level, word, frequency = worst
    print(f"spur sweep: worst {level:.2f} dBc at word {word:.7f}, {frequency / 1e6:.4f} MHz")
    print(f"frac_spur_dbc = {level:.3f}")
    print(f"frac_spur_word = {word:.7f}")
    print(f"frac_spur_tone_mhz = {frequency / 1e6:.4f}", flush=True)


def main():
    corner = corner_from_environment()
    print(f"model: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # measure the blocks at this corner
    fit = bench.characterise_vco(corner)
    slopes, lines = band_slopes(corner, fit)
    up, down = pump_current(corner, fit["vlock"])
    icp = (up + down) / 2
    print(f"model: pump up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA", flush=True)
    r1, c1, c2 = filter_values(corner)
    print(f"model: R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.2f} pF", flush=True)

    # take the worst over the bands and the spread's tuning voltages
    loops = [Loop(icp=icp, kvco=slope, r1=r1, c1=c1, c2=c2, n=bench.WORD, f_ref=bench.F_REF)
             for band in sorted(slopes) for slope in slopes[band]]
    crossings = [model.unity_gain_hz() for model in loops]
    worst, margin = worst_case(loops)
    print(f"model: {len(loops)} local gains over bands {sorted(slopes)}, unity gain "
          f"{min(crossings) / 1e6:.3f} to {max(crossings) / 1e6:.3f} MHz", flush=True)
    print(f"bandwidth_mhz = {worst / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"bands_measured = {len(slopes)}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"kvco_mhz_v = {fit['kvco'] / 1e6:.2f}", flush=True)

    # close the logic around the model at this corner's parameters
    leakage = pump_leakage(corner, fit["vlock"])
    reference, divider, _ = dtc_pair_table(corner)
    parameters = corner_parameters(corner, fit, lines, up, down, leakage, (r1, c1, c2),
                                   (reference, divider))
    records = run_closed_loop(parameters, corner.workdir / "closed_loop")
    try:
        closed_loop_figures(records)
        spur_figures(records.get("sweep"), parameters)
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"closed loop: the records are missing or garbled: {type(error).__name__}: {error}")


if __name__ == "__main__":
    main()
