import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FREQUENCY_RTOL = 1e-6

# ngspice prints every value as a plain decimal with an exponent. A token that
# float() takes but ngspice never writes (nan, inf, 1_0) counts as garbled.
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class SpiceOutputError(Exception):
    def __init__(self, path, reason):
        self.path = str(path)
        self.reason = reason
        super().__init__(f"{self.path}: {reason}")


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    values: dict


def read_table(path, expected, min_rows=1):
    """Scale and value columns of a wrdata file written with wr_singlescale and
    wr_vecnames, checked whole: header names, column count, number format, a
    final newline and a strictly increasing first column."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise SpiceOutputError(path, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceOutputError(path, f"cannot read ({error})") from None

    if not text.strip():
        raise SpiceOutputError(path, "file is empty")

    # ngspice ends every row with a newline, so a missing one means the file
    # was cut inside its last row even when that row still parses
    if not text.endswith("\n"):
        raise SpiceOutputError(path, "truncated inside the last line (no final newline)")

    lines = text[:-1].split("\n")

    # HEADER
    header = lines[0].split()
    if header != expected:
        raise SpiceOutputError(
            path, f"header {' '.join(header)!r} is not {' '.join(expected)!r}")

    # ROWS
    columns = len(expected)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != columns:
            raise SpiceOutputError(
                path, f"line {number} has {len(tokens)} columns, expected {columns}")
        row = []
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise SpiceOutputError(path, f"line {number}: {token!r} is not a number")
            value = float(token)
            if not math.isfinite(value):
                raise SpiceOutputError(path, f"line {number}: {token!r} is out of range")
            row.append(value)
        rows.append(row)
    if len(rows) < min_rows:
        raise SpiceOutputError(
            path, f"{len(rows)} data lines, too few (at least {min_rows})")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise SpiceOutputError(path, f"{expected[0]} does not increase at line {bad}")
    return data


def read_wrdata(path, vectors, *, complex_values, start, stop, points=None):
    """Read a frequency sweep written with wr_singlescale and wr_vecnames.

    The whole file is checked before anything is returned: the table as
    read_table checks it, a frequency grid that covers start to stop and, if
    given, the point count.
    """
    vectors = [name.lower() for name in vectors]
    width = 2 if complex_values else 1
    expected = ["frequency"] + [name for name in vectors for _ in range(width)]
    data = read_table(path, expected)
    frequency = data[:, 0]

    # FREQUENCY GRID
    if frequency[0] <= 0:
        raise SpiceOutputError(path, f"first frequency {frequency[0]:g} Hz is not positive")
    if frequency[0] > start * (1 + FREQUENCY_RTOL):
        raise SpiceOutputError(
            path, f"grid starts at {frequency[0]:g} Hz, above the requested {start:g} Hz")
    if frequency[-1] < stop * (1 - FREQUENCY_RTOL):
        raise SpiceOutputError(
            path, f"grid stops at {frequency[-1]:g} Hz, short of the requested {stop:g} Hz")
    if points is not None and len(frequency) != points:
        raise SpiceOutputError(path, f"{len(frequency)} points, expected {points}")

    # VECTORS
    values = {}
    for index, name in enumerate(vectors):
        if complex_values:
            column = 1 + 2 * index
            values[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            values[name] = data[:, 1 + index]
    return Sweep(frequency=frequency, values=values)
