"""Start-up settling of the bias, CMFB, summing nodes and supply current."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, settle  # noqa: E402

RAMP_END = 10e-6
CHOP_PERIOD = 200e-6


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw"))
    t = plot.scale
    nodes = {
        "output common mode": (plot["v(xdut.onp)"] + plot["v(xdut.onn)"]) / 2,
        "summing node snp": plot["v(xdut.snp)"],
        "summing node snn": plot["v(xdut.snn)"],
        "bias vbn": plot["v(xdut.vbn)"],
        "common-mode level vcm": plot["v(xdut.vcm)"],
    }
    times = {name: settle.settle_time(t, value, RAMP_END, 0.02, CHOP_PERIOD) for name, value in nodes.items()}

    # the clocked supply current is judged as its mean over one chop period
    grid, supply = settle.moving_mean(t, -plot["i(vdd)"], t[0], t[-1], CHOP_PERIOD)
    times["supply current"] = settle.settle_time(grid, supply, RAMP_END, 0.02, CHOP_PERIOD)

    for name, value in times.items():
        print(f"startup: {name} settles {1e6 * value:.1f} us after the ramp")
    print(f"settle_us = {1e6 * max(times.values()):.4g}")


if __name__ == "__main__":
    main()
