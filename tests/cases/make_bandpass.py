"""Writes bandpass_100k_q2.dat: |H| of a second-order band-pass (100 kHz, Q = 2, peak gain 1.2)."""

import numpy as np

frequency = np.logspace(4, 6, 81)
s = 2j * np.pi * frequency
omega = 2 * np.pi * 1e5
response = 1.2 * (omega / 2) * s / (s * s + (omega / 2) * s + omega * omega)
with open("tests/cases/bandpass_100k_q2.dat", "w") as out:
    for f, h in zip(frequency, abs(response)):
        out.write(f" {f:.9e} {h:.9e}\n")
