"""SINAD of the last 10 ms after power-up and reset."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, sine  # noqa: E402


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup.raw"))
    t = plot.scale
    vin = plot["v(inp)"] - plot["v(inn)"]
    vout = plot["v(outp)"] - plot["v(outn)"]
    start = t[-1] - 10e-3

    # the output must follow the input's sign as well as its shape
    gain = sine.gain_db(t, vin, vout, 100.0, start, 1)
    print(f"powerup: gain {gain:.3f} dB over the last 10 ms")
    print(f"sinad_db = {sine.sinad_db(t, vout, 100.0, start, 1):.4g}")


if __name__ == "__main__":
    main()
