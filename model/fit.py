# =============================================================================
# fit.py  Model parameters from the block benches
# =============================================================================
"""Fits that turn block responses into the parameters of the front-end model.

Every fit refuses a record that it cannot describe and raises FitError, so a
broken bench never turns into a zero or a default parameter.
"""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    """A response that the fit cannot describe."""


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def _vectors(name, *arrays, complex_ok=False, points=8):
    result = []
    for array in arrays:
        array = np.asarray(array)
        if not complex_ok and np.iscomplexobj(array):
            raise FitError("%s: expected a real vector" % name)
        if array.ndim != 1 or array.size < points:
            raise FitError("%s: need at least %d points, got %d"
                           % (name, points, array.size))
        if not np.all(np.isfinite(array)):
            raise FitError("%s: vector holds a non-finite value" % name)
        result.append(array)
    if len({array.size for array in result}) != 1:
        raise FitError("%s: vectors differ in length" % name)
    return result


def _band(name, freq, low, high, points=8):
    freq = np.asarray(freq, dtype=float)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError("%s: frequencies must be positive and increasing" % name)
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < points:
        raise FitError("%s: fewer than %d points between %g Hz and %g Hz"
                       % (name, points, low, high))
    return inside


# -----------------------------------------------------------------------------
# DC transfer
# -----------------------------------------------------------------------------

def fit_cubic(current, vout):
    """Fit vout = v0 + tz i + a2 i^2 + a3 i^3; return v0, tz, a2, a3 and the rms error."""
    current, vout = _vectors("cubic", current, vout)
    span = float(np.max(current) - np.min(current))
    if not span > 0:
        raise FitError("cubic: the current does not move")
    scale = float(np.max(np.abs(current)))
    x = current / scale
    basis = np.vstack([x ** k for k in range(4)]).T
    coefficients, _, rank, _ = np.linalg.lstsq(basis, vout, rcond=None)
    if rank < 4:
        raise FitError("cubic: the sweep holds fewer than four distinct currents")
    residual = vout - basis @ coefficients
    v0, c1, c2, c3 = coefficients
    tz = c1 / scale
    if not tz > 0:
        raise FitError("cubic: transimpedance %g ohm is not positive" % tz)
    return {
        "v0": float(v0),
        "tz": float(tz),
        "a2": float(c2 / scale ** 2),
        "a3": float(c3 / scale ** 3),
        "rms_error": float(np.sqrt(np.mean(residual ** 2))),
    }


def softplus(x):
    """ln(1 + exp(x)) without overflow."""
    return np.logaddexp(0.0, x)


def fit_ceiling(current, vout, cubic, share=0.1, flatness=0.05):
    """Ceiling and knee of OUT: vout = p - knee ln(1 + exp((p - top) / knee)).

    p is the cubic fitted within full scale. The sweep must end where OUT
    has stopped, with a slope under flatness times tz over its last share,
    so a sweep that ends before OUT saturates is refused.
    """
    current, vout = _vectors("ceiling", current, vout)
    tz = cubic["tz"]
    tail = current >= current[-1] - share * (current[-1] - current[0])
    if np.count_nonzero(tail) < 3:
        raise FitError("ceiling: fewer than 3 points in the last %g of the sweep" % share)
    slope = np.polyfit(current[tail], vout[tail], 1)[0]
    if not abs(slope) < flatness * tz:
        raise FitError("ceiling: OUT still moves at %.3g ohm at the end of the sweep "
                       "(more than %g of %.3g ohm)" % (slope, flatness, tz))

    poly = cubic["v0"] + tz * current + cubic["a2"] * current ** 2 + cubic["a3"] * current ** 3

    def residual(values):
        top, knee = values
        return poly - knee * softplus((poly - top) / knee) - vout

    start = [float(vout[-1]), 0.02]
    result = least_squares(residual, start, bounds=([vout[-1] - 0.2, 1e-4], [vout[-1] + 0.2, 0.5]))
    if not result.success:
        raise FitError("ceiling: the knee fit did not converge (%s)" % result.message)
    top, knee = result.x
    return {"top": float(top), "knee": float(knee),
            "rms_error": float(np.sqrt(np.mean(result.fun ** 2)))}


# -----------------------------------------------------------------------------
# Admittance and amplifier
# -----------------------------------------------------------------------------

def fit_admittance(freq, admittance, low, high):
    """Fit y = g + j w c over a band; return g and c."""
    freq, admittance = _vectors("admittance", freq, admittance, complex_ok=True)
    inside = _band("admittance", freq, low, high)
    omega = 2 * math.pi * freq[inside]
    y = admittance[inside]
    g = float(np.mean(y.real))
    c = float(np.sum(omega * y.imag) / np.sum(omega ** 2))
    if not c > 0:
        raise FitError("admittance: capacitance %g F is not positive" % c)
    return {"g": g, "c": c}


