"""Real-number model tests."""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from escalo import settle, sine

sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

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
    "c_s": 3e-12,
    "c_int": 10e-12,
    "r_in": 1e17,
    "i_sat": 1e-12,
    "g_f": 0.33e-9,
    "y_clip": 1.3,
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
              amplitude=1e-3, length=None, fast=0, offset=0.0, offset_time=0.0, settle_time=None):
    """One record of one period at frequency, or of length (s); returns the exit status, the log and the record
    (time, input, output and v_s)."""
    params = folder / "parameters.txt"
    params.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    out = folder / "record.txt"
    step = 1 / (2 * PARAMETERS["f_chop"] * points_per_hold)
    length = 1 / frequency if length is None else length
    settle_time = max(2e-3, 1 / frequency) if settle_time is None else settle_time
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+seed={seed}", f"+noise={noise}",
               f"+amplitude={amplitude}", f"+frequency={frequency}", f"+range_hi={range_hi}", f"+fast={fast}",
               f"+offset={offset}", f"+offset_time={offset_time}", f"+settle={settle_time}", f"+step={step}",
               f"+points={int(round(length / step)) + 1}", f"+out={out}"]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    record = np.loadtxt(out, ndmin=2) if run.returncode == 0 else None
    return run.returncode, run.stdout + run.stderr, record


def expected_gain_db(range_hi, parameters=PARAMETERS):
    """The model's equation where the servo takes nothing: G_b k_rd g_follower A_cl, droop included.

    The droop is the periodic steady state of the chopped level across C_fb and R_ps: each edge steps
    the output by twice the level, which decays with tau = R_ps C_fb, and the sample falls t_track_end
    after the edge.
    """
    c_fb = parameters["c_fb_hi" if range_hi else "c_fb_lo"]
    c_p = parameters["c_p_hi" if range_hi else "c_p_lo"]
    beta = c_fb / (parameters["c_in"] + c_fb + c_p)
    a_cl = (parameters["c_in"] / c_fb) / (1 + 1 / (parameters["a_0"] * beta))
    tau = parameters["r_ps"] * c_fb
    droop = 2 * math.exp(-parameters["t_track_end"] / tau) / (1 + math.exp(-0.5 / parameters["f_chop"] / tau))
    return 20 * math.log10(parameters["g_b"] * parameters["k_rd"] * parameters["g_follower"] * a_cl * droop)


def servo_gain(range_hi, parameters=PARAMETERS):
    """K = d(output)/d(v_s): the gain to the output times C_s / C_in."""
    return 10 ** (expected_gain_db(range_hi, parameters) / 20) * parameters["c_s"] / parameters["c_in"]


@pytest.mark.parametrize("range_hi", [1, 0])
def test_gain_follows_the_equation(binary, tmp_path, range_hi):
    status, log, record = run_model(binary, tmp_path, PARAMETERS, range_hi=range_hi)
    assert status == 0, log
    t, vin, vout, _ = record.T
    gain = sine.gain_db(t, vin, vout, 10.0, t[0], 1)
    assert gain == pytest.approx(expected_gain_db(range_hi), abs=0.01)


def test_droop_is_the_periodic_steady_state(binary, tmp_path):
    # With tau = 1 ms the held level loses about T / (4 tau) = 5%, where the old exp(-T / (2 tau))
    # took 10%; the two differ by 0.47 dB.
    parameters = dict(PARAMETERS, r_ps=1e10)
    status, log, record = run_model(binary, tmp_path, parameters)
    assert status == 0, log
    t, vin, vout, _ = record.T
    gain = sine.gain_db(t, vin, vout, 10.0, t[0], 1)
    assert gain == pytest.approx(expected_gain_db(1, parameters), abs=0.01)
    assert gain - expected_gain_db(1) == pytest.approx(20 * math.log10(1 - 0.2e-3 / 4e-3), abs=0.1)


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
    t, _, vout, _ = record.T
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
    t, vin, vout, _ = record.T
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
    ("missing servo", "missing"),
    ("unknown", "unknown"),
    ("negative", "positive"),
    ("zero clamp", "positive"),
])
def test_bad_parameters_stop_the_model(binary, tmp_path, change, message):
    parameters = dict(PARAMETERS)
    if change == "missing":
        del parameters["a_0"]
    elif change == "missing servo":
        del parameters["g_f"]
    elif change == "unknown":
        parameters["c_extra"] = 1e-15
    elif change == "zero clamp":
        parameters["y_clip"] = 0.0
    else:
        parameters["f_lp"] = -1.0
    status, log, _ = run_model(binary, tmp_path, parameters)
    assert status != 0
    assert message in log


@pytest.mark.parametrize("plus", ["", "+fast=1", "+offset=0.3"])
def test_missing_plusargs_stop_the_testbench(binary, tmp_path, plus):
    # each of the three new plusargs is left out in turn
    given = {"+fast=1", "+offset=0.3", "+offset_time=0"} - {plus} if plus else {"+fast=1", "+offset=0.3"}
    params = tmp_path / "parameters.txt"
    params.write_text("".join(f"{name} {value:.9e}\n" for name, value in PARAMETERS.items()))
    command = ["vvp", "-n", str(binary), f"+params={params}", "+seed=1", "+noise=0", "+amplitude=0",
               "+frequency=10", "+range_hi=1", "+settle=0", "+step=1e-4", "+points=2",
               f"+out={tmp_path / 'record.txt'}"] + sorted(given)
    run = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "tb_escalo: no +" in run.stdout + run.stderr


