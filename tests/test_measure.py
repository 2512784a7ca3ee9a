# ----------------------------------------------------------------------------
# test_measure.py   known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

# The tables under cases/table are written by cases/make_cases.py.

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cinchbias import measure                       # noqa: E402
from cinchbias.measure import MeasureError          # noqa: E402

TABLES = ROOT / "tests" / "cases" / "table"
approx = pytest.approx


# ----------------------------------------------------------------------------
# read_table and column
# ----------------------------------------------------------------------------

def test_read_table_good():
    table = measure.read_table(TABLES / "good.dat")
    assert list(table) == ["time", "v(a)", "sink0"]
    assert table["time"] == approx([0.0, 1e-12])
    assert table["v(a)"] == approx([0.0, -1e-3])
    assert np.isnan(table["sink0"][0])
    assert table["sink0"][1] == approx(1.998002e-6)


@pytest.mark.parametrize("name, where, words", [
    ("missing.dat",   "missing.dat:",    "no such file"),
    ("empty.dat",     "empty.dat:",      "empty"),
    ("header.dat",    "header.dat:",     "no data"),
    ("duplicate.dat", "duplicate.dat:1", "'v(a)' appears more than once"),
    ("numbers.dat",   "numbers.dat:1",   "header expected"),
    ("short.dat",     "short.dat:3",     "1 fields, the header names 2"),
    ("long.dat",      "long.dat:3",      "3 fields, the header names 2"),
    ("garbled.dat",   "garbled.dat:3",   "'2.0000e+00x' is not a number"),
])
def test_read_table_errors(name, where, words):
    with pytest.raises(MeasureError) as caught:
        measure.read_table(TABLES / name)
    assert where in str(caught.value)
    assert words in str(caught.value)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


def test_column():
    path = TABLES / "good.dat"
    table = measure.read_table(path)
    assert measure.column(table, "v(a)", path) is table["v(a)"]
    with pytest.raises(MeasureError, match=r"good\.dat: no column 'vdd'"):
        measure.column(table, "vdd", path)


# ----------------------------------------------------------------------------
# Time windows
# ----------------------------------------------------------------------------

def test_window_mean_weights_by_time():
    # y = t on uneven steps: time mean 0.5, sample mean 0.32
    t = np.array([0.0, 0.1, 0.2, 0.3, 1.0])
    assert measure.window_mean(t, t, 0.0, 1.0) == approx(0.5)


def test_window_mean_uses_window_only():
    t = np.arange(11.0)
    y = np.where(t >= 4, 2.0 + 0.1 * (t - 7), -5.0)
    assert measure.window_mean(t, y, 5.0, 9.0) == approx(2.0)
    assert measure.window_mean(t, y, 8.0, 10.0) == approx(2.2)


@pytest.mark.parametrize("t0, t1, words", [
    (-1.0, 5.0, "does not cover"),
    (5.0, 11.0, "does not cover"),
    (5.0, 5.5, "fewer than 2 points"),
    (6.0, 5.0, "empty"),
])
def test_window_errors(t0, t1, words):
    t = np.arange(11.0)
    with pytest.raises(MeasureError, match=words):
        measure.window_mean(t, t, t0, t1)
    with pytest.raises(MeasureError, match=words):
        measure.peak_to_peak(t, t, t0, t1)


def test_peak_to_peak_unequal_parts():
    # +3 high, -1 low about 10 inside the window, larger swing before it
    t = np.arange(21.0)
    y = np.where(t >= 10, 10.0 + np.array([3, -1, -1, -1] * 6)[:21], 100.0 * (-1) ** t)
    assert measure.peak_to_peak(t, y, 10.0, 20.0) == approx(4.0)


def test_ripple_pct():
    t = np.arange(21.0)
    y = np.where(t >= 10, 20.0 + np.array([3, -1, -1, -1] * 6)[:21] * 0.1, 0.0)
    assert measure.ripple_pct(t, y, 12.0, 20.0) == approx(2.0)
    with pytest.raises(MeasureError, match="zero mean"):
        measure.ripple_pct(t, np.zeros(21), 10.0, 20.0)


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

# overshoot, through the band on the way up, out again, settles at 0.5
SETTLE_T = np.arange(21) * 0.5
SETTLE_Y = np.array([0.0, 0.2, 0.498, 0.55, 0.52, 0.508, 0.503, 0.501] + [0.5] * 13)


