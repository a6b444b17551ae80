# ==============================================================================
# test_model.py : known answers and bad inputs of the bitline model
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest
from scipy.stats import norm

from model import decks, readout
from model.bitline import swing_at, time_to
from model.calibration import calibrate
from model.column import integrated_noise, log_spread, wordline_lag
from model.errors import SIGMAS, bit_error, read_one_failure
from model.report import agreement, margin_figures

VOLTAGE = np.linspace(0.0, 0.6, 601)


# ------------------------------------------------------------------------------
# Line discharge
# ------------------------------------------------------------------------------

def test_constant_current_swing():
    current = np.full_like(VOLTAGE, 1e-6)
    swing = swing_at(20e-9, VOLTAGE, current[None, :], 50e-15, 0.6)[0]
    assert swing == pytest.approx(1e-6 * 20e-9 / 50e-15, rel=1e-3)


def test_resistive_line_swing():
    # I = g V gives V(t) = VDD exp(-g t / C)
    conductance = 2e-6
    current = conductance * np.maximum(VOLTAGE, 1e-9)
    swing = swing_at(30e-9, VOLTAGE, current[None, :], 60e-15, 0.6)[0]
    assert swing == pytest.approx(0.6 * (1 - np.exp(-conductance * 30e-9 / 60e-15)), rel=5e-3)


def test_time_to_level():
    current = np.full_like(VOLTAGE, 2e-6)
    assert time_to(0.4, VOLTAGE, current[None, :], 70e-15, 0.6)[0] == pytest.approx(7e-9, rel=1e-3)


def test_wrong_way_current_fails():
    current = np.full_like(VOLTAGE, -1e-6)
    with pytest.raises(ValueError):
        swing_at(1e-9, VOLTAGE, current[None, :], 50e-15, 0.6)


def test_falling_grid_fails():
    with pytest.raises(ValueError):
        swing_at(1e-9, VOLTAGE[::-1], np.full_like(VOLTAGE, 1e-6)[None, :], 50e-15, 0.6)


# ------------------------------------------------------------------------------
# Wordline lag and noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("power, lag", [(1, 0.0), (2, 1 / 6)])
def test_wordline_lag_of_a_ramp(power, lag):
    rise = 6e-9
    time = np.linspace(0, 40e-9, 40001)
    wordline = 0.6 * np.clip((time - 10e-9) / rise, 0, 1)
    gate = np.linspace(0, 0.6, 121)
    current = (gate / 0.6) ** power
    assert wordline_lag(time, wordline, gate, current, 10e-9 + rise / 2) == pytest.approx(lag * rise, abs=2e-12)


def test_white_noise_of_an_integrator():
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 1e-8)
    integration = 5e-9
    assert integrated_noise(frequency, density, integration) == pytest.approx(
        1e-8 / np.sqrt(2 * integration), rel=0.01)


def test_log_spread():
    samples = 1e-6 * np.exp(np.array([-0.2, 0.0, 0.2]))
    mean, sigma = log_spread(samples, 1e-6)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(0.2, rel=1e-9)


def test_negative_current_sample_fails():
    with pytest.raises(ValueError):
        log_spread([1e-6, -1e-6, 2e-6], 1e-6)


# ------------------------------------------------------------------------------
# Error probabilities
# ------------------------------------------------------------------------------
# With the swing linear in the strength's sigmas, swing = a + b z, and the
# input error e ~ N(mean, sigma), a read of 1 fails with probability
# Phi((gap - mean - a) / sqrt(b^2 + sigma^2)).

def test_read_one_failure_known_answer():
    a, b, gap, mean, sigma = 0.08, 0.01, 0.05, 0.002, 0.005
    swings = a + b * SIGMAS
    _, one, _ = bit_error(swings, 0.0, gap, mean, sigma)
    expected = norm.cdf((gap - mean - a) / np.hypot(b, sigma))
    assert one == pytest.approx(expected, rel=0.02)


def test_read_one_failure_follows_error_sign():
    swings = 0.08 + 0.01 * SIGMAS
    helped = read_one_failure(swings, 0.05, 0.01)
    hurt = read_one_failure(swings, 0.05, -0.01)
    assert hurt > helped


def test_read_zero_failure_known_answer():
    droop, gap, mean, sigma = 0.01, 0.05, 0.002, 0.005
    _, _, zero = bit_error(0.5 + 0.01 * SIGMAS, droop, gap, mean, sigma)
    assert zero == pytest.approx(norm.sf((gap - droop - mean) / sigma), rel=1e-6)


