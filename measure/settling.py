"""Settling, overshoot and ripple of the tuning bias from clock-period averages."""

import numpy as np

from .data import MeasureError


def period_means(time, value, period, t_start, t_end):
    """Mean of each whole period from t_start to t_end: midpoints and means."""
    if period <= 0 or t_end <= t_start:
        raise MeasureError("bad period or window")
    if t_start < time[0] or t_end > time[-1] * (1 + 1e-9):
        raise MeasureError("window outside the data")
    count = int(np.floor((t_end - t_start) / period + 1e-9))
    if count < 1:
        raise MeasureError("window shorter than a period")
    edges = t_start + period * np.arange(count + 1)
    fine = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(fine) * 0.5 *
                              (np.interp(fine[1:], time, value) + np.interp(fine[:-1], time, value)))))
    at_edges = np.interp(edges, fine, integral)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at_edges) / period


class Unsettled(MeasureError):
    """A record that the settled-record rule does not accept, so it has no final value."""


def window_final(window, tolerance):
    """Mean of a window of means, provided its two halves differ by less than `tolerance` of it."""
    final = float(np.mean(window))
    if final == 0 or not np.isfinite(final):
        raise MeasureError("final value is zero or not finite")
    half = len(window) // 2
    moved = abs(np.mean(window[half:]) - np.mean(window[:half])) / abs(final)
    return final, moved < tolerance, moved


def settled_final(means, periods=20, tolerance=0.002, gap=30):
    """Mean of the last `periods` means, provided the record has settled.

    Two windows of `periods` means are judged: the last one and the one that ends `gap` means
    earlier. Each must move less than `tolerance` of its mean between its two halves, and their
    means must agree within `tolerance`. One window alone passes a ringing record at a peak, where
    its two halves have equal means. The chopped replica makes alternate periods differ, and an even
    half-window cancels that alternation, which is ripple and not movement.
    """
    means = np.asarray(means, dtype=float)
    if periods < 2 or periods % 2:
        raise MeasureError("the settling window must be an even number of periods")
    if gap < 1:
        raise MeasureError("the two settling windows must be at least a period apart")
    if len(means) < periods + gap:
        raise MeasureError(f"record shorter than {periods + gap} periods")
    final, flat, moved = window_final(means[-periods:], tolerance)
    if not flat:
        raise Unsettled(f"not settled: moved {moved * 100:.3g}% over the last {periods} periods")
    earlier, flat, moved = window_final(means[-periods - gap:-gap], tolerance)
    if not flat:
        raise Unsettled(f"not settled: moved {moved * 100:.3g}% over the {periods} periods "
                        f"ending {gap} periods before the end")
    drift = abs(final - earlier) / abs(final)
    if drift >= tolerance:
        raise Unsettled(f"not settled: the final value moved {drift * 100:.3g}% in the last {gap} periods")
    return final


def peak_pct(means, final):
    """Largest excursion of the means beyond the final value, in percent of it, either sign."""
    means = np.asarray(means, dtype=float)
    if len(means) == 0 or final == 0:
        raise MeasureError("no means or zero final value")
    excursion = (means - final) / abs(final) * 100
    return float(excursion[np.argmax(np.abs(excursion))])


def excursion_pct(times, means, final, t_from):
    """Largest excursion of the means from the final value, either sign, in percent of it.

    Only periods that start at or after t_from count, so a start from zero before the preset has acted
    does not read as an excursion.
    """
    times = np.asarray(times, dtype=float)
    means = np.asarray(means, dtype=float)
    if len(means) == 0 or len(times) != len(means) or final == 0 or not np.isfinite(final):
        raise MeasureError("no means or bad final value")
    width = np.median(np.diff(times)) if len(times) > 1 else 0.0
    after = means[times - width / 2 >= t_from - 1e-12]
    if len(after) == 0:
        raise MeasureError("no period after the start of the window")
    excursion = (after - final) / abs(final) * 100
    return float(excursion[np.argmax(np.abs(excursion))])


def settle_time(times, means, tolerance, final=None):
    """First time after which every mean stays within tolerance of the final value (the last mean)."""
    means = np.asarray(means, dtype=float)
    if len(means) < 2:
        raise MeasureError("too few periods")
    final = means[-1] if final is None else final
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero(np.abs(means - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(means) - 1:
        raise MeasureError("not settled by the end of the record")
    return times[outside[-1] + 1]


def overshoot_pct(means, before, after=None):
    """Overshoot beyond the new final value, as a share of the step from `before`."""
    means = np.asarray(means, dtype=float)
    after = means[-1] if after is None else after
    step = after - before
    if step == 0:
        raise MeasureError("no step")
    beyond = (means - after) / step
    return max(0.0, float(np.max(beyond))) * 100


def ripple_pct(time, value, t_start, t_end):
    """Peak-to-peak over mean within a window."""
    inside = (time >= t_start) & (time <= t_end)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("too few points in the ripple window")
    window = value[inside]
    mean = np.mean(window)
    if mean == 0:
        raise MeasureError("zero mean")
    return (np.max(window) - np.min(window)) / abs(mean) * 100


def worst(figures, larger_is_worse=True):
    """Name and value of the worst of several named figures."""
    if not figures:
        raise MeasureError("no figures")
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name}: no value")
    pick = max if larger_is_worse else min
    name = pick(figures, key=figures.get)
    return name, figures[name]
