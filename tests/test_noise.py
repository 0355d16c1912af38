"""Track-and-hold noise tests."""

import numpy as np
import pytest

from escalo import noise

RATE = 10e3
WHITE = 4e-16


def log_grid(first, last, per_decade):
    return np.logspace(np.log10(first), np.log10(last), int(round(per_decade * np.log10(last / first))) + 1)


def lorentzian_sum(f, corner, offset):
    """Closed form of the sum over every whole n of 1 / (1 + ((f - offset - n RATE) / corner)^2)."""
    a = corner / RATE
    return np.pi * a * np.sinh(2 * np.pi * a) / (np.cosh(2 * np.pi * a) - np.cos(2 * np.pi * (f - offset) / RATE))


def test_white_noise_folds_once_per_odd_harmonic_and_sign():
    # aliases at 4.9, 5.1, 14.9, 15.1, ... 95.1 kHz: 20 of them under 100 kHz
    freq = log_grid(10, 100e3, 20)
    psd = np.full_like(freq, WHITE)
    print("white noise to 100 kHz, sampled at 10 kHz")
    assert noise.odd_harmonic_sum(freq, psd, 100.0, RATE) == pytest.approx(20 * WHITE, rel=1e-12, abs=0)
    assert noise.odd_harmonic_sum(freq, psd, 0.0, RATE) == pytest.approx(20 * WHITE, rel=1e-12, abs=0)


def test_a_single_pole_spectrum_takes_the_odd_harmonics():
    # A 3 kHz pole gives 0.695 of its low-frequency level near f = 0 summed over the odd harmonics
    # of 5 kHz, and 1.28 over the even ones (the multiples of 10 kHz), so a wrong set is seen.
    freq = log_grid(1, 1e9, 200)
    corner = 3e3
    psd = WHITE / (1 + (freq / corner) ** 2)
    for f in (100.0, 1e3):
        odd = lorentzian_sum(f, corner, RATE / 2)
        even = lorentzian_sum(f, corner, 0.0)
        print(f"pole at 3 kHz, f = {f:g} Hz: odd {odd:.4f}, even {even:.4f}")
        assert abs(odd / even - 1) > 0.3
        assert noise.odd_harmonic_sum(freq, psd, f, RATE) == pytest.approx(WHITE * odd, rel=1e-3, abs=0)


def test_hold_shapes_the_sum():
    # at f = 2.5 kHz the aliases sit at 2.5 + 5 k kHz, 20 under 100 kHz, and sinc^2(1/4) = 0.810569
    freq = log_grid(10, 100e3, 20)
    psd = np.full_like(freq, WHITE)
    assert noise.held_psd(freq, psd, 2.5e3, RATE) == pytest.approx(20 * 0.810569 * WHITE, rel=1e-6, abs=0)
    assert noise.held_psd(freq, psd, 100.0, RATE) == pytest.approx(20 * np.sinc(0.01) ** 2 * WHITE, rel=1e-12, abs=0)


def test_ktc_hand_figure():
    # 2 k (300.15 K) / (1 pF * 10 kHz) = 2 * 4.144018e-21 / 1e-8
    assert noise.ktc_psd(27.0, 1e-12, 10e3) == pytest.approx(8.288036e-13, rel=1e-6, abs=0)


def test_input_referred():
    # sqrt(1e-14 + 3e-14) / 100
    assert noise.input_referred(1e-14, 3e-14, 100.0) == pytest.approx(2e-9, rel=1e-12, abs=0)


def test_bad_spectra_and_ranges_raise():
    freq = log_grid(10, 100e3, 20)
    psd = np.full_like(freq, WHITE)
    bad = {
        "short of ten times the rate": (freq[freq <= 50e3], psd[freq <= 50e3], 100.0),
        "starting above the first alias": (freq[freq >= 6e3], psd[freq >= 6e3], 100.0),
        "frequency decreasing": (freq[::-1], psd, 100.0),
        "lengths unequal": (freq, psd[:-1], 100.0),
        "negative PSD": (freq, -psd, 100.0),
        "NaN in the PSD": (freq, np.where(freq > 1e3, np.nan, psd), 100.0),
        "f above rate / 2": (freq, psd, 0.6 * RATE),
        "f below zero": (freq, psd, -1.0),
    }
    for name, (frequencies, values, f) in bad.items():
        print(f"refused: {name}")
        with pytest.raises(ValueError):
            noise.odd_harmonic_sum(frequencies, values, f, RATE)
    with pytest.raises(ValueError):
        noise.input_referred(1e-14, 3e-14, 0.0)
    with pytest.raises(ValueError):
        noise.ktc_psd(27.0, 0.0, 10e3)


def test_sampled_sum_takes_the_multiples_of_the_rate():
    # A 3 kHz pole summed at f = 100 Hz over |f - n 10 kHz| is the even set of the test above,
    # 1.28 of the low-frequency level, against 0.695 over the odd harmonics.
    freq = log_grid(1, 1e9, 200)
    corner = 3e3
    psd = WHITE / (1 + (freq / corner) ** 2)
    even = lorentzian_sum(100.0, corner, 0.0)
    print(f"pole at 3 kHz, f = 100 Hz, sampled without demodulation: {even:.4f}")
    assert noise.sampled_sum(freq, psd, 100.0, RATE) == pytest.approx(WHITE * even, rel=1e-3, abs=0)
    assert abs(noise.sampled_sum(freq, psd, 100.0, RATE) / noise.odd_harmonic_sum(freq, psd, 100.0, RATE) - 1) > 0.3


def test_sampled_white_noise_counts_f_itself():
    # 100 Hz, then 9.9 and 10.1 kHz and so on: 1 + 2 x 9 aliases under 95 kHz, plus 99.9 kHz
    freq = log_grid(10, 100e3, 20)
    psd = np.full_like(freq, WHITE)
    assert noise.sampled_sum(freq, psd, 100.0, RATE) == pytest.approx(20 * WHITE, rel=1e-12, abs=0)
    held = noise.sampled_held_psd(freq, psd, 100.0, RATE)
    assert held == pytest.approx(20 * np.sinc(0.01) ** 2 * WHITE, rel=1e-12, abs=0)


def test_sampled_sum_refuses_a_spectrum_that_starts_above_f():
    freq = log_grid(200, 100e3, 20)
    with pytest.raises(ValueError):
        noise.sampled_sum(freq, np.full_like(freq, WHITE), 100.0, RATE)
