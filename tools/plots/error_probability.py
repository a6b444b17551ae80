#!/usr/bin/env python3
# ==============================================================================
# error_probability.py : model bit-error probability against core supply
# ==============================================================================

import argparse
import csv
import pathlib
import subprocess
import sys

import numpy as np

from plotting import Missing, footer, new_figure, save

CORE_RANGE_V = (0.54, 0.66)
VALID = 1e-9
FLOOR = 1e-16
COLOURS = {"typical": "C0", "slow": "C3", "fast": "C2", "weak_nmos": "C1", "weak_pmos": "C4"}


def read_curves(run, corner):
    path = run / "spec" / "model" / corner / "model_curves.csv"
    if not path.is_file():
        raise Missing(f"no model curves {path}")
    rows = [row for row in csv.DictReader(path.open()) if row["condition"].startswith("supply_")]
    if not rows:
        raise Missing(f"{path} holds no supply point")
    rows.sort(key=lambda row: float(row["vdd"]))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=pathlib.Path, required=True,
                        help="root of the clone whose signoff run made the curves")
    parser.add_argument("--corners", default="typical,slow,fast,weak_nmos,weak_pmos")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    try:
        run = args.root / "build" / "signoff" / "indigo_latch"
        commit = subprocess.run(["git", "-C", str(args.root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        entries = {"config": "signoff/indigo_latch.toml", "commit": commit}
        curves = {corner: read_curves(run, corner) for corner in args.corners.split(",")}
    except (Missing, KeyError, subprocess.CalledProcessError) as problem:
        sys.exit(f"error_probability: {problem}")

    figure = new_figure()
    axes = figure.subplots()
    axes.axvspan(*CORE_RANGE_V, color="0.93", zorder=0)
    axes.axhspan(FLOOR, VALID, color="0.85", zorder=0, hatch="///", fill=False, linewidth=0)
    axes.text(0.505, 3e-10, "below 1e-9: Gaussian tails beyond six sigma, outside the model's range",
              fontsize=6, color="0.3")
    for corner, rows in curves.items():
        vdd = np.array([float(row["vdd"]) for row in rows])
        ber = np.array([max(float(row["ber"]), FLOOR) for row in rows])
        axes.semilogy(vdd, ber, marker="o", markersize=3, color=COLOURS.get(corner, "k"), label=corner)
    axes.set_ylim(FLOOR, 2)
    axes.set_xlim(0.495, 0.705)
    axes.set_xlabel("core supply VDD (V)")
    axes.set_ylabel("bit-error probability, worse stored value")
    axes.set_title("Bit-error probability at the calibrated setting (model)")
    axes.legend(fontsize=6, loc="upper right")
    footer(figure, f"Model in model/ from the model testbench of signoff run of {entries['config']}, "
                   f"commit {entries['commit']}, at each corner's process and temperature; read path "
                   f"extracted, other blocks schematic. Calibration runs at each supply.")
    figure.subplots_adjust(bottom=0.17)
    save(figure, args.out)


if __name__ == "__main__":
    main()
