"""Channel gain, flatness, SINAD, ripple and power from the four segments of one transient."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, settle, sine  # noqa: E402

FCHOP = 5e3

# segment: tone (Hz), the start of its fit (s) and its periods, where 0.5 is a half-period fit
# A fit starts 1 ms after its segment's edge, and 2 ms after the range change. Against fits that
# start 2 ms after every edge, no gain moved by more than 0.002 dB at tt. The 150 Hz tones are
# fitted over half a period, as the model bench's transistor run is, which cut 6.7 ms of record.
SEGMENTS = {
    "hi100": (100.0, 1e-3, 1),
    "hi150": (150.0, 12e-3, 0.5),
    "lo100": (100.0, 17.3333e-3, 1),
    "lo150": (150.0, 28.3333e-3, 0.5),
}

# the deck's range change and the end of the low range's 100 Hz segment (s)
RANGE_CHANGE = 15.3333e-3
LOW_100_END = 27.3333e-3


def main():
    plot = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "channel.raw"))
    t = plot.scale
    vin = plot["v(inp)"] - plot["v(inn)"]
    vout = plot["v(outp)"] - plot["v(outn)"]

    # gains of both ranges at 100 Hz and 150 Hz
    gains = {}
    for name, (freq, start, periods) in SEGMENTS.items():
        if periods == 0.5:
            gains[name] = sine.gain_db_half_period(t, vin, vout, freq, start)
        else:
            gains[name] = sine.gain_db(t, vin, vout, freq, start, periods)
        print(f"channel: {name} gain {gains[name]:.3f} dB")

    figures = {
        "gain_hi_db": gains["hi100"],
        "gain_lo_db": gains["lo100"],
        "step_db": gains["hi100"] - gains["lo100"],
        "flat_hi_db": gains["hi150"] - gains["hi100"],
        "flat_lo_db": gains["lo150"] - gains["lo100"],
    }

    # distortion, ripple and power of the high range at 100 Hz
    freq, start, _ = SEGMENTS["hi100"]
    figures["sinad_hi_db"] = sine.sinad_db(t, vout, freq, start, 1)
    figures["ripple_hi_mv"] = 1e3 * sine.ripple_peak(t, vout, freq, FCHOP, start, 1)
    supply = sine.time_mean(t, -plot["i(vdd)"], start, start + 1 / freq)
    figures["power_uw"] = 1e6 * float(os.environ["SIGNOFF_VDD"]) * supply

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # The settling time has no row, so a record on which it cannot be measured says why and
    # leaves the rows above standing.
    freq = SEGMENTS["lo100"][0]
    try:
        range_settle = settle.tone_settle_time(t, vout, freq, RANGE_CHANGE, LOW_100_END)
    except ValueError as error:
        print(f"channel: the settling after the range change was not measured: {error}")
        return
    print(f"range_settle_ms = {1e3 * range_settle:.4g}")


if __name__ == "__main__":
    main()
