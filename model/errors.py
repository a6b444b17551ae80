# ==============================================================================
# errors.py : bit-error probability and array yield
# ==============================================================================
"""Read errors of one column with its sense amplifier.

A cell's strength m is lognormal, ln m ~ N(mu, sigma), from the sampled read
currents. The sense amplifier decides 1 when RBL - VREF is below its input
error e, the sum of its offset o (fixed for the column) and its noise n
(new at each read). So

    read 1 fails when  swing(m) < gap - e
    read 0 fails when  droop    > gap - e

The swing is monotonic in m, so the first is Phi(z*(gap - e)), where z* is
the strength, in sigmas, whose swing equals the threshold. Beyond the
sampled strengths the tail is the Gaussian of the kit's mismatch model.
"""

import numpy as np
from numpy.polynomial.hermite_e import hermegauss
from scipy.stats import norm

SIGMAS = np.linspace(-9.0, 9.0, 241)
NODES, WEIGHTS = hermegauss(48)
WEIGHTS = WEIGHTS / WEIGHTS.sum()


def strength_threshold(swings, threshold):
    """z* at which the swing equals each threshold, clamped to +-9 sigma."""
    swings = np.asarray(swings, float)
    if np.any(np.diff(swings) < 0):
        raise ValueError("the swing must grow with cell strength")
    return np.interp(threshold, swings, SIGMAS)


def read_one_failure(swings, gap, error):
    """P(read 1 fails) for each input error e, over cell strength."""
    return norm.cdf(strength_threshold(swings, gap - np.asarray(error, float)))


def read_zero_failure(droop, gap, error_mean, error_sigma):
    """P(read 0 fails) for an input error N(mean, sigma)."""
    return norm.sf((gap - droop - error_mean) / error_sigma)


def bit_error(swings, droop, gap, error_mean, error_sigma):
    """Probability that a bit of the worse stored value reads wrong.

    Offset and noise together form the input error, N(mean, sigma).
    """
    errors = error_mean + error_sigma * NODES
    one = float(np.sum(WEIGHTS * read_one_failure(swings, gap, errors)))
    zero = float(read_zero_failure(droop, gap, error_mean, error_sigma))
    return max(one, zero), one, zero


def column_failure(swings_data, swings_check, droop, gap, offset, noise_sigma):
    """P(a column with offset o has any of its 16 cells wrong), per offset.

    Fifteen data cells and one check-word cell, each read as 1 and as 0;
    the noise is averaged at each read.
    """
    offset = np.atleast_1d(np.asarray(offset, float))
    errors = offset[:, None] + noise_sigma * NODES[None, :]
    data = np.sum(WEIGHTS * read_one_failure(swings_data, gap, errors), axis=1)
    check = np.sum(WEIGHTS * read_one_failure(swings_check, gap, errors), axis=1)
    zero = read_zero_failure(droop, gap, offset, max(noise_sigma, 1e-6))
    good = 15 * np.log1p(-np.minimum(data + zero, 1 - 1e-16)) + np.log1p(-np.minimum(check + zero, 1 - 1e-16))
    return -np.expm1(good)


def array_failure(swings_data, swings_check, droop, gap, offset_mean, offset_sigma, noise_sigma):
    """P(any of the 256 cells of 16 columns is wrong)."""
    offsets = offset_mean + offset_sigma * NODES
    column = float(np.sum(WEIGHTS * column_failure(swings_data, swings_check, droop, gap, offsets,
                                                   noise_sigma)))
    return float(-np.expm1(16 * np.log1p(-min(column, 1 - 1e-16))))
