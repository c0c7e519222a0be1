"""Measurements that the command benches make from ngspice's output.

Each function raises ValueError on a missing, empty or garbled input, so that a bench that
cannot measure fails rather than printing a figure.
"""

import math
from pathlib import Path


def read_wrdata(path, columns=2):
    """Rows of floats from an ngspice `wrdata` file: scale, value (, scale, value ...)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) < columns or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: needs {columns} finite columns: {line.strip()[:60]!r}")
        rows.append(values[:columns])
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def join_sweeps(down, up, out, columns=2):
    """One ascending sweep from two that start at one point: down (descending) and up.

    The rows of down are reversed and those of up follow without their first, the shared start;
    the joined rows are written to out as wrdata would and returned.
    """
    low, high = read_wrdata(down, columns), read_wrdata(up, columns)
    if low[0][0] != high[0][0]:
        raise ValueError(f"{down} and {up} start at {low[0][0]} and {high[0][0]}, not at one point")
    rows = low[::-1] + high[1:]
    scale = [row[0] for row in rows]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise ValueError(f"{down} and {up} do not join into one ascending sweep")
    write_rows(rows, out)
    return rows


def write_rows(rows, out):
    """Rows of numbers written to out as wrdata would."""
    Path(out).write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


def box_tc_ppm(temps, volts):
    """Box-method temperature coefficient in ppm/C: (Vmax - Vmin) / (Vmean * (Tmax - Tmin)).

    The box spans the temperatures given; at least two distinct ones are needed.
    """
    temps, volts = list(temps), list(volts)
    if len(temps) != len(volts) or len(temps) < 2:
        raise ValueError("box_tc_ppm needs two or more (temperature, voltage) pairs")
    if not all(map(math.isfinite, temps + volts)):
        raise ValueError("box_tc_ppm: a value is not finite")
    span = max(temps) - min(temps)
    mean = sum(volts) / len(volts)
    if span <= 0 or mean <= 0:
        raise ValueError("box_tc_ppm needs a temperature span and a positive voltage")
    return (max(volts) - min(volts)) / (mean * span) * 1e6


def code_of_bits(bits):
    """The trim code of six bits given MSB first, each 0 or 1."""
    bits = list(bits)
    if len(bits) != 6 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a trim code is six bits of 0 or 1, not {bits!r}")
    return sum(bit << (5 - k) for k, bit in enumerate(bits))


def values(text):
    """{name: float} of the lines 'name = number' that a deck echoes; a repeated name keeps its last."""
    found = {}
    for line in text.splitlines():
        name, sep, rest = line.partition(" = ")
        if sep and name.strip().isidentifier():
            try:
                found[name.strip()] = float(rest.split()[0])
            except (ValueError, IndexError):
                continue
    return found
