"""Sine fit tests."""

import numpy as np
import pytest

from escalo import sine
from escalo.sine import NoGainError

TONE_HZ = 100.0
CHOP_HZ = 5e3


def uneven_time(stop, mean_step, seed=1):
    """Time points with steps spread from half to one and a half times mean_step, like a transient."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / mean_step) + 10) * mean_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, amplitude, phase, dc=0.0, freq=TONE_HZ):
    return dc + amplitude * np.cos(2 * np.pi * freq * time + phase)


def test_resample_is_linear():
    time = uneven_time(10e-3, 20e-6)
    grid, values = sine.resample(time, 3 * time + 1, 2e-3, 6e-3, 400)
    assert len(grid) == 400
    assert grid[0] == 2e-3 and grid[-1] == pytest.approx(6e-3 - 1e-5)
    np.testing.assert_allclose(values, 3 * grid + 1, rtol=1e-12)


def test_resample_rejects_a_short_record():
    time = uneven_time(10e-3, 20e-6)
    with pytest.raises(ValueError):
        sine.resample(time, time, 2e-3, 20e-3, 100)
    with pytest.raises(ValueError):
        sine.resample(time, time, -1e-3, 5e-3, 100)


def test_fit_recovers_amplitude_phase_and_dc():
    time = uneven_time(40e-3, 20e-6)
    result = sine.fit(time, tone(time, 0.25, 0.7, dc=0.9), TONE_HZ, 10e-3, 2)
    assert result.amplitude == pytest.approx(0.25, rel=1e-4)
    assert result.phase == pytest.approx(0.7, abs=1e-4)
    assert result.dc == pytest.approx(0.9, abs=1e-5)
    assert result.residual_rms < 1e-4


def test_fit_phase_sign():
    time = uneven_time(40e-3, 20e-6)
    sine_wave = np.sin(2 * np.pi * TONE_HZ * time)
    assert sine.fit(time, sine_wave, TONE_HZ, 5e-3, 3).phase == pytest.approx(-np.pi / 2, abs=1e-4)


def test_fit_rejects_a_short_record():
    time = uneven_time(40e-3, 20e-6)
    with pytest.raises(ValueError, match="shorter"):
        sine.fit(time, tone(time, 1, 0), TONE_HZ, 25e-3, 2)


def test_fit_rejects_part_periods():
    time = uneven_time(40e-3, 20e-6)
    with pytest.raises(ValueError, match="whole"):
        sine.fit(time, tone(time, 1, 0), TONE_HZ, 5e-3, 1.5)


def test_gain_of_known_ratio_and_lag():
    time = uneven_time(40e-3, 20e-6)
    vin = tone(time, 1e-3, 0.2)
    vout = tone(time, 0.2, 0.2 - 0.3, dc=0.9)
    expected = 20 * np.log10(200)
    assert sine.gain_db(time, vin, vout, TONE_HZ, 10e-3, 2) == pytest.approx(expected, abs=1e-3)


def test_half_period_fit_recovers_a_tone_on_dc_and_ripple():
    time = uneven_time(40e-3, 2e-6)
    values = tone(time, 0.19, 0.4, dc=0.05) + tone(time, 1e-4, 0, freq=CHOP_HZ)
    result = sine.fit_half_period(time, values, TONE_HZ, 1e-3)
    assert result.amplitude == pytest.approx(0.19, rel=1e-3)
    assert result.phase == pytest.approx(0.4, abs=1e-3)
    assert result.dc == pytest.approx(0.05, abs=1e-3)


def test_half_period_gain_of_known_ratio_and_its_sign():
    time = uneven_time(40e-3, 5e-6)
    vin = tone(time, 1e-3, 0.2)
    vout = tone(time, 0.19, 0.2 - 0.1, dc=0.9)
    expected = 20 * np.log10(190)
    assert sine.gain_db_half_period(time, vin, vout, TONE_HZ, 1e-3) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(NoGainError):
        sine.gain_db_half_period(time, vin, -vout, TONE_HZ, 1e-3)


def test_half_period_fit_rejects_a_short_record():
    time = uneven_time(10e-3, 5e-6)
    with pytest.raises(ValueError, match="shorter"):
        sine.fit_half_period(time, tone(time, 1, 0), TONE_HZ, 6e-3)


def test_gain_of_half_amplitude_is_minus_six_db():
    time = uneven_time(40e-3, 20e-6)
    vin = tone(time, 1e-3, 0)
    assert sine.gain_db(time, vin, vin / 2, TONE_HZ, 10e-3, 2) == pytest.approx(-6.0206, abs=1e-3)


def test_inverted_output_has_no_gain():
    time = uneven_time(40e-3, 20e-6)
    vin = tone(time, 1e-3, 0)
    with pytest.raises(NoGainError):
        sine.gain_db(time, vin, -200 * vin + 0.9, TONE_HZ, 10e-3, 2)


def test_output_past_quadrature_has_no_gain():
    time = uneven_time(40e-3, 20e-6)
    vin = tone(time, 1e-3, 0)
    with pytest.raises(NoGainError):
        sine.gain_db(time, vin, tone(time, 0.2, -np.radians(95)), TONE_HZ, 10e-3, 2)


def test_sinad_of_known_noise_and_harmonics():
    # use a uniform grid so the fit keeps each noise sample as it is
    time = np.arange(0, 50e-3, 10e-6)
    noise = np.random.default_rng(7).normal(0, 1e-3, len(time))
    harmonics = tone(time, 2e-3, 1.0, freq=2 * TONE_HZ) + tone(time, 1e-3, 2.0, freq=3 * TONE_HZ)
    signal = tone(time, 0.1, 0.3, dc=0.9) + harmonics

    # rms of the harmonics and the noise
    rest = np.sqrt((2e-3) ** 2 / 2 + (1e-3) ** 2 / 2 + (1e-3) ** 2)
    expected = 20 * np.log10(0.1 / np.sqrt(2) / rest)
    assert sine.sinad_db(time, signal + noise, TONE_HZ, 5e-3, 4) == pytest.approx(expected, abs=0.2)


def test_sinad_over_half_a_period():
    # noise alone: 1 mV rms against a 0.1 V peak tone reads 37 dB within the scatter of one draw,
    # and a factor of two in the noise moves it by 6 dB
    time = np.arange(0, 20e-3, 10e-6)
    noise = np.random.default_rng(11).normal(0, 1e-3, len(time))
    signal = tone(time, 0.1, 0.3, dc=0.9)
    expected = 20 * np.log10(0.1 / np.sqrt(2) / 1e-3)
    quiet = sine.sinad_db_half_period(time, signal + noise, TONE_HZ, 5e-3)
    loud = sine.sinad_db_half_period(time, signal + 2 * noise, TONE_HZ, 5e-3)
    print(f"half-period SINAD {quiet:.2f} dB against {expected:.2f} dB, {loud:.2f} dB with twice the noise")
    assert quiet == pytest.approx(expected, abs=0.5)
    assert quiet - loud == pytest.approx(20 * np.log10(2), abs=0.3)


def test_joint_fit_separates_two_tones_over_a_part_period():
    # a 0.2 mV, 50 Hz tone under 190 mV at 150 Hz, over 10 ms: half a period of the lower tone
    time = uneven_time(15e-3, 5e-6)
    small = tone(time, 0.2e-3, 0.7, freq=50.0)
    large = tone(time, 0.19, -0.4, freq=150.0)
    for scale in (1.0, 2.0):
        fits = sine.fit_tones(time, 0.5 + scale * small + large, [50.0, 150.0], 2e-3, 12e-3)
        print(f"50 Hz read {1e3 * fits[0].amplitude:.5f} mV for {0.2 * scale:.1f} mV")
        assert fits[0].amplitude == pytest.approx(0.2e-3 * scale, rel=1e-3)
        assert fits[1].amplitude == pytest.approx(0.19, rel=1e-4)
        assert fits[0].dc == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ValueError):
        sine.fit_tones(time, large, [], 2e-3, 12e-3)


def test_ripple_beside_a_tone():
    time = uneven_time(30e-3, 2e-6)
    ripple = tone(time, 0.5e-3, 0.4, freq=CHOP_HZ) + tone(time, 0.3e-3, 1.1, freq=3 * CHOP_HZ)
    signal = tone(time, 0.2, 0.1, dc=0.9) + ripple
    assert sine.ripple_peak(time, signal, TONE_HZ, CHOP_HZ, 5e-3, 2) == pytest.approx(0.5e-3, rel=0.01)


def test_ripple_beside_a_tone_over_half_a_period():
    time = uneven_time(12e-3, 2e-6)
    ripple = tone(time, 0.5e-3, 0.4, freq=CHOP_HZ) + tone(time, 0.3e-3, 1.1, freq=3 * CHOP_HZ)
    signal = tone(time, 0.2, 0.1, dc=0.9) + ripple
    assert sine.ripple_peak_half_period(time, signal, TONE_HZ, CHOP_HZ, 5e-3) == pytest.approx(0.5e-3, rel=0.01)
    assert sine.ripple_peak_half_period(time, signal - ripple, TONE_HZ, CHOP_HZ, 5e-3) < 1e-7


def test_no_ripple_from_the_tone_alone():
    time = uneven_time(30e-3, 2e-6)
    assert sine.ripple_peak(time, tone(time, 0.2, 0.1, dc=0.9), TONE_HZ, CHOP_HZ, 5e-3, 2) < 1e-7


def test_ripple_of_a_square_wave():
    # use a uniform grid so each chopper period holds exactly 100 samples
    time = np.arange(0, 30e-3, 1 / (100 * CHOP_HZ))
    square = 1e-3 * np.sign(np.sin(2 * np.pi * CHOP_HZ * time + 0.01))
    signal = tone(time, 0.2, 0.1, dc=0.9) + square
    assert sine.ripple_peak(time, signal, TONE_HZ, CHOP_HZ, 5e-3, 2) == pytest.approx(4e-3 / np.pi, rel=0.01)


def test_time_mean_weights_by_time_not_by_samples():
    # a 1 us pulse of 1 mA every 100 us over a 1 uA floor, with points crowded on the pulses
    edges = []
    for start in np.arange(0, 1e-3, 100e-6):
        edges += [start, start + 1e-9, start + 0.5e-6, start + 1e-6 - 1e-9, start + 1e-6]
    time = np.array(sorted(set(edges + [1e-3])))
    current = np.full_like(time, 1e-6)
    for start in np.arange(0, 1e-3, 100e-6):
        current[(time >= start + 1e-9) & (time <= start + 1e-6 - 1e-9)] = 1e-3
    expected = 1e-6 + 1e-3 * (1e-6 - 1e-9) / 100e-6
    assert sine.time_mean(time, current, 0, 1e-3) == pytest.approx(expected, rel=1e-3)
    assert np.mean(current) > 10 * expected


def test_time_mean_of_a_ramp_over_part_of_the_record():
    time = np.array([0.0, 1.0, 3.0, 10.0])
    assert sine.time_mean(time, 2 * time, 0.5, 2.5) == pytest.approx(3.0)


def test_time_mean_rejects_a_window_past_the_record():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(ValueError, match="does not hold"):
        sine.time_mean(time, time, 0, 2e-3)
