# =============================================================================
# test_model_fit.py  Known answers for the model fit
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

import synth

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
from fit import (FitError, bandwidth_hz, closed_loop, fit_admittance,  # noqa: E402
                 fit_ceiling, fit_cubic, fit_two_pole)

FREQ = synth.frequencies(1e5, 1e10, 50)


def two_pole_roots(f0_hz, q):
    omega0 = 2 * math.pi * f0_hz
    roots = np.roots([1 / omega0 ** 2, 1 / (omega0 * q), 1.0]) / (2 * math.pi)
    return sorted(roots, key=lambda root: root.imag)


# -----------------------------------------------------------------------------
# Two poles
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tz_ohm, f0_hz, q", [
    (25e3, 80e6, 0.77),
    (2.5e3, 220e6, 0.6),
    (25e3, 40e6, 1.2),
])
def test_two_pole_returns_its_poles(tz_ohm, f0_hz, q):
    response = synth.two_pole(FREQ, tz_ohm, f0_hz, q, amps_per_volt=1.0)
    result = fit_two_pole(FREQ, response, 1e6, 3 * f0_hz)
    assert result["tz"] == pytest.approx(tz_ohm, rel=1e-6)
    assert result["f0_hz"] == pytest.approx(f0_hz, rel=1e-6)
    assert result["q"] == pytest.approx(q, rel=1e-6)
    poles = sorted(result["poles_hz"], key=lambda root: root.imag)
    for pole, expected in zip(poles, two_pole_roots(f0_hz, q)):
        assert abs(pole - expected) < 1e-6 * f0_hz
    assert result["max_error"] < 1e-9


def test_two_real_poles():
    # 20 MHz and 200 MHz: w0 = sqrt(p1 p2), q = sqrt(p1 p2) / (p1 + p2)
    s = 2j * math.pi * FREQ
    response = 1e3 / ((1 + s / (2 * math.pi * 20e6)) * (1 + s / (2 * math.pi * 200e6)))
    result = fit_two_pole(FREQ, response, 1e6, 6e8)
    assert sorted(-result["poles_hz"].real) == pytest.approx([20e6, 200e6], rel=1e-6)
    assert np.all(result["poles_hz"].imag == 0)


def test_bandwidth_of_one_pole():
    response = synth.one_pole(FREQ, 25e3, 80e6)
    assert bandwidth_hz(FREQ, response) == pytest.approx(80e6, rel=0.005)


# -----------------------------------------------------------------------------
# Closed loop from blocks
# -----------------------------------------------------------------------------

def test_closed_loop_of_lumped_blocks():
    # A0 = 20 with a 40 MHz pole, 25 kOhm || 50 fF, 0.35 pF at IN
    s = 2j * math.pi * FREQ
    gain = -20 / (1 + s / (2 * math.pi * 40e6))
    feedback = 1 / 25e3 + s * 50e-15
    shunt = s * 0.35e-12
    loop = closed_loop(gain, shunt + feedback, -feedback, np.zeros_like(s))
    expected = 1 / (feedback + (shunt + feedback) * (1 + s / (2 * math.pi * 40e6)) / 20)
    assert np.allclose(loop, expected, rtol=1e-12)
    assert abs(loop[0]) == pytest.approx(25e3 * 20 / 21, rel=1e-3)


def test_anode_return_scales_the_loop():
    s = 2j * math.pi * FREQ
    gain = -20 / (1 + s / (2 * math.pi * 40e6))
    feedback = 1 / 25e3 + s * 50e-15
    plain = closed_loop(gain, feedback, -feedback, np.zeros_like(s))
    half = closed_loop(gain, feedback, -feedback, np.full_like(s, 0.5))
    assert np.allclose(half, 0.5 * plain)