@pytest.mark.parametrize("droop, worse", [(0.045, "zero"), (0.0, "one")])
def test_bit_error_takes_the_worse_value(droop, worse):
    swings = 0.07 + 0.01 * SIGMAS
    ber, one, zero = bit_error(swings, droop, 0.05, 0.0, 0.005)
    assert ber == max(one, zero)
    assert ber == (zero if worse == "zero" else one)


# ------------------------------------------------------------------------------
# Calibration and agreement
# ------------------------------------------------------------------------------

class Column:
    """A condition whose check word swings `swings[k]` at setting k."""

    def __init__(self, swings):
        self.swings = swings
        self.offset_mu = 0.0

    def check_swing(self, k):
        return self.swings[k]

    def read_zero_droop(self, k):
        return 0.0

    def read_one_swing(self, k, strength, leakers):
        return np.array([self.swings[k]])


@pytest.mark.parametrize("swings, expected", [
    ({4: 0.06, 3: 0.08, 2: 0.10, 1: 0.12}, (4, 3)),
    ({4: 0.02, 3: 0.04, 2: 0.06, 1: 0.08}, (2, 1)),
    ({4: 0.01, 3: 0.02, 2: 0.03, 1: 0.06}, (1, None)),
    ({4: 0.01, 3: 0.02, 2: 0.03, 1: 0.04}, (None, None)),
])
def test_calibration_search(swings, expected):
    assert calibrate(Column(swings), 0.05) == expected


@pytest.mark.parametrize("transistor", [
    {1: 0.10, 2: 0.10, 3: 0.10, 4: 0.12},
    {1: 0.12, 2: 0.10, 3: 0.10, 4: 0.10},
])
def test_agreement_worst_in_either_order(transistor):
    errors, _ = agreement(Column({1: 0.10, 2: 0.10, 3: 0.10, 4: 0.10}), transistor)
    assert max(errors.values()) == pytest.approx(100 * 0.02 / 0.12)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_figure_read():
    assert readout.figure("x = 1\nswing_mv_k3 = 322.4\n", "swing_mv_k3", "test") == 322.4


