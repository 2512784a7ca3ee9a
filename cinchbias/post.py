# ----------------------------------------------------------------------------
# post.py   sign-off figures from the bench tables
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from cinchbias import measure
from cinchbias.measure import MeasureError


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

SINKS   = [f"sink{index}" for index in range(4)]
SOURCES = [f"source{index}" for index in range(4)]
OUTPUTS = SINKS + SOURCES
GATES   = ["vbn", "vbp", "vcn0", "vcp0"]

NOMINAL         = {0: 20e-6, 1: 100e-6}     # A per output, by RANGE
STARTUP_NOMINAL = 100e-6                    # A, startup bench runs in RANGE=1

CHAIN_WINDOW    = 5e-6                      # s
RIPPLE_WINDOW   = 100e-9                    # s
RIPPLE_PERIOD   = 10e-9                     # s, supply square
STARTUP_WINDOW  = 1e-6                      # s
SETTLE_BAND     = 0.01
STEP_TIME       = 2e-6                      # s

DIP_START       = 2e-6                      # s, supply starts to fall
DIP_RETURN      = 3.02e-6                   # s, supply back at VDD
RANGE_RISE      = 2e-6                      # s
RANGE_FALL      = 22e-6                     # s
LEVEL_WINDOW    = 1e-6                      # s
SETTLE_TAIL     = 5e-6                      # s

PD_WINDOW       = 2e-6                      # s, leakage mean at the end
WAKE_EDGE       = 2e-6                      # s, PD starts to fall
CYCLE_RAMP      = 1e-6                      # s, supply ramp ends
CYCLE_DOWN      = 31e-6                     # s, PD rises again
CYCLE_RELEASE   = 35e-6                     # s, PD falls after RANGE toggled

CAP_FREQUENCY   = 10e6                      # Hz
FLAT_LIMIT      = 20.0                      # %, decade above CAP_FREQUENCY

HEADROOM        = 0.4                       # V
V_REFERENCE     = 0.6                       # V
VDD_NOMINAL     = 1.2                       # V
VDD_LOW         = 1.08                      # V
VDD_HIGH        = 1.32                      # V


# ----------------------------------------------------------------------------
# Run folder and parameters
# ----------------------------------------------------------------------------

class SetupError(MeasureError):
    pass


class Run:

    def __init__(self, options):
        self.options = options
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SetupError("no run folder, set SIGNOFF_DIR or give --dir")
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise SetupError(f"{self.folder}: no such directory")
        self.path = self.folder / f"{options.bench}.dat"

    def parameter(self, name):
        value = getattr(self.options, name, None)
        if value is None:
            value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None or not value.strip():
            raise SetupError(f"parameter {name} missing, "
                             f"set SIGNOFF_{name.upper()} or give --{name}")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SetupError(f"parameter {name} = '{value}' is not a number")
        return number

    def option(self, name, default):
        if getattr(self.options, name, None) is None and \
                os.environ.get(f"SIGNOFF_{name.upper()}") is None:
            return default
        return self.parameter(name)

    def nominal(self):
        value = self.parameter("range")
        if value not in NOMINAL:
            raise SetupError(f"parameter range = {value:g}, expected 0 or 1")
        return NOMINAL[int(value)]

    def columns(self, *names):
        table = measure.read_table(self.path)
        return {name: measure.column(table, name, self.path) for name in names}


def last(t, span):
    return t[-1] - span, t[-1]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def chain(run):
    nominal = run.nominal()
    nodes = [f"v{name}" for name in OUTPUTS]
    data = run.columns("time", "vdd", "isupply", *OUTPUTS, *nodes)
    t, vdd = data["time"], data["vdd"]
    t0, t1 = last(t, CHAIN_WINDOW)

    # output currents
    norms = [measure.window_mean(t, data[name], t0, t1) / nominal for name in OUTPUTS]
    figures = [("iout_norm", norm) for norm in norms]
    figures.append(("iout_error_pct", measure.deviation_pct(norms, 1.0)))

    # supply
    inside = measure.window(t, t0, t1)
    sources = [data[name][inside] for name in SOURCES]
    figures.append(("quiescent_uw", measure.quiescent_uw(
        vdd[inside], data["isupply"][inside], sources, t=t[inside])))

    # headroom
    headroom = {name: measure.window_mean(t, data[f"v{name}"], t0, t1) for name in SINKS}
    headroom.update({name: measure.window_mean(t, vdd - data[f"v{name}"], t0, t1)
                     for name in SOURCES})
    figures += [(f"headroom_{name}", value) for name, value in headroom.items()]
    figures.append(("headroom_min", min(headroom.values())))
    return figures


