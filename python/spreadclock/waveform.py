"""ngspice wrdata reader"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class Waveform:
    """Vectors of one wrdata file on a common time scale."""

    time: np.ndarray
    values: np.ndarray
    names: tuple = ()

    def __len__(self):
        return self.values.shape[0]

    def __getitem__(self, key):
        if isinstance(key, str):
            if key not in self.names:
                raise KeyError(f"no vector {key!r} in {self.names}")
            key = self.names.index(key)
        return self.values[key]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, single_scale=False):
    """Read an ngspice wrdata file.

    Columns are pairs of time and value unless single_scale is set (one
    time column, then the values). A header written under wr_vecnames
    gives the names and the layout.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # Take names and layout from the header
    names = ()
    if not all(_is_number(token) for token in lines[0]):
        header = lines.pop(0)
        single_scale = header.count("time") == 1
        names = tuple(token for token in header if token != "time")
        if header[0] != "time":
            raise ValueError(f"{path}: header does not start with time: {header}")

    if len(lines) < 2:
        raise ValueError(f"{path} holds fewer than two samples")
    widths = {len(row) for row in lines}
    if len(widths) != 1:
        raise ValueError(f"{path} is ragged: rows have {sorted(widths)} columns")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinite values")

    # Split scale and value columns
    width = data.shape[1]
    if single_scale:
        if width < 2:
            raise ValueError(f"{path} has no value column")
        time = data[:, 0]
        values = data[:, 1:].T
    else:
        if width < 2 or width % 2:
            raise ValueError(f"{path} has {width} columns, not time and value pairs")
        scales = data[:, 0::2]
        time = scales[:, 0]
        if np.any(scales != time[:, None]):
            raise ValueError(f"{path}: the time columns differ")
        values = data[:, 1::2].T
    if names and len(names) != values.shape[0]:
        raise ValueError(f"{path}: header names {len(names)} vectors, data holds {values.shape[0]}")

    # Keep the later of two samples at one time; ngspice writes both at a breakpoint
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmin(step))
        raise ValueError(f"{path}: time goes back at sample {row + 1}")
    keep = np.concatenate((step > 0, [True]))
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path} holds fewer than two distinct times")
    return Waveform(time=time[keep], values=values[:, keep], names=names)
