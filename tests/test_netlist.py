"""Netlist flattening and raw file tests"""

import numpy as np
import pytest

from spreadclock import netlist

CELLS = """
* two levels
.subckt inner a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=1u l=0.13u
xm2 y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
c1 y vss 1f
.ends
.subckt outer in out vdd vss
x1 in mid vdd vss inner
x2 mid out vdd vss inner
r1 out vss 1k
.ends
"""


def test_flatten_two_levels():
    cells = netlist.read_subcircuits(CELLS)
    flat = netlist.flatten(["xtop a b vdd 0 outer", "vdd vdd 0 1.2"], cells)
    print("\n".join(flat))
    assert "xxtop_x1_xm1 xtop_mid a 0 0 sg13_lv_nmos w=1u l=0.13u" in flat
    assert "xxtop_x2_xm2 b xtop_mid vdd vdd sg13_lv_pmos w=2u l=0.13u" in flat
    assert "cxtop_x2_c1 b 0 1f" in flat
    assert "rxtop_r1 b 0 1k" in flat
    assert "vdd vdd 0 1.2" in flat
    assert netlist.nets_of(flat) == {"a", "b", "vdd", "xtop_mid"}


def test_flatten_refuses_what_it_cannot_map():
    cells = netlist.read_subcircuits(CELLS)
    with pytest.raises(ValueError, match="nodes"):
        netlist.flatten(["xtop a b vdd outer"], cells)
    with pytest.raises(ValueError, match="parameters"):
        netlist.read_subcircuits(".subckt coil a b q=10\nl1 a b 1n\n.ends\n")
    with pytest.raises(ValueError, match="no .ends"):
        netlist.read_subcircuits(".subckt open a b\nr1 a b 1\n")


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(blob)
    return path


def test_raw_file_and_node_voltages(tmp_path):
    path = write_raw(tmp_path / "run.raw", ["time", "v(a)", "v(xtop_mid)", "i(vdd)"],
                     [[0.0, 0.0, 1.2, 1e-3], [1e-9, 1.0, 0.2, 2e-3]])
    names, data = netlist.read_raw(path)
    values = netlist.node_voltages(names, data, 0.25e-9)
    assert values == pytest.approx({"a": 0.25, "xtop_mid": 0.95})
    with pytest.raises(ValueError, match="outside"):
        netlist.node_voltages(names, data, 2e-9)


def test_raw_file_fails_when_short_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read_raw(tmp_path / "absent.raw")
    short = write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 0.0]], points=2)
    with pytest.raises(ValueError, match="values"):
        netlist.read_raw(short)
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(ValueError, match="binary"):
        netlist.read_raw(tmp_path / "text.raw")
