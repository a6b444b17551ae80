# ==============================================================================
# readout.py : strict readers of the model benches' ngspice output
# ==============================================================================
"""Readers that fail on a missing, short or garbled bench output."""

import math
import re

import numpy as np


class BenchOutputError(ValueError):
    """A bench output that the model cannot take its parameters from."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchOutputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchOutputError(f"{where}: value {text} is not finite")
    return value


def figure(output, name, where):
    """The last 'name = value' line of an output."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise BenchOutputError(f"{where} printed no {name}")
    return _number(found[-1], f"{where}: {name}")


def prints(output, where):
    """Scalars and vectors that ngspice's print wrote, by name.

    A scalar is 'name = value'. A vector prints as a table whose column is
    headed by its name; it is returned as an array.
    """
    values = {}
    for name, text in re.findall(r"^([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$", output, re.M):
        values[name.lower()] = _number(text, f"{where}: {name}")
    lines = output.splitlines()
    for index, line in enumerate(lines):
        head = re.match(r"^Index\s+(\S+)\s*$", line)
        if not head:
            continue
        name = head.group(1).lower()
        data = []
        for row in lines[index + 1:]:
            if re.match(r"^-+\s*$", row) or not row.strip():
                continue
            cells = row.split()
            if len(cells) != 2 or not cells[0].isdigit():
                break
            data.append(_number(cells[1], f"{where}: {name}[{cells[0]}]"))
        if not data:
            raise BenchOutputError(f"{where}: vector {name} has no values")
        values[name] = np.array(data)
    if not values:
        raise BenchOutputError(f"{where}: no printed values")
    return values


def table(path, where):
    """A wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        text = path.read_text()
    except OSError:
        raise BenchOutputError(f"{where}: no output file {path.name}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchOutputError(f"{where}: {path.name} is too short")
    names = [name.lower() for name in rows[0]]
    data = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise BenchOutputError(f"{where}: line {number} of {path.name} has {len(row)} columns, not {len(names)}")
        data.append([_number(cell, f"{where}: line {number}") for cell in row])
    data = np.array(data)
    return {name: data[:, column] for column, name in enumerate(names)}


def crossing(x, y, level):
    """The x at which y first crosses level, by linear interpolation."""
    x = np.asarray(x, float)
    y = np.asarray(y, float) - level
    sign = np.sign(y)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    change = [i for i in change if y[i] != y[i + 1]]
    if not change:
        raise BenchOutputError(f"the curve never crosses {level:.4g}")
    i = change[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def timing(output, where):
    """The replica's wordline, trip and SE times for k = 1 to 4."""
    blocks = re.split(r"^k_done\s*=\s*(\d)\s*$", output, flags=re.M)
    found = {}
    for text, k in zip(blocks[0::2], blocks[1::2]):
        times = {name: figure(text, name, f"{where}, k = {k}") for name in ("t_dwl", "t_trip", "t_se")}
        if not times["t_dwl"] < times["t_trip"] < times["t_se"]:
            raise BenchOutputError(f"{where}, k = {k}: wordline, trip and SE out of order")
        found[int(k)] = times
    if sorted(found) != [1, 2, 3, 4]:
        raise BenchOutputError(f"{where}: timing for k = {sorted(found)} only")
    return found
