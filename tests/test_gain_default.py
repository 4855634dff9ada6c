"""Reset value of the DTC gain register"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Mid-code step of the DTC pair at tt (dtc bench, schematic) and the VCO
# period at word 25.6
TYPICAL_STEP_S = 5.970e-12
VCO_PERIOD_S = 1 / (25.6 * 125e6)


def reset_gain(path):
    """Return the RESET_GAIN default of one RTL file in codes a VCO period."""
    text = path.read_text()
    match = re.search(r"RESET_GAIN\s*=\s*16'h([0-9A-Fa-f]{4})\s*,", text)
    if match is None:
        raise ValueError(f"{path}: no 16-bit hex RESET_GAIN default")
    return int(match.group(1), 16) / 256


@pytest.mark.parametrize("name", ["spreadclock_ctrl.sv", "spreadclock_apb_regs.sv",
                                  "spreadclock_control.sv", "spreadclock_calibration.sv"])
def test_reset_gain_is_the_typical_step(name):
    gain = reset_gain(ROOT / "rtl" / name)
    expected = VCO_PERIOD_S / TYPICAL_STEP_S
    print(f"{name}: reset gain {gain:.3f}, typical {expected:.3f} codes a VCO period")
    assert gain == pytest.approx(expected, rel=0.01)


def test_reset_gain_parser_refuses_a_missing_default(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text("module regs #(parameter int RESET_GAIN = 78) ();\nendmodule\n")
    with pytest.raises(ValueError):
        reset_gain(path)
