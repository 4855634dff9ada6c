"""Closed-loop bench helpers"""

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from dataclasses import dataclass, field
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# A shunt on every node lets the operating point of the whole loop solve the
# divider's dynamic nodes, the latches and the held filter by source stepping.
# A 100 MOhm shunt moved the pump's zero-charge error from -5 to -22 ps at
# slow, so the settling deck, which sets the lock figure, takes 100 GOhm. The
# decks with the transistor VCO and divider keep 100 MOhm, because their
# operating point fails at fast with the weaker shunt; their counts, tuning
# steps and power do not rest on the pump's offset.
# ngspice takes trtol=1 for decks with XSPICE models, and the settling deck
# keeps it. At its 25 ps step limit, xtrtol=3 and 7 cut its time points by 22
# to 40 % but moved single cycles' PFD errors by up to 7.7 and 10.6 ps and the
# last window's figures by up to 3 ps at tt and fast. With 100 ps steps,
# xtrtol=7 collapsed vtune mid-settling at fast. The transistor decks hold
# their step to 6 ps, where trtol=7 gave the same counts and power at tt with
# half the time points.
SOLVER = ".options method=trap rshunt=1e11"
TRANSISTOR_SOLVER = ".options method=trap rshunt=1e8 xtrtol=7"


@dataclass
class Corner:
    """The corner that signoff hands to a command bench."""

    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    coil_q: float
    seed: int = 1
    extra: dict = field(default_factory=dict)


def corner_from_environment():
    """Read the corner from the signoff variables, failing where one is missing."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing signoff variables: {' '.join(missing)}")
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        workdir=Path(os.environ["SIGNOFF_DIR"]),
        coil_q=float(os.environ.get("SIGNOFF_COIL_Q", "10")),
        seed=int(os.environ.get("SIGNOFF_SEED") or 1),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SystemExit(f"missing signoff file {path}")
    corner.workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(corner.workdir)
    return corner


def write_spiceinit(folder):
    """Write the ngspice start-up file that loads the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def subcircuits(text):
    """Split SPICE text into its subcircuit definitions by name, with the rest under ''."""
    blocks = {"": []}
    name = ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            blocks[name] = []
        blocks[name].append(line)
        if words and words[0].lower() == ".ends":
            name = ""
    return blocks


def deck_head(corner, title, levels=(), behavioural=()):
    """Return the first lines of a deck: title, corner models, cells and levels.

    Blocks named in behavioural are taken from the behavioural models in
    benches/behavioural instead of the transistor cells.
    """
    netlist = corner.netlist
    lines = [title, f".include {corner.header}"]
    if behavioural:
        cells = subcircuits(netlist.read_text())
        models = subcircuits((ROOT / "benches/behavioural/blocks.spice").read_text())
        missing = [name for name in behavioural if name not in models]
        if missing:
            raise SystemExit(f"no behavioural model of {' '.join(missing)}")
        kept = [cells[name] for name in cells if name and name not in behavioural]
        kept += [models[name] for name in behavioural]
        netlist = corner.workdir / ("cells_" + "_".join(sorted(behavioural)) + ".spice")
        netlist.write_text("\n".join(line for block in kept for line in block) + "\n")
        lines.append(f"* behavioural: {' '.join(behavioural)}")
    lines += [f".include {netlist}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels]
    return lines


@dataclass
class Run:
    """What one ngspice run left behind."""

    log: str
    cpu_s: float
    steps: int
    reversals: int = 0
    folder: Path = None
    wall_s: float = 0.0


# No cap unless a bench sets one
SLOTS = [None]


def run_ngspice(corner, name, lines, limit_s=3600):
    """Write and run one deck in its own folder under the corner's; fail on any ngspice error."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    print(f"loop: running {name}", flush=True)

    # Wait on this child alone, so that parallel runs each get their own CPU time
    with SLOTS[0] or nullcontext():
        start = time.time()
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                       stdout=stream, stderr=subprocess.STDOUT)
            timer = threading.Timer(limit_s, process.kill)
            timer.start()
            _, status, usage = os.wait4(process.pid, 0)
            timer.cancel()
    returncode = os.waitstatus_to_exitcode(status)
    process.returncode = returncode
    text = log.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    if returncode != 0:
        raise SystemExit(f"ngspice failed on {name} (exit {returncode}); see {log}")

    # The co-simulation reports each step that ngspice takes back after Icarus
    # has moved on. Only signals with a VCO period of slack or more cross it,
    # so these lines are counted, not failed.
    reversals = len(re.findall(r"time reversal .* in Icarus Shim VPI", text))
    fatal = [line for line in text.splitlines()
             if re.search(r"\b(error|Error|ERROR)\b", line) and "measure" not in line
             and "Icarus Shim VPI" not in line]
    if fatal:
        raise SystemExit(f"ngspice reported errors on {name}: {fatal[0]} (see {log})")
    match = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    steps = int(match.group(1)) if match else 0
    wall = time.time() - start
    print(f"loop: {name} took {cpu:.1f} s of CPU ({wall:.1f} s), "
          f"{steps} time points, {reversals} steps taken back under co-simulation", flush=True)
    return Run(text, cpu, steps, reversals, folder, wall)


PROCESSES = [2]


def limit_processes(count):
    """Cap the ngspice processes that run at once, whichever thread starts them."""
    SLOTS[0] = threading.BoundedSemaphore(count)


def run_together(jobs, workers=None):
    """Run deck jobs as parallel ngspice processes and return their results in order."""
    with ThreadPoolExecutor(max_workers=workers or PROCESSES[0]) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def run_cocotb(work, test_module, extra_env):
    """Build spreadclock_ctrl in Icarus, run a cocotb module of benches/logic in work, return its cases."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SystemExit("no RTL sources")
    runner = get_runner("icarus")
    build_dir = work / "build"
    print(f"compiling {len(sources)} files", flush=True)
    runner.build(sources=sources, hdl_toplevel="spreadclock_ctrl", build_dir=build_dir,
                 timescale=("1ns", "1ps"), always=True)

    # The runner hands this process's path to the simulator's Python
    for folder in (ROOT / "python", ROOT / "benches" / "logic"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    print(f"running {test_module}", flush=True)
    results = runner.test(hdl_toplevel="spreadclock_ctrl", test_module=test_module,
                          build_dir=build_dir, test_dir=work, extra_env=extra_env)
    return list(ElementTree.parse(results).getroot().iter("testcase"))


def measured(log, name):
    """Return a value that the deck printed as 'name = value'; fail if it is absent."""
    match = None
    for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M):
        pass
    if match is None:
        raise SystemExit(f"the deck printed no value for {name}")
    return float(match.group(1))


def buffered(inputs, outputs, supply="vdd", ground="0", cell="sg13g2_buf_1", prefix="xb"):
    """Return kit buffer instances from each input net to its output net (output first)."""
    return [f"{prefix}{index} {out} {net} {supply} {ground} {cell}"
            for index, (net, out) in enumerate(zip(inputs, outputs))]


def bits(value, width):
    """Return the bits of value, MSB first."""
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]
