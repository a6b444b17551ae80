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
0.70 V at the corner's temperature.
"""

import os
import pathlib
import pickle
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import readout                       # noqa: E402
from model.report import evaluate, write_curves  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes of the mismatch sets
# ------------------------------------------------------------------------------

READ_CELLS  = 120
CHECK_CELLS = 40
DUMMIES     = 60
LEAK_CELLS  = 40
OFF_CELLS   = 20
AMPLIFIERS  = 32

GAP         = 0.05
RBL_RAMP    = 0.15
ENDS        = [(0, 0.54), (0, 0.66), (70, 0.54), (70, 0.66)]
SUPPLIES    = [0.50, 0.54, 0.58, 0.62, 0.66, 0.70]
OPTIONS     = "method=gear reltol=2e-3"


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Header and runs
# ------------------------------------------------------------------------------

def condition_header(header, temp, vdd, mismatch, klu=True):
    """The corner's header at one temperature and supply."""
    kept = []
    for line in header.splitlines():
        low = line.lower()
        if low.startswith(".temp") or re.match(r"\.param\s+vdd\s*=", low):
            continue
        if re.match(r"\.param\s+mc_mm_switch\s*=", low):
            line = f".param MC_MM_SWITCH={1 if mismatch else 0}"
        if low.startswith(".option"):
            line = re.sub(r"\bklu\b", "" if not klu else "klu", line, flags=re.I)
        kept.append(line)
    solver = "klu" if klu else "sparse"
    kept += [f".temp {temp}",
             f".param vdd={vdd}", f".option {OPTIONS} {solver}"]
    return "\n".join(kept) + "\n"


class Runner:
    def __init__(self, work, header, cells):
        self.work = work
        self.header = header
        self.cells = cells

    def run(self, name, temp, vdd, body, mismatch=False, klu=True):
        return self.ngspice(name, f"* {name}\n" + condition_header(self.header, temp, vdd, mismatch, klu)
                            + f".include {self.cells}\n" + body + "\n.end\n")

    def ngspice(self, name, text):
        deck = self.work / f"{name}.sp"
        deck.write_text(text)
        log = self.work / f"{name}.log"
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out,
                                    stderr=subprocess.STDOUT, cwd=self.work).returncode
        text = log.read_text()
        if status != 0 or re.search(r"^\s*(Error|ERROR)\s*:", text, re.M):
            fail(f"ngspice failed in {name}; see {log}")
        return text


# ------------------------------------------------------------------------------
# Currents with mismatch
# ------------------------------------------------------------------------------
# Each set hangs from one line at VDD - 50 mV through its own ammeters, one
# deck a set, since ngspice's set-up time grows faster than the number of
# mismatched instances. Read cells hold 1 with RWL high, leaking cells hold
# 1 with RWL low, off cells hold 0 with RWL high, and dummies have their
# wordline high.

SETS = {
    "read":  ("dice_cell", "rwl", 1, READ_CELLS),
    "check": ("dice_check", "rwl", 1, CHECK_CELLS),
    "leak":  ("dice_cell", "z", 1, LEAK_CELLS),
    "off":   ("dice_cell", "rwl", 0, OFF_CELLS),
    "dummy": ("replica_active", "rwl", None, DUMMIES),
}


def storage(instance, value):
    high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
    return (f".nodeset v({instance}.x1)={high} v({instance}.x2)={low} "
            f"v({instance}.x3)={high} v({instance}.x4)={low}")


def currents_body(kind):
    subckt, rwl, value, count = SETS[kind]
    lines = ["vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vrwl rwl 0 {vdd}",
             "vline line 0 {vdd-0.05}", "vz z 0 0"]
    for i in range(count):
        if value is None:
            lines.append(f"x{i} {rwl} n{i} vdd 0 {subckt}")
        else:
            lines += [f"x{i} z z z {rwl} n{i} vdd 0 vdd18 {subckt}", storage(f"x{i}", value)]
        lines.append(f"vm{i} line n{i} 0")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vm{i})" for i in range(count)]
    lines += [".endc"]
    return "\n".join(lines)


