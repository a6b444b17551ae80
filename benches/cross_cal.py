#!/usr/bin/env python3
# ==============================================================================
# cross_cal.py : calibrate at one end of the range, read a weak cell at the other
# ==============================================================================
"""Calibration held across temperature and supply, at the signoff corner.

The critical column is calibrated by the start-up controller at one corner
of the temperature and supply range, with the corner's process, and read at
the opposite one: 0.66 V and 70 C against 0.54 V and 0 C, and 0.66 V and 0 C
against 0.54 V and 70 C.
Word 0 of the column is a weak cell. It is written and read with both values
at the end where calibration ran, then the k sweep deck reads its 1 at the
other end, at the k that calibration chose alone. Each pair is run both ways,
and cross_errors counts every wrong read and every failed calibration. A
calibration that fails leaves its way without a read, as it chose no k, and
the errors of its column run already count it. The weak cell is dice_cell
with its read stack made of three devices (1, 0.7 and 0.7 um), which carry
0.52 to 0.58 of the nominal stack current at the five corners, in place of a
cell 3 sigma weak.
"""

import os
import pathlib
import re
import subprocess
import sys

ENDS = {
    "hot_high":  (70, 0.66),
    "cold_low":  (0, 0.54),
    "cold_high": (0, 0.66),
    "hot_low":   (70, 0.54),
}
WAYS = [
    ("hot_high", "cold_low"),
    ("cold_low", "hot_high"),
    ("cold_high", "hot_low"),
    ("hot_low", "cold_high"),
]
OPTIONS = ".option method=gear klu reltol=2e-3"
SWEEP_IMAGE = re.compile(r'"[^"\s]*/column_sweep\.vvp"')
SWEEP_DRIVER = "column_sweep_cosim.spice"


def fail(message):
    print(f"cross_cal: {message}", file=sys.stderr)
    sys.exit(1)


def corner_header(header, temp, vdd):
    """The corner's header with its temperature and core supply replaced."""
    kept = [line for line in header.splitlines()
            if not line.lower().startswith(".temp")
            and not re.match(r"\.param\s+vdd\s*=", line, re.I)]
    return "\n".join(kept + [f".temp {temp}", f".param vdd={vdd}", OPTIONS]) + "\n"


def weak_cell(cells):
    """dice_weak, a copy of dice_cell whose lower read device is split in two."""
    match = re.search(r"^\.subckt dice_cell\b.*?^\.ends\b.*?$", cells, re.M | re.S | re.I)
    if not match:
        fail("no dice_cell in the netlist")
    text = match.group(0)
    lower = re.search(r"^(XMR2\s+RN\s+X1\s+VSS\s+VSS\s+\S+).*$", text, re.M | re.I)
    if not lower:
        fail("dice_cell has no lower read device XMR2")
    model = lower.group(1).split()[5]
    split = (f"XMR2 RN X1 RW VSS {model} W=0.7 L=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98\n"
             f"XMR3 RW X1 VSS VSS {model} W=0.7 L=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98")
    text = text[:lower.start()] + split + text[lower.end():]
    return re.sub(r"dice_cell\b", "dice_weak", text, flags=re.I) + "\n"


def run(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=work).returncode
    output = log.read_text()
    # A measure that finds no crossing is a result the decks count, not a failure.
    if status != 0 or re.search(r"^\s*(Error|ERROR)\s*:(?!\s*measure\b)", output, re.M):
        fail(f"ngspice failed in {name}; see {log}")
    return output


def figure(output, name, where, optional=False):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        if optional:
            return None
        fail(f"{where} printed no {name}")
    return float(found[-1])


def main():
    root = pathlib.Path.cwd()
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells_file = work / "cells_weak.spice"
    cells_file.write_text(cells + "\n" + weak_cell(cells))

    column = (root / "netlists" / "column.spice").read_text()
    column = re.sub(r"^(XC0\s+.*)\bdice_cell$", r"\1dice_weak", column, count=1, flags=re.M)
    if "dice_weak" not in column:
        fail("word 0 of the column was not replaced")
    (work / "column_weak.spice").write_text(column)

    def resolved(path):
        text = path.read_text().replace("$ROOT", str(root))
        text = text.replace(f"{root}/netlists/column.spice", str(work / "column_weak.spice"))
        for include in re.findall(rf"^\.include\s+({re.escape(str(root))}/benches/\S+)", text, re.M):
            copy = work / pathlib.Path(include).name
            copy.write_text(resolved(pathlib.Path(include)))
            text = text.replace(include, str(copy))
        return text

    def bench(name):
        return resolved(root / "benches" / name)

    def one_read(k):
        """The k sweep deck with its driver told to read at k alone."""
        driver = (work / SWEEP_DRIVER).read_text()
        if SWEEP_IMAGE.search(driver) is None:
            fail(f"{SWEEP_DRIVER} names no column_sweep.vvp")
        copy = work / f"column_sweep_cosim_k{k}.spice"
        copy.write_text(SWEEP_IMAGE.sub(rf'\g<0> "+k={k}"', driver))
        return sweep.replace(str(work / SWEEP_DRIVER), str(copy))

    calibrate, sweep = bench("column.sp"), bench("column_k.sp")
    if str(work / SWEEP_DRIVER) not in sweep:
        fail(f"column_k.sp does not include {SWEEP_DRIVER}")
    errors = 0
    for first, second in WAYS:
        temp, vdd = ENDS[first]
        head = corner_header(header, temp, vdd) + f".include {cells_file}\n"
        output = run(work, f"calibrate_{first}", head + calibrate.split("\n", 1)[1])
        at_calibration = int(figure(output, "errors", f"calibration at {first}"))
        cal_fail = int(figure(output, "cal_fail", f"calibration at {first}"))
        print(f"cal_fail_{first} = {cal_fail}")
        print(f"weak_errors_at_{first} = {at_calibration}")
        errors += at_calibration
        if cal_fail:
            continue
        k_final = int(figure(output, "k_final", f"calibration at {first}"))
        print(f"k_cal_{first} = {k_final}")

        temp, vdd = ENDS[second]
        head = corner_header(header, temp, vdd) + f".include {cells_file}\n"
        output = run(work, f"read_{second}", head + one_read(k_final).split("\n", 1)[1])
        wrong = int(figure(output, f"wrong_k{k_final}", f"weak-cell read at {second}"))
        swing = figure(output, f"swing_mv_k{k_final}", f"weak-cell read at {second}", True)
        if swing is not None:
            print(f"weak_swing_mv_{first}_to_{second} = {swing}")
        errors += wrong
    print(f"cross_errors = {errors}")


if __name__ == "__main__":
    main()
