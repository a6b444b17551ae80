# ==============================================================================
# calibration.py : the start-up search and the sense margin rule
# ==============================================================================
"""Calibration as the start-up controller runs it, and the margin rule.

The controller reads the check word at k = 4, 3, 2 and 1 active dummies in
turn; the first k at which it reads right is k_pass, and the final setting
is k_pass - 1. It fails when nothing passes or only k = 1 does. The check
word's median cell and a median sense amplifier stand for the word.

The margin rule holds at the final setting for a cell 3 sigma weak, with
the active dummies 2 sigma fast (2 sigma slow for a read of 0) and the sense
amplifier 3 sigma off, its noise added in quadrature:

    margin 1 = swing(weak, fast replica) - (gap - mean error + 3 sigma)
    margin 0 = (gap - mean error - 3 sigma) - droop(slow replica)
"""

import numpy as np

SETTINGS = (4, 3, 2, 1)


def check_passes(condition, k, gap):
    threshold = gap - condition.offset_mu
    return (condition.check_swing(k) > threshold
            and condition.read_zero_droop(k) < threshold)


def calibrate(condition, gap):
    """(k_pass, k_final); k_final is None when calibration fails."""
    for k in SETTINGS:
        if check_passes(condition, k, gap):
            return k, (k - 1 if k > 1 else None)
    return None, None


def margins(condition, k, gap):
    """Read-1 and read-0 margins of the rule, in volts, at setting k."""
    replica = 2 * condition.dummy_sigma / np.sqrt(k)
    weak = np.exp(condition.read_mu - 3 * condition.read_sigma)
    swing = float(condition.read_one_swing(k, weak, 0, np.exp(replica))[0])
    droop = condition.read_zero_droop(k, np.exp(-replica))
    spread = 3 * condition.sense_sigma
    one = swing - (gap - condition.offset_mu + spread)
    zero = (gap - condition.offset_mu - spread) - droop
    return one, zero
