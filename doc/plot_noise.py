"""Plot the input-referred noise estimate of both ranges."""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plotting  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RANGES = {"high": "vn_nv", "low": "vn_lo_nv"}
BAND = (0.5, 2e3)


def estimates(folder):
    """The chopped estimate of each range, as the noise bench printed it."""
    text = open(os.path.join(folder, "command.log")).read()
    found = {}
    for name, figure in RANGES.items():
        match = re.search(rf"^{figure} = ([0-9.eE+-]+)$", text, re.MULTILINE)
        if not match:
            raise SystemExit(f"plot: {figure} is missing from {folder}/command.log")
        found[name] = float(match.group(1))
    return found


def main():
    bench_dir, target, label = sys.argv[1], sys.argv[2], sys.argv[3]
    figure, axis = plt.subplots(figsize=(6.5, 4))
    colours = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}

    # tracking channel without chopping, tt, from the bench's own .noise runs
    for name, style in (("high", "-"), ("low", ":")):
        plot = rawfile.read(os.path.join(bench_dir, "tt", f"noise_{name}.raw"))
        freq = plot.scale
        axis.loglog(freq, 1e9 * np.abs(plot["inoise_spectrum"]), style, color="black", linewidth=0.8,
                    label=f"{name} range, OTA unchopped, tt")

    # chopped estimate over the signal band, each corner
    for corner in CORNERS:
        found = estimates(os.path.join(bench_dir, corner))
        for name, style in (("high", "-"), ("low", "--")):
            axis.loglog(BAND, [found[name]] * 2, style, color=colours[corner], linewidth=1.6,
                        label=f"{name} range, chopped estimate, {corner}")

    axis.set_xlim(0.5, 1e5)
    axis.set_ylim(30, 3000)
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Input-referred noise, estimate", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=6.5, ncol=2)
    plotting.save(figure, target, label)


if __name__ == "__main__":
    main()
