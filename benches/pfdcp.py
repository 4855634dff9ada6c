#!/usr/bin/env python3
"""PFD and pump bench"""

import sys

from looplib import PROCESSES, ROOT, corner_from_environment, deck_head, run_ngspice, run_together

import pfdcp_post

T_FIRST = 1.5e-9
T_REF = 8e-9
HELD_ERROR = 20e-12
# The divider path (kit buf_4, DTC at code 127) is about 28 ps slower than the
# reference path (refbuf, DTC at code 128) at tt, so the divider source leads
# by that much and the held errors at the PFD straddle zero.
PATH_SKEW = 28e-12
HELD_CAP = 40
HELD_SPAN = 8
# The deck stops on its nominal errors, the post judges on the measured
# ones, so the deck stops a little inside the post's limit.
STOP_LIMIT = 0.15e-12
# On one held chain at tt the charge a cycle came out 0.57 fC low with 25 ps
# steps and 0.17 fC high with 10 ps steps, against 2.1 ps steps. The zero moves
# by that over the held gain (about 240 uA), so 10 ps steps, at twice the time
# of 25 ps, leave about 0.7 ps. Steps near 9.7 ps through each pulse
# with 197 ps steps between moved the zero by 0.3 to 0.4 ps at tt, so the
# whole cycle keeps this limit.
HELD_STEP = "10.3p"
MARGIN = 1e-9
RELEASE = T_FIRST + 4e-9


def held_chains(vdd):
    """Return the name, start voltage and error sign of each held chain."""
    voltages = {"lo": 0.3, "mid": vdd / 2, "hi": vdd - 0.3}
    return [(f"{level}_{side}", voltages[level], sign) for level in pfdcp_post.LEVELS
            for side, sign in pfdcp_post.SIDES]


def sweep_deck(corner):
    """Return the alternating sweep deck with the corner's models ahead of it."""
    lines = (ROOT / "benches" / "pfdcp.sp").read_text().splitlines()
    body = [line for line in lines[1:] if "sg13g2_stdcell.spice" not in line]
    return deck_head(corner, lines[0]) + [f".param vdd={corner.vdd}"] + body


