"""Track-and-hold noise tests."""

import numpy as np
import pytest

from escalo import noise

CHOP_HZ = 5e3


@pytest.mark.parametrize("harmonics", [0, 1, 4])
def test_track_only_passes_noise(harmonics):
    f = np.array([0.0, 100.0, 1e3, CHOP_HZ / 2])
    np.testing.assert_allclose(noise.th_transfer(f, CHOP_HZ, 1.0, harmonics), 1.0, rtol=1e-12)


def test_hold_only_folds_every_harmonic():
    # d = 0, h = 3 gives 7 sinc^2(f / fchop), and sinc^2(1/2) = 4 / pi^2 = 0.405285
    assert noise.th_transfer(0.0, CHOP_HZ, 0.0, 3) == pytest.approx(7.0, rel=1e-12)
    assert noise.th_transfer(CHOP_HZ / 2, CHOP_HZ, 0.0, 3) == pytest.approx(2.836993, rel=1e-6)


def test_no_harmonics():
    # h = 0 gives d^2 + (1 - d^2) sinc^2((1 - d) f / fchop), and sinc^2(1/4) = 0.810569
    assert noise.th_transfer(0.0, CHOP_HZ, 0.5, 0) == pytest.approx(1.0, rel=1e-12)
    assert noise.th_transfer(CHOP_HZ / 2, CHOP_HZ, 0.5, 0) == pytest.approx(0.857927, rel=1e-6)


def test_half_duty_one_harmonic():
    # 0.25 (1 + 2 sinc^2(1/2)) + 0.75 * 3 = 0.452642 + 2.25
    assert noise.th_transfer(0.0, CHOP_HZ, 0.5, 1) == pytest.approx(2.702642, rel=1e-6)


def test_folded_psd_takes_the_nearest_harmonic_count():
    # 16 kHz over 5 kHz rounds to h = 3 and 18 kHz to h = 4
    assert noise.folded_psd(4e-16, 16e3, 0.0, CHOP_HZ, 0.0) == pytest.approx(2.8e-15, rel=1e-12, abs=0)
    assert noise.folded_psd(4e-16, 18e3, 0.0, CHOP_HZ, 0.0) == pytest.approx(3.6e-15, rel=1e-12, abs=0)


def test_ktc_hand_figure():
    # 2 k (300.15 K) / (1 pF * 10 kHz) = 2 * 4.144018e-21 / 1e-8
    assert noise.ktc_psd(27.0, 1e-12, 10e3) == pytest.approx(8.288036e-13, rel=1e-6, abs=0)


def test_input_referred():
    # track only, so sqrt(1e-14 + 3e-14) / 100
    density = noise.input_referred(1e-14, 16e3, 100.0, CHOP_HZ, 1.0, 3e-14, 100.0)
    assert density == pytest.approx(2e-9, rel=1e-12, abs=0)


def test_out_of_range_raises():
    with pytest.raises(ValueError):
        noise.th_transfer(0.0, CHOP_HZ, 1.2, 1)
    with pytest.raises(ValueError):
        noise.th_transfer(0.0, CHOP_HZ, 0.5, -1)
    with pytest.raises(ValueError):
        noise.th_transfer(0.6 * CHOP_HZ, CHOP_HZ, 0.5, 1)
    with pytest.raises(ValueError):
        noise.ktc_psd(27.0, 0.0, 10e3)
