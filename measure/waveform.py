"""Reading the text files that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


SLACK = 1e-15


class WaveformError(ValueError):
    """A waveform that is missing, empty or garbled."""


def read(path, complex_values=False):
    """Return (x, [y, ...]) from a wrdata file.

    wrdata writes a scale column before every vector, so a file with n real vectors has 2n
    columns and one with n complex vectors 3n. Lines starting with '#' are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if not rows:
        raise WaveformError(f"{path}: empty waveform")
    width = len(rows[0])
    group = 3 if complex_values else 2
    if width < group or width % group or any(len(row) != width for row in rows):
        raise WaveformError(f"{path}: ragged or wrong number of columns ({width})")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    x = data[:, 0]
    for column in range(group, width, group):
        if not np.array_equal(data[:, column], x):
            raise WaveformError(f"{path}: the vectors do not share one scale")
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise WaveformError(f"{path}: the scale is not strictly increasing")
    if complex_values:
        return x, [data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, width, 3)]
    return x, [data[:, k + 1] for k in range(0, width, 2)]


def window(x, y, start, stop, least=8):
    """The samples of y with start <= x <= stop; the window must lie inside the record."""
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise WaveformError(f"empty window {start:g} to {stop:g}")
    # a femtosecond of slack, for ends computed from sums of parameters that round
    if start < x[0] - SLACK or stop > x[-1] + SLACK:
        raise WaveformError(f"window {start:g} to {stop:g} lies outside the record ({x[0]:g} to {x[-1]:g})")
    inside = (x >= start) & (x <= stop)
    if inside.sum() < least:
        raise WaveformError(f"window {start:g} to {stop:g} holds {inside.sum()} samples, fewer than {least}")
    return x[inside], y[inside]


def resample(x, y, start, stop, points):
    """y on an even grid, for a transient whose time steps vary."""
    window(x, y, start, stop, least=2)
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, x, y)