def ratio(run):
    data = run.columns("range", *OUTPUTS)

    def row(value):
        found = np.flatnonzero(np.isclose(data["range"], value))
        if len(found) != 1:
            raise MeasureError(f"{len(found)} rows with range = {value}, "
                               f"expected 1")
        return found[0]

    low, high = row(0), row(1)
    figures = []
    for name in OUTPUTS:
        if data[name][low] == 0:
            raise MeasureError(f"{name} is zero at range 0")
        figures.append(("ratio", data[name][high] / data[name][low]))
    return figures


def compliance(run):
    data = run.columns("vsink", "vsource", "vdd", *OUTPUTS, "vx_sink0", "vx_source0")
    vdd = float(np.mean(data["vdd"]))
    vsink, vsource = data["vsink"], data["vsource"]

    figures = [("sink_pct", measure.compliance_pct(
        vsink, data[name], V_REFERENCE, HEADROOM, vdd)) for name in SINKS]
    figures += [("source_pct", measure.compliance_pct(
        vsource, data[name], V_REFERENCE, 0.0, vdd - HEADROOM)) for name in SOURCES]

    # cascode nodes at the headroom limit
    figures.append(("vx_sink0", measure.value_at(vsink, data["vx_sink0"], HEADROOM)))
    figures.append(("vx_source0", vdd - measure.value_at(
        vsource, data["vx_source0"], vdd - HEADROOM)))
    return figures


def supply(run):
    data = run.columns("vdd", *OUTPUTS)
    measure.require_span(data["vdd"], VDD_LOW, VDD_HIGH, what="vdd sweep")
    return [("line_pct", measure.line_pct(data["vdd"], data[name], VDD_NOMINAL))
            for name in OUTPUTS]


def ripple(run):
    data = run.columns("time", *OUTPUTS, *GATES, "vsource0")
    t = data["time"]
    t0, t1 = last(t, RIPPLE_WINDOW)
    middle = 0.5 * (t0 + t1)

    # Held outputs see the edges of their own output capacitance, so their
    # figures are kept apart from the rppd-loaded ripple of the row.
    if run.option("held", 0) > 0.5:
        figures = [("held_ripple_pct", measure.ripple_pct(t, data[name], t0, t1))
                   for name in OUTPUTS]
        figures += [("held_square_pct", measure.square_pct(t, data[name], t0, t1, RIPPLE_PERIOD))
                    for name in OUTPUTS]
    else:
        figures = [("ripple_pct", measure.ripple_pct(t, data[name], t0, t1))
                   for name in OUTPUTS]
        figures += [(f"gate_ripple_mv_{name}", 1e3 * measure.peak_to_peak(t, data[name], t0, t1))
                    for name in GATES]
        figures.append(("node_ripple_mv_source0",
                        1e3 * measure.peak_to_peak(t, data["vsource0"], t0, t1)))

    # drift of each output across the window, first half against second
    for name in OUTPUTS:
        level = measure.window_mean(t, data[name], t0, t1)
        change = (measure.window_mean(t, data[name], middle, t1)
                  - measure.window_mean(t, data[name], t0, middle))
        figures.append(("drift_pct", 100 * abs(change) / abs(level)))
    return figures


def startup(run):
    ramp = run.parameter("ramp")
    if ramp < 0:
        raise SetupError(f"parameter ramp = {ramp:g} is negative")
    data = run.columns("time", "vref", *OUTPUTS)
    t = data["time"]
    t0, t1 = last(t, STARTUP_WINDOW)

    settle = measure.settle_time(t, data["vref"], ramp, band=SETTLE_BAND)
    figures = [("settle_us", 1e6 * settle)]
    finals = {name: measure.window_mean(t, data[name], t0, t1) for name in OUTPUTS}
    figures += [("iout_norm", finals[name] / STARTUP_NOMINAL) for name in OUTPUTS]

    # outputs against their own final current, slowest last
    outputs = [measure.settle_time(t, data[name], ramp, band=SETTLE_BAND, final=finals[name])
               for name in OUTPUTS]
    figures.append(("out_settle_us", 1e6 * max(outputs)))
    return figures