@pytest.mark.parametrize("corner", [0.5, 0.25])
def test_gain_at_0_5_hz_reads_the_servo_corner(binary, tmp_path, corner):
    # With R_in chosen for a corner K / (2 pi R_in C_int) near 0.5 Hz, the model's 0.5 Hz gain falls
    # below the equation's by the first-order high-pass f / sqrt(f^2 + f_c^2), 3.01 dB at the corner.
    # The record settles for 10 s, 15 time constants of the lower corner, because the servo's start
    # from zero is a decaying offset that the fit would take in part for the tone.
    r_in = servo_gain(1) / (2 * math.pi * corner * PARAMETERS["c_int"])
    parameters = dict(PARAMETERS, r_in=r_in)
    status, log, record = run_model(binary, tmp_path, parameters, frequency=0.5, points_per_hold=1, settle_time=10.0)
    assert status == 0, log
    t, vin, vout, _ = record.T
    loss = sine.gain_db(t, vin, vout, 0.5, t[0], 1) - expected_gain_db(1)
    measured = 0.5 * math.sqrt(10 ** (-loss / 10) - 1)
    print(f"corner {corner} Hz: {loss:.3f} dB at 0.5 Hz, corner read as {measured:.4f} Hz")
    assert measured == pytest.approx(corner, rel=0.02)


def recovery_record(binary, folder, offset, fast=1, parameters=PARAMETERS, length=0.1):
    status, log, record = run_model(binary, folder, parameters, amplitude=0.0, points_per_hold=4, fast=fast,
                                    offset=offset, offset_time=5e-3, settle_time=0.0, length=5e-3 + length)
    assert status == 0, log
    return record.T


def test_fast_recovery_follows_the_clamped_slew(binary, tmp_path):
    # A 300 mV step clamps the output at g_follower y_clip, which moves v_s at G_f g_follower y_clip / C_int
    # until it has covered (C_in / C_s) 300 mV. The loop's own tail, C_int / (K G_f) times the log of
    # the clamp over the band, adds about 14% here.
    t, _, vout, v_s = recovery_record(binary, tmp_path, 0.3)
    recovery = settle.recovery_time(t, vout, 5e-3, 2.5e-3, 1 / PARAMETERS["f_chop"])
    clamp = PARAMETERS["g_follower"] * PARAMETERS["y_clip"]
    slew = PARAMETERS["c_int"] * PARAMETERS["c_in"] / PARAMETERS["c_s"] * 0.3 / (PARAMETERS["g_f"] * clamp)
    tail = PARAMETERS["c_int"] / (servo_gain(1) * PARAMETERS["g_f"]) * math.log(clamp / 2.5e-3)
    print(f"recovery {1e3 * recovery:.2f} ms against a slew of {1e3 * slew:.2f} ms and a tail of {1e3 * tail:.2f} ms")
    assert np.max(np.abs(vout)) == pytest.approx(clamp, rel=0.01)
    assert recovery == pytest.approx(slew + tail, rel=0.1)


@pytest.mark.parametrize("offset", [0.3, -0.2])
def test_servo_cancels_a_step_of_either_sign(binary, tmp_path, offset):
    # v_s must end at -(C_in / C_s) times the step, where the output's mean is zero; an update of the
    # wrong sign drives v_s away and leaves the output clamped.
    t, _, vout, v_s = recovery_record(binary, tmp_path, offset)
    target = -PARAMETERS["c_in"] / PARAMETERS["c_s"] * offset
    assert v_s[-1] == pytest.approx(target, rel=0.01)
    assert abs(np.mean(vout[t >= t[-1] - 1e-3])) < 1e-4
    assert np.sign(vout[np.argmax(np.abs(vout))]) == np.sign(offset)


def test_normal_mode_slews_on_the_saturated_pseudo_resistors(binary, tmp_path):
    # Without FAST the clamped output drives each chain at I_sat tanh(g_follower y_clip / (2 R_in I_sat)),
    # so v_s moves at twice that over C_int.
    parameters = dict(PARAMETERS, r_in=1e13, i_sat=1e-13)
    t, _, vout, v_s = recovery_record(binary, tmp_path, 0.3, fast=0, parameters=parameters, length=0.05)
    clamp = PARAMETERS["g_follower"] * PARAMETERS["y_clip"]
    rate = -2 * 1e-13 * math.tanh(clamp / (2 * 1e13 * 1e-13)) / PARAMETERS["c_int"]
    late = t >= 15e-3
    assert np.polyfit(t[late], v_s[late], 1)[0] == pytest.approx(rate, rel=0.01)


def test_fast_loop_crossover_and_margin():
    # K G_f / (2 pi C_int) = 100 Hz with a 100 Hz follower pole crosses where f^2 (1 + f^2 / 100^2) = 100^2,
    # at 78.615 Hz, with 90 degrees less the pole's 38.17 and 360 f (T_s / 2 + t_read) of delay
    conductance = 2 * math.pi * 100 * 10e-12 / 50
    crossover, margin = model_bench.fast_loop(50, conductance, 10e-12, 5e3, 12.5e-6, 100.0)
    expected = math.sqrt((-1e4 + math.sqrt(1e8 + 4e8)) / 2)
    assert crossover == pytest.approx(expected, rel=1e-3)
    delay = 360 * expected * (50e-6 + 12.5e-6)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 100)) - delay, abs=0.05)

    # without the pole the integrator alone crosses at 100 Hz
    crossover, margin = model_bench.fast_loop(50, conductance, 10e-12, 5e3, 0.0, 1e9)
    assert crossover == pytest.approx(100, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * 100 * 50e-6, abs=0.05)