def fit_one_pole(freq, gain, low, high):
    """Fit h = (b0 + b1 s) / (1 + s / wp) over a band.

    Returns a0 (the DC gain, positive for an inverting stage), the pole and
    the zero in Hz.
    """
    freq, gain = _vectors("amplifier", freq, gain, complex_ok=True)
    inside = _band("amplifier", freq, low, high)
    scale = 2 * math.pi * high
    s = 2j * math.pi * freq[inside] / scale
    h = gain[inside]

    # h (1 + s tau) = b0 + b1 s, linear in b0, b1 and tau, weighted by 1/|h|
    weight = 1.0 / np.abs(h)
    columns = np.vstack([np.ones_like(s), s, -h * s]).T * weight[:, None]
    target = h * weight
    system = np.vstack([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    (b0, b1, tau), _, rank, _ = np.linalg.lstsq(system, rhs, rcond=None)
    if rank < 3 or not tau > 0:
        raise FitError("amplifier: no stable pole fits the response")
    if not -b0 > 1:
        raise FitError("amplifier: DC gain %g is not an inverting gain above 1" % -b0)
    zero_hz = float(-b0 / b1 * scale / (2 * math.pi)) if b1 != 0 else math.inf
    return {"a0": float(-b0), "pole_hz": float(scale / tau / (2 * math.pi)),
            "zero_hz": zero_hz}


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

def closed_loop(gain, input_admittance, reverse_admittance, anode_return):
    """Transimpedance of the loop from the block responses.

    gain is OUT over IN with IN driven, input_admittance the current into IN
    per volt with OUT held, reverse_admittance the current into IN per volt
    at OUT with IN held, and anode_return the share of an anode current that
    reaches IN with both held. The photocurrent leaves IN and enters the
    anode, so Z = -H (1 - a) / (Y11 + Y12 H).
    """
    gain = np.asarray(gain)
    loop = input_admittance + reverse_admittance * gain
    if np.any(gain == 0) or np.any(loop == 0):
        raise FitError("closed loop: a block response is zero at some frequency")
    return -gain * (1 - anode_return) / loop


def bandwidth_hz(freq, response):
    """-3 dB frequency of a response, relative to its first point."""
    freq, response = _vectors("bandwidth", freq, response, complex_ok=True)
    magnitude = np.abs(response) / abs(response[0])
    below = np.nonzero(magnitude < math.sqrt(0.5))[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("bandwidth: the response never falls 3 dB after its first point")
    k = int(below[0])
    db = 20 * np.log10(magnitude[k - 1:k + 1])
    logf = np.log10(freq[k - 1:k + 1])
    return float(10 ** np.interp(-10 * math.log10(2), db[::-1], logf[::-1]))


def fit_two_pole(freq, response, low, high, tolerance=0.05):
    """Fit |z| of tz / (1 + s / (w0 q) + s^2 / w0^2) over a band.

    1 / |z|^2 is a polynomial in w^2, so the fit is linear, weighted for a
    relative error. The magnitude is fitted because the bandwidth is a
    magnitude figure and the excess phase of the loop has no place in two
    poles. Returns tz, f0_hz, q, the two poles in Hz (complex for q above
    0.5) and the largest relative error of |z| over the band.
    """
    freq, response = _vectors("two-pole", freq, response, complex_ok=True)
    inside = _band("two-pole", freq, low, high)
    magnitude = np.abs(response[inside])
    if np.any(magnitude == 0):
        raise FitError("two-pole: the response is zero at some frequency")

    scale = 2 * math.pi * high
    omega = 2 * math.pi * freq[inside] / scale
    inverse = 1 / magnitude ** 2
    basis = np.vstack([np.ones_like(omega), omega ** 2, omega ** 4]).T / inverse[:, None]
    (c0, c1, c2), _, rank, _ = np.linalg.lstsq(basis, np.ones_like(omega), rcond=None)
    if rank < 3 or not (c0 > 0 and c2 > 0):
        raise FitError("two-pole: no pair of poles fits the magnitude "
                       "(c0 %g, c1 %g, c2 %g)" % (c0, c1, c2))

    # 1/|z|^2 = (1 + (1/q^2 - 2) x^2 + x^4) / tz^2 with x = w / w0
    omega0 = (c0 / c2) ** 0.25
    damping = c1 / c0 * omega0 ** 2 + 2
    if not damping > 0:
        raise FitError("two-pole: the fitted poles are not damped (1/q^2 = %g)" % damping)
    q = 1 / math.sqrt(damping)
    tz = 1 / math.sqrt(c0)
    x = omega / omega0
    model = tz / np.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)
    error = float(np.max(np.abs(model / magnitude - 1)))
    if error > tolerance:
        raise FitError("two-pole: the fit misses |z| by %.1f %% (tolerance %.1f %%)"
                       % (100 * error, 100 * tolerance))
    f0 = omega0 * scale / (2 * math.pi)
    poles = np.roots([1 / omega0 ** 2, 1 / (omega0 * q), 1.0]) * scale / (2 * math.pi)
    return {"tz": tz, "f0_hz": f0, "q": q, "poles_hz": poles, "max_error": error}
