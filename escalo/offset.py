"""Input-referred offset."""

import numpy as np

from escalo.sine import NoGainError


def offset_uv(out_zero, out_pos, out_neg, step=1e-3):
    """Input-referred offset in uV.

    Each output is the differential output in V (a value or a record, which is averaged) at zero
    input, at +step/2 and at -step/2 DC input. The step is in V.
    """
    if not step > 0:
        raise ValueError(f"step must be positive, not {step}")
    zero, positive, negative = (_mean(output) for output in (out_zero, out_pos, out_neg))
    gain = (positive - negative) / step
    if not gain > 0:
        raise NoGainError(f"DC gain is {gain:g}: the step must raise the output")
    return zero / gain * 1e6


def _mean(output):
    output = np.asarray(output, dtype=float)
    if output.size == 0 or not np.all(np.isfinite(output)):
        raise ValueError("output is empty or not finite")
    return float(np.mean(output))
