"""Offset arithmetic tests."""

import numpy as np
import pytest

from escalo.offset import offset_uv
from escalo.sine import NoGainError


def test_offset_from_known_gain():
    # gain is (0.15 + 0.05) / 1 mV = 200, so 2 mV out is 10 uV in
    assert offset_uv(2e-3, 0.15, -0.05) == pytest.approx(10.0, rel=1e-9)


def test_offset_keeps_its_sign():
    assert offset_uv(-2e-3, 0.15, -0.05) == pytest.approx(-10.0, rel=1e-9)


def test_offset_with_another_step():
    assert offset_uv(2e-3, 0.15, -0.05, step=2e-3) == pytest.approx(20.0, rel=1e-9)


def test_offset_averages_records():
    zero = np.array([1e-3, 3e-3])
    positive = np.array([0.14, 0.16])
    negative = np.array([-0.06, -0.04])
    assert offset_uv(zero, positive, negative) == pytest.approx(10.0, rel=1e-9)


def test_swapped_steps_have_no_gain():
    with pytest.raises(NoGainError):
        offset_uv(2e-3, -0.05, 0.15)


def test_zero_gain_has_no_gain():
    with pytest.raises(NoGainError):
        offset_uv(2e-3, 0.1, 0.1)


def test_bad_outputs_raise():
    with pytest.raises(ValueError):
        offset_uv(np.nan, 0.15, -0.05)
    with pytest.raises(ValueError):
        offset_uv([], 0.15, -0.05)
