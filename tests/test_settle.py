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


# a range change as the channel bench makes it: 150 Hz at the high range's level, then 100 Hz
CHANGE = 18.6667e-3
END = 30.6667e-3
TONE = 100.0
AMPLITUDE = 48e-3


def range_change(after, phase=0.3):
    """Record of 1 us steps; after(x, time) gives the output x seconds after the change."""
    time = np.arange(0, 31e-3, 1e-6)
    before = 0.18 * np.sin(2 * np.pi * 150 * (time - 11e-3))
    value = np.where(time < CHANGE, before, after(time - CHANGE, time, phase))
    return time, value + 2e-3 + 0.05e-3 * np.sin(2 * np.pi * 5e3 * time)


def settled(time, phase):
    return AMPLITUDE * np.cos(2 * np.pi * TONE * time + phase)


@pytest.mark.parametrize("dead", [0.6e-3, 1.2e-3])
def test_tone_settles_after_a_dead_time(dead):
    time, value = range_change(lambda x, t, phase: np.where(x < dead, 0.0, settled(t, phase)))
    found = settle.tone_settle_time(time, value, TONE, CHANGE, END)
    print(f"dead time {1e3 * dead:.1f} ms, found {1e3 * found:.3f} ms")
    assert found == pytest.approx(dead, abs=2e-6)


@pytest.mark.parametrize("dead", [0.6e-3, 1.2e-3])
def test_tone_settles_against_a_half_period(dead):
    time, value = range_change(lambda x, t, phase: np.where(x < dead, 0.0, settled(t, phase)))
    end = CHANGE + 6.5e-3
    assert settle.tone_settle_time(time, value, TONE, CHANGE, end, periods=0.5) == pytest.approx(dead, abs=2e-6)
    with pytest.raises(ValueError, match="half or a whole"):
        settle.tone_settle_time(time, value, TONE, CHANGE, end, periods=2)


def test_exponential_recovery_enters_at_the_log_of_the_band():
    # The phase puts a peak of the error at tau ln 50 after the dead time, where it enters 2%.
    # The record's 5 kHz ripple, 2% of the band, moves that by up to 2% of tau.
    dead, tau = 0.3e-3, 0.12e-3
    enters = dead + tau * np.log(50)
    phase = -2 * np.pi * TONE * (CHANGE + enters)
    time, value = range_change(lambda x, t, phase: np.where(x < dead, 0.0, settled(t, phase)
                                                             * (1 - np.exp(-(x - dead) / tau))), phase)
    assert settle.tone_settle_time(time, value, TONE, CHANGE, END) == pytest.approx(enters, abs=0.04 * tau)


def test_phase_error_alone_is_seen():
    # 30 degrees late until 1 ms, where the error's own peak falls
    until = 1e-3
    phase = np.pi / 2 - 2 * np.pi * TONE * (CHANGE + until) + np.radians(15)

    def after(x, t, phase):
        return np.where(x < until, settled(t, phase - np.radians(30)), settled(t, phase))

    time, value = range_change(after, phase)
    assert settle.tone_settle_time(time, value, TONE, CHANGE, END) == pytest.approx(until, abs=2e-6)


def test_late_glitch_sets_the_time():
    time, value = range_change(lambda x, t, phase: settled(t, phase) + np.where(x < 0.5e-3, -0.1, 0.0)
                               + np.where((x > 1.5e-3) & (x < 1.7e-3), 2e-3, 0.0))
    assert settle.tone_settle_time(time, value, TONE, CHANGE, END) == pytest.approx(1.7e-3, abs=2e-6)


def test_small_error_stays_inside_and_dc_shift_counts():
    small = range_change(lambda x, t, phase: settled(t, phase) * np.where(x < 1e-3, 1.01, 1.0))
    with pytest.raises(ValueError, match="never left"):
        settle.tone_settle_time(*small, TONE, CHANGE, END)
    shifted = range_change(lambda x, t, phase: settled(t, phase) + np.where(x < 1.5e-3, 1.5e-3, 0.0))
    assert settle.tone_settle_time(*shifted, TONE, CHANGE, END) == pytest.approx(1.5e-3, abs=2e-6)


