# ==============================================================================
# test_netlists.py : structure of the leaf cells and generated levels
# ==============================================================================

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_netlists  # noqa: E402

CORE_MODELS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
HV_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
HV_CELLS = {"up_shifter", "boost", "phase_control"}
OWN_CELLS = ["dice_cell", "dice_check", "replica_active", "replica_sleep", "precharge", "sense_xor",
             "sense_amp", "up_shifter", "write_driver", "input_latch", "phase_control",
             "row_decoder", "wwl_driver", "boost"]


def cell_file(cell):
    built = ROOT / "build" / "xschem" / f"{cell}.spice"
    hand = ROOT / "cells" / f"{cell}.spice"
    return hand if hand.exists() else built


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def mos_lines(path):
    models = CORE_MODELS | HV_MODELS
    return [line for line in logical_lines(path)
            if line.split()[0][0] in "Xx" and len(line.split()) > 5 and line.split()[5] in models]


def params(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}


# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", OWN_CELLS)
def test_cell_exists_with_subckt(cell):
    path = cell_file(cell)
    assert path.exists(), f"{path} missing; run make"
    assert re.search(rf"^\.subckt {cell}\b", path.read_text(), re.M | re.I)


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_every_mos_has_junctions(cell):
    for line in mos_lines(cell_file(cell)):
        found = params(line)
        for key in ("ad", "as", "pd", "ps"):
            assert key in found and float(found[key].strip("'")) > 0, line


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_core_devices_are_lvt_at_035(cell):
    for line in mos_lines(cell_file(cell)):
        model = line.split()[5]
        if model in HV_MODELS:
            assert cell in HV_CELLS, f"{cell} uses {model}: {line}"
            continue
        found = params(line)
        assert float(found["l"]) == pytest.approx(0.35), line
        assert float(found["w"]) >= 0.42, line


def test_check_stack_is_weaker():
    reads = [line for line in mos_lines(cell_file("dice_check")) if line.split()[0].startswith("XMR")]
    assert len(reads) == 4
    assert all(float(params(line)["w"]) >= 1.0 for line in reads)


def test_read_stack_is_wide():
    reads = [params(line) for line in mos_lines(cell_file("dice_cell"))
             if line.split()[1] in ("RBL", "RN")]
    assert len(reads) == 2
    assert all(float(found["w"]) >= 1.0 for found in reads)


# ------------------------------------------------------------------------------
# Generated levels
# ------------------------------------------------------------------------------

def test_generated_netlists_match_committed(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_netlists.py"), "--out", str(tmp_path)],
                   check=True)
    for built in tmp_path.iterdir():
        assert built.read_text() == (ROOT / "netlists" / built.name).read_text(), built.name


def test_array_counts():
    text = gen_netlists.column()
    assert len(re.findall(r"^XC\d+ .* dice_cell$", text, re.M)) == 15
    assert re.search(r"^XC15 .* dice_check$", text, re.M)
    replica = gen_netlists.replica()
    assert len(re.findall(r"replica_active$", replica, re.M)) == 4
    assert len(re.findall(r"replica_sleep$", replica, re.M)) == 28
    full = gen_netlists.array(list(range(16)))
    assert len(re.findall(r" column$", full, re.M)) == 16


def test_critical_array_keeps_one_column_and_loads():
    critical = gen_netlists.array([15])
    assert len(re.findall(r" column$", critical, re.M)) == 1
    assert "XCOL15" in critical
    assert len(re.findall(r"^XLS[PN] \S+ SEN .* m=15$", critical, re.M)) == 2
    assert len(re.findall(r"^XLR\d+ VSS RWL\d+ .* m=15$", critical, re.M)) == 16


def test_no_multiplier_on_own_subcircuits():
    for path in list((ROOT / "netlists").glob("*.spice")) + [cell_file(c) for c in OWN_CELLS]:
        for line in logical_lines(path):
            words = line.split()
            if words[0][0] in "Xx" and words[-1] in OWN_CELLS + ["column", "replica", "array",
                                                                  "array_critical"]:
                assert not re.search(r"\bm\s*=", line, re.I), f"{path.name}: {line}"
