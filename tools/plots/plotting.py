# ==============================================================================
# plotting.py : run folders, waveforms and figure style of the plots
# ==============================================================================

import pathlib
import re

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ECHO_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
MEAS_LINE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)$")
EXTRACTED_LINE = re.compile(r"^\* (\S+), extracted by Magic$")
WIDTH_IN = 6.0
HEIGHT_IN = 4.0
DPI = 100


class Missing(Exception):
    pass


def names(items):
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def printed_figures(log):
    if not log.is_file():
        raise Missing(f"no run log {log}")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ECHO_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def measured(log, name):
    if not log.is_file():
        raise Missing(f"no run log {log}")
    for line in log.read_text(errors="replace").splitlines():
        match = MEAS_LINE.match(line.strip())
        if match and match.group(1) == name:
            try:
                return float(match.group(2))
            except ValueError:
                break
    raise Missing(f"{log} holds no value of {name}")


def extracted_cells(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        raise Missing(f"no {path}")
    return sorted(match.group(1) for match in map(EXTRACTED_LINE.match,
                                                   path.read_text().splitlines()) if match)


def stamp(run):
    path = run / "run.stamp"
    if not path.is_file():
        raise Missing(f"no {path}; the run was not made by make plots")
    entries = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if line)
    if not {"config", "commit"} <= set(entries):
        raise Missing(f"{path} names no config or commit")
    return entries


def run_name(run, bench, corner):
    folder = run / "spec" / bench / corner
    entries = stamp(run)
    leaves = extracted_cells(folder)
    netlist = (f"{names(leaves)} extracted, other blocks schematic" if leaves
               else "schematic")
    return (f"{entries['config']}, {bench} testbench, {corner}, commit {entries['commit']}; "
            f"{netlist}")


def read_waves(path):
    if not path.is_file():
        raise Missing(f"no waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or header[0] != "time":
        raise Missing(f"{path}: {len(header)} names over {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(header)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure():
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "axes.linewidth": 0.6,
                         "lines.linewidth": 0.9})
    return plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=5.5, color="0.3", ha="left", va="bottom",
                wrap=True)


# Each trace gets its own band and is scaled to the full swing in its label.
def stacked(axes, time_ns, traces, window):
    inside = (time_ns >= window[0]) & (time_ns <= window[1])
    labels = []
    for row, (label, values, full_scale) in enumerate(traces):
        base = len(traces) - 1 - row
        axes.plot(time_ns[inside], base + 0.8 * values[inside] / full_scale, color="C0")
        axes.axhline(base, color="0.85", linewidth=0.5, zorder=0)
        labels.append((base + 0.4, label))
    axes.set_yticks([position for position, _ in labels])
    axes.set_yticklabels([label for _, label in labels])
    axes.set_xlim(window)
    axes.set_ylim(-0.2, len(traces))
    axes.tick_params(axis="y", length=0)
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)


def save(figure, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
