"""Real-number model tests."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from escalo import sine

PARAMETERS = {
    "f_chop": 5e3,
    "t_track_end": 93.75e-6,
    "t_read": 12.5e-6,
    "a_0": 2e4,
    "c_in": 10e-12,
    "c_fb_hi": 100e-15,
    "c_fb_lo": 400e-15,
    "c_p_hi": 2e-12,
    "c_p_lo": 2e-12,
    "r_ps": 1e15,
    "g_b": 2.0,
    "k_rd": 0.95,
    "g_follower": 0.99,
    "f_lp": 1.3e3,
    "v_n_hi": 100e-9,
    "v_n_lo": 150e-9,
    "v_os": 0.0,
}

# noise record (s), its periodogram segments (s) and the band read (Hz)
NOISE_RECORD = 2.0
NOISE_SEGMENT = 0.1
NOISE_BAND = (10.0, 200.0)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    """The model and its testbench, compiled once."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    target = tmp_path_factory.mktemp("model") / "escalo_model.vvp"
    sources = [str(ROOT / "model" / "escalo.sv"), str(ROOT / "model" / "tb_escalo.sv")]
    run = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + sources, capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail(f"iverilog failed on the model:\n{run.stdout}{run.stderr}")
    return target


def run_model(binary, folder, parameters, frequency=10.0, range_hi=1, points_per_hold=4, noise=0, seed=1,
              amplitude=1e-3, length=None):
    """One record of one period at frequency, or of length (s); returns the exit status, the log and the record."""
    params = folder / "parameters.txt"
    params.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    out = folder / "record.txt"
    step = 1 / (2 * PARAMETERS["f_chop"] * points_per_hold)
    length = 1 / frequency if length is None else length
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+seed={seed}", f"+noise={noise}",
               f"+amplitude={amplitude}", f"+frequency={frequency}", f"+range_hi={range_hi}",
               f"+settle={max(2e-3, 1 / frequency)}", f"+step={step}", f"+points={int(round(length / step)) + 1}",
               f"+out={out}"]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    record = np.loadtxt(out, ndmin=2) if run.returncode == 0 else None
    return run.returncode, run.stdout + run.stderr, record


def expected_gain_db(range_hi):
    """The model's equation at low frequency: G_b k_rd g_follower A_cl, droop included."""
    c_fb = PARAMETERS["c_fb_hi" if range_hi else "c_fb_lo"]
    c_p = PARAMETERS["c_p_hi" if range_hi else "c_p_lo"]
    beta = c_fb / (PARAMETERS["c_in"] + c_fb + c_p)
    a_cl = (PARAMETERS["c_in"] / c_fb) / (1 + 1 / (PARAMETERS["a_0"] * beta))
    droop = math.exp(-0.5 / PARAMETERS["f_chop"] / (PARAMETERS["r_ps"] * c_fb))
    return 20 * math.log10(PARAMETERS["g_b"] * PARAMETERS["k_rd"] * PARAMETERS["g_follower"] * a_cl * droop)


@pytest.mark.parametrize("range_hi", [1, 0])
def test_gain_follows_the_equation(binary, tmp_path, range_hi):
    status, log, record = run_model(binary, tmp_path, PARAMETERS, range_hi=range_hi)
    assert status == 0, log
    t, vin, vout = record.T
    gain = sine.gain_db(t, vin, vout, 10.0, t[0], 1)
    assert gain == pytest.approx(expected_gain_db(range_hi), abs=0.01)


def follower(frequency):
    """Magnitude of the follower's first-order pole at frequency (Hz)."""
    return 1 / np.hypot(1, frequency / PARAMETERS["f_lp"])