def test_settle_time_from_start():
    # leaves the upper band edge 0.505 at 2.8, counted from 1.0
    assert measure.settle_time(SETTLE_T, SETTLE_Y, 1.0) == approx(1.8)
    assert measure.settle_time(SETTLE_T, SETTLE_Y, 0.0) == approx(2.8)


def test_settle_time_band_and_final():
    # band 5 %: leaves 0.525 at 1.5 + 0.5 * 25 / 30
    assert measure.settle_time(SETTLE_T, SETTLE_Y, 1.0, band=0.05) == approx(0.5 + 0.5 * 25 / 30)
    # final 0.501 given: leaves 0.50601 between 2.5 and 3.0
    expected = 2.5 + 0.5 * (0.508 - 0.50601) / (0.508 - 0.503)
    assert measure.settle_time(SETTLE_T, SETTLE_Y, 0.0, final=0.501) == approx(expected)


def test_settle_time_from_below():
    # rises into the lower edge 0.99 at 2.8
    t = np.arange(8.0)
    y = np.array([0.0, 0.9, 0.97, 0.995, 1.0, 1.0, 1.0, 1.0])
    assert measure.settle_time(t, y, 0.0) == approx(2.8)


def test_settle_time_start_between_samples():
    t = np.arange(8.0)
    y = np.array([0.0, 0.9, 0.97, 0.995, 1.0, 1.0, 1.0, 1.0])
    assert measure.settle_time(t, y, 2.5) == approx(0.3)


def test_settle_time_floored_at_zero():
    assert measure.settle_time(SETTLE_T, SETTLE_Y, 4.0) == 0.0
    assert measure.settle_time(SETTLE_T, SETTLE_Y, 2.9) == 0.0


def test_settle_time_never_in_band():
    t = np.arange(11.0)
    assert measure.settle_time(t, t, 2.0, final=100.0) == approx(8.0)


def test_settle_time_start_outside():
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settle_time(SETTLE_T, SETTLE_Y, 11.0)


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def test_value_at():
    x = np.array([0.0, 1.0, 2.0])
    y = np.array([10.0, 20.0, 40.0])
    assert measure.value_at(x, y, 1.5) == approx(30.0)
    assert measure.value_at(x[::-1], y[::-1], 0.25) == approx(12.5)
    with pytest.raises(MeasureError, match="does not cover 2.5"):
        measure.value_at(x, y, 2.5)
    with pytest.raises(MeasureError, match="does not cover -0.1"):
        measure.value_at(x, y, -0.1)


@pytest.mark.parametrize("currents, worst", [
    ([0.97, 1.01, 1.0], 3.0),
    ([1.0, 1.01, 0.97], 3.0),
    ([1.04, 0.99, 1.0], 4.0),
    ([1.0, 0.99, 1.04], 4.0),
])
def test_deviation_pct_worst_in_either_order(currents, worst):
    assert measure.deviation_pct(currents, 1.0) == approx(worst)


def test_deviation_pct_scale():
    # 2.1 against 2.0 is 5 %, not 1 - 2.0 / 2.1
    assert measure.deviation_pct([2.1], 2.0) == approx(5.0)
    assert measure.deviation_pct(1.9, 2.0) == approx(5.0)
    with pytest.raises(MeasureError, match="zero reference"):
        measure.deviation_pct([1.0], 0.0)


def compliance_sweep(low_slope, high_slope):
    # i = 1 + slope * (v - 0.6), collapsed outside 0.3 to 1.0
    v = np.linspace(0.0, 1.2, 25)
    slope = np.where(v < 0.6, low_slope, high_slope)
    i = 1 + slope * (v - 0.6)
    i[(v < 0.3) | (v > 1.0)] = 0.1
    return v, i


def test_compliance_pct_worst_at_either_end():
    # worst at 0.4 (2 %), then at 0.9 (3 %)
    v, i = compliance_sweep(0.1, 0.01)
    assert measure.compliance_pct(v, i, 0.6, 0.4, 0.9) == approx(2.0)
    v, i = compliance_sweep(0.01, 0.1)
    assert measure.compliance_pct(v, i, 0.6, 0.4, 0.9) == approx(3.0)
    assert measure.compliance_pct(v[::-1], i[::-1], 0.6, 0.4, 0.9) == approx(3.0)


def test_compliance_pct_interpolates_ends_and_reference():
    # span ends and reference off the 50 mV grid
    v, i = compliance_sweep(0.1, 0.1)
    assert measure.compliance_pct(v, i, 0.625, 0.42, 0.87) == \
        approx(100 * abs((1 + 0.1 * 0.27) / (1 + 0.1 * 0.025) - 1))


