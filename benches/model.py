#!/usr/bin/env python3
"""Loop model bench"""

import numpy as np

import loop as bench
from looplib import SOLVER, buffered, corner_from_environment, deck_head, measured, run_ngspice
from spreadclock.loop import Loop, worst_case

# The spread's bottom, centre and top, where the local tuning slopes are taken
SPREAD_WORDS = (25.472, 25.536, 25.6)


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
    """Return the local tuning slopes of every band that the search can choose.

    The search ends on the band nearest the spread's centre at mid-rail, or on
    its neighbour when the count cannot tell them apart, so the chosen band and
    both neighbours are measured at the tuning voltages of the spread's bottom,
    centre and top. A band that does not reach the whole spread within the
    pump's output range cannot hold lock and is left out.
    """
    middle = corner.vdd / 2
    targets = np.array(SPREAD_WORDS) * bench.F_REF
    slopes = {}
    for band in (fit["band"] - 1, fit["band"], fit["band"] + 1):
        if not 0 <= band <= 31:
            continue
        if band == fit["band"]:
            centre = fit["frequencies"][1]
        else:
            centre = bench.vco_point(corner, band, middle, f"vco_band{band}_middle")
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
    if not slopes:
        raise SystemExit("no band reaches the whole spread within the pump's range")
    return slopes


def main():
    corner = corner_from_environment()
    print(f"model: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # measure the blocks at this corner
    fit = bench.characterise_vco(corner)
    slopes = band_slopes(corner, fit)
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
    print(f"kvco_mhz_v = {fit['kvco'] / 1e6:.2f}")


if __name__ == "__main__":
    main()