def test_offset_makes_a_chop_ripple(binary, tmp_path):
    # The offset enters each held sample as (-1)^k G_b k_rd v_os, so the held level is a square wave
    # of amplitude G_b k_rd g_follower v_os at the output and of period 1 / f_chop. Its fundamental,
    # (4 / pi) times that amplitude, sits at f_chop, where ripple_peak reads, and the follower's pole
    # scales it by |H(f_chop)|. The square wave is itself the zero-order hold, so no sinc enters.
    # ripple_peak interpolates the record linearly, which costs sinc^2 of f_chop over the record's
    # rate: 5% at 4 points a held sample, 0.03% at 16 (0.9997 of the figure in a run of this test).
    v_os = 1e-3
    status, log, record = run_model(binary, tmp_path, dict(PARAMETERS, v_os=v_os), frequency=100.0,
                                    points_per_hold=16)
    assert status == 0, log
    t, _, vout = record.T
    ripple = sine.ripple_peak(t, vout, 100.0, PARAMETERS["f_chop"], t[0], 1)
    held = PARAMETERS["g_b"] * PARAMETERS["k_rd"] * PARAMETERS["g_follower"] * v_os
    expected = 4 / math.pi * held * follower(PARAMETERS["f_chop"])
    assert ripple == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("range_hi", [1, 0])
def test_gain_at_1khz_has_the_hold_and_the_pole(binary, tmp_path, range_hi):
    # The held samples at 2 f_chop pass sinc(f / 2 f_chop) of the tone, and the follower |H(f)|.
    status, log, record = run_model(binary, tmp_path, PARAMETERS, frequency=1e3, range_hi=range_hi,
                                    points_per_hold=16)
    assert status == 0, log
    t, vin, vout = record.T
    hold = np.sinc(1e3 / (2 * PARAMETERS["f_chop"]))
    expected = expected_gain_db(range_hi) + 20 * math.log10(hold * follower(1e3))
    assert sine.gain_db(t, vin, vout, 1e3, t[0], 1) == pytest.approx(expected, abs=0.01)


def noise_record(binary, folder, seed):
    status, log, record = run_model(binary, folder, PARAMETERS, frequency=100.0, points_per_hold=1, noise=1,
                                    seed=seed, amplitude=0.0, length=NOISE_RECORD)
    assert status == 0, log
    return record[:, 0], record[:, 2]


def test_one_seed_gives_one_noise_record(binary, tmp_path):
    t, first = noise_record(binary, tmp_path, 1)
    _, again = noise_record(binary, tmp_path, 1)
    _, other = noise_record(binary, tmp_path, 2)
    np.testing.assert_array_equal(first, again)
    assert np.std(other - first) > 0.5 * np.std(first)


@pytest.mark.parametrize("seed", [1, 2])
def test_noise_density_is_v_n_times_the_gain(binary, tmp_path, seed):
    t, vout = noise_record(binary, tmp_path, seed)

    # average Hann-windowed periodograms, half overlapped
    rate = 1 / (t[1] - t[0])
    length = int(round(NOISE_SEGMENT * rate))
    window = np.hanning(length)
    spectra = [np.abs(np.fft.rfft((vout[s:s + length] - vout[s:s + length].mean()) * window)) ** 2
               for s in range(0, len(vout) - length + 1, length // 2)]
    psd = 2 * np.mean(spectra, axis=0) / (rate * np.sum(window ** 2))
    freq = np.fft.rfftfreq(length, 1 / rate)

    # The band stays low, because the record samples the follower at one phase of each held sample,
    # and that reads more than the time-averaged spectrum as f nears f_chop.
    band = (freq >= NOISE_BAND[0]) & (freq <= NOISE_BAND[1])
    density = np.sqrt(np.mean(psd[band] / follower(freq[band]) ** 2))
    expected = PARAMETERS["v_n_hi"] * 10 ** (expected_gain_db(1) / 20)
    print(f"seed {seed}: {1e9 * density:.1f} nV/rtHz against {1e9 * expected:.1f}")
    assert density == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("change, message", [
    ("missing", "missing"),
    ("unknown", "unknown"),
    ("negative", "positive"),
])
def test_bad_parameters_stop_the_model(binary, tmp_path, change, message):
    parameters = dict(PARAMETERS)
    if change == "missing":
        del parameters["a_0"]
    elif change == "unknown":
        parameters["c_extra"] = 1e-15
    else:
        parameters["f_lp"] = -1.0
    status, log, _ = run_model(binary, tmp_path, parameters)
    assert status != 0
    assert message in log
