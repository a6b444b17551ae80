#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py : datasheet tables from sign-off runs
# ==============================================================================

import argparse
import csv
import json
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

OUTPUT = "doc/datasheet_tables.rst"
GENERATOR = "tools/datasheet_tables.py"
READ_PATH = ["precharge", "sense_amp", "sense_xor", "up_shifter"]
ECHO_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
EXTRACTED_LINE = re.compile(r"^\* (\S+), extracted by Magic$")
CELL_LINE = re.compile(r"^\* (\S+)$")


class Missing(Exception):
    pass


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def simple_table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    for row in rows:
        if not row[0]:
            raise Missing(f"table row without a first cell: {row}")
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def names(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def fragment(name, sentence, table):
    return [f".. {name} begin", "", sentence, ""] + table + ["", f".. {name} end", ""]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder).resolve()
        self.report = read_json(self.folder / "report.json")
        self.name = self.report.get("name")
        if not self.name:
            raise Missing(f"{self.folder / 'report.json'} names no configuration")
        self.root = git_root(self.folder)
        self.commit = git_commit(self.root)
        self.config_path = f"signoff/{self.name}.toml"
        self.config = read_config(self.root, self.config_path)
        self.corners = [corner["name"] for corner in self.config.get("corner", [])]
        if not self.corners:
            raise Missing(f"{self.config_path} lists no corner")
        self.specs = {spec["name"]: spec for spec in self.config.get("spec", [])}
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.table = read_table(self.folder / "spec" / "table.md")
        self.logs = {}

    def run_folder(self, bench, where):
        return self.folder / "spec" / bench / where

    def printed(self, bench, where):
        key = (bench, where)
        if key not in self.logs:
            path = self.run_folder(bench, where) / "run.log"
            if not path.is_file():
                raise Missing(f"no run log {path}")
            figures = {}
            for line in path.read_text(errors="replace").splitlines():
                match = ECHO_LINE.match(line.strip())
                if match:
                    figures.setdefault(match.group(1), []).append(match.group(2))
            self.logs[key] = figures
        return self.logs[key]

    def figure(self, bench, name, where):
        for row, spec in self.specs.items():
            if spec.get("figure") == f"{bench}.{name}" and (row, where) in self.values:
                return self.values[(row, where)]
        printed = self.printed(bench, where).get(name)
        if printed is None:
            raise Missing(f"{bench} at {where} printed no {name}")
        if len(set(printed)) != 1:
            raise Missing(f"{bench} at {where} printed {name} {len(printed)} times")
        try:
            return float(printed[0])
        except ValueError:
            raise Missing(f"{bench} at {where} printed {name} = {printed[0]}")

    def samples(self, bench, corner):
        folders = sorted(self.folder.glob(f"spec/{bench}/{corner}_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise Missing(f"no mismatch samples of {bench} at {corner} in {self.folder}")
        return [folder.name for folder in folders]

    def extracted(self, bench):
        found = set()
        listed = set()
        folders = sorted((self.folder / "spec" / bench).iterdir()) \
            if (self.folder / "spec" / bench).is_dir() else []
        if not folders:
            raise Missing(f"no runs of {bench} in {self.folder}")
        for folder in folders:
            path = folder / "cells.spice"
            if not path.is_file():
                raise Missing(f"no cells.spice in {folder}")
            for line in path.read_text().splitlines():
                match = EXTRACTED_LINE.match(line)
                if match:
                    found.add(match.group(1))
                    listed.add(match.group(1))
                    continue
                match = CELL_LINE.match(line)
                if match:
                    listed.add(match.group(1))
        return sorted(found), sorted(listed - found)

    def label(self):
        return f"{self.config_path} at commit {self.commit}"


def read_json(path):
    if not path.is_file():
        raise Missing(f"no {path}")
    return json.loads(path.read_text())


def git_root(folder):
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise Missing(f"{folder} is not inside a git clone, so its commit is unknown")
    return pathlib.Path(result.stdout.strip())


def git_commit(root):
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                              "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


def read_config(root, relative):
    path = root / relative
    if not path.is_file():
        raise Missing(f"no configuration {path}")
    config = tomllib.loads(path.read_text())
    included = config.pop("include", None)
    for name in [included] if isinstance(included, str) else included or []:
        part = read_config(root, name)
        for key, value in part.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def read_values(path):
    if not path.is_file():
        raise Missing(f"no {path}")
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, ValueError):
                raise Missing(f"{path}: unreadable line {row}")
    if not values:
        raise Missing(f"{path} holds no value")
    return values


def read_table(path):
    if not path.is_file():
        raise Missing(f"no {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise Missing(f"{path}: unreadable line {line}")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise Missing(f"{path} holds no row")
    return rows


# ------------------------------------------------------------------------------
# Netlist sentences
# ------------------------------------------------------------------------------

def netlist_sentence(run, benches):
    parts = []
    for bench in benches:
        extracted, schematic = run.extracted(bench)
        if not extracted:
            parts.append(f"the {bench} testbench simulates every block as its schematic")
        elif not schematic:
            parts.append(f"the {bench} testbench simulates {names(extracted)} "
                         f"as extracted layouts")
        else:
            parts.append(f"the {bench} testbench simulates {names(extracted)} "
                         f"as extracted layouts and {names(schematic)} as schematics")
    text = "; ".join(parts) if len(parts) < 3 else ". In the same way, ".join(parts)
    return text[0].upper() + text[1:] + "."


def extracted_word(run, bench):
    extracted, schematic = run.extracted(bench)
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    if set(READ_PATH) <= set(extracted):
        return "read path extracted"
    return "partly extracted"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def corner_table(run):
    header = ["Corner", "Process", "VDD (V)", "VDD18 (V)", "Temp (C)", "R and C"]
    rows = []
    for corner in run.config["corner"]:
        params = corner.get("params", {})
        if "vdd18" not in params:
            raise Missing(f"corner {corner['name']} of {run.config_path} has no vdd18")
        passive = corner.get("res", "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                     f"{params['vdd18']:.2f}", number(corner["temp"]), passive])
    sentence = (f"The corners of the sign-off run are listed in the next table "
                f"({run.config_path}). VREF is 50 mV below VDD in every testbench.")
    return fragment("corners", sentence, simple_table(header, rows))


def rows_table(run):
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Status", "Netlist"]
    abouts = {spec.get("about"): name for name, spec in run.specs.items()}
    rows = []
    for line in run.table:
        name = abouts.get(line["Row"])
        if name is None:
            raise Missing(f"row '{line['Row']}' of table.md is not in {run.config_path}")
        bench = run.specs[name]["figure"].split(".")[0]
        status = line["Status"].replace(" on the schematic", "")
        if line["Worst"]:
            netlist = extracted_word(run, bench)
            worst = number(float(line["Worst"]))
        else:
            netlist = ""
            worst = "none"
        rows.append([line["Row"], line["Limit"], worst, line["Unit"], line["Where"] or "none",
                     status, netlist])
    verdict = run.report.get("verdict", "unknown")
    sentence = (f"The rows of {run.config_path} are given in the next table, with the "
                f"worst value over the corners and samples that each row names and the "
                f"run that gave it ({run.label()}). The verdict of the run was {verdict}. "
                f"The Netlist column says whether the row's testbench simulated the drawn "
                f"leaves as extracted layouts.")
    return fragment(f"rows {run.name}", sentence, simple_table(header, rows))


def corner_rows(run, entries):
    rows = []
    for text, unit, bench, name in entries:
        rows.append([text, unit] + [number(run.figure(bench, name, corner))
                                    for corner in run.corners])
    return rows


def per_corner(run, key, sentence, benches, entries):
    header = ["Figure", "Unit"] + run.corners
    full = f"{sentence} {netlist_sentence(run, benches)}"
    return fragment(key, full, simple_table(header, corner_rows(run, entries)))


def macro_table(run):
    entries = [
        ("Bit errors, checkerboard and inverse", "bits", "macro", "errors"),
        ("Controller clocks to CAL_DONE", "clocks", "macro", "cal_clocks"),
        ("Core current, reads and writes at 1 MHz", "uA", "macro", "core_ua"),
    ]
    sentence = (f"The whole macro with the start-up controller gave the figures in the "
                f"next table at each corner ({run.label()}).")
    return per_corner(run, "macro", sentence, ["macro"], entries)


def column_table(run):
    entries = [
        ("Read access, CLK to Q", "ns", "column", "access_ns"),
        ("CLK to RWL", "ns", "column", "clk_to_rwl_ns"),
        ("RWL to SE", "ns", "column", "rwl_to_se_ns"),
        ("SE to sense amplifier output", "ns", "column", "se_to_sa_ns"),
        ("Sense amplifier output to Q", "ns", "column", "sa_to_q_ns"),
        ("RBL swing at SE, read of 1", "mV", "column", "rbl_swing_mv"),
        ("RBL above the reference line at SE, read of 0", "mV", "column", "ref_gap_mv"),
        ("Write, CLK to the last node flipped", "ns", "column", "write_ns"),
        ("Active dummies after calibration (k)", "", "column", "k_final"),
        ("Bit errors after calibration", "bits", "column", "errors"),
    ]
    sentence = (f"The critical column gave the read and write figures in the next table "
                f"at each corner ({run.label()}). The read stages are those of the read "
                f"of 1.")
    return per_corner(run, "column", sentence, ["column"], entries)


def mismatch_table(run):
    corner = run.specs["column_mismatch"]["corners"][0]
    samples = run.samples("column", corner)
    header = ["Figure", "Unit", "Least", "Mean", "Greatest"]
    rows = []
    for text, unit, name in [("Read access, CLK to Q", "ns", "access_ns"),
                             ("Write, CLK to the last node flipped", "ns", "write_ns"),
                             ("RBL swing at SE, read of 1", "mV", "rbl_swing_mv"),
                             ("Active dummies after calibration (k)", "", "k_final"),
                             ("Bit errors after calibration", "bits", "errors")]:
        values = [run.figure("column", name, sample) for sample in samples]
        rows.append([text, unit, number(min(values)), number(statistics.fmean(values)),
                     number(max(values))])
    sentence = (f"Over the {len(samples)} fixed-seed mismatch samples of the critical "
                f"column at {corner} the figures spread as in the next table "
                f"({run.label()}). {netlist_sentence(run, ['column'])}")
    return fragment("mismatch", sentence, simple_table(header, rows))


def replica_table(run):
    entries = []
    for k in range(1, 5):
        entries.append((f"CLK to SE, k = {k}", "ns", "column_k", f"se_ns_k{k}"))
    for k in range(1, 5):
        entries.append((f"RBL swing at SE, k = {k}", "mV", "column_k", f"swing_mv_k{k}"))
    entries.append(("Swing at k = 3 over k = 4", "", "column_k", "swing_growth"))
    entries.append(("Wrong reads over the four settings", "", "column_k", "wrong_reads"))
    sentence = (f"The next table gives the sense point for each replica setting, with the "
                f"column's read stack at its nominal strength ({run.label()}).")
    return per_corner(run, "replica", sentence, ["column_k"], entries)


def blocks_table(run):
    entries = [
        ("Sense amplifier resolution from SE, 20 mV", "ns", "sense_amp", "resolution_ns"),
        ("Sense amplifier offset, nominal devices", "mV", "sense_amp", "offset_mv"),
        ("CLK to the XOR trip", "ns", "sense_xor", "clk_to_trip_ns"),
        ("XOR trip to SE at the column", "ns", "sense_xor", "trip_to_se_ns"),
        ("RRBL drop at the trip, smallest over largest", "", "sense_xor", "drift_ratio"),
        ("VBST over VDD at the peak", "", "boost", "boost_ratio"),
        ("VBST droop to the end of the access phase", "% of VDD", "boost", "droop_pct"),
        ("Boosted write, CLK to the last node flipped", "ns", "boost", "write_ns"),
    ]
    sentence = (f"The block testbenches of the main configuration gave the figures in the "
                f"next table ({run.label()}).")
    return per_corner(run, "blocks", sentence, ["sense_amp", "sense_xor", "boost"], entries)


def read_path_table(run):
    entries = [
        ("Read line precharge, 0 V to VDD - 10 mV", "ns", "precharge", "precharge_ns"),
        ("Off precharge device leakage", "pA", "precharge", "off_leak_pa"),
        ("Sense amplifier resolution from SE, 20 mV", "ns", "sense_amp", "resolution_ns"),
        ("XOR first node to SE at the column", "ns", "sense_amp", "xor_trip_to_se_ns"),
        ("Sense amplifier output to Q", "ns", "up_shifter", "delay_ns"),
    ]
    sentence = (f"The drawn read path, judged on its own, gave the figures in the next "
                f"table ({run.label()}).")
    return per_corner(run, "read path", sentence, ["precharge", "sense_amp", "up_shifter"],
                      entries)


def seu_table(run):
    entries = [
        ("Cells flipped, hold and read", "cells", "seu", "flips"),
        ("Struck reads with wrong Q", "reads", "seu", "read_errors"),
        ("Unstruck checks that failed", "", "seu", "bench_errors"),
        ("CLK to RWL in the unstruck read", "ns", "seu", "rwl_ns"),
        ("CLK to SE in the unstruck read", "ns", "seu", "se_ns"),
    ]
    sentence = (f"The strikes gave the results in the next table at each corner "
                f"({run.label()}).")
    return per_corner(run, "seu", sentence, ["seu"], entries)


def current_table(run):
    entries = [
        ("Core current, reads and writes at 1 MHz", "uA", "macro", "core_ua"),
        ("Array standby leakage", "uA", "standby", "array_ua"),
    ]
    sentence = (f"The core supply current at each corner is given in the next table "
                f"({run.label()}).")
    return per_corner(run, "current", sentence, ["macro", "standby"], entries)


def access_table(path):
    if not path.is_file():
        raise Missing(f"no {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise Missing(f"{path} has no header line naming its run")
    source = lines[0].lstrip("# ").rstrip(".")
    records = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not records:
        raise Missing(f"{path} holds no run")
    header = ["Corner", "VDD (V)", "VDD18 (V)", "Temp (C)", "Access (ns)", "Errors", "k",
              "Result"]
    rows = []
    for record in records:
        try:
            rows.append([record["corner"], f"{float(record['vdd']):.2f}",
                         f"{float(record['vdd18']):.2f}", number(float(record["temp"])),
                         record["access_ns"] or "none", record["errors"] or "none",
                         record["k_final"] or "none", record["result"]])
        except (KeyError, ValueError):
            raise Missing(f"{path}: unreadable record {record}")
    sentence = (f"Read access against the core supply is given in the next table. It is "
                f"the record {path.as_posix()}, {source}.")
    return fragment("access supply", sentence, simple_table(header, rows))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("main_run", help="build/signoff/indigo_latch of a signoff run")
    parser.add_argument("read_path_run", help="build/signoff/indigo_latch_read_path")
    parser.add_argument("--access", type=pathlib.Path, required=True,
                        help="record of read access against supply")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(OUTPUT))
    args = parser.parse_args()

    try:
        main_run = Run(args.main_run)
        read_path = Run(args.read_path_run)
        if main_run.commit != read_path.commit:
            raise Missing(f"the two runs are of different commits ({main_run.commit}, "
                          f"{read_path.commit})")
        lines = [f".. Generated by {GENERATOR} from the signoff run of commit "
                 f"{main_run.commit} ({main_run.config_path} and {read_path.config_path}) "
                 f"and from {args.access.as_posix()}; do not edit.", ""]
        lines += corner_table(main_run)
        lines += rows_table(main_run)
        lines += rows_table(read_path)
        lines += macro_table(main_run)
        lines += column_table(main_run)
        lines += mismatch_table(main_run)
        lines += replica_table(main_run)
        lines += blocks_table(main_run)
        lines += read_path_table(read_path)
        lines += seu_table(main_run)
        lines += current_table(main_run)
        lines += access_table(args.access)
    except Missing as problem:
        sys.exit(f"datasheet_tables: {problem}")

    args.out.write_text("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    main()
