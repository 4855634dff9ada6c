#!/usr/bin/env python3
"""Loop model bench"""

import numpy as np

import loop as bench
from looplib import SOLVER, buffered, corner_from_environment, deck_head, measured, run_ngspice
from spreadclock.loop import Loop

SPREAD = 0.005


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


def main():
    corner = corner_from_environment()
    print(f"model: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # measure the blocks at this corner
    fit = bench.characterise_vco(corner)
    voltages, frequencies = fit["voltages"], fit["frequencies"]
    slopes = np.diff(frequencies) / np.diff(voltages)
    spread_low = fit["vlock"] - SPREAD * bench.WORD * bench.F_REF / fit["kvco"]
    print(f"model: local Kvco {slopes[0] / 1e6:.1f} and {slopes[1] / 1e6:.1f} MHz/V, "
          f"spread tunes {spread_low:.3f} to {fit['vlock']:.3f} V", flush=True)
    up, down = pump_current(corner, fit["vlock"])
    icp = (up + down) / 2
    print(f"model: pump up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA", flush=True)
    r1, c1, c2 = filter_values(corner)
    print(f"model: R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.2f} pF", flush=True)

    # take the worst over the chosen band's local gains across the spread
    loops = [Loop(icp=icp, kvco=slope, r1=r1, c1=c1, c2=c2, n=bench.WORD, f_ref=bench.F_REF)
             for slope in slopes]
    crossings = np.array([model.unity_gain_hz() for model in loops])
    margins = np.array([model.phase_margin_deg() for model in loops])
    worst = crossings[np.argmax(np.abs(np.log(crossings / 1.5e6)))]
    print(f"model: unity gain {crossings.min() / 1e6:.3f} to {crossings.max() / 1e6:.3f} MHz, "
          f"margin {margins.min():.1f} to {margins.max():.1f} deg", flush=True)
    print(f"bandwidth_mhz = {worst / 1e6:.4f}")
    print(f"phase_margin_deg = {margins.min():.3f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"kvco_mhz_v = {fit['kvco'] / 1e6:.2f}")


if __name__ == "__main__":
    main()
