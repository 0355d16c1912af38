"""Largest differential DC input that keeps the output within 1% of its straight line."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, sine  # noqa: E402

STEP = 1.2e-3
CHOP_PERIOD = 200e-6
LINEARITY = 0.01

# range: end of the zero-input plateau, and the first step
RANGES = {
    "hi": (2.0e-3, 0.5e-3),
    "lo": (12.0e-3, 2e-3),
}
PLATEAUS = 8


def plateau(t, v, end):
    """Mean over the last chop period before end, and its move from the period before."""
    last = sine.time_mean(t, v, end - CHOP_PERIOD, end)
    before = sine.time_mean(t, v, end - 2 * CHOP_PERIOD, end - CHOP_PERIOD)
    return last, last - before


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dc_range.raw"))
    t = plot.scale
    vin = plot["v(inp)"] - plot["v(inn)"]
    vout = plot["v(outp)"] - plot["v(outn)"]

    for name, (first, step) in RANGES.items():
        ends = first + STEP * np.arange(PLATEAUS)
        inputs = np.array([plateau(t, vin, end)[0] for end in ends])
        outputs, moves = np.array([plateau(t, vout, end) for end in ends]).T

        # small-signal gain from the first step, then each level against that line
        gain = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
        moved = inputs - inputs[0]
        errors = (outputs - outputs[0] - gain * moved) / (gain * np.maximum(np.abs(moved), step))
        print(f"dc_range: {name} range, small-signal gain {20 * np.log10(abs(gain)):.2f} dB")
        for level, out, error, move in zip(inputs, outputs, errors, moves):
            print(f"dc_range: {name} {1e3 * level:7.3f} mV in, {1e3 * out:8.2f} mV out, "
                  f"{100 * error:+6.2f}% off the line, {1e3 * move:+.3f} mV over the last period")

        # largest input up to which the output stays within 1% of the line, between plateaus
        outside = np.flatnonzero(np.abs(errors) > LINEARITY)
        if len(outside) == 0:
            raise SystemExit(f"dc_range: the {name} range stays linear up to its largest step, so its limit is not found")
        last = outside[0]
        share = (LINEARITY - abs(errors[last - 1])) / (abs(errors[last]) - abs(errors[last - 1]))
        limit = inputs[last - 1] + share * (inputs[last] - inputs[last - 1]) - inputs[0]
        print(f"dc_max_{name}_mv = {1e3 * limit:.4g}")


if __name__ == "__main__":
    main()