def pd(run):
    # the larger of the long-term state and the state after PD rises
    data = run.columns("time", "isupply", *OUTPUTS)
    t = data["time"]
    t0, t1 = last(t, PD_WINDOW)
    path = run.folder / "pd_op.dat"
    table = measure.read_table(path)
    leak = {}
    for name in ("isupply", *OUTPUTS):
        steady = measure.column(table, name, path)
        if len(steady) != 1:
            raise MeasureError(f"{path}: {len(steady)} rows, expected 1")
        after = measure.window_mean(t, data[name], t0, t1)
        leak[name] = max(abs(float(steady[0])), abs(after))

    figures = [("supply_ua", 1e6 * leak["isupply"])]
    figures += [(f"{name}_ua", 1e6 * leak[name]) for name in OUTPUTS]
    figures.append(("sink_ua", 1e6 * max(leak[name] for name in SINKS)))
    figures.append(("source_ua", 1e6 * max(leak[name] for name in SOURCES)))
    figures.append(("output_ua", 1e6 * max(leak[name] for name in OUTPUTS)))
    return figures


def wake_settling(t, data, start, stop, nominal):
    # reference, slowest output, outputs over nominal
    finals = {name: measure.window_mean(t, data[name], stop - LEVEL_WINDOW, stop)
              for name in ("vref", *OUTPUTS)}
    reference = settled("vref", t, data["vref"], start, stop, finals["vref"],
                        SETTLE_BAND, LEVEL_WINDOW)
    outputs = [settled(name, t, data[name], start, stop, finals[name],
                       SETTLE_BAND, LEVEL_WINDOW) for name in OUTPUTS]
    level = min(finals[name] for name in OUTPUTS) / nominal
    return reference, max(outputs), level


def wake(run):
    nominal = run.nominal()
    data = run.columns("time", "vref", *OUTPUTS)
    t = data["time"]
    reference, outputs, level = wake_settling(t, data, WAKE_EDGE, t[-1], nominal)
    return [("ref_settle_us", 1e6 * reference),
            ("out_settle_us", 1e6 * outputs),
            ("iout_norm", level)]


def wake_cycle(run):
    start = run.parameter("range")
    if start not in NOMINAL:
        raise SetupError(f"parameter range = {start:g}, expected 0 or 1")
    data = run.columns("time", "vref", *OUTPUTS)
    t = data["time"]

    # first release inside the supply ramp, second after RANGE toggled
    ramp = wake_settling(t, data, CYCLE_RAMP, CYCLE_DOWN, NOMINAL[int(start)])
    toggled = wake_settling(t, data, CYCLE_RELEASE, t[-1], NOMINAL[1 - int(start)])
    return [("ramp_ref_us", 1e6 * ramp[0]),
            ("ramp_out_us", 1e6 * ramp[1]),
            ("ramp_norm", ramp[2]),
            ("range_ref_us", 1e6 * toggled[0]),
            ("range_out_us", 1e6 * toggled[1]),
            ("range_norm", toggled[2]),
            ("out_settle_us", 1e6 * max(ramp[1], toggled[1])),
            ("iout_norm", min(ramp[2], toggled[2]))]


def step(run):
    line = "vbpr" if run.option("side", 0) > 0.5 else "vbnr"
    data = run.columns("time", line)
    return [("overshoot_pct", measure.overshoot_pct(data["time"], data[line], STEP_TIME))]


def boost_loop(run):
    data = run.columns("time", "vcn0", "vcp0")
    return [("rebound_pct", measure.rebound_pct(data["time"], data[name], STEP_TIME))
            for name in ("vcn0", "vcp0")]


def mismatch(run):
    data = run.columns(*OUTPUTS)
    rows = len(data["sink0"])
    if rows != 1:
        raise MeasureError(f"{rows} rows, expected 1")

    figures = []
    for group in (SINKS, SOURCES):
        deviations = measure.group_deviation_pct([data[name][0] for name in group])
        figures += [(f"{name}_dev_pct", value) for name, value in zip(group, deviations)]
    return figures


# ----------------------------------------------------------------------------
# Datasheet benches
# ----------------------------------------------------------------------------

def outcap(run):
    data = run.columns("frequency", *[f"b{name}" for name in OUTPUTS])
    f = data["frequency"]

    # The capacitance is read where the admittance has turned capacitive,
    # and a figure that still moves over the next decade is refused.
    picofarads, flatness = {}, []
    for name in OUTPUTS:
        c = measure.capacitance(f, data[f"b{name}"])
        c0 = measure.value_at(f, c, CAP_FREQUENCY)
        if c0 <= 0:
            raise MeasureError(f"{name} is not capacitive at {CAP_FREQUENCY:g} Hz")
        spread = 100 * measure.peak_to_peak(f, c, CAP_FREQUENCY, 10 * CAP_FREQUENCY) / c0
        if spread > FLAT_LIMIT:
            raise MeasureError(f"{name} capacitance moves {spread:.3g}% over "
                               f"{CAP_FREQUENCY:g} to {10 * CAP_FREQUENCY:g} Hz")
        picofarads[name] = 1e12 * c0
        flatness.append(spread)

    figures = [(f"{name}_pf", value) for name, value in picofarads.items()]
    figures.append(("sink_pf", max(picofarads[name] for name in SINKS)))
    figures.append(("source_pf", max(picofarads[name] for name in SOURCES)))
    figures.append(("flat_pct", max(flatness)))
    return figures


