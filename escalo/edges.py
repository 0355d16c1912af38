"""Edges of logic waveforms."""

import numpy as np

from escalo.sine import record


def crossings(t, y, level, rising):
    """Times (s) at which y crosses level upwards (rising) or downwards, interpolated linearly.

    A sample exactly at the level counts with the side it leaves to.
    """
    t, y = record(t, y)
    if not np.all(np.isfinite(y)):
        raise ValueError("the record holds a value that is not finite")
    above = y > level if rising else y < level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = y[starts], y[starts + 1]
    fraction = (level - before) / (after - before)
    return t[starts] + fraction * (t[starts + 1] - t[starts])


def last_before(times, limit):
    """The latest of times that falls before limit (s)."""
    earlier = np.asarray(times)[np.asarray(times) < limit]
    if len(earlier) == 0:
        raise ValueError(f"no edge before {limit:g} s")
    return float(earlier[-1])


def first_after(times, limit):
    """The earliest of times that falls after limit (s)."""
    later = np.asarray(times)[np.asarray(times) > limit]
    if len(later) == 0:
        raise ValueError(f"no edge after {limit:g} s")
    return float(later[0])
