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


def run_model(binary, folder, parameters, frequency=10.0, range_hi=1):
    """One record of 1 mV at frequency; returns the exit status, the log and the record."""
    params = folder / "parameters.txt"
    params.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    out = folder / "record.txt"
    step = 1 / (2 * PARAMETERS["f_chop"] * 4)
    command = ["vvp", "-n", str(binary), f"+params={params}", "+seed=1", "+noise=0", "+amplitude=1e-3",
               f"+frequency={frequency}", f"+range_hi={range_hi}", f"+settle={max(2e-3, 1 / frequency)}",
               f"+step={step}", f"+points={int(round(1 / frequency / step)) + 1}", f"+out={out}"]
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


def test_offset_makes_a_chop_ripple(binary, tmp_path):
    parameters = dict(PARAMETERS, v_os=1e-3)
    status, log, record = run_model(binary, tmp_path, parameters, frequency=100.0)
    assert status == 0, log
    t, _, vout = record.T
    ripple = sine.ripple_peak(t, vout, 100.0, PARAMETERS["f_chop"], t[0], 1)
    held = PARAMETERS["g_b"] * PARAMETERS["k_rd"] * PARAMETERS["g_follower"] * 1e-3
    assert 0.1 * held < ripple < held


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
