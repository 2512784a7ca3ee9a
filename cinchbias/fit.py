# ----------------------------------------------------------------------------
# fit.py   model parameters from block runs
# ----------------------------------------------------------------------------

import math

import numpy as np

from cinchbias.measure import MeasureError, require_span, value_at, _pair


MIRROR_RATIO = 10       # each output is ten master branches
KNEE_LEVEL   = 0.9      # fraction of the regulated line that marks the knee


def _finite_positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} must be a positive number, got {value!r}")
    return value


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def nominal(master_current):
    return MIRROR_RATIO * _finite_positive(float(master_current), "master current")


def supply_coefficient(vdd, current, vdd_nominal):
    vdd, current = _pair(vdd, current)
    require_span(vdd, vdd_nominal, vdd_nominal, what="supply sweep")
    if np.ptp(vdd) == 0:
        raise MeasureError("supply sweep holds a single voltage")
    at_nominal = _finite_positive(value_at(vdd, current, vdd_nominal),
                                  f"current at {vdd_nominal:g} V")
    slope = np.polyfit(vdd, current, 1)[0]
    return float(slope / at_nominal)


def output_conductance(v, current, v_hold, v_top):
    v, current = _pair(v, current)
    require_span(v, v_hold, v_top, what="output sweep")
    inside = (v >= v_hold) & (v <= v_top)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 points from {v_hold:g} V to {v_top:g} V")
    at_hold = _finite_positive(value_at(v, current, v_hold), f"current at {v_hold:g} V")
    slope = np.polyfit(v[inside], current[inside], 1)[0]
    return float(slope / at_hold)


def knee(v, current, v_hold, conductance):
    v, current = _pair(v, current)
    require_span(v, 0.0, v_hold, what="output sweep")
    at_hold = _finite_positive(value_at(v, current, v_hold), f"current at {v_hold:g} V")

    # The current against the regulated line crosses KNEE_LEVEL once, rising
    line = at_hold * (1 + conductance * (v - v_hold))
    ratio = current / line
    below = np.flatnonzero((ratio < KNEE_LEVEL) & (v < v_hold))
    if len(below) == 0:
        raise MeasureError(f"the output never falls below {KNEE_LEVEL:g} of its line")
    last = below[-1]
    if last + 1 >= len(v):
        raise MeasureError("the knee lies at the end of the sweep")
    fraction = (KNEE_LEVEL - ratio[last]) / (ratio[last + 1] - ratio[last])
    crossing = v[last] + fraction * (v[last + 1] - v[last])

    # 1 - exp(-v / knee) reaches KNEE_LEVEL at knee * ln(1 / (1 - KNEE_LEVEL))
    return float(crossing / math.log(1 / (1 - KNEE_LEVEL)))


def trim_step(bottom, top, middle, codes):
    # straight line through the end codes, per code over the code-32 current
    for value, what in ((bottom, "bottom code"), (top, "top code"), (middle, "code 32")):
        _finite_positive(float(value), f"current at the {what}")
    if not top > bottom:
        raise MeasureError(f"trim does not raise the current ({bottom:g} to {top:g} A)")
    return float((top - bottom) / (codes * middle))


def error_pct(model, circuit):
    model = np.asarray(model, dtype=float)
    circuit = np.asarray(circuit, dtype=float)
    if model.shape != circuit.shape or model.size == 0:
        raise MeasureError(f"model and circuit currents differ in shape "
                           f"({model.shape} and {circuit.shape})")
    if np.any(circuit == 0):
        raise MeasureError("zero circuit current")
    return float(np.max(100 * np.abs(model / circuit - 1)))
