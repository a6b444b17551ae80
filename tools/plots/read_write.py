#!/usr/bin/env python3
# ==============================================================================
# read_write.py : write and read of one column from the column run
# ==============================================================================

import argparse
import pathlib
import re
import sys

from plotting import (Missing, footer, measured, new_figure, printed_figures, read_waves,
                      run_name, save, stacked)

WINDOW_NS = (-20.0, 140.0)
PARAM = re.compile(r"^\.param (vdd|vdd18)=(\S+)$", re.MULTILINE)


def supplies(folder):
    params = dict(PARAM.findall((folder / "run.sp").read_text()))
    if set(params) != {"vdd", "vdd18"}:
        raise Missing(f"{folder / 'run.sp'} states no vdd or vdd18")
    return float(params["vdd"]), float(params["vdd18"])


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
        if "access_ns" not in figures or "write_ns" not in figures:
            raise Missing(f"{log} holds no access_ns or write_ns")
        edges = {"write": measured(log, "t_w1"), "read": measured(log, "t_r1")}
        flipped = max(measured(log, f"t_w1_x{node}") for node in range(1, 5))
        write_ns = (flipped - edges["write"]) * 1e9
        read_ns = (measured(log, "t_q1") - edges["read"]) * 1e9
        vdd, vdd18 = supplies(folder)
        name = run_name(args.run, "column", args.corner)
    except Missing as problem:
        sys.exit(f"read_write: {problem}")

    # traces and full scales
    time = waves["time"]
    wwl_peak = waves["xdut.wwl0"].max()
    traces = [
        (f"CLK\n{vdd18:.2f} V", waves["clk"], vdd18),
        (f"WWL0\n{wwl_peak:.2f} V", waves["xdut.wwl0"], wwl_peak),
        (f"X1 word 0\n{vdd:.2f} V", waves["xdut.xarr.xcol15.xc0.x1"], vdd),
        (f"RWL0\n{vdd:.2f} V", waves["xdut.rwl0"], vdd),
        (f"RBL\n{vdd:.2f} V", waves["xdut.xarr.xcol15.rbl"], vdd),
        (f"SE\n{vdd:.2f} V", waves["xdut.xarr.xcol15.se"], vdd),
        (f"Q15\n{vdd18:.2f} V", waves["q15"], vdd18),
    ]

    figure = new_figure()
    panels = figure.subplots(1, 2, sharey=True)
    titles = {"write": f"Write of 1 to word 0: last node at {write_ns:.0f} ns",
              "read": f"Read of 1 from word 0: Q at {read_ns:.0f} ns"}
    for axes, cycle in zip(panels, ("write", "read")):
        stacked(axes, (time - edges[cycle]) * 1e9, traces, WINDOW_NS)
        axes.axvline(0, color="0.6", linewidth=0.5, linestyle=":")
        axes.set_title(titles[cycle])
        axes.set_xticks(range(0, int(WINDOW_NS[1]) + 1, 40))
        axes.set_xlabel("time from the falling CLK edge (ns)")
    panels[1].tick_params(axis="y", labelleft=False)
    figure.suptitle(f"Critical column at {args.corner}, {vdd:.2f} V core: read access "
                    f"{float(figures['access_ns']):.0f} ns and write "
                    f"{float(figures['write_ns']):.0f} ns, worst of 0 and 1", fontsize=8)
    footer(figure, name)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.86, bottom=0.2, wspace=0.06)
    save(figure, args.out)


if __name__ == "__main__":
    main()
