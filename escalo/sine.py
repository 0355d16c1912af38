"""Sine fits on transient records."""

from collections import namedtuple
from math import ceil

import numpy as np

Fit = namedtuple("Fit", "amplitude phase dc residual_rms")

POINTS_PER_PERIOD = 16
CHOP_HARMONICS = 5


class NoGainError(ValueError):
    """The output is inverted, in quadrature or absent."""


def record(t, y):
    """Time and values as float arrays, refused unless they form one record in time order."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise ValueError("time and values must be equal 1-D arrays of two points or more")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, y


def resample(t, y, t0, t1, n):
    """Interpolate y(t) linearly onto n points spaced (t1 - t0) / n from t0 (t1 excluded).

    Times in s. Returns the grid and the values.
    """
    t, y = record(t, y)
    if n < 2 or not t1 > t0:
        raise ValueError(f"bad window {t0} to {t1} s with {n} points")

    # Allow a rounding error at the end, where ngspice may stop a hair short of tstop.
    if t0 < t[0] or t1 > t[-1] + 1e-9 * (t1 - t0):
        raise ValueError(f"record {t[0]:g} to {t[-1]:g} s is shorter than the window {t0:g} to {t1:g} s")

    grid = t0 + (t1 - t0) * np.arange(n) / n
    return grid, np.interp(grid, t, y)


def _window(t, y, t0, periods, freq, highest):
    if periods != int(periods) or periods < 1:
        raise ValueError(f"periods must be a whole number, not {periods}")
    if not freq > 0:
        raise ValueError(f"frequency must be positive, not {freq}")
    t1 = t0 + periods / freq

    # match the native density, at least 16 points per period of the highest tone
    t = np.asarray(t, dtype=float)
    inside = t[(t >= t0) & (t <= t1)]
    native = 0
    if len(inside) > 1 and inside[-1] > inside[0]:
        native = round((t1 - t0) * (len(inside) - 1) / (inside[-1] - inside[0]))
    least = POINTS_PER_PERIOD * ceil(periods * highest / freq)
    return resample(t, y, t0, t1, max(native, least))


def _least_squares(time, values, freqs):
    columns = [np.ones_like(time)]
    for freq in freqs:
        columns += [np.cos(2 * np.pi * freq * time), np.sin(2 * np.pi * freq * time)]
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"tones {freqs} Hz cannot be told apart in this window")
    residual = values - matrix @ coefficients
    return coefficients, np.sqrt(np.mean(residual**2))


def fit(t, y, freq, t0, periods):
    """Fit y = dc + amplitude * cos(2 pi freq t + phase) over whole periods from t0.

    Times in s, freq in Hz. Returns Fit(amplitude as a peak, phase in rad, dc, residual_rms),
    with the phase taken at t = 0 and amplitude, dc and residual in the unit of y.
    """
    time, values = _window(t, y, t0, periods, freq, freq)
    (dc, cosine, sine), residual_rms = _least_squares(time, values, [freq])
    return Fit(np.hypot(cosine, sine), np.arctan2(-sine, cosine), dc, residual_rms)


def fit_half_period(t, y, freq, t0):
    """Fit y = dc + amplitude * cos(2 pi freq t + phase) over half a period from t0.

    Over half a period the DC and the tone are not orthogonal, and the least squares still
    separates them exactly for a pure tone on a constant. A drift of the DC leaks into the tone more
    than over a whole period. Returns Fit as fit does.
    """
    if not freq > 0:
        raise ValueError(f"frequency must be positive, not {freq}")
    t1 = t0 + 0.5 / freq
    t = np.asarray(t, dtype=float)
    inside = t[(t >= t0) & (t <= t1)]
    native = 0
    if len(inside) > 1 and inside[-1] > inside[0]:
        native = round((t1 - t0) * (len(inside) - 1) / (inside[-1] - inside[0]))
    time, values = resample(t, y, t0, t1, max(native, POINTS_PER_PERIOD))
    (dc, cosine, sine), residual_rms = _least_squares(time, values, [freq])
    return Fit(np.hypot(cosine, sine), np.arctan2(-sine, cosine), dc, residual_rms)


def fit_tones(t, y, freqs, t0, t1):
    """Fit y = dc + sum of amplitude_i * cos(2 pi f_i t + phase_i) over t0 to t1, jointly.

    Over a window that holds no whole period of some tone the tones are not orthogonal, and a
    joint fit still separates them exactly for pure tones on a constant. Returns one Fit a tone, in
    the order of freqs, each with the common dc and residual.
    """
    freqs = [float(freq) for freq in freqs]
    if not freqs or any(not freq > 0 for freq in freqs):
        raise ValueError(f"frequencies must be positive, not {freqs}")
    t = np.asarray(t, dtype=float)
    inside = t[(t >= t0) & (t <= t1)]
    native = 0
    if len(inside) > 1 and inside[-1] > inside[0]:
        native = round((t1 - t0) * (len(inside) - 1) / (inside[-1] - inside[0]))
    least = POINTS_PER_PERIOD * ceil((t1 - t0) * max(freqs))
    time, values = resample(t, y, t0, t1, max(native, least))
    coefficients, residual_rms = _least_squares(time, values, freqs)
    dc = coefficients[0]
    fits = []
    for index in range(len(freqs)):
        cosine, sine = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        fits.append(Fit(np.hypot(cosine, sine), np.arctan2(-sine, cosine), dc, residual_rms))
    return fits


def gain_db_half_period(t, vin, vout, freq, t0):
    """Signed gain in dB at freq, as gain_db, from fits over half a period from t0."""
    return _signed_gain(fit_half_period(t, vin, freq, t0), fit_half_period(t, vout, freq, t0))


def gain_db(t, vin, vout, freq, t0, periods):
    """Signed gain in dB: 20 log10 of |vout| / |vin| at freq.

    The output must lie within 90 degrees of the input. An inverted or quadrature output raises
    NoGainError, so an inverted channel reports no gain.
    """
    return _signed_gain(fit(t, vin, freq, t0, periods), fit(t, vout, freq, t0, periods))


def _signed_gain(fit_in, fit_out):
    if not fit_in.amplitude > 0:
        raise NoGainError("input has no tone")

    if not np.cos(fit_out.phase - fit_in.phase) > 0:
        shift = np.degrees(np.angle(np.exp(1j * (fit_out.phase - fit_in.phase))))
        raise NoGainError(f"output is {shift:.1f} degrees from the input")
    return 20 * np.log10(fit_out.amplitude / fit_in.amplitude)


def sinad_db(t, y, freq, t0, periods):
    """Fundamental rms over the rms of all else except DC, in dB."""
    result = fit(t, y, freq, t0, periods)
    if not result.amplitude > 0:
        raise ValueError("record has no tone")
    if result.residual_rms == 0:
        return np.inf
    return 20 * np.log10(result.amplitude / np.sqrt(2) / result.residual_rms)


def sinad_db_half_period(t, y, freq, t0):
    """Fundamental rms over the rms of all else except DC, in dB, over half a period from t0.

    Over half a period a harmonic is not orthogonal to the fundamental, and part of it goes into the
    fit, so this reads a little high for a distorted record. It is meant for records too short for
    a whole period.
    """
    result = fit_half_period(t, y, freq, t0)
    if not result.amplitude > 0:
        raise ValueError("record has no tone")
    if result.residual_rms == 0:
        return np.inf
    return 20 * np.log10(result.amplitude / np.sqrt(2) / result.residual_rms)


def _chop_tones(freq, fchop, harmonics):
    """fchop and its harmonics up to harmonics * fchop, which must all be clear of the tone."""
    chop_tones = [number * fchop for number in range(1, harmonics + 1)]
    if not fchop > 0 or freq in chop_tones:
        raise ValueError(f"chopper frequency {fchop} Hz must be positive and clear of the tone {freq} Hz")
    return chop_tones


def ripple_peak(t, y, freq, fchop, t0, periods, harmonics=CHOP_HARMONICS):
    """Peak amplitude of the fchop component, in the unit of y.

    The fit holds DC, the tone at freq and fchop with its harmonics up to harmonics * fchop,
    over whole periods of freq from t0 (s).
    """
    chop_tones = _chop_tones(freq, fchop, harmonics)

    time, values = _window(t, y, t0, periods, freq, max(freq, chop_tones[-1]))
    coefficients, _ = _least_squares(time, values, [freq] + chop_tones)
    return np.hypot(coefficients[3], coefficients[4])


def ripple_peak_half_period(t, y, freq, fchop, t0, harmonics=CHOP_HARMONICS):
    """Peak amplitude of the fchop component, as ripple_peak, over half a period of freq from t0.

    The tone, fchop and its harmonics are fitted jointly with DC, as fit_tones does, so a window of
    whole chop periods keeps the chop tones orthogonal to each other, and the tone, which is not
    orthogonal to them over half its period, is still separated for a pure tone.
    """
    chop_tones = _chop_tones(freq, fchop, harmonics)
    return fit_tones(t, y, [freq] + chop_tones, t0, t0 + 0.5 / freq)[1].amplitude


def time_mean(t, y, t0, t1):
    """Mean of y(t) over t0 to t1 (s), integrating the piecewise-linear record exactly.

    Transient records crowd their points around switching edges, so a plain mean of the samples
    weights the spikes far above their share of time.
    """
    t, y = record(t, y)
    if not t1 > t0 or t0 < t[0] or t1 > t[-1] + 1e-9 * (t1 - t0):
        raise ValueError(f"record {t[0]:g} to {t[-1]:g} s does not hold the window {t0:g} to {t1:g} s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t1 - t0))
