# ==============================================================================
# report.py : the model's figures and curves from one corner's benches
# ==============================================================================

import csv

import numpy as np

from model.calibration import calibrate, margins
from model.column import Condition
from model.errors import SIGMAS, array_failure, bit_error, strength_threshold

COLUMN_LEAKERS = 14

# Probabilities under 1e-9 rest on the Gaussian tails of the kit's mismatch
# model beyond six sigma, which no sampling here reaches; they are marked.
VALID_PROBABILITY = 1e-9


def conditions(simulated):
    corner = Condition(simulated["corner"])
    built = {"corner": corner}
    for name, values in simulated.items():
        if name != "corner" and "inoperative" not in values:
            # the supply grid keeps the corner's own offset and noise, so
            # that its curve follows the currents alone
            built[name] = Condition(values, sense=simulated["corner"],
                                    own_sense=not name.startswith("supply_"))
    return built


def agreement(corner, transistor):
    """Model swing against the transistor column, in %, for each k.

    The column bench reads word 0 holding 1 with words 1 to 14 holding 1 and
    the check word holding 0, at the nominal cell and replica.
    """
    errors = {}
    swings = {}
    for k, measured in transistor.items():
        model = float(corner.read_one_swing(k, 1.0, COLUMN_LEAKERS)[0])
        swings[k] = model
        errors[k] = 100 * abs(model - measured) / measured
    return errors, swings


def error_figures(condition, k, gap):
    """Bit-error probability and array failure at setting k."""
    strength = np.exp(condition.read_mu + condition.read_sigma * SIGMAS)
    check = np.exp(condition.check_mu + condition.check_sigma * SIGMAS)
    swings = condition.read_one_swing(k, strength, 0)
    checks = condition.read_one_swing(k, check, 0, cell=condition.check)
    droop = condition.read_zero_droop(k)
    ber, one, zero = bit_error(swings, droop, gap, condition.offset_mu, condition.sense_sigma)
    array = array_failure(swings, checks, droop, gap, condition.offset_mu, condition.offset_sigma,
                          condition.noise_sigma)
    weakest = -float(strength_threshold(swings, gap - condition.offset_mu))
    return {"ber": ber, "read_one": one, "read_zero": zero, "array": array, "weakest_sigmas": weakest,
            "valid": int(ber >= VALID_PROBABILITY)}


def margin_figures(built, outcomes, gap):
    """The margin rule, calibrated at each sensed condition and read at each."""
    sensed = {name: condition for name, condition in built.items() if condition.offset_own}
    failed = [name for name in sensed if outcomes[name][1] is None]
    worst = None
    least = {1: None, 0: None}
    for calibrated in sensed:
        k = outcomes[calibrated][1]
        if k is None:
            continue
        for read, condition in sensed.items():
            one, zero = margins(condition, k, gap)
            for margin, value in ((one, 1), (zero, 0)):
                least[value] = margin if least[value] is None else min(least[value], margin)
                if worst is None or margin < worst[0]:
                    worst = (margin, calibrated, read, value, k)
    figures = {"cal_fail": len(failed),
               "k_final": outcomes["corner"][1] if outcomes["corner"][1] is not None else 0}
    if worst is not None:
        figures["margin_mv"] = 1e3 * worst[0]
        figures["margin_one_mv"] = 1e3 * least[1]
        figures["margin_zero_mv"] = 1e3 * least[0]
        print(f"model: worst margin reading {worst[3]} at {worst[2]}, calibrated at {worst[1]}, k = {worst[4]}")
    return figures


def evaluate(simulated, transistor, gap):
    built = conditions(simulated)
    corner = built["corner"]
    figures = {}

    # agreement with the transistors
    errors, swings = agreement(corner, transistor)
    figures["swing_error_pct"] = max(errors.values())
    for k in sorted(swings):
        figures[f"swing_model_mv_k{k}"] = 1e3 * swings[k]
        figures[f"swing_column_mv_k{k}"] = 1e3 * transistor[k]
    figures["replica_time_error_pct"] = max(
        100 * abs(corner.trip_time(k) - corner.t_replica[k]) / corner.t_replica[k] for k in (1, 2, 3, 4))

    # calibration and the margin rule over the ends of the range
    outcomes = {name: calibrate(condition, gap) for name, condition in built.items()}
    figures.update(margin_figures(built, outcomes, gap))

    # spreads and sense errors at the corner
    figures["read_sigma_ln"] = corner.read_sigma
    figures["dummy_sigma_ln"] = corner.dummy_sigma
    figures["offset_mean_mv"] = 1e3 * corner.offset_mu
    figures["offset_sigma_mv"] = 1e3 * corner.offset_sigma
    figures["noise_mv"] = 1e3 * corner.noise_sigma
    logs = np.log(corner.read_samples)
    figures["sampled_sigmas"] = float(np.max(np.abs(logs - corner.read_mu)) / corner.read_sigma)

    # curves over the supply grid and the ends
    curves = [{"condition": name, "temp": values["temp"], "vdd": values["vdd"], "k_pass": 0, "k_final": 0,
               "ber": 1.0, "valid": 1, "note": values["inoperative"]}
              for name, values in simulated.items() if "inoperative" in values]
    for name, condition in built.items():
        k_pass, k_final = outcomes[name]
        row = {"condition": name, "temp": condition.temp, "vdd": condition.vdd,
               "k_pass": k_pass or 0, "k_final": k_final or 0}
        if k_final is not None:
            row.update(error_figures(condition, k_final, gap))
        curves.append(row)
        if name == "corner" and k_final is not None:
            figures["ber_log10"] = float(np.log10(max(row["ber"], 1e-300)))
            figures["array_fail_log10"] = float(np.log10(max(row["array"], 1e-300)))
            figures["weakest_sigmas"] = row["weakest_sigmas"]
    return figures, curves


def corner_figures(simulated, gap):
    """The margin rule calibrated and read at the corner alone."""
    corner = conditions({"corner": simulated["corner"]})["corner"]
    figures = margin_figures({"corner": corner}, {"corner": calibrate(corner, gap)}, gap)
    figures["read_sigma_ln"] = corner.read_sigma
    figures["read_mean_ln"] = corner.read_mu
    figures["check_mean_ln"] = corner.check_mu
    figures["offset_sigma_mv"] = 1e3 * corner.offset_sigma
    return figures


def write_curves(path, curves):
    fields = ["condition", "temp", "vdd", "k_pass", "k_final", "ber", "read_one", "read_zero", "array",
              "weakest_sigmas", "valid", "note"]
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=fields, restval="")
        writer.writeheader()
        for row in curves:
            writer.writerow(row)
