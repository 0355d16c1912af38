"""Plot the model's gain against frequency in both ranges at the three corners."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plotting  # noqa: E402

CORNERS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
RANGES = {"hi": "high range", "lo": "low range"}


def read(path):
    if not os.path.exists(path):
        raise SystemExit(f"plot: {path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot: {path} holds no tones")
    return rows


def main():
    bench_dir, target, label = sys.argv[1], sys.argv[2], sys.argv[3]
    figure, axis = plt.subplots(figsize=(6.5, 4))

    # one curve a range and corner
    for corner, colour in CORNERS.items():
        rows = read(os.path.join(bench_dir, corner, "model_gain.csv"))
        freq = [float(row["frequency_hz"]) for row in rows]
        for name, style in (("hi", "-"), ("lo", "--")):
            gain = [float(row[f"gain_{name}_db"]) for row in rows]
            axis.semilogx(freq, gain, style, color=colour, marker=".", linewidth=1,
                          label=f"{RANGES[name]}, {corner}")

    axis.set_xlim(0.4, 2500)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Gain, 1 mV peak differential, real-number model", fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    plotting.save(figure, target, label)


if __name__ == "__main__":
    main()
