import numpy as np
import pytest

from escalo import settle


def test_exponential_settles_at_the_log_of_the_band():
    # 1 - exp(-t / tau) enters 2% at tau ln 50
    time = np.linspace(0, 20e-3, 200001)
    tau = 1e-3
    value = 1 - np.exp(-time / tau)
    assert settle.settle_time(time, value, 0, 0.02, 1e-3) == pytest.approx(tau * np.log(50), rel=2e-3)


def test_settling_counts_from_the_start_time():
    time = np.linspace(0, 20e-3, 200001)
    value = 1 - np.exp(-time / 1e-3)
    early = settle.settle_time(time, value, 0, 0.02, 1e-3)
    assert settle.settle_time(time, value, 1e-3, 0.02, 1e-3) == pytest.approx(early - 1e-3, abs=1e-6)


def test_negative_final_value_uses_its_magnitude():
    time = np.linspace(0, 20e-3, 200001)
    value = -(1 - np.exp(-time / 2e-3))
    assert settle.settle_time(time, value, 0, 0.02, 1e-3) == pytest.approx(2e-3 * np.log(50), rel=2e-3)


def test_late_glitch_sets_the_time():
    time = np.linspace(0, 10e-3, 10001)
    value = np.ones_like(time)
    value[:100] = 0
    value[5000] = 1.1
    assert settle.settle_time(time, value, 0, 0.02, 1e-3) == pytest.approx(5.001e-3, abs=2e-6)


def test_record_ending_outside_fails():
    time = np.linspace(0, 10e-3, 10001)
    value = np.ones_like(time)
    value[:100] = 0
    value[-1] = 2
    with pytest.raises(ValueError, match="ends outside"):
        settle.settle_time(time, value, 0, 0.02, 1e-3)


def test_flat_record_fails():
    time = np.linspace(0, 10e-3, 1001)
    with pytest.raises(ValueError, match="never left"):
        settle.settle_time(time, np.ones_like(time), 0)


def test_moving_mean_removes_a_periodic_ripple():
    time = np.linspace(0, 10e-3, 100001)
    value = 2 + np.sin(2 * np.pi * 5e3 * time)
    grid, means = settle.moving_mean(time, value, 1e-3, 9e-3, 200e-6)
    assert np.allclose(means, 2, atol=1e-3)
    assert grid[0] == pytest.approx(1.2e-3, abs=1e-12)
    assert grid[-1] <= 9e-3 + 1e-12


def test_moving_mean_counts_spikes_by_their_area():
    # 10 ns spikes of 1 mA every 6.25 us, drawn with many points, over a 2 uA floor
    edges = []
    for start in np.arange(0, 2e-3, 6.25e-6):
        edges += [start + k * 1e-9 for k in range(11)]
    time = np.array(sorted(set(edges + [2e-3])))
    value = np.full_like(time, 2e-6)
    for start in np.arange(0, 2e-3, 6.25e-6):
        value[(time > start) & (time < start + 10e-9)] = 1e-3
    expected = 2e-6 + 1e-3 * 9e-9 / 6.25e-6
    grid, means = settle.moving_mean(time, value, 0, 2e-3, 200e-6)
    assert np.allclose(means, expected, rtol=0.02)
