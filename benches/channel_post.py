"""Channel gain, flatness, SINAD, ripple and power from the four segments of one transient."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, settle, sine  # noqa: E402

FCHOP = 5e3

# segment: tone (Hz) and the start of its fit (s); every tone is fitted over half a period
# A fit starts 1 ms after its segment's edge, and 1.5 ms after the range change, where the low range
# has settled to 0.002 dB. On the 31.7 ms records of a sign-off run of commit 90d3ac8, whose fits
# took whole periods of the 100 Hz tones, half-period fits from the same starts moved the gains by
# under 0.033 dB and the powers by under 0.01%, read SINAD 0.5 to 1.2 dB lower and read ripple up to
# two times higher (doc/runtime.md).
SEGMENTS = {
    "hi100": (100.0, 1e-3),
    "hi150": (150.0, 7e-3),
    "lo100": (100.0, 11.8333e-3),
    "lo150": (150.0, 17.8333e-3),
}

# the deck's range change and the end of the low range's 100 Hz segment (s)
RANGE_CHANGE = 10.3333e-3
LOW_100_END = 16.8333e-3


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "channel.raw"))
    t = plot.scale
    vin = plot["v(inp)"] - plot["v(inn)"]
    vout = plot["v(outp)"] - plot["v(outn)"]

    # gains of both ranges at 100 Hz and 150 Hz
    gains = {}
    for name, (freq, start) in SEGMENTS.items():
        gains[name] = sine.gain_db_half_period(t, vin, vout, freq, start)
        print(f"channel: {name} gain {gains[name]:.3f} dB")

    figures = {
        "gain_hi_db": gains["hi100"],
        "gain_lo_db": gains["lo100"],
        "step_db": gains["hi100"] - gains["lo100"],
        "flat_hi_db": gains["hi150"] - gains["hi100"],
        "flat_lo_db": gains["lo150"] - gains["lo100"],
    }

    # distortion, ripple and power of the high range at 100 Hz
    freq, start = SEGMENTS["hi100"]
    figures["sinad_hi_db"] = sine.sinad_db_half_period(t, vout, freq, start)
    figures["ripple_hi_mv"] = 1e3 * sine.ripple_peak_half_period(t, vout, freq, FCHOP, start)
    supply = sine.time_mean(t, -plot["i(vdd)"], start, start + 0.5 / freq)
    figures["power_uw"] = 1e6 * float(os.environ["SIGNOFF_VDD"]) * supply

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # The settling time has no row, so a record on which it cannot be measured says why and
    # leaves the rows above standing. Against the settled tone of the last half period it read
    # within 3 us of the whole period's figure on the records named above.
    freq = SEGMENTS["lo100"][0]
    try:
        range_settle = settle.tone_settle_time(t, vout, freq, RANGE_CHANGE, LOW_100_END, periods=0.5)
    except ValueError as error:
        print(f"channel: the settling after the range change was not measured: {error}")
        return
    print(f"range_settle_ms = {1e3 * range_settle:.4g}")


if __name__ == "__main__":
    main()
