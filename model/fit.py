# ---------------------------------------------------------------------
# fit.py  parameter fits of the behavioural model
# ---------------------------------------------------------------------
"""Linear least-squares fits of block sweeps.

Every fit refuses an input that is too short, not finite or unequal in
length, and a result that has no physical meaning (a negative
transconductance, a current that does not rise with the gate drive),
so a garbled sweep can never become a model parameter.
"""

import numpy as np

from measure import MeasureError


def _vectors(x, y, least, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: sweep and response differ in shape "
                           f"({x.shape} against {y.shape})")
    if x.size < least:
        raise MeasureError(f"{what}: {x.size} points, at least {least} "
                           "are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: sweep holds non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: sweep does not rise strictly")
    return x, y


# ---------------------------------------------------------------------
# transconductor
# ---------------------------------------------------------------------

def odd_polynomial(v, current):
    """(gm, c3, c5) of current = gm (v + c3 v^3 + c5 v^5) + offset.

    The sweep must be centred on zero, so that even-order terms, which
    the differential cell does not have, leave the odd fit alone.
    """
    v, current = _vectors(v, current, 11, "odd polynomial")
    if abs(v[0] + v[-1]) > 1e-6 * (v[-1] - v[0]):
        raise MeasureError(f"odd polynomial: sweep {v[0]:g} to {v[-1]:g} "
                           "is not centred on zero")
    basis = np.column_stack([np.ones_like(v), v, v ** 3, v ** 5])
    coefficients = np.linalg.lstsq(basis, current, rcond=None)[0]
    gm = coefficients[1]
    if gm <= 0:
        raise MeasureError(f"odd polynomial: slope {gm:g} at zero is not "
                           "positive")
    return gm, coefficients[2] / gm, coefficients[3] / gm


def polynomial_deviation(c3, c5, v):
    """Deviation of the odd polynomial from its zero-input line at v."""
    return c3 * v ** 2 + c5 * v ** 4


def alpha_power(vsg, current):
    """(n, vt) of current = K (vsg - vt)^n.

    I / (dI/dvsg) = (vsg - vt) / n is a straight line in vsg, so n and
    vt follow from a linear fit without a guess of either.
    """
    vsg, current = _vectors(vsg, current, 5, "alpha-power law")
    if np.any(current <= 0):
        raise MeasureError("alpha-power law: drain current is not positive "
                           "over the whole sweep")
    slope = np.gradient(current, vsg)
    if np.any(slope <= 0):
        raise MeasureError("alpha-power law: drain current does not rise "
                           "with the gate drive")
    ratio = current / slope
    line, intercept = np.polyfit(vsg, ratio, 1)
    if line <= 0:
        raise MeasureError(f"alpha-power law: fitted 1/n = {line:g} is not "
                           "positive")
    n = 1 / line
    return n, -intercept * n


def law_deviation(n, x):
    """Large-signal deviation (n - 1)(n - 2) x^2 / 6 of the alpha-power law."""
    return (n - 1) * (n - 2) * x ** 2 / 6


# ---------------------------------------------------------------------
# follower and small-signal terms
# ---------------------------------------------------------------------

def power_series(x, y, degree):
    """Coefficients a0 .. a_degree of y = sum a_k x^k."""
    x, y = _vectors(x, y, 2 * (degree + 1), "power series")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = _vectors(x, y, 3, "slope")
    return float(np.polyfit(x, y, 1)[0])


def single_pole(freq, response, low=0.2, high=45.0):
    """Pole frequency of a response that lags as 1 / (1 + j f / fp).

    tan(-phase) = f / fp is fitted through the origin over the points
    whose lag lies between low and high degrees.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("single pole: frequency and response differ in "
                           "shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("single pole: response holds non-finite values")
    lag = -np.degrees(np.angle(response))
    keep = (lag >= low) & (lag <= high)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"single pole: fewer than 3 points lag between "
                           f"{low:g} and {high:g} degrees")
    f, t = freq[keep], np.tan(np.radians(lag[keep]))
    inverse = np.dot(f, t) / np.dot(f, f)
    if inverse <= 0:
        raise MeasureError("single pole: the response leads")
    return 1 / inverse


def capacitance(freq, admittance):
    """Mean Im(Y) / (2 pi f) of a capacitive admittance."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 1:
        raise MeasureError("capacitance: frequency and admittance differ in "
                           "shape")
    if not (np.all(np.isfinite(admittance)) and np.all(freq > 0)):
        raise MeasureError("capacitance: admittance holds non-finite values")
    value = float(np.mean(admittance.imag / (2 * np.pi * freq)))
    if value < 0:
        raise MeasureError(f"capacitance: {value:g} F is negative")
    return value


def error_db(first, second):
    """Absolute difference of two figures in dB."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise MeasureError("THD error: a figure is not finite")
    return abs(first - second)
