"""Settling of start-up and range-change records."""

import numpy as np

from escalo import sine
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


class UnsettledError(ValueError):
    """The record ends before its output holds still."""


def recovery_time(t, y, t_step, band, window, final=None):
    """Time (s) from t_step until the mean of y over each window stays within band of its final value.

    band is absolute, in the unit of y. The means run over one window on a grid of window / 50, so a
    ripple with the window's period cancels, and each mean is dated at its window's end. The final
    value is the last mean unless it is given, and the last fifth of the record must hold within a
    quarter of the band of it, or UnsettledError is raised. Give the final value where a record can
    end held still short of it, as a clamped output does.
    """
    t, y = record(t, y)
    if not np.all(np.isfinite(y)):
        raise ValueError("the record holds a value that is not finite")
    if not band > 0:
        raise ValueError(f"band must be positive, not {band}")
    ends, means = moving_mean(t, y, t_step, t[-1], window)
    if final is None:
        final = means[-1]

    # the record must end settled
    tail = ends >= ends[-1] - 0.2 * (ends[-1] - t_step)
    drift = np.max(np.abs(means[tail] - final))
    if drift > band / 4:
        raise UnsettledError(f"the last fifth of the record lies up to {drift:g} from its final value {final:g}, "
                             f"more than a quarter of the band {band:g}")

    outside = np.abs(means - final) > band
    if not outside.any():
        raise ValueError("the record never left the band, so it shows no recovery")
    return ends[np.nonzero(outside)[0][-1] + 1] - t_step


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


def tone_settle_time(t, y, freq, t_change, t_end, band=0.02, periods=1):
    """Time (s) from t_change until y stays within band of its settled tone at freq.

    The settled tone (its DC, amplitude and phase) is fitted over the last whole period before
    t_end, or the last half period where periods is 0.5, and y must then stay within band times the
    settled amplitude of it, at every sample up to t_end, leaving the band before that window
    starts. A half period fits a shorter record, but its fit trades a drift of the amplitude
    against the DC and hides the drift, which a whole period shows. An error in amplitude or phase
    shows as a tone of its own, and a change of the DC or of the ripple counts as well. The time is
    that of the first sample after the last one outside the band. A decaying error tone can pass
    through zero inside the band, so the figure can be early where the error decays slowly against
    the period.
    """
    t, y = record(t, y)
    if not np.all(np.isfinite(y)):
        raise ValueError("the record holds a value that is not finite")
    if not freq > 0 or not 0 < band < 1:
        raise ValueError("frequency must be positive and band between 0 and 1")
    if periods not in (0.5, 1):
        raise ValueError(f"the settled tone is fitted over a half or a whole period, not {periods}")
    reference = t_end - periods / freq
    if t_change < t[0] or t_end > t[-1] + 1e-9 * (t_end - t_change) or not reference > t_change:
        raise ValueError(f"record {t[0]:g} to {t[-1]:g} s does not hold a period from {t_change:g} s "
                         f"to {t_end:g} s")

    # settled tone over the last whole or half period
    if periods == 1:
        settled = sine.fit(t, y, freq, reference, 1)
    else:
        settled = sine.fit_half_period(t, y, freq, reference)
    if not settled.amplitude > 0:
        raise ValueError("the settled record has no tone")
    inside = (t >= t_change) & (t <= t_end)
    time = t[inside]
    error = y[inside] - settled.dc - settled.amplitude * np.cos(2 * np.pi * freq * time + settled.phase)

    outside = np.abs(error) > band * settled.amplitude
    if not outside.any():
        raise ValueError("the record never left the band, so it shows no settling")
    last = np.nonzero(outside)[0][-1]
    if time[last] >= reference:
        raise ValueError("the record leaves the band in the window that its settled tone is fitted on")
    return time[last + 1] - t_change
