"""Edge finder tests."""

import numpy as np
import pytest

from escalo import edges


def ramp_pulse():
    # 0 to 1.8 V in 10 ns from 1 us, back to 0 in 20 ns from 3 us
    time = np.array([0, 1e-6, 1.01e-6, 3e-6, 3.02e-6, 5e-6])
    value = np.array([0, 0, 1.8, 1.8, 0, 0])
    return time, value


def test_rising_and_falling_edges_at_half_supply():
    time, value = ramp_pulse()
    print("pulse from 1 us to 3 us")
    np.testing.assert_allclose(edges.crossings(time, value, 0.9, True), [1.005e-6], rtol=0, atol=1e-15)
    np.testing.assert_allclose(edges.crossings(time, value, 0.9, False), [3.01e-6], rtol=0, atol=1e-15)


def test_level_sets_the_time_on_a_slow_edge():
    time, value = ramp_pulse()
    np.testing.assert_allclose(edges.crossings(time, value, 0.45, False), [3.015e-6], rtol=0, atol=1e-15)


def test_square_wave_gives_every_edge():
    time = np.linspace(0, 1e-3, 100001)
    value = np.where(np.sin(2 * np.pi * 5e3 * time + 0.1) > 0, 1.8, 0.0)
    rising = edges.crossings(time, value, 0.9, True)
    falling = edges.crossings(time, value, 0.9, False)
    assert len(rising) == 5 and len(falling) == 5
    # the sine starts 0.1 rad into its positive half
    assert falling[0] == pytest.approx((np.pi - 0.1) / (2 * np.pi * 5e3), abs=1e-8)
    assert rising[0] == pytest.approx((2 * np.pi - 0.1) / (2 * np.pi * 5e3), abs=1e-8)
    np.testing.assert_allclose(np.diff(rising), 200e-6, rtol=0, atol=1e-8)
    assert edges.last_before(falling, rising[2]) < rising[2] < edges.first_after(falling, rising[2])


def test_no_edge_and_bad_records_raise():
    time, value = ramp_pulse()
    assert len(edges.crossings(time, value, 2.0, True)) == 0
    with pytest.raises(ValueError):
        edges.last_before([1e-6, 2e-6], 1e-6)
    with pytest.raises(ValueError):
        edges.first_after([1e-6, 2e-6], 2e-6)
    with pytest.raises(ValueError):
        edges.crossings(time[::-1], value, 0.9, True)
    with pytest.raises(ValueError):
        edges.crossings(time, np.where(value > 1, np.nan, value), 0.9, True)
    with pytest.raises(ValueError):
        edges.crossings(time, value[:-1], 0.9, True)
