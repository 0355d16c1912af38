"""Plot the high-range channel output at tt."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile  # noqa: E402


def main():
    run_dir, target = sys.argv[1], sys.argv[2]
    plot = rawfile.read(os.path.join(run_dir, "channel.raw"))

    # the high-range 100 Hz segment
    keep = plot.scale <= 11e-3
    t = plot.scale[keep] * 1e3

    # input and output, differential
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(t, 1e3 * (plot["v(inp)"] - plot["v(inn)"])[keep], linewidth=0.8)
    axes[0].set_ylabel("input (mV)")
    axes[1].plot(t, 1e3 * (plot["v(outp)"] - plot["v(outn)"])[keep], linewidth=0.8)
    axes[1].set_ylabel("output (mV)")
    axes[1].set_xlabel("time (ms)")
    axes[0].set_title("High range, 1 mV at 100 Hz, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main()
