#!/usr/bin/env python3
# ==============================================================================
# model_cell.py : model sense margin at the corner alone
# ==============================================================================
"""The model's margin rule, calibrated and read at the signoff corner only.

The cell, replica, line and sense amplifier parameters are simulated at the
corner's own temperature and supply through the decks of model/decks.py,
with the same mismatch sets as the model bench, and the margin of a
3-sigma weak cell is printed as margin_mv.
"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decks                  # noqa: E402
from model.report import corner_figures  # noqa: E402


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner = decks.Point("corner", float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    cells = work / "cells.spice"
    if not cells.exists():
        cells.write_text(cells_text)
    runner = decks.Runner(work, header, cells)

    try:
        simulated = decks.simulate(runner, [corner], {"corner"}, decks.netlists(ROOT, cells_text))
    except decks.SimulationError as error:
        print(f"model_cell: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in corner_figures(simulated, decks.GAP).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
