"""Settling of start-up records."""

import numpy as np

from escalo.sine import record


def moving_mean(t, y, t0, t1, window, points_per_window=50):
    """Mean of y(t) over a sliding window (s), on a uniform grid from t0 + window to t1.

    The record is integrated over time (trapezoids on its own points), so switching spikes count
    by their area and not by how many points the simulator spent on them. Returns the grid (the
    end of each window) and the means.
    """
    t, y = record(t, y)
    if t0 < t[0] or t1 > t[-1] + 1e-9 * (t1 - t0) or not t1 - t0 > window > 0:
        raise ValueError(f"window {window:g} s does not fit the record from {t0:g} to {t1:g} s")
    area = np.concatenate(([0.0], np.cumsum((y[1:] + y[:-1]) * np.diff(t) / 2)))
    step = window / points_per_window
    ends = t0 + window + step * np.arange(int(np.floor((t1 - t0 - window) / step + 1e-9)) + 1)
    means = (np.interp(ends, t, area) - np.interp(ends - window, t, area)) / window
    return ends, means


def settle_time(t, y, t_start, band=0.02, final_window=None):
    """Time (s) after t_start from which y stays within band of its final value.

    The final value is the mean over the last final_window seconds (default: the last 10% of the
    record). A record that ends outside the band, or that never left it, is an error rather than a
    figure, since neither says how long the node took.
    """
    t, y = record(t, y)
    if final_window is None:
        final_window = 0.1 * (t[-1] - t[0])
    final = y[t >= t[-1] - final_window].mean()
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no meaning")

    outside = np.abs(y - final) > band * abs(final)
    if outside[-1]:
        raise ValueError("record ends outside the band")
    if not outside[t >= t_start].any() and not outside.any():
        raise ValueError("record never left the band")
    last = np.nonzero(outside)[0][-1]
    return max(0.0, t[last + 1] - t_start)