@pytest.mark.parametrize("text", ["", "swing_mv_k3 = \n", "swing_mv_k3 = 3.2.1\n", "swing_mv_k3 = nan\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(readout.BenchOutputError):
        readout.figure(text, "swing_mv_k3", "test")


def test_table_read(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text(" v-sweep i(vmr)\n 0 0\n 0.1 1e-7\n 0.2 2e-7\n")
    table = readout.table(path, "test")
    assert table["i(vmr)"][2] == 2e-7


@pytest.mark.parametrize("text", [" v-sweep i(vmr)\n 0 0\n 0.1\n 0.2 2e-7\n",
                                  " v-sweep i(vmr)\n 0 0\n",
                                  " v-sweep i(vmr)\n 0 0\n 0.1 x\n 0.2 2e-7\n"])
def test_short_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "curves.txt"
    path.write_text(text)
    with pytest.raises(readout.BenchOutputError):
        readout.table(path, "test")


def test_missing_table_fails(tmp_path):
    with pytest.raises(readout.BenchOutputError):
        readout.table(tmp_path / "none.txt", "test")


def test_crossing_takes_the_first_edge():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert readout.crossing(x, y, 0.5) == pytest.approx(0.5)
    assert readout.crossing(x[::-1], y[::-1], 0.5) == pytest.approx(3.5)


def test_timing_out_of_order_fails():
    text = "".join(f"t_dwl = 1e-8\nt_trip = {3e-8 if k != 2 else 5e-9}\nt_se = 4e-8\nk_done = {k}\n"
                   for k in (1, 2, 3, 4))
    with pytest.raises(readout.BenchOutputError):
        readout.timing(text, "test")


def test_timing_missing_setting_fails():
    text = "".join(f"t_dwl = 1e-8\nt_trip = 3e-8\nt_se = 4e-8\nk_done = {k}\n" for k in (1, 2, 4))
    with pytest.raises(readout.BenchOutputError):
        readout.timing(text, "test")


# ------------------------------------------------------------------------------
# Decks over several conditions
# ------------------------------------------------------------------------------

def test_settle_moves_sources_with_the_supply():
    lines = decks.Point("end", 0, 0.66).settle(("vline", -0.05), ("vclk", (("0", 0), ("31n", 1))))
    assert lines == ["option temp = 0", "alter vline dc = 0.61", "alter vclk pwl = [ 0 0 31n 0.66 ]"]


def test_output_split_by_condition():
    points = [decks.Point("corner", 70, 0.54), decks.Point("supply_50", 70, 0.5)]
    text = ("i(vm0) = 1e-7\ncondition_done = corner\n"
            "i(vm0) = 3e-7\ncondition_done = supply_50\n")
    parts = decks.by_condition(text, "test", points)
    assert readout.prints(parts["supply_50"], "test")["i(vm0)"] == 3e-7
    assert readout.prints(parts["corner"], "test")["i(vm0)"] == 1e-7


def test_output_missing_a_condition_fails():
    points = [decks.Point("corner", 70, 0.54), decks.Point("supply_50", 70, 0.5)]
    with pytest.raises(readout.BenchOutputError):
        decks.by_condition("i(vm0) = 1e-7\ncondition_done = corner\n", "test", points)


def sweep(vdd=0.6):
    line = np.linspace(0, vdd, 121)
    names = ["i(vmr)", "i(vmc)", "i(vml)", "i(vmo)", "i(vmd)", "i(vma)", "i(vms)"]
    table = {name: 1e-7 * line for name in names}
    table.update({"v-sweep": line, "v(xsx.x1)": vdd - 2 * line, "i(vmgr)": 2e-7 * line, "i(vmgd)": 3e-7 * line})
    return table


def test_one_sweep_gives_line_and_wordline_curves():
    table, gates, trip = decks.curve_tables(sweep(), 0.6, "test")
    # x1 = VDD - 2 V(line) crosses VDD/2 at V(line) = VDD/4
    assert trip == pytest.approx(0.15, abs=1e-9)
    assert gates["i(vmr)"][-1] == pytest.approx(2e-7 * 0.6)
    assert gates["i(vmd)"][-1] == pytest.approx(3e-7 * 0.6)


def test_sweep_without_wordline_curves_fails():
    table = sweep()
    del table["i(vmgd)"]
    with pytest.raises(readout.BenchOutputError):
        decks.curve_tables(table, 0.6, "test")


def bench_conditions():
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.conditions


@pytest.mark.parametrize("temp, vdd, count, shared", [(27, 0.60, 11, []),
                                                     (70, 0.54, 8, ["end_70c_54", "supply_54"])])
def test_conditions_share_points(temp, vdd, count, shared):
    points, alias, sensed = bench_conditions()(temp, vdd)
    assert len(points) == count
    assert [name for name, point in alias.items() if point == "corner" and name != "corner"] == shared
    assert sensed == {"corner", "end_0c_54", "end_0c_66", "end_70c_54", "end_70c_66"} - set(shared)


# ------------------------------------------------------------------------------
# Margin rule
# ------------------------------------------------------------------------------
# With a swing proportional to strength, the rule gives
#   margin 1 = a exp(mu - 3 sigma) - (gap - mean + 3 s)
#   margin 0 = (gap - mean - 3 s) - droop

class Linear:
    offset_own = True
    dummy_sigma = 0.0
    read_mu, read_sigma = 0.0, 0.1
    offset_mu, sense_sigma = 0.002, 0.004

    def __init__(self, slope, droop):
        self.slope = slope
        self.droop = droop

    def read_one_swing(self, k, strength, leakers, speed):
        return np.atleast_1d(self.slope * strength)

    def read_zero_droop(self, k, speed):
        return self.droop


@pytest.mark.parametrize("slope, droop, worst", [(0.12, 0.005, "one"), (0.2, 0.02, "zero")])
def test_margin_rule_known_answer(slope, droop, worst):
    condition = Linear(slope, droop)
    figures = margin_figures({"corner": condition}, {"corner": (4, 3)}, 0.05)
    one = slope * np.exp(-0.3) - (0.05 - 0.002 + 0.012)
    zero = (0.05 - 0.002 - 0.012) - droop
    assert figures["margin_one_mv"] == pytest.approx(1e3 * one, rel=1e-9)
    assert figures["margin_zero_mv"] == pytest.approx(1e3 * zero, rel=1e-9)
    assert figures["margin_mv"] == pytest.approx(1e3 * (one if worst == "one" else zero), rel=1e-9)
    assert figures["k_final"] == 3


def test_failed_calibration_gives_no_margin():
    figures = margin_figures({"corner": Linear(0.12, 0.005)}, {"corner": (None, None)}, 0.05)
    assert figures["cal_fail"] == 1
    assert "margin_mv" not in figures
