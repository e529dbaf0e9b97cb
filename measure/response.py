"""Centre frequency and gain from an AC sweep."""

import numpy as np

from .data import MeasureError


def peak(frequency, magnitude):
    """Frequency and gain in dB of the response's peak.

    A parabola through the highest point and its neighbours, in log frequency and dB, places the peak
    between sweep points.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 3 or len(frequency) != len(magnitude):
        raise MeasureError("sweep too short or columns unequal")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasureError("frequency and magnitude must be positive")
    decibels = 20 * np.log10(magnitude)
    top = int(np.argmax(decibels))
    if top in (0, len(frequency) - 1):
        raise MeasureError("peak at the end of the sweep")
    x = np.log10(frequency[top - 1:top + 2])
    y = decibels[top - 1:top + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return frequency[top], decibels[top]
    vertex = -b / (2 * a)
    return 10 ** vertex, c - b * b / (4 * a)


def error_pct(measured, nominal):
    """|measured / nominal - 1| in percent."""
    if nominal <= 0:
        raise MeasureError("nominal must be positive")
    return abs(measured / nominal - 1) * 100
