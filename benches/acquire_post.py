"""Time for the servo in FAST to take up a 300 mV electrode offset from vcm."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, settle  # noqa: E402

STEP = 2e-3
FCHOP = 5e3
TONE = 100.0

# recovered once the output's mean over each tone period stays within 1% of the 250 mV linear range
LINEAR_RANGE = 0.25
BAND = 0.01 * LINEAR_RANGE


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "acquire.raw"))
    t = plot.scale
    vout = plot["v(outp)"] - plot["v(outn)"]
    servo = plot["v(xdut.vsp)"] - plot["v(xdut.vsn)"]

    # mean over one tone period takes out the tone and the chopper ripple
    ends, mean = settle.moving_mean(t, vout, STEP, t[-1], 1 / TONE)
    outside = np.abs(mean) > BAND
    for when in np.arange(STEP + 5e-3, t[-1], 5e-3):
        print(f"acquire: {1e3 * when:5.1f} ms, output mean {1e3 * np.interp(when, ends, mean):8.2f} mV, "
              f"servo {1e3 * np.interp(when, t, servo):8.2f} mV")
    if outside[-1]:
        print(f"acquire: the output is still {1e3 * mean[-1]:.1f} mV off at {1e3 * t[-1]:.1f} ms, so the time is a "
              "lower bound")
        recovered = ends[-1] - STEP
    else:
        recovered = ends[np.nonzero(outside)[0][-1] + 1] - STEP if outside.any() else 0.0
    print(f"acquire_ms = {1e3 * recovered:.4g}")
    print(f"servo_final_mv = {1e3 * servo[-1]:.4g}")


if __name__ == "__main__":
    main()
