# ----------------------------------------------------------------------------
# measure.py   waveform measurements for the benches
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ngspice prints nan (or -nan) for an undefined point, so it is accepted as a number
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?nan", re.IGNORECASE)

# Relative slack on a range check, so that a sweep end written with 9 digits
# still counts as reaching the value it was meant to reach
SLACK = 1e-6


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    header_number, names = lines[0]
    for name in names:
        if NUMBER.fullmatch(name):
            raise MeasureError(f"{path}:{header_number}: header expected, "
                               f"found the number '{name}'")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}:{header_number}: column '{name}' "
                               f"appears more than once")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"the header names {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: '{field}' is not a number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no data after the header")

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column '{name}' "
                           f"(columns: {' '.join(table)})")
    return table[name]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def _pair(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"scale and signal differ in shape "
                           f"({x.shape} and {y.shape})")
    if len(x) < 2:
        raise MeasureError(f"{len(x)} point(s), at least 2 needed")
    return x, y


def _slack(x):
    return SLACK * (np.max(x) - np.min(x))


def _time_mean(t, y):
    # Weight by time because ngspice steps are uneven
    span = t[-1] - t[0]
    if span <= 0:
        return float(np.mean(y))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / span)


def require_span(x, lo, hi, what="sweep"):
    x = np.asarray(x, dtype=float)
    slack = _slack(x)
    if lo > hi or np.min(x) > lo + slack or np.max(x) < hi - slack:
        wanted = f"{lo:g}" if lo == hi else f"{lo:g} to {hi:g}"
        raise MeasureError(f"{what} {np.min(x):g} to {np.max(x):g} "
                           f"does not cover {wanted}")


# ----------------------------------------------------------------------------
# Time windows
# ----------------------------------------------------------------------------

def window(t, t0, t1):
    t = np.asarray(t, dtype=float)
    if t1 <= t0:
        raise MeasureError(f"window {t0:g} to {t1:g} is empty")
    require_span(t, t0, t1, what="record")
    slack = _slack(t)
    inside = (t >= t0 - slack) & (t <= t1 + slack)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {t0:g} to {t1:g} holds fewer than 2 points")
    return inside


def window_mean(t, y, t0, t1):
    t, y = _pair(t, y)
    inside = window(t, t0, t1)
    return _time_mean(t[inside], y[inside])


def peak_to_peak(t, y, t0, t1):
    t, y = _pair(t, y)
    inside = window(t, t0, t1)
    return float(np.max(y[inside]) - np.min(y[inside]))


def ripple_pct(t, y, t0, t1):
    mean = window_mean(t, y, t0, t1)
    if mean == 0:
        raise MeasureError("zero mean, ripple undefined")
    return 100 * peak_to_peak(t, y, t0, t1) / abs(mean)


def square_pct(t, y, t0, t1, period):
    # From a quarter to nine tenths of each half period, so the edge spikes
    # and the samples next to the edges are left out
    t, y = _pair(t, y)
    inside = window(t, t0, t1)
    mean = _time_mean(t[inside], y[inside])
    if mean == 0:
        raise MeasureError("zero mean, square component undefined")
    grid = np.linspace(t0, t1, int(round((t1 - t0) / period)) * 400 + 1)
    level = np.interp(grid, t, y)
    phase = np.mod(grid - t0, period) / period
    high = level[(phase > 0.25) & (phase < 0.45)]
    low = level[(phase > 0.75) & (phase < 0.95)]
    if len(high) == 0 or len(low) == 0:
        raise MeasureError(f"window {t0:g} to {t1:g} holds no whole period")
    return float(100 * abs(np.mean(high) - np.mean(low)) / abs(mean))


def settle_time(t, y, t_start, band=0.01, final=None):
    t, y = _pair(t, y)
    slack = _slack(t)
    if not t[0] - slack <= t_start <= t[-1] + slack:
        raise MeasureError(f"start {t_start:g} lies outside the record "
                           f"({t[0]:g} to {t[-1]:g})")
    t_start = min(max(t_start, t[0]), t[-1])

    if final is None:
        tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
        final = _time_mean(t[tail], y[tail]) if np.count_nonzero(tail) > 1 else y[-1]
    limit = band * abs(final)

    # record from t_start on
    later = t > t_start
    y = np.concatenate(([np.interp(t_start, t, y)], y[later]))
    t = np.concatenate(([t_start], t[later]))

    outside = np.flatnonzero(np.abs(y - final) > limit)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        return float(t[-1] - t_start)

    # band edge crossing, linear between samples
    edge = final + limit if y[last] > final else final - limit
    fraction = (y[last] - edge) / (y[last] - y[last + 1])
    t_settled = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(t_settled - t_start, 0.0))


