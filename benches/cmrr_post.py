"""CMRR at 50 Hz against the differential gain at 150 Hz."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, sine  # noqa: E402

SETTLE = 2e-3


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cmrr.raw"))
    t = plot.scale
    vdm = plot["v(inp)"] - plot["v(inn)"]
    vcm = (plot["v(inp)"] + plot["v(inn)"]) / 2
    vout = plot["v(outp)"] - plot["v(outn)"]

    # one 20 ms window holds whole periods of both tones
    gain_dm = sine.gain_db(t, vdm, vout, 150.0, SETTLE, 3)
    cm_in = sine.fit(t, vcm, 50.0, SETTLE, 1).amplitude
    cm_out = sine.fit(t, vout, 50.0, SETTLE, 1).amplitude
    gain_cm = 20 * np.log10(cm_out / cm_in)
    print(f"cmrr: differential gain {gain_dm:.3f} dB, common-mode gain {gain_cm:.3f} dB")
    print(f"cmrr_db = {gain_dm - gain_cm:.4g}")


if __name__ == "__main__":
    main()