def test_admittance_values():
    y = 1 / 26e3 + 2j * math.pi * FREQ * 48e-15
    result = fit_admittance(FREQ, y, 1e6, 3e8)
    assert 1 / result["g"] == pytest.approx(26e3, rel=1e-9)
    assert result["c"] == pytest.approx(48e-15, rel=1e-9)


# -----------------------------------------------------------------------------
# Polynomial
# -----------------------------------------------------------------------------

def test_known_cubic():
    current = np.linspace(0, 6e-6, 61)
    vout = 0.58 + 25e3 * current + 4e6 * current ** 2 - 3.9e11 * current ** 3
    result = fit_cubic(current, vout)
    assert result["v0"] == pytest.approx(0.58, abs=1e-9)
    assert result["tz"] == pytest.approx(25e3, rel=1e-6)
    assert result["a2"] == pytest.approx(4e6, rel=1e-6)
    assert result["a3"] == pytest.approx(-3.9e11, rel=1e-6)


def test_cubic_sign_of_curvature():
    current = np.linspace(0, 30e-6, 61)
    up = fit_cubic(current, 2.5e3 * current + 5e5 * current ** 2)
    down = fit_cubic(current, 2.5e3 * current - 5e5 * current ** 2)
    assert up["a2"] > 0 > down["a2"]


# -----------------------------------------------------------------------------
# Records the fit must refuse
# -----------------------------------------------------------------------------

def test_cubic_of_a_dark_record_fails():
    with pytest.raises(FitError, match="does not move"):
        fit_cubic(np.zeros(20), np.full(20, 0.58))


def test_cubic_with_falling_output_fails():
    current = np.linspace(0, 6e-6, 61)
    with pytest.raises(FitError, match="not positive"):
        fit_cubic(current, 0.58 - 25e3 * current)


def test_cubic_with_nan_fails():
    current = np.linspace(0, 6e-6, 61)
    vout = 0.58 + 25e3 * current
    vout[30] = np.nan
    with pytest.raises(FitError, match="non-finite"):
        fit_cubic(current, vout)


def test_two_pole_on_a_rising_response_fails():
    response = 1e3 * (1 + 2j * math.pi * FREQ / 50e6)
    with pytest.raises(FitError):
        fit_two_pole(FREQ, response, 1e6, 3e8)


def test_two_pole_on_three_poles_fails():
    s = 2j * math.pi * FREQ
    response = 1e3 / (1 + s / (2 * math.pi * 50e6)) ** 3
    with pytest.raises(FitError, match="misses"):
        fit_two_pole(FREQ, response, 1e6, 5e8)


def test_two_pole_band_outside_record_fails():
    response = synth.two_pole(FREQ, 25e3, 80e6, 0.77, amps_per_volt=1.0)
    with pytest.raises(FitError, match="fewer than"):
        fit_two_pole(FREQ, response, 2e10, 5e10)


def test_bandwidth_of_a_flat_response_fails():
    with pytest.raises(FitError, match="never falls"):
        bandwidth_hz(FREQ, np.full(FREQ.size, 25e3 + 0j))


# -----------------------------------------------------------------------------
# Ceiling
# -----------------------------------------------------------------------------

LINE = {"v0": 0.58, "tz": 25e3, "a2": 0.0, "a3": 0.0}


def test_ceiling_and_knee_of_a_soft_clip():
    current = np.linspace(0, 40e-6, 401)
    line = 0.58 + 25e3 * current
    vout = line - 0.06 * np.logaddexp(0.0, (line - 1.13) / 0.06)
    result = fit_ceiling(current, vout, LINE)
    assert result["top"] == pytest.approx(1.13, abs=1e-6)
    assert result["knee"] == pytest.approx(0.06, rel=1e-4)


def test_ceiling_of_a_sweep_that_ends_early_fails():
    current = np.linspace(0, 20e-6, 201)
    vout = np.minimum(0.58 + 25e3 * current, 1.13)
    with pytest.raises(FitError, match="still moves"):
        fit_ceiling(current, vout, LINE)
