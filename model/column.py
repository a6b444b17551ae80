# ==============================================================================
# column.py : replica timing, read swing and droop at one condition
# ==============================================================================
"""One column and the replica at one temperature and supply.

The sense time after the wordlines rise is the replica line's fall from
VDD to the XOR trip level, plus the XOR's own delay to SE at the column:

    t_SE(k) = C_RRBL * integral from V_trip to VDD of dV / I_RRBL(V) + t_XOR(k)
    I_RRBL  = k s I_dummy + (4 - k) I_idle + 12 I_sleep

with s the speed of the active dummies against nominal. A read of 1 draws
m I_read from RBL, m being the cell's strength, with the other fifteen
stacks leaking (I_leak for a cell holding 1, I_sleep for one holding 0).
A read of 0 draws I_off from the selected stack. The swing at SE follows
from bitline.swing_at.
"""

import numpy as np

from model.bitline import swing_at, time_to

WORDS = 16
DUMMIES = 4
SLEEPING = 12


def log_spread(samples, nominal):
    """Mean and standard deviation of ln(I / I_nominal)."""
    samples = np.asarray(samples, float)
    if samples.size < 2 or np.any(samples <= 0) or nominal <= 0:
        raise ValueError("a current sample or its nominal value is not positive")
    logs = np.log(samples / nominal)
    return float(logs.mean()), float(logs.std(ddof=1))


def wordline_lag(time, wordline, gate, current, crossing):
    """Effective start of a stack's current after its wordline's 50% point.

    With g(V) the stack current at gate voltage V over its full-on value,
    a stack whose wordline follows V(t) has drawn the charge of a full-on
    stack started at

        t_start = t_end - integral from 0 to t_end of g(V(t)) dt

    and the lag is t_start less the wordline's 50% crossing.
    """
    time = np.asarray(time, float)
    shape = np.asarray(current, float) / float(np.asarray(current, float)[-1])
    drawn = np.trapezoid(np.interp(wordline, gate, shape), time)
    return float(time[-1] - drawn - crossing)


def integrated_noise(frequency, density, integration):
    """Input noise of an integrating stage, in volts rms.

    The stage averages its input over the integration time T, so

        sigma^2 = integral of S(f) sinc^2(f T) df

    with S the input-referred density in V^2/Hz (one-sided).
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if integration <= 0 or np.any(density < 0):
        raise ValueError("integration time and noise density must be positive")
    weight = np.sinc(frequency * integration) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


class Condition:
    """Parameters of the column and replica at one temperature and supply."""

    def __init__(self, simulated, sense=None, own_sense=True):
        curves = simulated["curves"]
        self.temp = simulated["temp"]
        self.vdd = simulated["vdd"]
        self.voltage = curves["v-sweep"]
        self.read = curves["i(vmr)"]
        self.check = curves["i(vmc)"]
        self.leak = curves["i(vml)"]
        self.off = curves["i(vmo)"]
        self.dummy = curves["i(vmd)"]
        self.idle = curves["i(vma)"]
        self.sleep = curves["i(vms)"]
        self.trip = simulated["trip"]
        self.c_rbl = simulated["c_rbl"]
        self.c_rrbl = simulated["c_rrbl"]
        timing = simulated["timing"]
        self.t_xor = {k: t["t_se"] - t["t_trip"] for k, t in timing.items()}
        self.t_replica = {k: t["t_trip"] - t["t_dwl"] for k, t in timing.items()}
        self.t_sense = {k: t["t_se"] - t["t_dwl"] for k, t in timing.items()}
        gates = simulated["gates"]
        wordline = simulated["wordline"]
        self.lag_dummy = wordline_lag(wordline["time"], wordline["v(dwl0)"], gates["v-sweep"],
                                      gates["i(vmd)"], timing[4]["t_dwl"])
        self.lag_read = wordline_lag(wordline["time"], wordline["v(dwl0)"], gates["v-sweep"],
                                     gates["i(vmr)"], timing[4]["t_dwl"])

        # spreads at VDD - 50 mV, where the decision is made
        spread = simulated["spread"]
        here = self.vdd - 0.05
        nominal = {name: float(np.interp(here, self.voltage, curve)) for name, curve in
                   (("read", self.read), ("check", self.check), ("leak", self.leak),
                    ("dummy", self.dummy), ("off", self.off))}
        self.read_mu, self.read_sigma = log_spread(spread["read"], nominal["read"])
        self.check_mu, self.check_sigma = log_spread(spread["check"], nominal["check"])
        self.dummy_mu, self.dummy_sigma = log_spread(spread["dummy"], nominal["dummy"])
        self.leak_scale = float(np.mean(spread["leak"]) / nominal["leak"])
        self.off_scale = float(np.mean(spread["off"]) / nominal["off"])
        self.read_samples = np.asarray(spread["read"]) / nominal["read"]

        source = simulated if own_sense and "offsets" in simulated else sense
        if source is None:
            raise ValueError("no sense amplifier offset for this condition")
        offsets = np.asarray(source["offsets"], float)
        self.offset_mu = float(offsets.mean())
        self.offset_sigma = float(offsets.std(ddof=1))
        self.integration = source["integration"]
        noise = source["noise"]
        self.noise_sigma = integrated_noise(noise["frequency"], noise["inoise_spectrum"], self.integration)
        self.sense_sigma = float(np.hypot(self.offset_sigma, self.noise_sigma))
        self.offset_own = source is simulated

    # --------------------------------------------------------------------------
    # Replica
    # --------------------------------------------------------------------------

    def replica_current(self, k, speed=1.0):
        return k * speed * self.dummy + (DUMMIES - k) * self.idle + SLEEPING * self.sleep

    def replica_time(self, k, speed=1.0):
        """Model time from the wordlines to the XOR trip level."""
        return float(time_to(self.trip, self.voltage, self.replica_current(k, speed), self.c_rrbl, self.vdd))

    def trip_time(self, k, speed=1.0):
        """Model time from the 50% point of the wordlines to the trip."""
        return self.lag_dummy + self.replica_time(k, speed)

    def sense_time(self, k, speed=1.0):
        """Time for which a data stack draws its current before SE.

        The data wordline's gate is a copy of the dummy's, so both see the
        same wordline; only the stacks' response to it differs.
        """
        return self.trip_time(k, speed) + self.t_xor[k] - self.lag_read

    # --------------------------------------------------------------------------
    # Data line
    # --------------------------------------------------------------------------

    def read_one_swing(self, k, strength=1.0, leakers=0, speed=1.0, cell=None):
        """RBL swing at SE reading 1, for each cell strength m."""
        cell = self.read if cell is None else cell
        strength = np.atleast_1d(np.asarray(strength, float))
        others = leakers * self.leak_scale * self.leak + (WORDS - 1 - leakers) * self.sleep
        current = strength[:, None] * cell[None, :] + others[None, :]
        return swing_at(self.sense_time(k, speed), self.voltage, current, self.c_rbl, self.vdd)

    def check_swing(self, k, speed=1.0):
        """Swing of the check word's median cell reading 1, other words holding 0."""
        return float(self.read_one_swing(k, np.exp(self.check_mu), 0, speed, self.check)[0])

    def read_zero_droop(self, k, speed=1.0, leakers=WORDS - 1):
        """RBL droop at SE reading 0, with `leakers` other words holding 1."""
        current = (self.off_scale * self.off + leakers * self.leak_scale * self.leak
                   + (WORDS - 1 - leakers) * self.sleep)
        return float(swing_at(self.sense_time(k, speed), self.voltage, current[None, :], self.c_rbl,
                              self.vdd)[0])