@pytest.mark.parametrize("v_ref, v_lo, v_hi", [
    (0.6, -0.1, 1.0),
    (0.6, 0.4, 1.3),
    (1.5, 0.4, 1.0),
])
def test_compliance_pct_coverage(v_ref, v_lo, v_hi):
    v, i = compliance_sweep(0.1, 0.1)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.compliance_pct(v, i, v_ref, v_lo, v_hi)


def test_line_pct():
    # -2.4 % at 1.08 V, +0.6 % at 1.32 V, normalised at 1.2 V
    vdd = np.linspace(1.08, 1.32, 13)
    i = 20e-6 * (1 + np.where(vdd < 1.2, 0.2, 0.05) * (vdd - 1.2))
    assert measure.line_pct(vdd, i) == approx(3.0)
    assert measure.line_pct(vdd[::-1], -i[::-1]) == approx(3.0)
    with pytest.raises(MeasureError, match="does not cover 1.4"):
        measure.line_pct(vdd, i, vdd_nominal=1.4)


# ----------------------------------------------------------------------------
# Groups and supply
# ----------------------------------------------------------------------------

def test_group_deviation_pct_signed():
    assert measure.group_deviation_pct([1.0, 2.0, 3.0]) == approx([-50.0, 0.0, 50.0])
    assert measure.group_deviation_pct([3.0, 2.0, 1.0]) == approx([50.0, 0.0, -50.0])


def test_quiescent_uw():
    # 50 uA left after 80 uA of sources, at 1.2 V
    sources = [np.full(3, 20e-6)] * 4
    assert measure.quiescent_uw(np.full(3, 1.2), np.full(3, 130e-6), sources) == approx(60.0)

    # sample mean of 90 and 156 uW
    assert measure.quiescent_uw([1.0, 1.2], [100e-6, 150e-6], [[10e-6, 20e-6]]) == approx(123.0)


def test_quiescent_uw_time_weighted():
    # 90 uW for 3 s of 4, 156 uW for 1 s, steps held
    t = [0.0, 3.0, 3.0, 4.0]
    vdd = [1.0, 1.0, 1.2, 1.2]
    supply = [100e-6, 100e-6, 150e-6, 150e-6]
    sources = [[10e-6, 10e-6, 20e-6, 20e-6]]
    assert measure.quiescent_uw(vdd, supply, sources, t=t) == approx(106.5)


# ----------------------------------------------------------------------------
# step overshoot
# ----------------------------------------------------------------------------

def second_order(t, t_step, initial, change, zeta, omega):
    tau = np.clip(t - t_step, 0, None)
    root = np.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * omega * tau) / root
    response = 1 - envelope * np.sin(omega * root * tau + np.arccos(zeta))
    return initial + change * np.where(t > t_step, response, 0.0)


@pytest.mark.parametrize("change", [0.02, -0.02])
def test_overshoot_of_known_second_order(change):
    # zeta 0.4 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 25.4%
    t = np.linspace(0, 10e-6, 20001)
    y = second_order(t, 2e-6, 0.3, change, 0.4, 2 * np.pi * 2e6)
    assert measure.overshoot_pct(t, y, 2e-6) == pytest.approx(25.38, abs=0.1)


def test_overshoot_of_damped_step_is_zero():
    t = np.linspace(0, 10e-6, 2001)
    y = 0.3 + 0.02 * np.where(t > 2e-6, 1 - np.exp(-(t - 2e-6) / 0.2e-6), 0.0)
    assert measure.overshoot_pct(t, y, 2e-6) == 0.0


@pytest.mark.parametrize("kick", [0.004, -0.004])
def test_rebound_of_kicked_second_order(kick):
    # a kick that rings down as zeta 0.4 swings back past the final value by
    # sqrt(1 - zeta^2) exp(-zeta (pi - atan(zeta / sqrt(1 - zeta^2))) / sqrt(1 - zeta^2)), 27.8%
    t = np.linspace(0, 10e-6, 20001)
    tau = np.clip(t - 2e-6, 0, None)
    zeta, omega = 0.4, 2 * np.pi * 2e6
    root = np.sqrt(1 - zeta ** 2)
    ring = kick * np.exp(-zeta * omega * tau) * np.cos(omega * root * tau)
    y = 0.4 + 0.001 + np.where(t > 2e-6, ring, -0.001)
    assert measure.rebound_pct(t, y, 2e-6) == pytest.approx(27.85, abs=0.1)


