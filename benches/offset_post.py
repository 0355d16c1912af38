"""Input-referred offset and zero-input ripple of one mismatch sample."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import offset, rawfile, sine  # noqa: E402

FCHOP = 5e3

# each step's mean is taken over its last 1 ms, five whole chop periods, 0.6 ms after the step or
# 0.5 ms after SETTLE falls
STEPS = {"zero": 2.7e-3, "pos": 4.3e-3, "neg": 5.9e-3}
WINDOW = 1e-3


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.raw"))
    t = plot.scale
    vout = plot["v(outp)"] - plot["v(outn)"]

    means = {}
    for name, start in STEPS.items():
        means[name] = sine.time_mean(t, vout, start, start + WINDOW)
        print(f"offset: {name} input, mean output {1e3 * means[name]:.4f} mV")

    vos = offset.offset_uv(means["zero"], means["pos"], means["neg"], step=1e-3)
    print(f"offset: signed offset {vos:.3f} uV")
    print(f"vos_uv = {abs(vos):.4g}")

    # 5 kHz ripple with zero input; the 1 kHz tone only sets a window of whole periods
    ripple = sine.ripple_peak(t, vout, 1 / WINDOW, FCHOP, STEPS["zero"], 1)
    print(f"ripple_zero_mv = {1e3 * ripple:.4g}")


if __name__ == "__main__":
    main()
