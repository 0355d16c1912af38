"""Track-and-hold noise estimate."""

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def _spectrum(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or len(freq) < 2:
        raise ValueError("frequency and PSD must be equal 1-D arrays of two points or more")
    if not freq[0] > 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ValueError("PSD must be finite and positive")
    return freq, psd


def _alias_sum(freq, psd, f, rate, offset):
    """Sum of psd at |f - offset - n rate| for every whole n whose alias lies inside freq."""
    freq, psd = _spectrum(freq, psd)
    if not rate > 0 or not 0 <= f < rate / 2:
        raise ValueError("rate must be positive and f must lie in 0 to rate / 2")
    nearest = abs(f - offset)
    if not nearest > 0:
        raise ValueError("an alias at 0 Hz lies below any spectrum")
    if freq[0] > nearest or freq[-1] < 10 * rate:
        raise ValueError(f"spectrum from {freq[0]:g} to {freq[-1]:g} Hz does not cover the aliases of {rate:g} Hz")

    # every alias inside the spectrum, both signs of n
    most = int(np.floor(freq[-1] / rate)) + 1
    aliases = np.abs(f - offset - rate * np.arange(-most, most + 1))
    aliases = aliases[(aliases >= freq[0]) & (aliases <= freq[-1])]
    return float(np.sum(10 ** np.interp(np.log10(aliases), np.log10(freq), np.log10(psd))))


def sampled_sum(freq, psd, f, rate):
    """One-sided PSD at f (V^2/Hz) of a node sampled at rate, with no demodulation.

    The servo's output is chopped on its way into the channel and demodulated with the signal, so the
    channel samples it as it is: the sum takes psd at |f - n rate| for every whole n, f itself
    included. The spectrum must reach down to f and up to at least ten times rate.
    """
    return _alias_sum(freq, psd, f, rate, 0.0)


def sampled_held_psd(freq, psd, f, rate):
    """sampled_sum shaped by the zero-order hold, sinc^2(f / rate)."""
    return sampled_sum(freq, psd, f, rate) * np.sinc(f / rate) ** 2


def odd_harmonic_sum(freq, psd, f, rate):
    """One-sided PSD at f (V^2/Hz) of a node sampled at rate and demodulated by (-1)^k.

    psd is the node's one-sided PSD over freq (Hz, increasing), read between its points on a log-log
    scale. The demodulation moves every alias f - rate / 2 - n rate to f, so the sum takes psd at
    |f - rate / 2 - n rate| for every whole n whose alias lies inside freq: near f = 0 these are the
    odd harmonics of rate / 2. The spectrum must reach down to the first alias and up to at least
    ten times rate, and what lies above its end is left out.
    """
    return _alias_sum(freq, psd, f, rate, rate / 2)


def held_psd(freq, psd, f, rate):
    """One-sided PSD at f (V^2/Hz) of the demodulated samples, each held for 1 / rate.

    The zero-order hold shapes the aliased sum by sinc^2(f / rate).
    """
    return odd_harmonic_sum(freq, psd, f, rate) * np.sinc(f / rate) ** 2


def ktc_psd(temp_c, cap, fs):
    """One-sided baseband PSD in V^2/Hz of kT/C samples held at the rate fs.

    temp_c in C, cap in F, fs in Hz. The sample variance kT/C is spread over 0 to fs / 2, so the
    held PSD at low frequency is 2 kT / (C fs).
    """
    if not cap > 0 or not fs > 0:
        raise ValueError("capacitance and sample rate must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    return 2 * BOLTZMANN * kelvin / (cap * fs)


def input_referred(held, ktc, gain):
    """Input-referred noise density in V/rtHz.

    held and ktc (V^2/Hz) are taken at the demodulator's held nodes, and gain is the voltage gain
    from the channel input to them.
    """
    if not gain > 0:
        raise ValueError(f"gain must be positive, not {gain}")
    if not held >= 0 or not ktc >= 0:
        raise ValueError("noise PSDs must not be negative")
    return np.sqrt(held + ktc) / gain