def test_unsettled_end_and_bad_records_fail():
    drifting = range_change(lambda x, t, phase: settled(t, phase) * (1 + 0.2 * x / 12e-3))
    with pytest.raises(ValueError, match="window that its settled tone"):
        settle.tone_settle_time(*drifting, TONE, CHANGE, END)

    time, value = range_change(lambda x, t, phase: np.where(x < 1e-3, 0.0, settled(t, phase)))
    with pytest.raises(ValueError, match="not finite"):
        settle.tone_settle_time(time, np.where(time > 25e-3, np.nan, value), TONE, CHANGE, END)
    with pytest.raises(ValueError):
        settle.tone_settle_time(time[::-1], value, TONE, CHANGE, END)
    with pytest.raises(ValueError):
        settle.tone_settle_time(time[:20000], value[:20000], TONE, CHANGE, END)
    with pytest.raises(ValueError):
        settle.tone_settle_time(time, value[:-1], TONE, CHANGE, END)


# recovery from a DC step: an exponential decay over a square ripple with the window's period
RECOVERY_WINDOW = 200e-6
RECOVERY_STEP = 10e-3


def recovery_record(tau, sign=1, final=0.0, ripple=1e-3, amplitude=0.3):
    time = np.linspace(0, 0.2, 800001)
    value = np.where(time >= RECOVERY_STEP, sign * amplitude * np.exp(-(time - RECOVERY_STEP) / tau), 0.0)
    value += final + ripple * np.sign(np.sin(2 * np.pi * time / RECOVERY_WINDOW))
    return time, value


def expected_recovery(tau, band, amplitude=0.3):
    # the mean over (e - w, e) of A exp(-(t - s) / tau) is A tau (exp(w / tau) - 1) / w exp(-(e - s) / tau)
    scale = amplitude * tau * np.expm1(RECOVERY_WINDOW / tau) / RECOVERY_WINDOW
    return tau * np.log(scale / band)


@pytest.mark.parametrize("tau, sign", [(5e-3, 1), (5e-3, -1), (10e-3, 1)])
def test_recovery_reads_the_time_into_the_band(tau, sign):
    time, value = recovery_record(tau, sign)
    recovery = settle.recovery_time(time, value, RECOVERY_STEP, 2.5e-3, RECOVERY_WINDOW)
    assert recovery == pytest.approx(expected_recovery(tau, 2.5e-3), abs=RECOVERY_WINDOW / 50 + 1e-6)


def test_recovery_is_taken_about_the_final_value():
    time, value = recovery_record(5e-3, final=4e-3)
    recovery = settle.recovery_time(time, value, RECOVERY_STEP, 2.5e-3, RECOVERY_WINDOW)
    assert recovery == pytest.approx(expected_recovery(5e-3, 2.5e-3), abs=RECOVERY_WINDOW / 50 + 1e-6)


def test_recovery_refuses_a_record_that_ends_moving():
    time, value = recovery_record(50e-3)
    with pytest.raises(settle.UnsettledError, match="last fifth"):
        settle.recovery_time(time, value, RECOVERY_STEP, 2.5e-3, RECOVERY_WINDOW)


def test_recovery_with_a_given_final_value():
    # a record that ends settled on its given final value reads as before, one held away from it is refused
    time, value = recovery_record(5e-3, final=4e-3)
    recovery = settle.recovery_time(time, value, RECOVERY_STEP, 2.5e-3, RECOVERY_WINDOW, final=4e-3)
    assert recovery == pytest.approx(expected_recovery(5e-3, 2.5e-3), abs=RECOVERY_WINDOW / 50 + 1e-6)
    clamped = np.where(time >= RECOVERY_STEP, 0.6, 0.0)
    with pytest.raises(settle.UnsettledError, match="final value 0"):
        settle.recovery_time(time, clamped, RECOVERY_STEP, 2.5e-3, RECOVERY_WINDOW, final=0.0)


def test_recovery_refuses_a_record_that_never_left_the_band():
    time, value = recovery_record(5e-3, amplitude=1e-3)
    with pytest.raises(ValueError, match="never left"):
        settle.recovery_time(time, value, RECOVERY_STEP, 2.5e-3, RECOVERY_WINDOW)


@pytest.mark.parametrize("damage", ["nan", "reversed", "empty"])
def test_recovery_refuses_a_damaged_record(damage):
    time, value = recovery_record(5e-3)
    if damage == "nan":
        value[1000] = np.nan
    elif damage == "reversed":
        time = time[::-1]
    else:
        time, value = time[:0], value[:0]
    with pytest.raises(ValueError):
        settle.recovery_time(time, value, RECOVERY_STEP, 2.5e-3, RECOVERY_WINDOW)