def currents(runner, name, temp, vdd, kinds):
    found = {}
    for kind in kinds:
        output = runner.run(f"{name}_{kind}", temp, vdd, currents_body(kind), mismatch=True)
        values = readout.prints(output, f"{name}_{kind}")
        count = SETS[kind][3]
        missing = [i for i in range(count) if f"i(vm{i})" not in values]
        if missing:
            raise readout.BenchOutputError(f"{name}_{kind}: no current for instance {missing[0]}")
        found[kind] = np.array([values[f"i(vm{i})"] for i in range(count)])
    return found


# ------------------------------------------------------------------------------
# Nominal curves against line voltage, and the XOR trip level
# ------------------------------------------------------------------------------

def curves_body():
    return "\n".join([
        "vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vrwl rwl 0 {vdd}",
        "vline line 0 {vdd}", "vz z 0 0",
        "xr z z z rwl nr vdd 0 vdd18 dice_cell", "vmr line nr 0", storage("xr", 1),
        "xc z z z rwl nc vdd 0 vdd18 dice_check", "vmc line nc 0", storage("xc", 1),
        "xl z z z z nl vdd 0 vdd18 dice_cell", "vml line nl 0", storage("xl", 1),
        "xo z z z rwl no vdd 0 vdd18 dice_cell", "vmo line no 0", storage("xo", 0),
        "xd rwl nd vdd 0 replica_active", "vmd line nd 0",
        "xa z na vdd 0 replica_active", "vma line na 0",
        "xs z ns vdd 0 replica_sleep", "vms line ns 0",
        "xsx line vdd vdd18 sen vdd 0 sense_xor",
        ".csparam supply = {vdd}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc vline 0 $&supply 0.005",
        "wrdata curves.txt i(vmr) i(vmc) i(vml) i(vmo) i(vmd) i(vma) i(vms) v(xsx.x1)",
        "dc vrwl 0 $&supply 0.005",
        "wrdata gates.txt i(vmr) i(vmd)",
        ".endc"])


# ------------------------------------------------------------------------------
# Replica timing
# ------------------------------------------------------------------------------
# The dummy wordlines come from their own gates on a clock that falls at
# 31 ns, after the precharge gate has risen. A supply at which SE is high or
# DWL0 is over half VDD before that edge gives no read. SEN carries sixteen sense
# amplifiers. The data wordline has the same gate, so t = 0 of the model is
# the 50% point of DWL0.