def settled(name, *args):
    try:
        return measure.settle_time_within(*args)
    except MeasureError as error:
        raise MeasureError(f"{name} {error}") from None


def range_step(run):
    data = run.columns("time", *OUTPUTS)
    t = data["time"]
    end = t[-1]

    rise, fall = [], []
    for name in OUTPUTS:
        y = data[name]
        low = measure.window_mean(t, y, RANGE_RISE - LEVEL_WINDOW, RANGE_RISE)
        high = measure.window_mean(t, y, RANGE_FALL - SETTLE_TAIL, RANGE_FALL)
        final = measure.window_mean(t, y, end - SETTLE_TAIL, end)
        if not high > max(low, final, 0):
            raise MeasureError(f"{name} does not follow RANGE up and down")
        rise.append(settled(name, t, y, RANGE_RISE, RANGE_FALL, high, SETTLE_BAND, SETTLE_TAIL))
        fall.append(settled(name, t, y, RANGE_FALL, end, final, SETTLE_BAND, SETTLE_TAIL))

    return [("settle_up_us", 1e6 * max(rise)), ("settle_down_us", 1e6 * max(fall))]


def dip(run):
    data = run.columns("time", *OUTPUTS)
    t = data["time"]
    end = t[-1]
    during = measure.window(t, DIP_START, DIP_RETURN)
    after = measure.window(t, DIP_RETURN, end)

    recover, dips, returns = [], [], []
    for name in OUTPUTS:
        y = data[name]
        level = measure.window_mean(t, y, DIP_START - LEVEL_WINDOW, DIP_START)
        if level <= 0:
            raise MeasureError(f"{name} is {level:g} A before the dip")
        dips.append(measure.deviation_pct(y[during], level))
        returns.append(measure.deviation_pct(y[after], level))
        recover.append(settled(name, t, y, DIP_RETURN, end, level, SETTLE_BAND, SETTLE_TAIL))

    return [("recover_us", 1e6 * max(recover)),
            ("dip_pct", max(dips)),
            ("return_pct", max(returns))]


def supply_current(run):
    data = run.columns("isupply", *SOURCES)
    rows = len(data["isupply"])
    if rows != 1:
        raise MeasureError(f"{rows} rows, expected 1")

    supply = data["isupply"][0]
    sources = [data[name] for name in SOURCES]
    if supply <= 0 or min(source[0] for source in sources) <= 0:
        raise MeasureError("supply and source currents must flow out of VDD "
                           "and out of the pins")
    quiescent = measure.quiescent_current(data["isupply"], sources)[0]
    if quiescent <= 0:
        raise MeasureError(f"supply current {supply:g} A is below the "
                           f"source currents")
    return [("idd_ua", 1e6 * supply), ("quiescent_ua", 1e6 * quiescent)]


BENCHES = {
    "chain":          chain,
    "ratio":          ratio,
    "compliance":     compliance,
    "supply":         supply,
    "ripple":         ripple,
    "startup":        startup,
    "mismatch":       mismatch,
    "step":           step,
    "boost_loop":     boost_loop,
    "pd":             pd,
    "wake":           wake,
    "wake_cycle":     wake_cycle,
    "outcap":         outcap,
    "range_step":     range_step,
    "dip":            dip,
    "supply_current": supply_current,
}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cinchbias.post",
        description="Print the sign-off figures of one bench.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="run folder (default SIGNOFF_DIR)")
    parser.add_argument("--range", help="0 or 1 (default SIGNOFF_RANGE)")
    parser.add_argument("--ramp", help="supply ramp in s (default SIGNOFF_RAMP)")
    parser.add_argument("--held", help="1 for held outputs in ripple (default SIGNOFF_HELD or 0)")
    parser.add_argument("--side", help="1 for the PMOS master in step (default SIGNOFF_SIDE or 0)")
    options = parser.parse_args(argv)

    # Every figure is computed before the first is printed, so a failed bench prints none
    run = None
    try:
        run = Run(options)
        figures = BENCHES[options.bench](run)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is {value}")
    except MeasureError as error:
        message = str(error)
        if not isinstance(error, SetupError) and not message.startswith(str(run.path)):
            message = f"{run.path}: {message}"
        print(f"cinchbias.post {options.bench}: {message}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
