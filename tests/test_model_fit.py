# ---------------------------------------------------------------------
# test_model_fit.py  known answers for the behavioural model's fit
# ---------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from model import fit  # noqa: E402

SWEEP = np.linspace(-0.5, 0.5, 201)


# ---------------------------------------------------------------------
# odd polynomial of the transconductor
# ---------------------------------------------------------------------

@pytest.mark.parametrize("gm, c3, c5", [(16.2e-6, -0.0118, -2.1e-4),
                                        (25.1e-6, 0.02, -0.0079)])
def test_odd_polynomial_recovers_coefficients(gm, c3, c5):
    # offset and an even term are left out of the odd fit
    current = gm * (SWEEP + c3 * SWEEP ** 3 + c5 * SWEEP ** 5) \
        + 3e-8 + 1e-7 * SWEEP ** 2
    found = fit.odd_polynomial(SWEEP, current)
    assert found[0] == pytest.approx(gm, rel=1e-9)
    assert found[1] == pytest.approx(c3, rel=1e-6)
    assert found[2] == pytest.approx(c5, rel=1e-5)


def test_polynomial_deviation_at_the_sweep_end():
    # -0.0118 * 0.16 - 2.1e-4 * 0.0256
    assert fit.polynomial_deviation(-0.0118, -2.1e-4, 0.4) == \
        pytest.approx(-1.893376e-3, rel=1e-9)


def test_odd_polynomial_refuses_bad_sweeps():
    current = 16e-6 * SWEEP
    with pytest.raises(MeasureError, match="not centred"):
        fit.odd_polynomial(SWEEP + 0.1, current)
    with pytest.raises(MeasureError, match="not positive"):
        fit.odd_polynomial(SWEEP, -current)
    with pytest.raises(MeasureError, match="at least"):
        fit.odd_polynomial(SWEEP[:5], current[:5])
    garbled = current.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        fit.odd_polynomial(SWEEP, garbled)
    with pytest.raises(MeasureError, match="differ in shape"):
        fit.odd_polynomial(SWEEP, current[:-1])
    with pytest.raises(MeasureError, match="rise strictly"):
        fit.odd_polynomial(SWEEP[::-1], current)


# ---------------------------------------------------------------------
# alpha-power law of the input device
# ---------------------------------------------------------------------

@pytest.mark.parametrize("n, vt", [(1.6, 0.95), (1.9, 1.1), (1.2, 0.8)])
def test_alpha_power_recovers_exponent_and_threshold(n, vt):
    vsg = np.linspace(1.9, 2.3, 161)
    current = 4e-6 * (vsg - vt) ** n
    found_n, found_vt = fit.alpha_power(vsg, current)
    assert found_n == pytest.approx(n, rel=2e-3)
    assert found_vt == pytest.approx(vt, abs=2e-3)


def test_alpha_power_refuses_bad_sweeps():
    vsg = np.linspace(1.9, 2.3, 41)
    current = 4e-6 * (vsg - 0.9) ** 1.8
    with pytest.raises(MeasureError, match="does not rise"):
        fit.alpha_power(vsg, current[::-1])
    with pytest.raises(MeasureError, match="not positive"):
        fit.alpha_power(vsg, current - 1e-5)
    with pytest.raises(MeasureError, match="at least"):
        fit.alpha_power(vsg[:3], current[:3])


@pytest.mark.parametrize("n, x, expected", [(1.0, 0.3, 0.0), (2.0, 0.3, 0.0),
                                            (1.5, 0.3, -3.75e-3),
                                            (3.0, 0.2, 1.3333333e-2)])
def test_law_deviation(n, x, expected):
    assert fit.law_deviation(n, x) == pytest.approx(expected, abs=1e-9)


# ---------------------------------------------------------------------
# follower and small-signal terms
# ---------------------------------------------------------------------

def test_power_series_of_the_follower():
    u = np.linspace(-0.25, 0.25, 101)
    out = -0.36 + 0.86 * u + 0.0076 * u ** 2 - 0.002 * u ** 3
    found = fit.power_series(u, out, 3)
    assert found == pytest.approx([-0.36, 0.86, 0.0076, -0.002], rel=1e-6)


def test_slope_sign():
    x = np.linspace(-2e-6, 2e-6, 9)
    assert fit.slope(x, 1.5 + 5.9e3 * x) == pytest.approx(5.9e3, rel=1e-9)
    assert fit.slope(x, 1.5 - 5.9e3 * x) == pytest.approx(-5.9e3, rel=1e-9)


@pytest.mark.parametrize("pole", [6.0e6, 2.5e6])
def test_single_pole(pole):
    freq = np.logspace(4, 7, 61)
    response = 16e-6 / (1 + 1j * freq / pole)
    assert fit.single_pole(freq, response) == pytest.approx(pole, rel=1e-6)


def test_single_pole_refuses_a_lead_or_no_lag():
    freq = np.logspace(4, 7, 61)
    with pytest.raises(MeasureError, match="fewer than 3"):
        fit.single_pole(freq, 1 + 1j * freq / 6e6)
    with pytest.raises(MeasureError, match="fewer than 3"):
        fit.single_pole(freq, np.ones_like(freq))
    with pytest.raises(MeasureError, match="non-finite"):
        fit.single_pole(freq, np.full(freq.shape, np.nan + 0j))


def test_capacitance():
    freq = np.logspace(5, 6, 11)
    admittance = 1e-7 + 2j * np.pi * freq * 120e-15
    assert fit.capacitance(freq, admittance) == pytest.approx(120e-15,
                                                              rel=1e-9)
    with pytest.raises(MeasureError, match="negative"):
        fit.capacitance(freq, np.conj(admittance))


@pytest.mark.parametrize("first, second", [(-65.4, -65.2), (-65.2, -65.4)])
def test_error_db_either_order(first, second):
    assert fit.error_db(first, second) == pytest.approx(0.2, abs=1e-9)


def test_error_db_refuses_a_missing_figure():
    with pytest.raises(MeasureError):
        fit.error_db(float("nan"), -65.0)
