"""Input-referred offset and zero-input ripple of one mismatch sample."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import offset, rawfile, sine  # noqa: E402

FCHOP = 5e3

# each step's mean is taken over its last 0.4 ms, two whole chop periods, 0.6 ms after the step or
# 0.5 ms after SETTLE falls, and the DC gain from the +0.5 mV step alone. On the ten 6.9 ms records
# of a sign-off run of commit 90d3ac8, whose means took 1 ms and whose gain took a second step to
# -0.5 mV, these windows moved the offset by under 0.15 uV and the ripple by at most 0.01 mV
# (doc/runtime.md).
STEPS = {"zero": 2.7e-3, "pos": 3.7e-3}
STEP = 0.5e-3
WINDOW = 0.4e-3


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.raw"))
    t = plot.scale
    vout = plot["v(outp)"] - plot["v(outn)"]

    means = {}
    for name, start in STEPS.items():
        means[name] = sine.time_mean(t, vout, start, start + WINDOW)
        print(f"offset: {name} input, mean output {1e3 * means[name]:.4f} mV")

    # the zero input's mean stands for the negative side of the step
    vos = offset.offset_uv(means["zero"], means["pos"], means["zero"], step=STEP)
    print(f"offset: signed offset {vos:.3f} uV")
    print(f"vos_uv = {abs(vos):.4g}")

    # 5 kHz ripple with zero input; the 2.5 kHz tone only sets a window of whole periods
    ripple = sine.ripple_peak(t, vout, 1 / WINDOW, FCHOP, STEPS["zero"], 1)
    print(f"ripple_zero_mv = {1e3 * ripple:.4g}")


if __name__ == "__main__":
    main()
