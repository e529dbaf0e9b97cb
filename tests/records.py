"""Known tail records for the settling tests: the lock loop's step response, sampled as the benches do."""

import math

import numpy as np

from measure.settling import period_means


def loop_step(time, zeta, crossing):
    """Unit step response of a second-order loop with damping zeta and open-loop crossing `crossing` (Hz)."""
    natural = 2 * math.pi * crossing / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    decay = zeta * natural
    ringing = natural * math.sqrt(1 - zeta ** 2)
    since = np.clip(time, 0, None)
    response = 1 - np.exp(-decay * since) * (np.cos(ringing * since)
                                             + zeta / math.sqrt(1 - zeta ** 2) * np.sin(ringing * since))
    return np.where(time > 0, response, 0.0)


def true_overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def stepped_means(zeta, crossing=10e3, length=300e-6, step=0.05, period=1e-6 / 1.05):
    """Clock-period means of a 200 nA tail after a `step` jump, with 1% of clock ripple."""
    time = np.linspace(0, length, int(round(length / period)) * 100 + 1)
    ripple = 0.01 * (np.mod(time, period) < period / 2)
    current = 200e-9 * (1 + ripple + step * loop_step(time, zeta, crossing))
    return period_means(time, current, period, 0, length)