def held_deck(corner, levels=pfdcp_post.LEVELS):
    """Return the deck that holds each error behind the DTC pair, at these voltages, until its zero settles."""
    vdd = corner.vdd
    chains = [chain for chain in held_chains(vdd) if chain[0].split("_")[0] in levels]
    lines = deck_head(corner, "PFD and pump with the divider held late or early behind the DTC pair", ["dtc_pair"])
    lines += [f".param vdd={vdd}", ".options rshunt=1e11"]

    # one detector as the loop builds it, with a meter between pump and filter
    lines += [".subckt held_chain vdd vdrv ref_src div_src c7 c0 guard hold pre vtune",
              "rref ref_src ref_in 50",
              "xbdiv div_in div_src vdrv 0 sg13g2_buf_4",
              "xw_div div_in 0 cparasitic C=20f",
              "xrefbuf vdd 0 ref_in ref_b refbuf",
              "xdtc vdd 0 ref_b div_in c7 c0 c0 c0 c0 c0 c0 c0 ref_d div_d dtc_pair",
              "xpfd vdd 0 ref_d div_d guard up upb dn dnb hold_fast pfd",
              "xcp vdd 0 up upb dn dnb hold hold_fast pre vtune cp",
              "vmeter vtune vt_lpf dc 0",
              "xlpf vt_lpf 0 lpf",
              "xbbpd vdd 0 ref_d div_d c7 c0 c0 c0 c0 c0 c0 sign bbpd",
              "xw_ref_b ref_b 0 cparasitic C=8f",
              "xw_up up 0 cparasitic C=4f", "xw_upb upb 0 cparasitic C=4f",
              "xw_dn dn 0 cparasitic C=4f", "xw_dnb dnb 0 cparasitic C=4f",
              "xw_sign sign 0 cparasitic C=10f",
              ".ends held_chain"]

    # static code 128 and controls through kit buffers
    # The PFD's flip-flops start in any state, so the pump stays on hold through the
    # first cycle. The preset stays off, because its release put 35 fC on vtune and
    # the replica loop then took 14 cycles to recover; the shunt lets the operating
    # point solve without it.
    lines += [f"vdd vdd 0 {vdd}", f"vdd_drv vdd_drv 0 {vdd}",
              f"vhigh high_src 0 dc {vdd}", "vlow low_src 0 dc 0",
              f"vhold hold_src 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 50e-12:.4e} 0)",
              "xb_c7 c7 high_src vdd_drv 0 sg13g2_buf_1",
              "xb_c0 c0 low_src vdd_drv 0 sg13g2_buf_1",
              "xb_guard guard low_src vdd_drv 0 sg13g2_buf_1",
              "xb_hold hold hold_src vdd_drv 0 sg13g2_buf_1",
              "xb_pre pre low_src vdd_drv 0 sg13g2_buf_1"]

    # one chain for each voltage and sign
    for name, volts, sign in chains:
        delay = T_FIRST - PATH_SKEW + sign * HELD_ERROR
        lines += [f"vref_{name} ref_{name} 0 pulse(0 {vdd} {T_FIRST:.4e} 50p 50p 3.95n {T_REF:.4e})",
                  f"vdiv_{name} div_{name} 0 pulse(0 {vdd} {delay:.4e} 50p 50p 3.95n {T_REF:.4e})",
                  f"x{name} vdd vdd_drv ref_{name} div_{name} c7 c0 guard hold pre vt_{name} held_chain",
                  f".ic v(x{name}.vt_lpf)={volts:.4f} v(x{name}.xlpf.mid)={volts:.4f}"]

    # run cycle by cycle until every voltage's zero holds still, or the cap
    stop = T_FIRST + (HELD_CAP + 1) * T_REF
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "option klu",
               f"let cap = {HELD_CAP}", f"let span = {HELD_SPAN}", f"let limit = {STOP_LIMIT:.3e}",
               f"let err = {HELD_ERROR:.3e}", "let n = 1"]
    control += [f"let q_{name} = vector({HELD_CAP})" for name, _, _ in chains]
    control += [f"let z_{level} = vector({HELD_CAP})" for level in levels]
    control += [f"let moved = vector({len(levels)})",
                f"let tnext = {T_FIRST + 2 * T_REF - MARGIN:.4e}",
                "stop when time > $&tnext",
                f"tran 1p {stop:.4e} 0 {HELD_STEP}",
                "while n < cap",
                f"  let start = {T_FIRST - MARGIN:.4e} + n * {T_REF:.4e}",
                f"  let end = start + {T_REF:.4e}"]
    for name, _, _ in chains:
        control += [f"  meas tran q integ i(v.x{name}.vmeter) from=$&start to=$&end",
                    f"  let q_{name}[n] = q"]
    for index, level in enumerate(levels):
        late, early = f"q_{level}_late[n]", f"q_{level}_early[n]"
        control += [f"  let z_{level}[n] = err - {late} * 2 * err / ({late} - {early})",
                    f"  let moved[{index}] = 1"]
    control += ["  if n > span"]
    for index, level in enumerate(levels):
        control += [f"    let moved[{index}] = abs(z_{level}[n] - z_{level}[n - span])"]
    control += ["  end",
                "  let n = n + 1",
                "  if vecmax(moved) < limit",
                "    break",
                "  end",
                "  if n < cap",
                f"    let tnext = end + {T_REF:.4e}",
                "    delete all",
                "    stop when time > $&tnext",
                "    resume",
                "  end",
                "end",
                "echo held cycles $&n",
                "rusage trantime tranpoints",
                "wrdata held_wave.txt " + " ".join(
                    f"v(x{name}.ref_d) v(x{name}.div_d) i(v.x{name}.vmeter)" for name, _, _ in chains),
                ".endc", ".end"]
    return lines + control


def main():
    corner = corner_from_environment()
    print(f"pfdcp: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # run the sweep and each voltage's held errors as parallel ngspice processes
    PROCESSES[0] = 1 + len(pfdcp_post.LEVELS)
    jobs = [lambda: run_ngspice(corner, "sweep", sweep_deck(corner))]
    jobs += [lambda level=level: run_ngspice(corner, f"held_{level}", held_deck(corner, [level]))
             for level in pfdcp_post.LEVELS]
    sweep, *held = run_together(jobs)
    print(f"pfdcp: {sweep.cpu_s + sum(run.cpu_s for run in held):.1f} s of CPU in all", flush=True)

    # measure both
    try:
        pfdcp_post.report(sweep.folder / "pfdcp_wave.txt",
                          {level: run.folder / "held_wave.txt" for level, run in zip(pfdcp_post.LEVELS, held)},
                          corner.vdd)
    except (OSError, KeyError, ValueError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
