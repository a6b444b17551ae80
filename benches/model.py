#!/usr/bin/env python3
# ==============================================================================
# model.py : block parameters of the bitline model, at one signoff corner
# ==============================================================================
"""Block benches for the bitline model, and the model's figures.

Every parameter of the model in model/ is simulated here, at the signoff
corner's process, through the corner's header and the cells of the run:
the read, leakage and dummy currents with their mismatch, the line
capacitances from a charge run, the XOR trip level and delay from the
replica driven by its own wordline gates, the sense amplifier offset from
32 mismatched instances and its input noise from .noise. The transistor
column of column_k.sp runs at the same corner for model_agreement.

The conditions are the corner itself, the four ends of the temperature
and supply range at the corner's process, and a supply grid from 0.50 to
0.70 V at the corner's temperature. Each kind of block runs in one deck
that steps through all of them (model/decks.py).
"""

import os
import pathlib
import pickle
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decks, readout               # noqa: E402
from model.report import evaluate, write_curves  # noqa: E402

ENDS     = [(0, 0.54), (0, 0.66), (70, 0.54), (70, 0.66)]
SUPPLIES = [0.50, 0.54, 0.58, 0.62, 0.66, 0.70]


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Transistor column at the corner
# ------------------------------------------------------------------------------

def column_k(runner, root):
    def resolved(path):
        text = path.read_text().replace("$ROOT", str(root))
        for include in re.findall(rf"^\.include\s+({re.escape(str(root))}/benches/\S+)", text, re.M):
            copy = runner.work / pathlib.Path(include).name
            copy.write_text(resolved(pathlib.Path(include)))
            text = text.replace(include, str(copy))
        return text

    text = runner.ngspice("column_k", runner.header + f".include {runner.cells}\n"
                          + resolved(root / "benches" / "column_k.sp"))
    return {k: readout.figure(text, f"swing_mv_k{k}", "column_k") / 1e3 for k in (1, 2, 3, 4)}


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# Conditions that fall on the same temperature and supply share one point;
# the point is sensed when any of them is.

def conditions(corner_temp, corner_vdd):
    named = {"corner": (corner_temp, corner_vdd, True)}
    for temp, vdd in ENDS:
        named[f"end_{temp}c_{int(round(vdd * 100))}"] = (temp, vdd, True)
    for vdd in SUPPLIES:
        named[f"supply_{int(round(vdd * 100))}"] = (corner_temp, vdd, False)
    points = {}
    alias = {}
    sensed = set()
    for name, (temp, vdd, sense) in named.items():
        key = (float(temp), round(vdd, 3))
        if key not in points:
            points[key] = decks.Point(name, temp, vdd)
        alias[name] = points[key].name
        if sense:
            sensed.add(points[key].name)
    return list(points.values()), alias, sensed


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    cells = work / "cells.spice"
    if not cells.exists():
        cells.write_text(cells_text)
    runner = decks.Runner(work, header, cells)

    points, alias, sensed = conditions(corner_temp, corner_vdd)
    try:
        found = decks.simulate(runner, points, sensed, decks.netlists(ROOT, cells_text))
        transistor = column_k(runner, ROOT)
    except decks.SimulationError as error:
        fail(str(error))
    simulated = {name: found[point] for name, point in alias.items()}

    with open(work / "model_parameters.pkl", "wb") as out:
        pickle.dump({"simulated": simulated, "transistor": transistor}, out)
    figures, curves = evaluate(simulated, transistor, decks.GAP)
    write_curves(work / "model_curves.csv", curves)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
