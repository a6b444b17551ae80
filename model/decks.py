# ==============================================================================
# decks.py : ngspice decks of the model benches
# ==============================================================================
"""Decks that simulate the model's block parameters over several conditions.

Each deck holds its circuit once and steps through the conditions in its
.control section with `option temp` and `alter` on the supply-bound
sources, never with reset. A reset re-reads the kit's models, which costs
several seconds with a few hundred mismatched instances, and it restores
the deck's own .temp. Mismatch is drawn once, when the deck is read, so
every condition sees the same instances.
"""

import re
import subprocess

import numpy as np

from model import readout

# ------------------------------------------------------------------------------
# Sizes and levels
# ------------------------------------------------------------------------------

READ_CELLS  = 120
CHECK_CELLS = 40
DUMMIES     = 60
LEAK_CELLS  = 40
OFF_CELLS   = 20
AMPLIFIERS  = 32
BISECTIONS  = 6
OFFSET_SPAN = 0.06

GAP         = 0.05
RBL_RAMP    = 0.15
OPTIONS     = "method=gear reltol=2e-3"
DONE        = re.compile(r"^condition_done\s*=\s*(\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or reported an error."""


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
    kept += [f".temp {temp}", f".param vdd={vdd}", f".option {OPTIONS} {solver}"]
    return "\n".join(kept) + "\n"


class Runner:
    def __init__(self, work, header, cells):
        self.work = work
        self.header = header
        self.cells = cells

    def run(self, name, first, body, mismatch=False, klu=True):
        """Run a deck whose .temp and vdd are those of condition `first`."""
        return self.ngspice(name, f"* {name}\n" + condition_header(self.header, first.temp, first.vdd,
                                                                    mismatch, klu)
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
            raise SimulationError(f"ngspice failed in {name}; see {log}")
        return text


class Point:
    """One temperature and supply at which the blocks are simulated."""

    def __init__(self, name, temp, vdd):
        self.name = name
        self.temp = temp
        self.vdd = vdd

    def settle(self, *sources):
        """Control lines that move the circuit to this point.

        Each source is (name, dc offset from vdd) or (name, pwl levels as
        fractions of vdd with their times).
        """
        lines = [f"option temp = {self.temp}"]
        for source in sources:
            name, shape = source
            if isinstance(shape, (int, float)):
                lines.append(f"alter {name} dc = {self.vdd + shape:.6g}")
            else:
                points = " ".join(f"{time} {level * self.vdd:.6g}" for time, level in shape)
                lines.append(f"alter {name} pwl = [ {points} ]")
        return lines


def by_condition(output, where, points):
    """Split a deck's output at its condition markers."""
    parts = DONE.split(output)
    found = dict(zip(parts[1::2], parts[0::2]))
    missing = [point.name for point in points if point.name not in found]
    if missing:
        raise readout.BenchOutputError(f"{where}: no output for condition {missing[0]}")
    return found


def marker(point):
    return f"echo \"condition_done = {point.name}\""


def storage(instance, value):
    high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
    return (f".nodeset v({instance}.x1)={high} v({instance}.x2)={low} "
            f"v({instance}.x3)={high} v({instance}.x4)={low}")


# ------------------------------------------------------------------------------
# Currents with mismatch
# ------------------------------------------------------------------------------
# Each set hangs from one line at VDD - 50 mV through its own ammeters, one
# deck a set, since ngspice's set-up time grows faster than the number of
# mismatched instances (all five sets in one deck took over a minute to
# read). Read cells hold 1 with RWL high, leaking cells hold 1 with RWL
# low, off cells hold 0 with RWL high, and dummies have their wordline high.

SETS = {
    "read":  ("dice_cell", "rwl", 1, READ_CELLS),
    "check": ("dice_check", "rwl", 1, CHECK_CELLS),
    "leak":  ("dice_cell", "z", 1, LEAK_CELLS),
    "off":   ("dice_cell", "rwl", 0, OFF_CELLS),
    "dummy": ("replica_active", "rwl", None, DUMMIES),
}
LINE_SOURCES = (("vvdd", 0.0), ("vrwl", 0.0), ("vline", -0.05))


def currents_body(kind, points):
    subckt, rwl, value, count = SETS[kind]
    lines = ["vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vrwl rwl 0 {vdd}",
             "vline line 0 {vdd-0.05}", "vz z 0 0"]
    for i in range(count):
        if value is None:
            lines.append(f"x{i} {rwl} n{i} vdd 0 {subckt}")
        else:
            lines += [f"x{i} z z z {rwl} n{i} vdd 0 vdd18 {subckt}", storage(f"x{i}", value)]
        lines.append(f"vm{i} line n{i} 0")
    lines += [".control", "set num_threads=1", "save " + " ".join(f"vm{i}#branch" for i in range(count))]
    for point in points:
        lines += point.settle(*LINE_SOURCES) + ["op"]
        lines += [f"print i(vm{i})" for i in range(count)]
        lines += ["destroy all", marker(point)]
    lines += [".endc"]
    return "\n".join(lines)


def currents(runner, points, kinds=SETS):
    """Sampled currents, {point: {kind: array}}."""
    found = {point.name: {} for point in points}
    for kind in kinds:
        output = runner.run(f"currents_{kind}", points[0], currents_body(kind, points), mismatch=True)
        count = SETS[kind][3]
        for name, text in by_condition(output, f"currents_{kind}", points).items():
            values = readout.prints(text, f"currents_{kind} at {name}")
            missing = [i for i in range(count) if f"i(vm{i})" not in values]
            if missing:
                raise readout.BenchOutputError(f"currents_{kind} at {name}: no current for instance {missing[0]}")
            found[name][kind] = np.array([values[f"i(vm{i})"] for i in range(count)])
    return found


# ------------------------------------------------------------------------------
# Nominal curves against line voltage, and the XOR trip level
# ------------------------------------------------------------------------------
# One sweep of the line gives both sets of curves: a second read cell and
# dummy have the line on their wordlines and VDD on their drains, as the
# wordline sweep at a precharged line would.

def curves_body(points):
    lines = [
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
        "egate gate 0 line 0 1",
        "xgr z z z gate ngr vdd 0 vdd18 dice_cell", "vmgr vdd ngr 0", storage("xgr", 1),
        "xgd gate ngd vdd 0 replica_active", "vmgd vdd ngd 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in points:
        lines += point.settle(("vvdd", 0.0), ("vrwl", 0.0))
        lines += [f"dc vline 0 {point.vdd} 0.005",
                  f"wrdata curves_{point.name}.txt i(vmr) i(vmc) i(vml) i(vmo) i(vmd) i(vma) i(vms) "
                  "v(xsx.x1) i(vmgr) i(vmgd)",
                  "destroy all", marker(point)]
    lines += [".endc"]
    return "\n".join(lines)


def curves(runner, points):
    output = runner.run("curves", points[0], curves_body(points))
    by_condition(output, "curves", points)
    return {point.name: curve_tables(readout.table(runner.work / f"curves_{point.name}.txt",
                                                   f"curves at {point.name}"), point.vdd, point.name)
            for point in points}


def curve_tables(table, vdd, where):
    """Line curves, wordline curves and XOR trip level from one sweep."""
    columns = ["v-sweep", "i(vmr)", "i(vmc)", "i(vml)", "i(vmo)", "i(vmd)", "i(vma)", "i(vms)", "v(xsx.x1)",
               "i(vmgr)", "i(vmgd)"]
    missing = [column for column in columns if column not in table]
    if missing:
        raise readout.BenchOutputError(f"curves at {where}: no column {missing[0]}")
    gates = {"v-sweep": table["v-sweep"], "i(vmr)": table["i(vmgr)"], "i(vmd)": table["i(vmgd)"]}
    return table, gates, readout.crossing(table["v-sweep"], table["v(xsx.x1)"], vdd / 2)


# ------------------------------------------------------------------------------
# Replica timing
# ------------------------------------------------------------------------------
# The dummy wordlines come from their own gates on a clock that falls at
# 31 ns, after the precharge gate has risen. A supply at which SE is high or
# DWL0 is over half VDD before that edge gives no read. SEN carries sixteen
# sense amplifiers. The data wordline has the same gate, so t = 0 of the
# model is the 50% point of DWL0.

def timing_body(points, trips, replica):
    lines = [replica,
        "vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vvref vref 0 {vdd-0.05}",
        "vpch pch_src 0 pwl(0 0 20n 0 21n {vdd18})",
        "xbp pch_src 0 0 vdd18 vdd18 pch_n sky130_fd_sc_hd__buf_2",
        "vclk clk_src 0 pwl(0 0 30n 0 31n {vdd})",
        "xck clk_src clk vdd 0 phase_control_drv",
        "vsb1 sb1 0 0", "vsb2 sb2 0 0", "vsb3 sb3 0 0",
        "xw0 0 clk dwl0 vdd 0 phase_control_wl_gate",
        "xw1 sb1 clk dwl1 vdd 0 phase_control_wl_gate",
        "xw2 sb2 clk dwl2 vdd 0 phase_control_wl_gate",
        "xw3 sb3 clk dwl3 vdd 0 phase_control_wl_gate",
        "xrep dwl0 dwl1 dwl2 dwl3 pch_n sen vdd 0 replica",
        "cw_sen sen 0 62f",
    ]
    lines += [f"xsa{i} vdd vref sen se{i} o{i} ob{i} vdd 0 sense_amp" for i in range(16)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in points:
        vdd, trip = point.vdd, trips[point.name]
        half, high = vdd / 2, 0.8 * vdd
        lines += point.settle(("vvdd", 0.0), ("vvref", -0.05),
                              ("vclk", (("0", 0), ("30n", 0), ("31n", 1))))
        for k in (1, 2, 3, 4):
            selects = [0 if i < k else vdd for i in (1, 2, 3)]
            lines += [f"alter vsb{i} dc = {selects[i - 1]}" for i in (1, 2, 3)]
            lines += ["delete all", "save dwl0 xrep.rrbl se0",
                      f"stop when v(se0) > {high:.6g}",
                      "tran 0.05n 3u 0 0.5n",
                      "let rest = time[length(time) - 1] lt 31e-9",
                      "if rest eq 0",
                      "meas tran dwl_rest find v(dwl0) at=29n",
                      f"let rest = dwl_rest gt {half:.6g}",
                      "end",
                      "if rest",
                      f"echo \"not_at_rest = {k}\"",
                      "else",
                      f"meas tran t_dwl when v(dwl0)={half:.6g} rise=1",
                      f"meas tran t_trip when v(xrep.rrbl)={trip:.6g} fall=1",
                      f"meas tran t_se when v(se0)={half:.6g} rise=1",
                      "print t_dwl t_trip t_se",
                      "end",
                      f"echo k_done = {k}"]
            if k == 4:
                lines += [f"wrdata wordline_{point.name}.txt v(dwl0)"]
            lines += ["destroy all"]
        lines += [marker(point)]
    lines += [".endc"]
    return "\n".join(lines)


def timing(runner, points, trips, replica):
    """Replica timing at each point, or None where the replica is not at rest."""
    output = runner.run("timing", points[0], timing_body(points, trips, replica))
    found = {}
    for name, text in by_condition(output, "timing", points).items():
        if re.search(r"^not_at_rest\s*=", text, re.M):
            found[name] = None
            continue
        times = readout.timing(text, f"timing at {name}")
        wordline = readout.table(runner.work / f"wordline_{name}.txt", f"wordline at {name}")
        found[name] = (times, wordline)
    return found


# ------------------------------------------------------------------------------
# Line capacitances from a charge run
# ------------------------------------------------------------------------------
# RBL and RRBL are brought out as ports of copies of the column and the
# replica, and driven by a ramp; the charge drawn over the ramp gives the
# line's mean capacitance over the range that the read uses.

def with_port(netlist, subckt, net, new):
    match = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no subcircuit {subckt} in the netlists")
    text = match.group(0)
    header = re.match(r"\.subckt\s+\S+(.*?)\n(?!\+)", text, re.S | re.I)
    return text.replace(header.group(0), header.group(0).rstrip("\n") + f" {net}\n", 1) \
               .replace(f".subckt {subckt}", f".subckt {new}", 1).replace(f".ends {subckt}", f".ends {new}")


def charge_body(points, trips, column, replica):
    words = " ".join("0" for _ in range(32))
    lines = [column, replica,
             "vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vvref vref 0 {vdd-0.05}",
             f"xcol 0 0 vdd18 0 vdd vref q {words} vdd vdd18 vdd18 0 rbl column_rbl",
             "vrbl rbl 0 pwl(0 {vdd} 10n {vdd} 40n {vdd} 60n {vdd})",
             "xrep 0 0 0 0 vdd18 vdd vdd 0 rrbl replica_rrbl",
             "vrrbl rrbl 0 pwl(0 {vdd} 10n {vdd} 40n {vdd} 60n {vdd})"]
    for word in range(16):
        lines.append(storage(f"xcol.xc{word}", 1 if word < 15 else 0))
    lines += [".control", "set num_threads=1"]
    for point in points:
        vdd = point.vdd
        rbl_end, rrbl_end = vdd - RBL_RAMP, trips[point.name]
        lines += point.settle(("vvdd", 0.0), ("vvref", -0.05))
        lines += [f"alter vrbl pwl = [ 0 {vdd} 10n {vdd} 40n {rbl_end:.6g} 60n {rbl_end:.6g} ]",
                  f"alter vrrbl pwl = [ 0 {vdd} 10n {vdd} 40n {rrbl_end:.6g} 60n {rrbl_end:.6g} ]",
                  "tran 0.05n 40n 0 0.1n",
                  "meas tran q_rbl integ i(vrbl) from=10n to=40n",
                  "meas tran q_rrbl integ i(vrrbl) from=10n to=40n",
                  "print q_rbl q_rrbl", "destroy all", marker(point)]
    lines += [".endc"]
    return "\n".join(lines)


def charges(runner, points, trips, column, replica):
    output = runner.run("charge", points[0], charge_body(points, trips, column, replica))
    found = {}
    for point in points:
        text = by_condition(output, "charge", points)[point.name]
        values = readout.prints(text, f"charge at {point.name}")
        if "q_rbl" not in values or "q_rrbl" not in values:
            raise readout.BenchOutputError(f"charge at {point.name}: no line charge")
        found[point.name] = (values["q_rbl"] / RBL_RAMP, values["q_rrbl"] / (point.vdd - trips[point.name]))
    return found


# ------------------------------------------------------------------------------
# Sense amplifier offset, 32 mismatched instances
# ------------------------------------------------------------------------------
# As in sense_amp.sp, each RBL and REFL is precharged onto its own line
# capacitance and floats in the access phase, with the waveforms 18 ns
# earlier, since the operating point already holds the precharged state.
# Every instance is bisected at once over +-60 mV in six runs. A run
# stops once every pair of outputs is 5% of VDD apart, after which the
# latch cannot turn back, and the first of DA and DB of the timed instance
# has fallen to half VDD. At 0 C the outputs part before that fall.

def offset_body(points):
    lines = [
        "vvdd vdd 0 {vdd}", "vvdd18 vdd18 0 {vdd18}", "vvref vref 0 {vdd-0.05}",
        "vpch pch_src 0 pwl(0 0 2n 0 3n {vdd18})",
        "xbp pch_src 0 0 vdd18 vdd18 pch_n sky130_fd_sc_hd__buf_2",
        "vrrbl rrbl 0 pwl(0 {vdd} 22n {vdd} 42n 0)",
        "xsx0 rrbl vdd pch_n sen0 vdd 0 sense_xor", "cw0 sen0 0 62f",
        "xsx1 rrbl vdd pch_n sen1 vdd 0 sense_xor", "cw1 sen1 0 62f",
    ]
    for i in range(AMPLIFIERS):
        lines += [f"vin{i} vin{i} 0 {{vdd-0.05}}",
                  f"xpr{i} pch_n rbl{i} vin{i} precharge", f"xpf{i} pch_n refl{i} vref precharge",
                  f"xcr{i} rbl{i} 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8",
                  f"xcf{i} refl{i} 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8",
                  f"cwr{i} rbl{i} 0 20f", f"cwf{i} refl{i} 0 20f",
                  f"xsa{i} rbl{i} refl{i} sen{i % 2} se{i} out{i} outb{i} vdd 0 sense_amp"]
    apart = "abs(v(out0)-v(outb0))"
    for i in range(1, AMPLIFIERS):
        apart = f"min({apart}, abs(v(out{i})-v(outb{i})))"
    lines += [f"bapart apart 0 v = {apart}", "bfirst first 0 v = min(v(xsa0.da), v(xsa0.db))",
              "bready ready 0 v = min(v(apart) - 0.05*v(vdd), 0.5*v(vdd) - v(first))",
              ".control", "set num_threads=1"]
    for point in points:
        vdd = point.vdd
        lines += point.settle(("vvdd", 0.0), ("vvref", -0.05),
                              ("vrrbl", (("0", 1), ("22n", 1), ("42n", 0))))
        lines += ["delete all", "stop when v(ready) > 0",
                  f"let low = vector({AMPLIFIERS})*0 - {OFFSET_SPAN}",
                  f"let high = vector({AMPLIFIERS})*0 + {OFFSET_SPAN}",
                  "let count = 0", f"while count < {BISECTIONS}", "let middle = (low + high)/2"]
        for i in range(AMPLIFIERS):
            lines += [f"let level = {vdd - 0.05:.6g} + middle[{i}]", f"alter vin{i} dc = $&level"]
        lines += ["tran 0.05n 182n 0 0.25n", "let last = length(time) - 1"]
        for i in range(AMPLIFIERS):
            lines += [f"if v(out{i})[last] gt v(outb{i})[last]", f"let low[{i}] = middle[{i}]",
                      "else", f"let high[{i}] = middle[{i}]", "end"]
        lines += [f"meas tran t_se when v(se0)={vdd / 2:.6g} rise=1",
                  f"meas tran t_first when v(first)={vdd / 2:.6g} fall=1",
                  "let integration = t_first - t_se", "print integration",
                  "destroy all", "let count = count + 1", "end"]
        for i in range(AMPLIFIERS):
            lines += [f"let offset = (low[{i}] + high[{i}])/2", f"echo \"offset{i} = $&offset\""]
        lines += [marker(point)]
    lines += [".endc"]
    return "\n".join(lines)


def offsets(runner, points):
    output = runner.run("offset", points[0], offset_body(points), mismatch=True)
    found = {}
    for name, text in by_condition(output, "offset", points).items():
        values = readout.prints(text, f"offset at {name}")
        missing = [i for i in range(AMPLIFIERS) if f"offset{i}" not in values]
        if missing or "integration" not in values:
            raise readout.BenchOutputError(f"offset at {name}: no offset for instance {missing[:1]}")
        found[name] = (np.array([values[f"offset{i}"] for i in range(AMPLIFIERS)]), values["integration"])
    return found


# ------------------------------------------------------------------------------
# Sense amplifier input noise
# ------------------------------------------------------------------------------
# The pair is held in its integrating state: SE high and DA and DB held at
# three quarters of VDD by sources whose currents are read as voltages.
# KLU is left out, since it breaks .noise.

def noise_body(points, probe):
    lines = [
        probe,
        "vvdd vdd 0 {vdd}", "vvref vref 0 {vdd-0.05}", "vsen sen 0 0",
        "vrbl rbl 0 dc {vdd-0.05} ac 1",
        "vhold hold 0 {0.75*vdd}", "vma hold da 0", "vmb hold db 0",
        "xn rbl vref sen se out outb vdd 0 da db sense_amp_probe",
        "hna na 0 vma 1", "hnb nb 0 vmb 1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in points:
        lines += point.settle(("vvdd", 0.0), ("vvref", -0.05), ("vrbl", -0.05),
                              ("vhold", -0.25 * point.vdd))
        lines += ["noise v(na,nb) vrbl dec 10 1e3 1e10", "setplot noise1",
                  f"wrdata noise_{point.name}.txt inoise_spectrum", "destroy all", marker(point)]
    lines += [".endc"]
    return "\n".join(lines)


def noise(runner, points, probe):
    output = runner.run("noise", points[0], noise_body(points, probe), klu=False)
    by_condition(output, "noise", points)
    return {point.name: readout.table(runner.work / f"noise_{point.name}.txt", f"noise at {point.name}")
            for point in points}


# ------------------------------------------------------------------------------
# All blocks at a set of points
# ------------------------------------------------------------------------------

def simulate(runner, points, sensed, netlists):
    """Model parameters at each point; `sensed` names the points whose
    sense amplifier is sampled. Returns {name: parameters}."""
    column, replica, replica_plain, probe = netlists
    lines = curves(runner, points)
    trips = {name: found[2] for name, found in lines.items()}
    spread = currents(runner, points)
    timed = timing(runner, points, trips, replica_plain)
    simulated = {}
    operating = []
    for point in points:
        if timed[point.name] is None:
            # SE high, or DWL0 over half VDD, before the wordlines rise: no read
            if point.name in sensed:
                raise SimulationError(f"{point.name}: SE or a dummy wordline is not at rest in precharge")
            simulated[point.name] = {"temp": point.temp, "vdd": point.vdd,
                                     "inoperative": "SE or DWL0 not at rest in precharge"}
        else:
            operating.append(point)
    capacitance = charges(runner, operating, trips, column, replica) if operating else {}
    sensing = [point for point in operating if point.name in sensed]
    sampled = offsets(runner, sensing) if sensing else {}
    spectra = noise(runner, sensing, probe) if sensing else {}
    for point in operating:
        table, gates, trip = lines[point.name]
        times, wordline = timed[point.name]
        c_rbl, c_rrbl = capacitance[point.name]
        parameters = {"temp": point.temp, "vdd": point.vdd, "trip": trip, "curves": table,
                      "spread": spread[point.name], "timing": times, "gates": gates,
                      "wordline": wordline, "c_rbl": c_rbl, "c_rrbl": c_rrbl}
        if point.name in sampled:
            amplifiers, integration = sampled[point.name]
            parameters.update(offsets=amplifiers, integration=integration, noise=spectra[point.name])
        simulated[point.name] = parameters
    return simulated


def netlists(root, cells_text):
    column = with_port((root / "netlists" / "column.spice").read_text(), "column", "RBL", "column_rbl")
    replica = with_port((root / "netlists" / "replica.spice").read_text(), "replica", "RRBL", "replica_rrbl")
    replica_plain = (root / "netlists" / "replica.spice").read_text()
    probe = with_port(cells_text, "sense_amp", "DA DB", "sense_amp_probe")
    return column, replica, replica_plain, probe
