# ----------------------------------------------------------------------------
# test_fit.py   model parameter fits on curves with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cinchbias import fit
from cinchbias.measure import MeasureError


def regulated(v, nominal=100e-6, conductance=0.02, knee=0.03, hold=0.6):
    return nominal * (1 + conductance * (v - hold)) * (1 - np.exp(-v / knee))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_nominal_is_ten_master_branches():
    assert fit.nominal(10e-6) == pytest.approx(100e-6, rel=1e-12)
    assert fit.nominal(2e-6) == pytest.approx(20e-6, rel=1e-12)


def test_supply_coefficient_known_slope():
    vdd = np.linspace(1.08, 1.32, 25)
    for slope in (0.05, -0.05):
        current = 10e-6 * (1 + slope * (vdd - 1.2))
        assert fit.supply_coefficient(vdd, current, 1.2) == pytest.approx(slope, rel=1e-6)


def test_supply_coefficient_at_another_nominal():
    vdd = np.linspace(1.08, 1.32, 25)
    current = 2e-6 + 1e-7 * (vdd - 1.08)
    expected = 1e-7 / (2e-6 + 1e-7 * 0.24)
    assert fit.supply_coefficient(vdd, current, 1.32) == pytest.approx(expected, rel=1e-6)


def test_output_conductance_known_slope():
    v = np.linspace(0.0, 1.2, 241)
    for conductance in (0.02, -0.01):
        current = regulated(v, conductance=conductance)
        assert fit.output_conductance(v, current, 0.6, 1.2) == pytest.approx(conductance, rel=1e-3)


def test_knee_known_answer():
    v = np.linspace(0.0, 1.2, 2401)
    for knee in (0.02, 0.04):
        current = regulated(v, knee=knee)
        assert fit.knee(v, current, 0.6, 0.02) == pytest.approx(knee, rel=2e-3)


def test_error_takes_the_worst_output_in_both_orders():
    circuit = [100e-6, 100e-6]
    assert fit.error_pct([101e-6, 98e-6], circuit) == pytest.approx(2.0, rel=1e-9)
    assert fit.error_pct([98e-6, 101e-6], circuit) == pytest.approx(2.0, rel=1e-9)
    assert fit.error_pct([50e-6], [100e-6]) == pytest.approx(50.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan, math.inf])
def test_nominal_refuses_a_bad_master_current(value):
    with pytest.raises(MeasureError, match="master current"):
        fit.nominal(value)


def test_supply_sweep_must_cover_the_nominal():
    vdd = np.linspace(1.08, 1.2, 5)
    with pytest.raises(MeasureError, match="does not cover"):
        fit.supply_coefficient(vdd, np.ones(5), 1.32)


def test_knee_needs_a_falling_edge():
    v = np.linspace(0.0, 1.2, 121)
    with pytest.raises(MeasureError, match="never falls"):
        fit.knee(v, np.full(121, 1e-4), 0.6, 0.0)
    with pytest.raises(MeasureError, match="does not cover"):
        fit.knee(v[30:], np.full(91, 1e-4), 0.6, 0.0)


def test_garbled_curve_is_refused():
    with pytest.raises(MeasureError, match="shape"):
        fit.output_conductance([0.0, 0.6, 1.2], [1e-4, 1e-4], 0.6, 1.2)
    with pytest.raises(MeasureError, match="shape"):
        fit.error_pct([1e-4], [1e-4, 1e-4])
