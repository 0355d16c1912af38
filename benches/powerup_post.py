"""SINAD after power-up and reset, then gain, SINAD and settling with the electrode offset."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, settle, sine  # noqa: E402

TONE = 100.0
FCHOP = 5e3

# segments of the deck, each fitted over half a period of the tone: zero offset from 1.5 ms,
# the offset stepped in at 6.5 ms with SETTLE held 3 ms, and the offset's segment from 9.5 ms
ZERO_START = 1.5e-3
OFFSET_STEP = 6.5e-3
SETTLE_TIME = 3e-3
OFFSET_START = OFFSET_STEP + SETTLE_TIME
HALF_PERIOD = 0.5 / TONE

# The residual counts as settled within 2% of the output's linear range, the 250 mV differential at
# which a DC input takes the high range 1% off its line.
LINEAR_RANGE = 0.25
SETTLE_BAND = 0.02 * LINEAR_RANGE


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup.raw"))
    t = plot.scale
    # Read the tone at the source, ahead of the 10 kOhm. With an electrode offset the pins carry the
    # chopper's charge kicks, which alias into a half-period fit and read the 1 mV tone 13% low or
    # 37% high, depending on where the timepoints fall.
    vin = plot["v(inps)"] - plot["v(inns)"]
    vout = plot["v(outp)"] - plot["v(outn)"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    end = OFFSET_START + HALF_PERIOD
    if t[-1] < end - 1e-6:
        raise SystemExit(f"powerup: the record ends at {1e3 * t[-1]:.3f} ms, before {1e3 * end:.3f} ms")

    # zero offset: the output must follow the input's sign as well as its shape
    gain = sine.gain_db_half_period(t, vin, vout, TONE, ZERO_START)
    print(f"powerup: gain {gain:.3f} dB without offset")
    print(f"sinad_db = {sine.sinad_db_half_period(t, vout, TONE, ZERO_START):.4g}")

    # With the offset the output may be clipped or inverted, so the servo's figures come from the
    # fitted amplitudes and report a failure as a figure rather than stopping the run.
    zero_in = sine.fit_half_period(t, vin, TONE, ZERO_START)
    zero_out = sine.fit_half_period(t, vout, TONE, ZERO_START)
    offset_in = sine.fit_half_period(t, vin, TONE, OFFSET_START)
    offset_out = sine.fit_half_period(t, vout, TONE, OFFSET_START)
    zero_ratio = zero_out.amplitude / zero_in.amplitude
    offset_gain = 20 * np.log10(offset_out.amplitude / offset_in.amplitude / zero_ratio)
    turn = (offset_out.phase - offset_in.phase) - (zero_out.phase - zero_in.phase)
    shift = np.degrees(np.angle(np.exp(1j * turn)))
    print(f"powerup: with the offset the gain moves {offset_gain:.3f} dB and the phase {shift:.1f} degrees; "
          f"output offset {1e3 * offset_out.dc:.2f} mV")
    sinad = 20 * np.log10(offset_out.amplitude / np.sqrt(2) / offset_out.residual_rms)

    # residual: output minus the settled tone, which the deck pauses while SETTLE is high, averaged
    # over each chop period from SETTLE's rise
    tone = np.where(t >= OFFSET_START, offset_out.amplitude * np.cos(2 * np.pi * TONE * t + offset_out.phase), 0.0)
    ends, held = settle.moving_mean(t, vout - tone, OFFSET_STEP, end, 1 / FCHOP)
    final = offset_out.dc
    outside = np.abs(held - final) > SETTLE_BAND
    if outside[-1]:
        settled = ends[-1] - OFFSET_STEP
        print(f"powerup: the residual is still outside its band at {1e3 * ends[-1]:.2f} ms, so the settling "
              "time is a lower bound")
    else:
        settled = ends[np.nonzero(outside)[0][-1] + 1] - OFFSET_STEP if outside.any() else 0.0
    start = held[0] - final
    overshoot = max(0.0, float(np.max((final - held) * np.sign(start)))) if start != 0 else 0.0
    print(f"powerup: residual {1e3 * start:.2f} mV from its final value when SETTLE rises")

    # integrator outputs' least room to either rail while the offset is held
    segment = t >= OFFSET_STEP + 100e-6
    outputs = np.concatenate([plot["v(xdut.vsp)"][segment], plot["v(xdut.vsn)"][segment]])
    room = min(outputs.min(), vdd - outputs.max())

    print(f"servo_gain_db = {offset_gain:.4g}")
    print(f"servo_sinad_db = {sinad:.4g}")
    print(f"servo_settle_ms = {1e3 * settled:.4g}")
    print(f"servo_overshoot_mv = {1e3 * overshoot:.4g}")
    print(f"servo_rail_mv = {1e3 * room:.4g}")


if __name__ == "__main__":
    main()
