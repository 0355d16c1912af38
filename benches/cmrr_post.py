"""CMRR at 50 Hz against the differential gain at 150 Hz."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, sine  # noqa: E402

# Both tones are fitted together over half a period of the 50 Hz common mode, from 0.5 ms after
# SETTLE falls. The whole-period fits over 2 to 22 ms that this replaces had needed a 2 ms start.
START = 2.5e-3
STOP = 12.5e-3


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cmrr.raw"))
    t = plot.scale
    vdm = plot["v(inp)"] - plot["v(inn)"]
    vcm = (plot["v(inp)"] + plot["v(inn)"]) / 2
    vout = plot["v(outp)"] - plot["v(outn)"]

    # the differential gain must keep the input's sign
    dm_in = sine.fit_tones(t, vdm, [150.0], START, STOP)[0]
    cm_out, dm_out = sine.fit_tones(t, vout, [50.0, 150.0], START, STOP)
    if not np.cos(dm_out.phase - dm_in.phase) > 0:
        raise SystemExit("cmrr: the differential output is inverted or in quadrature")
    gain_dm = 20 * np.log10(dm_out.amplitude / dm_in.amplitude)
    cm_in = sine.fit_tones(t, vcm, [50.0], START, STOP)[0].amplitude
    gain_cm = 20 * np.log10(cm_out.amplitude / cm_in)
    print(f"cmrr: differential gain {gain_dm:.3f} dB, common-mode gain {gain_cm:.3f} dB")
    print(f"cmrr_db = {gain_dm - gain_cm:.4g}")


if __name__ == "__main__":
    main()
