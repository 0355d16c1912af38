"""Plot the channel output for 1 mV at 100 Hz in both ranges at tt."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plotting  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile  # noqa: E402

# range: 100 Hz segment of the channel bench's record (s)
SEGMENTS = {
    "high range (RANGE = 1)": (0.0, 6e-3),
    "low range (RANGE = 0)": (10.3333e-3, 16.8333e-3),
}


def main():
    run_dir, target, label = sys.argv[1], sys.argv[2], sys.argv[3]
    plot = rawfile.read(os.path.join(run_dir, "channel.raw"))
    vin = 1e3 * (plot["v(inp)"] - plot["v(inn)"])
    vout = 1e3 * (plot["v(outp)"] - plot["v(outn)"])

    # input above, output below, one column a range
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.2), sharex="col", sharey="row")
    for column, (name, (start, stop)) in enumerate(SEGMENTS.items()):
        keep = (plot.scale >= start) & (plot.scale <= stop)
        t = 1e3 * (plot.scale[keep] - start)
        axes[0, column].plot(t, vin[keep], linewidth=0.8)
        axes[1, column].plot(t, vout[keep], linewidth=0.6)
        axes[0, column].set_title(name, fontsize=10)
        axes[1, column].set_xlabel("time from the segment's start (ms)")
        axes[1, column].grid(alpha=0.3)
    axes[0, 0].set_ylabel("input (mV)")
    axes[1, 0].set_ylabel("output (mV)")
    figure.suptitle("1 mV peak differential at 100 Hz, tt, extracted core", fontsize=10)
    plotting.save(figure, target, label)


if __name__ == "__main__":
    main()