def settle_time_within(t, y, t_start, t_stop, final, band=0.01, tail=0.0):
    t, y = _pair(t, y)
    window(t, t_start, t_stop)
    upto = t <= t_stop + _slack(t)
    settled = settle_time(t[upto], y[upto], t_start, band, final)

    # A signal that enters the band only in the last tail may leave it again
    if settled > t_stop - tail - t_start:
        raise MeasureError(f"not within {100 * band:g}% of {final:.6g} "
                           f"by {t_stop - tail:g}")
    return settled


def overshoot_pct(t, y, t_step):
    t, y = _pair(t, y)
    before = window(t, t[0], t_step)
    after = t > t_step
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"step at {t_step:g} leaves fewer than 2 points after it")
    initial = _time_mean(t[before], y[before])
    tail = t >= t[-1] - 0.1 * (t[-1] - t_step)
    final = _time_mean(t[tail], y[tail])
    change = final - initial
    if change == 0:
        raise MeasureError("the step moves nothing, overshoot undefined")

    # furthest excursion past the final value, in the direction of the step
    beyond = (y[after] - final) / change
    return float(max(100 * np.max(beyond), 0.0))


def rebound_pct(t, y, t_step):
    # Swing past the final value after the largest departure from it, over
    # that departure. A kick that dies away gives 0, ringing gives the
    # ratio of the second peak to the first.
    t, y = _pair(t, y)
    after = t > t_step
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"step at {t_step:g} leaves fewer than 2 points after it")
    tail = t >= t[-1] - 0.1 * (t[-1] - t_step)
    final = _time_mean(t[tail], y[tail])
    departure = y[after] - final
    peak = int(np.argmax(np.abs(departure)))
    if departure[peak] == 0:
        raise MeasureError("the step moves nothing, rebound undefined")
    sign = np.sign(departure[peak])
    rebound = np.max(-sign * departure[peak:])
    return float(max(100 * rebound / abs(departure[peak]), 0.0))


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def value_at(x, y, x0):
    x, y = _pair(x, y)
    require_span(x, x0, x0)
    order = np.argsort(x, kind="stable")
    return float(np.interp(x0, x[order], y[order]))


def deviation_pct(i, i_ref):
    i = np.asarray(i, dtype=float)
    i_ref = np.asarray(i_ref, dtype=float)
    if i.size == 0:
        raise MeasureError("no current to compare")
    if np.any(i_ref == 0):
        raise MeasureError("zero reference current")
    return float(np.max(100 * np.abs(i / i_ref - 1)))


def compliance_pct(v, i, v_ref, v_lo, v_hi):
    v, i = _pair(v, i)
    require_span(v, v_lo, v_hi)
    i_ref = value_at(v, i, v_ref)

    # span ends interpolated, inner points as sampled
    inner = i[(v > v_lo) & (v < v_hi)]
    ends = [value_at(v, i, v_lo), value_at(v, i, v_hi)]
    return deviation_pct(np.concatenate((ends, inner)), i_ref)


def line_pct(vdd, i, vdd_nominal=1.2):
    vdd, i = _pair(vdd, i)
    i_nominal = value_at(vdd, i, vdd_nominal)
    if i_nominal == 0:
        raise MeasureError(f"zero current at {vdd_nominal:g} V")
    return float(100 * (np.max(i) - np.min(i)) / abs(i_nominal))


# ----------------------------------------------------------------------------
# Admittance
# ----------------------------------------------------------------------------

def capacitance(f, b):
    f, b = _pair(f, b)
    if np.any(f <= 0):
        raise MeasureError(f"frequency {np.min(f):g} is not positive")
    return b / (2 * np.pi * f)


# ----------------------------------------------------------------------------
# Groups and supply
# ----------------------------------------------------------------------------

def group_deviation_pct(values):
    values = np.asarray(values, dtype=float)
    mean = np.mean(values)
    if mean == 0:
        raise MeasureError("zero group mean")
    return 100 * (values / mean - 1)


def quiescent_current(i_supply, source_currents):
    i_supply = np.asarray(i_supply, dtype=float)
    sources = np.sum(np.atleast_2d(np.asarray(source_currents, dtype=float)), axis=0)

    # The source outputs draw their current through VDD, so it is taken off
    return i_supply - sources


def quiescent_uw(vdd, i_supply, source_currents, t=None):
    vdd = np.asarray(vdd, dtype=float)
    power = vdd * quiescent_current(i_supply, source_currents)
    if t is None:
        return float(1e6 * np.mean(power))
    t, power = _pair(t, power)
    return 1e6 * _time_mean(t, power)
