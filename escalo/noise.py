"""Track-and-hold noise estimate."""

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def th_transfer(f, fchop, d, h):
    """Output over input noise PSD of the track-and-hold, a plain ratio.

    f and fchop are in Hz with 0 <= f <= fchop / 2, d is the tracking duty cycle (0 to 1) and h
    the number of chopper harmonics inside the input noise bandwidth.
    """
    f = np.asarray(f, dtype=float)
    if not 0 <= d <= 1:
        raise ValueError(f"duty cycle {d} is outside 0 to 1")
    if h != int(h) or h < 0:
        raise ValueError(f"harmonic count {h} must be a whole number of 0 or more")
    if not fchop > 0 or np.any(f < 0) or np.any(f > fchop / 2):
        raise ValueError("frequency must lie in 0 to fchop / 2")

    # The Capacitively Coupled Chopper Stabilized Amplifier with a DTPA based Demodulator, Sec. IV, eq. 4.
    # The sinc is the normalised one, sin(pi x) / (pi x), which makes a track-only circuit (d = 1) pass
    # its input unchanged.
    tracked = d**2 * (1 + 2 * sum(np.sinc(n * d) ** 2 for n in range(1, int(h) + 1)))
    held = (1 - d**2) * (1 + 2 * h) * np.sinc((1 - d) * f / fchop) ** 2
    return tracked + held


def folded_psd(psd_white, bandwidth, f, fchop, d):
    """Noise PSD after the track-and-hold, in the unit of psd_white (V^2/Hz).

    psd_white is the white input PSD over bandwidth (Hz), and h is the nearest whole number to
    bandwidth / fchop. f and fchop are in Hz, d is the tracking duty cycle.
    """
    harmonics = int(np.floor(bandwidth / fchop + 0.5))
    return psd_white * th_transfer(f, fchop, d, harmonics)


def ktc_psd(temp_c, cap, fs):
    """One-sided baseband PSD in V^2/Hz of kT/C samples held at the rate fs.

    temp_c in C, cap in F, fs in Hz. The sample variance kT/C is spread over 0 to fs / 2, so the
    held PSD at low frequency is 2 kT / (C fs).
    """
    if not cap > 0 or not fs > 0:
        raise ValueError("capacitance and sample rate must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    return 2 * BOLTZMANN * kelvin / (cap * fs)


def input_referred(psd_white, bandwidth, f, fchop, d, ktc, gain):
    """Input-referred noise density in V/rtHz.

    psd_white (V^2/Hz, white over bandwidth in Hz) and ktc (V^2/Hz) are taken at the
    demodulator input, and gain is the voltage gain from the channel input to that node.
    """
    if not gain > 0:
        raise ValueError(f"gain must be positive, not {gain}")
    return np.sqrt(folded_psd(psd_white, bandwidth, f, fchop, d) + ktc) / gain
