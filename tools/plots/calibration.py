#!/usr/bin/env python3
# ==============================================================================
# calibration.py : replica calibration sequence from the column run
# ==============================================================================

import argparse
import pathlib
import sys

import numpy as np

from plotting import (Missing, footer, measured, new_figure, printed_figures, read_waves,
                      run_name, save, stacked)
from read_write import supplies

BEFORE_US = 0.6
AFTER_US = 1.2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=pathlib.Path, required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    try:
        folder = args.run / "spec" / "column" / args.corner
        waves = read_waves(folder / "column_waves.txt")
        log = folder / "run.log"
        figures = printed_figures(log)
        if "cal_clocks" not in figures or "k_final" not in figures:
            raise Missing(f"{log} holds no cal_clocks or k_final; calibration did not end")
        start = measured(log, "t_cal_start")
        done = measured(log, "t_cal_done")
        vdd, vdd18 = supplies(folder)
        name = run_name(args.run, "column", args.corner)
    except Missing as problem:
        sys.exit(f"calibration: {problem}")

    # RSEL pins as the number of active dummies
    time_us = (waves["time"] - start) * 1e6
    k = 1 + 2 * (waves["rsel1"] > vdd18 / 2) + (waves["rsel0"] > vdd18 / 2)
    traces = [
        (f"CLK\n{vdd18:.2f} V", waves["clk"], vdd18),
        ("RSEL\nas k", k.astype(float), 4.0),
        (f"WWL15\n{waves['xdut.wwl15'].max():.2f} V", waves["xdut.wwl15"],
         waves["xdut.wwl15"].max()),
        (f"RWL15\n{vdd:.2f} V", waves["xdut.rwl15"], vdd),
        (f"SE\n{vdd:.2f} V", waves["xdut.xarr.xcol15.se"], vdd),
        (f"Q15\n{vdd18:.2f} V", waves["q15"], vdd18),
        (f"CAL_DONE\n{vdd18:.2f} V", waves["cal_done"], vdd18),
    ]
    window = (-BEFORE_US, (done - start) * 1e6 + AFTER_US)

    figure = new_figure()
    axes = figure.subplots()
    stacked(axes, time_us, traces, window)
    axes.set_xlabel("time from reset release (us)")

    # k of each stretch of RSEL
    inside = (time_us >= window[0]) & (time_us <= window[1])
    steps = np.flatnonzero(np.diff(k[inside]) != 0) + 1
    bounds = np.concatenate(([0], steps, [inside.sum() - 1]))
    band = len(traces) - 2
    for first, last in zip(bounds[:-1], bounds[1:]):
        middle = (time_us[inside][first] + time_us[inside][last]) / 2
        axes.text(middle, band + 0.45, f"k = {k[inside][first]}", ha="center", fontsize=6)

    axes.set_title(f"Calibration at {args.corner}, {vdd:.2f} V core: "
                   f"k = {figures['k_final']} after {figures['cal_clocks']} clocks")
    footer(figure, name)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.92, bottom=0.2)
    save(figure, args.out)


if __name__ == "__main__":
    main()
