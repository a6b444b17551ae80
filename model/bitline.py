# ==============================================================================
# bitline.py : discharge of a precharged read line by its stacks
# ==============================================================================
"""A read line of capacitance C, precharged to VDD and left floating, falls as

    C dV/dt = -I(V)

where I(V) is the sum of the currents that the stacks on the line draw at
line voltage V. The time to fall from VDD to V is therefore

    t(V) = C * integral from V to VDD of dV' / I(V')

and the swing at time t is VDD - V(t), with V(t) the inverse of t(V).
Currents are tabulated against line voltage from a DC sweep.
"""

import numpy as np

FLOOR = 1e-15


def fall_time(voltage, current, capacitance, start):
    """t(V) on the voltage grid, for a line that starts at `start`.

    `current` may carry leading axes (one curve per row); the grid must
    rise. Points above `start` get t = 0.
    """
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("the voltage grid must rise")
    if np.any(current[..., voltage <= start] < -FLOOR):
        raise ValueError("a line current flows the wrong way below the start voltage")
    # a stack carries no current with no drain voltage, and the sweep's
    # first points read as zero within the solver's tolerance
    current = np.maximum(current, FLOOR)
    grid = np.append(voltage[voltage < start], start)
    inverse = 1.0 / np.stack([np.interp(grid, voltage, row) for row in current.reshape(-1, voltage.size)])
    steps = 0.5 * (inverse[:, 1:] + inverse[:, :-1]) * np.diff(grid)
    # integral from each grid point up to the start
    time = capacitance * np.concatenate([np.cumsum(steps[:, ::-1], axis=1)[:, ::-1],
                                         np.zeros((inverse.shape[0], 1))], axis=1)
    return grid, time.reshape(current.shape[:-1] + (grid.size,))


def time_to(level, voltage, current, capacitance, start):
    """Time for the line to fall from `start` to `level`."""
    grid, time = fall_time(voltage, current, capacitance, start)
    if not grid[0] <= level <= start:
        raise ValueError("the level lies outside the tabulated range")
    flat = time.reshape(-1, grid.size)
    return np.array([np.interp(level, grid, row) for row in flat]).reshape(time.shape[:-1])


def swing_at(elapsed, voltage, current, capacitance, start):
    """Swing VDD - V after `elapsed` seconds of discharge from `start`."""
    grid, time = fall_time(voltage, current, capacitance, start)
    flat = time.reshape(-1, grid.size)
    swing = []
    for row in flat:
        # t falls as V rises; reverse both for interpolation in t
        if elapsed >= row[0]:
            swing.append(start - grid[0])
        else:
            swing.append(start - np.interp(elapsed, row[::-1], grid[::-1]))
    return np.array(swing).reshape(time.shape[:-1])