def timing_body(trip, replica):
    lines = [replica,
        "vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vvref vref 0 {vdd-0.05}",
        "vpch pch_src 0 pwl(0 0 20n 0 21n {vdd18})",
        "xbp pch_src 0 0 vdd18 vdd18 pch_n sky130_fd_sc_hd__buf_2",
        "vclk clk_src 0 pwl(0 0 30n 0 31n {vdd})",
        "xck clk_src clk vdd 0 phase_control_drv",
        ".param sb1 = 0 sb2 = 0 sb3 = 0",
        "vsb1 sb1 0 {sb1}", "vsb2 sb2 0 {sb2}", "vsb3 sb3 0 {sb3}",
        "xw0 0 clk dwl0 vdd 0 phase_control_wl_gate",
        "xw1 sb1 clk dwl1 vdd 0 phase_control_wl_gate",
        "xw2 sb2 clk dwl2 vdd 0 phase_control_wl_gate",
        "xw3 sb3 clk dwl3 vdd 0 phase_control_wl_gate",
        "xrep dwl0 dwl1 dwl2 dwl3 pch_n sen vdd 0 replica",
        "cw_sen sen 0 62f",
    ]
    lines += [f"xsa{i} vdd vref sen o{i} ob{i} vdd 0 sense_amp" for i in range(16)]
    lines += [
        f".csparam trip = {trip}", ".csparam half = {vdd/2}", ".csparam high = {0.8*vdd}",
        ".csparam supply = {vdd}",
        ".control", "set num_threads=1",
        "save dwl0 xrep.rrbl xsa0.se",
    ]
    for k in (1, 2, 3, 4):
        selects = ["0" if i < k else "$&supply" for i in (1, 2, 3)]
        lines += [f"alterparam sb1 = {selects[0]}", f"alterparam sb2 = {selects[1]}",
                  f"alterparam sb3 = {selects[2]}", "reset",
                  "stop when v(xsa0.se) > $&high",
                  "tran 0.05n 3u 0 0.5n",
                  "let rest = time[length(time) - 1] lt 31e-9",
                  "if rest eq 0",
                  "meas tran dwl_rest find v(dwl0) at=29n",
                  "let rest = dwl_rest gt $&half",
                  "end",
                  "if rest",
                  f"echo \"not_at_rest = {k}\"",
                  "else",
                  "meas tran t_dwl when v(dwl0)=$&half rise=1",
                  "meas tran t_trip when v(xrep.rrbl)=$&trip fall=1",
                  "meas tran t_se when v(xsa0.se)=$&half rise=1",
                  "print t_dwl t_trip t_se",
                  "end",
                  f"echo k_done = {k}"]
        if k == 4:
            lines += ["set wr_singlescale", "set wr_vecnames", "wrdata wordline.txt v(dwl0)"]
        lines += ["destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Line capacitances from a charge run
# ------------------------------------------------------------------------------
# RBL and RRBL are brought out as ports of copies of the column and the
# replica, and driven by a ramp; the charge drawn over the ramp gives the
# line's mean capacitance over the range that the read uses.

def with_port(netlist, subckt, net, new):
    match = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not match:
        fail(f"no subcircuit {subckt} in the netlists")
    text = match.group(0)
    header = re.match(r"\.subckt\s+\S+(.*?)\n(?!\+)", text, re.S | re.I)
    return text.replace(header.group(0), header.group(0).rstrip("\n") + f" {net}\n", 1) \
               .replace(f".subckt {subckt}", f".subckt {new}", 1).replace(f".ends {subckt}", f".ends {new}")


def charge_body(rbl_end, rrbl_end, column, replica):
    words = " ".join("0" for _ in range(32))
    lines = [column, replica,
             "vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vvref vref 0 {vdd-0.05}",
             f"xcol 0 0 vdd18 vdd vref q {words} vdd vdd18 0 rbl column_rbl",
             f"vrbl rbl 0 pwl(0 {{vdd}} 10n {{vdd}} 40n {rbl_end} 60n {rbl_end})",
             "xrep 0 0 0 0 vdd18 vdd vdd 0 rrbl replica_rrbl",
             f"vrrbl rrbl 0 pwl(0 {{vdd}} 10n {{vdd}} 40n {rrbl_end} 60n {rrbl_end})"]
    for word in range(16):
        lines.append(storage(f"xcol.xc{word}", 1 if word < 15 else 0))
    lines += [".control", "set num_threads=1",
              "tran 0.05n 40n 0 0.1n",
              "meas tran q_rbl integ i(vrbl) from=10n to=40n",
              "meas tran q_rrbl integ i(vrrbl) from=10n to=40n",
              "print q_rbl q_rrbl", ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Sense amplifier offset, 32 mismatched instances
# ------------------------------------------------------------------------------
# As in sense_amp.sp, each RBL and REFL is precharged onto its own line
# capacitance and floats in the access phase. Every instance is bisected at
# once over +-60 mV in nine runs; the sample's mismatch stays across them.

def offset_body():
    lines = [
        "vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vvref vref 0 {vdd-0.05}",
        "vpch pch_src 0 pwl(0 0 20n 0 21n {vdd18})",
        "xbp pch_src 0 0 vdd18 vdd18 pch_n sky130_fd_sc_hd__buf_2",
        "vrrbl rrbl 0 pwl(0 {vdd} 40n {vdd} 60n 0)",
        "xsx0 rrbl vdd pch_n sen0 vdd 0 sense_xor", "cw0 sen0 0 62f",
        "xsx1 rrbl vdd pch_n sen1 vdd 0 sense_xor", "cw1 sen1 0 62f",
    ]
    for i in range(AMPLIFIERS):
        lines += [f".param dv{i} = 0", f"vin{i} vin{i} 0 {{vdd-0.05+dv{i}}}",
                  f"xpr{i} pch_n rbl{i} vin{i} precharge", f"xpf{i} pch_n refl{i} vref precharge",
                  f"xcr{i} rbl{i} 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8",
                  f"xcf{i} refl{i} 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8",
                  f"cwr{i} rbl{i} 0 20f", f"cwf{i} refl{i} 0 20f",
                  f"xsa{i} rbl{i} refl{i} sen{i % 2} out{i} outb{i} vdd 0 sense_amp"]
    lines += [".csparam half = {vdd/2}", ".control", "set num_threads=1",
              f"let low = vector({AMPLIFIERS})*0 - 0.06",
              f"let high = vector({AMPLIFIERS})*0 + 0.06",
              "let count = 0", "while count < 9", "let middle = (low + high)/2"]
    for i in range(AMPLIFIERS):
        lines += [f"let m = middle[{i}]", f"alterparam dv{i} = $&m"]
    lines += ["reset", "tran 0.05n 200n 0 0.25n", "let last = length(time) - 1"]
    for i in range(AMPLIFIERS):
        lines += [f"if v(out{i})[last] gt v(outb{i})[last]", f"let low[{i}] = middle[{i}]",
                  "else", f"let high[{i}] = middle[{i}]", "end"]
    lines += ["let count = count + 1", "end",
              "meas tran t_se when v(xsa0.se)=$&half rise=1",
              "meas tran t_da when v(xsa0.da)=$&half fall=1",
              "meas tran t_db when v(xsa0.db)=$&half fall=1",
              "let integration = min(t_da, t_db) - t_se", "print integration"]
    for i in range(AMPLIFIERS):
        lines += [f"let offset = (low[{i}] + high[{i}])/2", f"echo \"offset{i} = $&offset\""]
    lines += [".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Sense amplifier input noise
# ------------------------------------------------------------------------------
# The pair is held in its integrating state: SE high and DA and DB held at
# three quarters of VDD by sources whose currents are read as voltages.
# KLU is left out, since it breaks .noise.

def noise_body(probe):
    return "\n".join([
        probe,
        "vvdd vdd 0 {vdd}", "vvref vref 0 {vdd-0.05}", "vsen sen 0 0",
        "vrbl rbl 0 dc {vdd-0.05} ac 1",
        "vhold hold 0 {0.75*vdd}", "vma hold da 0", "vmb hold db 0",
        "xn rbl vref sen out outb vdd 0 da db sense_amp_probe",
        "hna na 0 vma 1", "hnb nb 0 vmb 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "noise v(na,nb) vrbl dec 10 1e3 1e10", "setplot noise1",
        "wrdata noise.txt inoise_spectrum", ".endc"])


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
# One condition
# ------------------------------------------------------------------------------

def simulate(runner, name, temp, vdd, column, replica, replica_plain, probe, sense):
    runner.run(f"{name}_curves", temp, vdd, curves_body())
    curves = readout.table(runner.work / "curves.txt", "curves")
    (runner.work / "curves.txt").rename(runner.work / f"{name}_curves.txt")
    trip = readout.crossing(curves["v-sweep"], curves["v(xsx.x1)"], vdd / 2)
    gates = readout.table(runner.work / "gates.txt", "gates")
    (runner.work / "gates.txt").rename(runner.work / f"{name}_gates.txt")

    spread = currents(runner, name, temp, vdd, SETS)
    output = runner.run(f"{name}_timing", temp, vdd, timing_body(trip, replica_plain))
    if re.search(r"^not_at_rest\s*=", output, re.M):
        # SE high, or DWL0 over half VDD, before the wordlines rise: no read
        if sense:
            fail(f"{name}: SE or a dummy wordline is not at rest in precharge")
        return {"temp": temp, "vdd": vdd, "inoperative": "SE or DWL0 not at rest in precharge"}
    timing = readout.timing(output, f"{name}_timing")
    wordline = readout.table(runner.work / "wordline.txt", "wordline")
    (runner.work / "wordline.txt").rename(runner.work / f"{name}_wordline.txt")
    rbl_end, rrbl_end = vdd - RBL_RAMP, trip
    charges = readout.prints(runner.run(f"{name}_charge", temp, vdd,
                                        charge_body(rbl_end, rrbl_end, column, replica)), f"{name}_charge")
    parameters = {
        "temp": temp, "vdd": vdd, "trip": trip, "curves": curves, "spread": spread,
        "timing": timing, "gates": gates, "wordline": wordline,
        "c_rbl": charges["q_rbl"] / RBL_RAMP,
        "c_rrbl": charges["q_rrbl"] / (vdd - trip),
    }
    if sense:
        offsets = readout.prints(runner.run(f"{name}_offset", temp, vdd, offset_body(), mismatch=True),
                                 f"{name}_offset")
        runner.run(f"{name}_noise", temp, vdd, noise_body(probe), klu=False)
        noise = readout.table(runner.work / "noise.txt", "noise")
        (runner.work / "noise.txt").rename(runner.work / f"{name}_noise.txt")
        missing = [i for i in range(AMPLIFIERS) if f"offset{i}" not in offsets]
        if missing or "integration" not in offsets:
            raise readout.BenchOutputError(f"{name}_offset: no offset for instance {missing[:1]}")
        parameters.update(offsets=np.array([offsets[f"offset{i}"] for i in range(AMPLIFIERS)]),
                          integration=offsets["integration"], noise=noise)
    return parameters


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    cells = work / "cells.spice"
    if not cells.exists():
        cells.write_text(cells_text)

    column = with_port((ROOT / "netlists" / "column.spice").read_text(), "column", "RBL", "column_rbl")
    replica = with_port((ROOT / "netlists" / "replica.spice").read_text(), "replica", "RRBL", "replica_rrbl")
    replica_plain = (ROOT / "netlists" / "replica.spice").read_text()
    probe = with_port(cells_text, "sense_amp", "DA DB", "sense_amp_probe")
    runner = Runner(work, header, cells)

    conditions = {"corner": (corner_temp, corner_vdd, True)}
    for temp, vdd in ENDS:
        conditions[f"end_{temp}c_{int(round(vdd * 100))}"] = (temp, vdd, True)
    for vdd in SUPPLIES:
        conditions[f"supply_{int(round(vdd * 100))}"] = (corner_temp, vdd, False)

    simulated = {}
    done = {}
    for name, (temp, vdd, sense) in conditions.items():
        key = (temp, round(vdd, 3))
        if key in done and (simulated[done[key]].get("offsets") is not None or not sense):
            simulated[name] = simulated[done[key]]
            continue
        simulated[name] = simulate(runner, name, temp, vdd, column, replica, replica_plain, probe,
                                   sense)
        done[key] = name

    transistor = column_k(runner, ROOT)
    with open(work / "model_parameters.pkl", "wb") as out:
        pickle.dump({"simulated": simulated, "transistor": transistor}, out)
    figures, curves = evaluate(simulated, transistor, GAP)
    write_curves(work / "model_curves.csv", curves)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
