#!/usr/bin/env python3
# ==============================================================================
# run_times.py : run times per testbench from a signoff run
# ==============================================================================
"""Prints a Markdown table of the run times of each testbench in a signoff
run folder (build/signoff/NAME), one row a bench.

A run's time is the span from its deck (run.sp) to the last write of its log
(run.log, or command.log for a command testbench). Each run is one ngspice
process on one thread, and signoff starts no more runs than there are
cores, so a run's wall time is also close to its CPU time.
"""

import argparse
import pathlib
import sys


def run_span(folder):
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file():
        deck = folder / "command.log.cmd"
        log = folder / "command.log"
    if not deck.is_file() or not log.is_file():
        raise ValueError(f"no deck and log in {folder}")
    span = log.stat().st_mtime - deck.stat().st_mtime
    if span < 0:
        raise ValueError(f"log older than deck in {folder}")
    return span


def bench_times(run):
    spec = run / "spec"
    if not spec.is_dir():
        raise ValueError(f"no spec folder in {run}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [run_span(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if spans:
            times[bench.name] = spans
    if not times:
        raise ValueError(f"no runs in {spec}")
    return times


def table(times):
    lines = ["| Testbench | Runs | Shortest run (min) | Longest run (min) | Total (CPU-min) |",
             "|---|---|---|---|---|"]
    total = 0.0
    for bench, spans in sorted(times.items(), key=lambda item: -sum(item[1])):
        total += sum(spans)
        lines.append(f"| {bench} | {len(spans)} | {min(spans) / 60:.1f} | "
                     f"{max(spans) / 60:.1f} | {sum(spans) / 60:.0f} |")
    lines.append(f"| all | {sum(len(spans) for spans in times.values())} | | | {total / 60:.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=pathlib.Path,
                        help="build/signoff/NAME folders of signoff runs")
    args = parser.parse_args()
    try:
        for run in args.runs:
            print(f"{run}\n\n{table(bench_times(run))}\n")
    except (OSError, ValueError) as problem:
        sys.exit(f"run_times: {problem}")


if __name__ == "__main__":
    main()