def test_rebound_of_decaying_kick_is_zero():
    t = np.linspace(0, 10e-6, 2001)
    y = 0.4 + np.where(t > 2e-6, 0.003 * np.exp(-(t - 2e-6) / 0.2e-6) - 0.0005, 0.0)
    assert measure.rebound_pct(t, y, 2e-6) == 0.0


def test_rebound_needs_a_record_after_the_step():
    t = np.linspace(0, 2e-6, 101)
    with pytest.raises(measure.MeasureError, match="fewer than 2 points"):
        measure.rebound_pct(t, np.full_like(t, 0.3), 2e-6)


def test_overshoot_needs_a_step():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="moves nothing"):
        measure.overshoot_pct(t, np.full_like(t, 0.3), 2e-6)


# ----------------------------------------------------------------------------
# settle_time_within
# ----------------------------------------------------------------------------

# step at 2 from 0.2 to 4% over 1.0, back to 1.0 in a straight line by 4.5
WITHIN_T = np.arange(21) * 0.5
WITHIN_Y = np.interp(WITHIN_T, [0, 2, 2.5, 4.5, 10], [0.2, 0.2, 1.04, 1.0, 1.0])


def test_settle_time_within_rising():
    # leaves the upper edge 1.01 at 4.0
    assert measure.settle_time_within(WITHIN_T, WITHIN_Y, 2.0, 10.0, 1.0, tail=2.0) == approx(2.0)


def test_settle_time_within_falling():
    # 4% under 0.2 at 2.5, back by 3.5: leaves the lower edge 0.198 at 3.25
    y = np.interp(WITHIN_T, [0, 2, 2.5, 3.5, 10], [1.0, 1.0, 0.192, 0.2, 0.2])
    assert measure.settle_time_within(WITHIN_T, y, 2.0, 10.0, 0.2) == approx(1.25)


def test_settle_time_within_start_between_samples():
    t = np.arange(41) * 0.25 + 0.01
    y = np.interp(t, [0, 2, 2.5, 4.5, 10], [0.2, 0.2, 1.04, 1.0, 1.0])
    assert measure.settle_time_within(t, y, 2.0, 10.0, 1.0) == approx(2.0)


def test_settle_time_within_ignores_after_stop():
    y = np.where(WITHIN_T > 6, 0.2, WITHIN_Y)
    assert measure.settle_time_within(WITHIN_T, y, 2.0, 6.0, 1.0, tail=1.0) == approx(2.0)
    with pytest.raises(MeasureError, match="not within 1% of 1 by 9"):
        measure.settle_time_within(WITHIN_T, y, 2.0, 10.0, 1.0, tail=1.0)


def test_settle_time_within_late():
    # settles at 4.0, inside a tail that starts at 3.5
    with pytest.raises(MeasureError, match="not within 1% of 1 by 3.5"):
        measure.settle_time_within(WITHIN_T, WITHIN_Y, 2.0, 10.0, 1.0, tail=6.5)


def test_settle_time_within_coverage():
    with pytest.raises(MeasureError, match="does not cover"):
        measure.settle_time_within(WITHIN_T, WITHIN_Y, 2.0, 12.0, 1.0)


# ----------------------------------------------------------------------------
# capacitance and quiescent current
# ----------------------------------------------------------------------------

def test_capacitance():
    f = np.array([1e6, 1e7, 1e8])
    b = 2 * np.pi * f * 1.5e-12
    assert measure.capacitance(f, b) == approx([1.5e-12] * 3)
    assert measure.capacitance(f, -b) == approx([-1.5e-12] * 3)


def test_capacitance_errors():
    with pytest.raises(MeasureError, match="frequency 0 is not positive"):
        measure.capacitance([0.0, 1e6], [0.0, 1e-6])
    with pytest.raises(MeasureError, match="differ in shape"):
        measure.capacitance([1e6, 1e7], [1e-6])


def test_quiescent_current():
    # 70.2 uA left after 399 uA of sources, one point and two points
    sources = [[99.8e-6], [99.7e-6], [99.9e-6], [99.6e-6]]
    assert measure.quiescent_current([469.2e-6], sources) == approx([70.2e-6])
    assert measure.quiescent_current([130e-6, 150e-6], [[20e-6, 30e-6]] * 4) == approx([50e-6, 30e-6])
