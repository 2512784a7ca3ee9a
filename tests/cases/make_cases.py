#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py   writes the bench tables used by the tests
# ----------------------------------------------------------------------------

# The tables are written in the wrdata layout of ngspice (wr_singlescale,
# wr_vecnames). The figures the tests expect were worked out by hand from the
# numbers below, and must be updated with them. An output folder can be given
# as the only argument, otherwise the files are written next to this script.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

SINKS   = [f"sink{index}" for index in range(4)]
SOURCES = [f"source{index}" for index in range(4)]
OUTPUTS = SINKS + SOURCES


def table(names, rows):
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# chain
# ----------------------------------------------------------------------------

def chain(range_, norms, nodes):
    nominal = {0: 20e-6, 1: 100e-6}[range_]
    names = ["time", "vdd", "isupply", *OUTPUTS, *[f"v{name}" for name in OUTPUTS]]
    rows = []
    for step in range(11):
        # settled from 4 us on, startup values before
        scale = 1.0 if step >= 4 else 0.5
        vdd = 1.2 if step >= 4 else 0.3 * step
        currents = [scale * nominal * norm for norm in norms]
        isupply = sum(currents[4:]) + scale * 50e-6
        rows.append([step * 1e-6, vdd, isupply, *currents, *[scale * node for node in nodes]])
    return table(names, rows)


# iout worst last (source3), headroom worst first (sink0)
CHAIN_LAST = chain(
    0,
    [1.004, 0.997, 1.002, 0.999, 1.001, 0.998, 1.003, 0.975],
    [0.27, 0.31, 0.35, 0.33, 0.85, 0.90, 0.87, 0.88])

# iout worst first (sink0), headroom worst last (source3)
CHAIN_FIRST = chain(
    1,
    [1.030, 0.997, 1.002, 0.999, 1.001, 0.998, 1.003, 0.980],
    [0.31, 0.28, 0.35, 0.33, 0.85, 0.90, 0.87, 0.94])


# ----------------------------------------------------------------------------
# ratio
# ----------------------------------------------------------------------------

RATIOS = [5.0, 5.1, 4.9, 5.05, 4.95, 5.2, 4.8, 5.0]


def ratio(ranges):
    low = [20e-6 * (1 + 0.01 * index) for index in range(8)]
    high = [current * factor for current, factor in zip(low, RATIOS)]
    rows = [[value, *(high if value else low)] for value in ranges]
    return table(["range", *OUTPUTS], rows)


# ----------------------------------------------------------------------------
# compliance
# ----------------------------------------------------------------------------

def sink_current(v, slope_high, slope_low):
    # linear about 0.6 V, collapsing below 0.35 V
    knee = max(v, 0.35)
    slope = slope_high if knee >= 0.6 else slope_low
    current = 20e-6 * (1 + slope * (knee - 0.6))
    return current * min(v / 0.35, 1.0)


def source_current(v, slope_low, slope_high):
    # linear about 0.6 V, collapsing above 0.85 V
    knee = min(v, 0.85)
    slope = slope_low if knee <= 0.6 else slope_high
    current = 20e-6 * (1 + slope * (knee - 0.6))
    return current * min((1.2 - v) / 0.35, 1.0)


SINK_SLOPES   = [(0.02, 0.02), (0.0, 0.1), (0.005, 0.005), (0.0, 0.0)]
SOURCE_SLOPES = [(-0.02, -0.02), (0.0, 0.1), (-0.005, -0.005), (0.0, 0.0)]


def compliance(points):
    names = ["vsink", "vsource", "vdd", *OUTPUTS, "vx_sink0", "vx_source0"]
    rows = []
    for step in range(points):
        v = 0.05 * step
        sinks = [sink_current(v, *slopes) for slopes in SINK_SLOPES]
        sources = [source_current(v, *slopes) for slopes in SOURCE_SLOPES]
        rows.append([v, v, 1.2, *sinks, *sources, 0.5 * v, 0.5 + 0.5 * v])
    return table(names, rows)


# ----------------------------------------------------------------------------
# supply
# ----------------------------------------------------------------------------

# slopes below and above 1.2 V, per output
LINE_SLOPES = [(0.2, 0.05), (0.05, 0.1), (0.1, 0.1), (0.0, 0.0),
               (0.01, 0.02), (0.2, 0.0), (-0.1, -0.1), (0.0, 0.3)]


def supply(first, last):
    rows = []
    for step in range(first, last + 1):
        vdd = 1.2 + 0.02 * step
        currents = [20e-6 * (1 + (low if step < 0 else high) * (vdd - 1.2))
                    for low, high in LINE_SLOPES]
        rows.append([vdd, *currents])
    return table(["vdd", *OUTPUTS], rows)


# ----------------------------------------------------------------------------
# ripple
# ----------------------------------------------------------------------------

# one period of four 5 ns steps, unequal high and low parts, zero mean
PATTERN = [3, -1, -1, -1]

AMPLITUDES = [0.05e-6 * (index + 1) for index in range(4)] + \
             [0.025e-6 * (index + 1) for index in range(4)]
GATES = {"vbn": (0.45, 0.5e-3), "vbp": (-0.5, 1e-3),
         "vcn0": (0.8, 0.25e-3), "vcp0": (-0.85, 0.125e-3)}


def ripple():
    names = ["time", *OUTPUTS, *GATES, "vsource0"]
    rows = []
    for step in range(10, 41):
        # large swing before the last 100 ns to expose a wrong window
        phase = PATTERN[step % 4] if step >= 20 else 10 * (-1) ** step
        currents = [20e-6 + phase * amplitude for amplitude in AMPLITUDES]
        gates = [level + phase * amplitude for level, amplitude in GATES.values()]
        rows.append([step * 5e-9, *currents, *gates, 0.6 + phase * 2e-3])
    return table(names, rows)


# Held outputs: a 10 ns square of +-a, spikes of +-20 % for the first 0.2 ns
# after each edge, and a drift of d per 100 ns through the middle of the
# last 100 ns.
HELD_SQUARE = [0.01 * (index + 1) for index in range(8)]
HELD_DRIFT  = [0.002 * (8 - index) for index in range(8)]


def ripple_held():
    names = ["time", *OUTPUTS, *GATES, "vsource0"]
    rows = []
    for step in range(3000, 5001):
        t = step * 0.1e-9
        phase = round(step % 100) / 100
        square = 1 if phase < 0.5 else -1
        spike = 0.2 if phase < 0.02 else -0.2 if 0.5 <= phase < 0.52 else 0.0
        currents = [20e-6 * (1 + a * square + spike + d * (t - 450e-9) / 100e-9)
                    for a, d in zip(HELD_SQUARE, HELD_DRIFT)]
        gates = [level for level, _ in GATES.values()]
        rows.append([t, *currents, *gates, 0.6])
    return table(names, rows)


# ----------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------

# vref by 0.5 us step up to 3.5 us, 0.5 V after
VREF = [0.0, 0.2, 0.498, 0.55, 0.52, 0.508, 0.503, 0.501]
STARTUP_NORMS = [1.01, 0.99, 1.02, 0.98, 1.005, 0.995, 1.015, 0.985]


def startup(settle_steps):
    rows = []
    for step in range(21):
        vref = VREF[step] if step < len(VREF) else 0.5
        # each output off by 3 % until its own settling step, all settled
        # from 8.5 us to expose a wrong window
        scales = [min(step / 6, 1.0) * (1.0 if step >= settle else 0.97)
                  for settle in settle_steps]
        currents = [scale * 100e-6 * norm for scale, norm in zip(scales, STARTUP_NORMS)]
        rows.append([step * 0.5e-6, vref, *currents])
    return table(["time", "vref", *OUTPUTS], rows)


# slowest output first, and slowest last
STARTUP_FIRST = [17, 15, 15, 15, 15, 15, 15, 13]
STARTUP_LAST  = [13, 15, 15, 15, 15, 15, 15, 17]


# ----------------------------------------------------------------------------
# mismatch
# ----------------------------------------------------------------------------

MISMATCH_SINKS   = [1.01, 0.99, 1.02, 0.98]     # x 20 uA
MISMATCH_SOURCES = [1.00, 1.03, 0.97, 1.00]     # x 21 uA


def mismatch(rows):
    currents = [20e-6 * value for value in MISMATCH_SINKS] + \
               [21e-6 * value for value in MISMATCH_SOURCES]
    return table(["index", *OUTPUTS], [[index, *currents] for index in range(rows)])


# ----------------------------------------------------------------------------
# outcap
# ----------------------------------------------------------------------------

# pF at 10 MHz, worst sink first and worst source last, and their change over
# the decade above. Below 10 MHz each doubles by 1 MHz to expose a wrong point.
CAPACITANCES = [0.40, 0.35, 0.33, 0.30, 4.1, 4.2, 4.3, 4.4]
CAP_SLOPES   = [0.03, 0.0, 0.0, -0.02, 0.0, 0.01, 0.0, -0.06]


def outcap(slopes, signs):
    rows = []
    for step in range(41):
        decades = step / 20 - 1
        f = 10 ** (7 + decades)
        susceptances = []
        for picofarads, slope, sign in zip(CAPACITANCES, slopes, signs):
            shape = 1 + slope * decades if decades >= 0 else 1 - decades
            susceptances.append(sign * 2 * math.pi * f * picofarads * 1e-12 * shape)
        rows.append([f, *susceptances])
    return table(["frequency", *[f"b{name}" for name in OUTPUTS]], rows)


# ----------------------------------------------------------------------------
# range_step
# ----------------------------------------------------------------------------

# Each output is 4% past its new level 0.25 us after an edge and returns in a
# straight line over the time below, so it settles 0.25 + 0.75 times that
# time after the edge. Worst up edge last (source3), worst down edge first (sink0).
RISE_RETURN = [1.0, 2.0, 1.0, 2.0, 1.0, 1.0, 2.0, 4.0]     # us
FALL_RETURN = [6.0, 2.0, 1.0, 1.0, 2.0, 2.0, 1.0, 2.0]     # us


def range_step(end, inverted=False):
    rows = []
    for step in range(int(round(end / 0.25)) + 1):
        t = 0.25 * step
        currents = []
        for index, (rise, fall) in enumerate(zip(RISE_RETURN, FALL_RETURN)):
            low, high = 20e-6 * (1 + 0.01 * index), 100e-6 * (1 - 0.01 * index)
            if inverted:
                low, high = high, low
            knots = [0, 2.0, 2.25, 2.25 + rise, 22.0, 22.25, 22.25 + fall, 50]
            levels = [low, low, 1.04 * high, high, high, 0.96 * low, low, low]
            currents.append(np.interp(t, knots, levels))
        rows.append([t * 1e-6, 1.2 if 2 < t <= 22 else 0.0, *currents])
    return table(["time", "range", *OUTPUTS], rows)


# ----------------------------------------------------------------------------
# dip
# ----------------------------------------------------------------------------

# Sinks fall and sources rise while VDD is down (deviation below, %), then
# overshoot the other way after the return at 3.02 us and come back in a
# straight line over the time below.
DIP_LEVELS    = [100, 99, 101, 98, 99.5, 100.5, 99, 101]      # uA
DIP_DEVIATION = [12, 20, 8, 5, 3, 4, 2, 30]                   # %, worst last
DIP_OVERSHOOT = [4, 2, 4, 2, 4, 2, 4, 5]                      # %, worst last
DIP_RECOVERY  = [4.0, 2.0, 1.0, 1.0, 2.0, 1.0, 1.0, 2.0]     # us, worst first


def dip(offsets=(0,) * 8):
    times = [0, 0.5, 1.0, 1.5, 2.0, 2.01, 2.5, 3.01, 3.02]
    times += [3.27 + 0.25 * step for step in range(88)]
    rows = []
    for t in times:
        currents = []
        for index, level in enumerate(DIP_LEVELS):
            sign = -1 if index < 4 else 1
            deviation = sign * DIP_DEVIATION[index] / 100
            overshoot = -sign * DIP_OVERSHOOT[index] / 100
            knots = [0, 2.0, 2.5, 3.01, 3.02, 3.27, 3.27 + DIP_RECOVERY[index], 30]
            shares = [0, 0, deviation, deviation / 2, 0, overshoot, offsets[index], offsets[index]]
            currents.append(level * 1e-6 * (1 + np.interp(t, knots, shares)))
        vdd = 1.0 if 2.01 <= t <= 3.01 else 1.2
        rows.append([t * 1e-6, vdd, *currents])
    return table(["time", "vdd", *OUTPUTS], rows)


# ----------------------------------------------------------------------------
# supply_current
# ----------------------------------------------------------------------------

# 70.2 uA left after 399 uA of sources
def supply_current(supply):
    sources = [99.8e-6, 99.7e-6, 99.9e-6, 99.6e-6]
    return table(["v-sweep", "isupply", *SOURCES], [[0.6, supply, *sources]])


# ----------------------------------------------------------------------------
# tables for read_table
# ----------------------------------------------------------------------------

TABLES = {
    "good.dat":      " time            v(a)            sink0          \n"
                     " 0.00000000e+00  0.00000000e+00  nan            \n"
                     " 1.00000000e-12 -1.00000000e-03  1.99800200e-06 \n"
                     "\n",
    "empty.dat":     "",
    "header.dat":    " time            v(a)          \n",
    "duplicate.dat": " time            v(a)            v(a)           \n"
                     " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n",
    "numbers.dat":   " 0.00000000e+00  1.00000000e+00 \n"
                     " 1.00000000e+00  2.00000000e+00 \n",
    "short.dat":     " time            v(a)          \n"
                     " 0.00000000e+00  1.00000000e+00 \n"
                     " 1.00000000e+00 \n",
    "long.dat":      " time            v(a)          \n"
                     " 0.00000000e+00  1.00000000e+00 \n"
                     " 1.00000000e+00  2.00000000e+00  3.00000000e+00 \n",
    "garbled.dat":   " time            v(a)          \n"
                     " 0.00000000e+00  1.00000000e+00 \n"
                     " 1.00000000e+00  2.0000e+00x   \n",
}


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# pd, wake, wake_cycle
# ----------------------------------------------------------------------------

PD_SUPPLY  = 0.42e-6                                             # A
PD_OUTPUTS = [0.05, 0.06, -0.08, 0.07, 0.01, 0.04, 0.02, 0.03]    # uA, one negative


# long-term state: more supply current, less on every output but source3
PD_STEADY_SUPPLY  = 0.5e-6                                       # A
PD_STEADY_OUTPUTS = [0.04, 0.05, 0.07, 0.06, 0.0, 0.03, 0.01, 0.09]   # uA


def pd():
    rows = [[0.5e-6 * step, PD_SUPPLY, *(1e-6 * value for value in PD_OUTPUTS)]
            for step in range(81)]
    return table(["time", "isupply", *OUTPUTS], rows)


def pd_op():
    row = [PD_STEADY_SUPPLY, PD_STEADY_SUPPLY, *(1e-6 * value for value in PD_STEADY_OUTPUTS)]
    return table(["vdd#branch", "isupply", *OUTPUTS], [row])


# Each output rises in a straight line from zero to its final level over its
# own time after the release, so it enters the 1% band at 0.99 of that time.
WAKE_RAMPS  = [4, 5, 6, 7, 3, 4, 5, 8]                           # us, slowest last
WAKE_LEVELS = [1.0, 0.99, 1.01, 1.0, 0.98, 1.0, 1.02, 1.0]       # x nominal
WAKE_REF    = 3.0                                                # us


def rising(t, start, span, level):
    return level * min(max((t - start) / span, 0.0), 1.0)


def wake(ramps=WAKE_RAMPS):
    rows = []
    for step in range(129):
        t = 0.25 * step
        currents = [rising(t, 2.0, ramp, 100e-6 * level)
                    for ramp, level in zip(ramps, WAKE_LEVELS)]
        rows.append([t * 1e-6, 1.2 if t < 2 else 0.0, rising(t, 2.0, WAKE_REF, 0.5), *currents])
    return table(["time", "pd", "vref", *OUTPUTS], rows)


# released at 1 us in the 20 uA range, down from 31 us, released at 35 us in
# the 100 uA range
CYCLE_RAMPS = [2, 3, 4, 5, 6, 2, 3, 4]                           # us, first release
CYCLE_TOGGLED = [6, 5, 4, 3, 9, 2, 3, 4]                         # us, second release


def wake_cycle():
    rows = []
    for step in range(261):
        t = 0.25 * step
        if t <= 31:
            vref = rising(t, 1.0, 2.0, 0.5)
            currents = [rising(t, 1.0, ramp, 20e-6 * level)
                        for ramp, level in zip(CYCLE_RAMPS, WAKE_LEVELS)]
        elif t < 35:
            vref = 0.0
            currents = [0.0] * 8
        else:
            vref = rising(t, 35.0, 4.0, 0.5)
            currents = [rising(t, 35.0, ramp, 100e-6 * level)
                        for ramp, level in zip(CYCLE_TOGGLED, WAKE_LEVELS)]
        rows.append([t * 1e-6, vref, *currents])
    return table(["time", "vref", *OUTPUTS], rows)


# ----------------------------------------------------------------------------
# trim
# ----------------------------------------------------------------------------

# Sinks 0.7% of their code-32 current a code, sources 0.72%, both 0.9 of
# nominal at code 32; code 47 adds only 0.3% to source3 (a near-lost code).
def trim_sweep(codes=range(64)):
    lines = []
    for code in codes:
        currents = [90e-6 * (1 + 0.0070 * (code - 32)) for _ in range(4)]
        currents += [90e-6 * (1 + 0.0072 * (code - 32)) for _ in range(4)]
        if code >= 47:
            currents[7] -= 90e-6 * 0.0042
        # wrdata puts the scale before every vector
        lines.append("".join(f" {1.2: .10e} {value: .10e}" for value in [code, *currents]))
    return "\n".join(lines) + "\n"


TRIM_HEADER = """\
* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss
.temp -40
"""


def files():
    garbled_ripple = ripple().splitlines(keepends=True)
    garbled_ripple[3] = garbled_ripple[3].replace("e-05", "e-O5", 1)
    duplicate_startup = startup(STARTUP_FIRST).replace("vref ", "sink0", 1)
    no_vdd = CHAIN_LAST.replace(" vdd            ", " vdd_pin        ", 1)

    found = {
        "chain/chain.dat":                     CHAIN_LAST,
        "chain_first/chain.dat":               CHAIN_FIRST,
        "ratio/ratio.dat":                     ratio([1, 0]),
        "compliance/compliance.dat":           compliance(25),
        "supply/supply.dat":                   supply(-6, 6),
        "ripple/ripple.dat":                   ripple(),
        "ripple_held/ripple.dat":              ripple_held(),
        "startup/startup.dat":                 startup(STARTUP_FIRST),
        "startup_last/startup.dat":            startup(STARTUP_LAST),
        "mismatch/mismatch.dat":               mismatch(1),
        "outcap/outcap.dat":                   outcap(CAP_SLOPES, [1] * 8),
        "outcap_steep/outcap.dat":             outcap([0.03, 0.0, 0.25, 0.0, 0.0, 0.0, 0.0, 0.0], [1] * 8),
        "range_step/range_step.dat":           range_step(42.0),
        "range_inverted/range_step.dat":       range_step(42.0, inverted=True),
        "dip/dip.dat":                         dip(),
        "supply_current/supply_current.dat":   supply_current(469.2e-6),
        "pd/pd.dat":                           pd(),
        "pd/pd_op.dat":                        pd_op(),
        "wake/wake.dat":                       wake(),
        "wake_cycle/wake_cycle.dat":           wake_cycle(),
        "broken/chain.dat":                    no_vdd,
        "broken/ratio.dat":                    ratio([0]),
        "broken/compliance.dat":               compliance(21),
        "broken/supply.dat":                   supply(-5, 5),
        "broken/ripple.dat":                   "".join(garbled_ripple),
        "broken/startup.dat":                  duplicate_startup,
        "broken/mismatch.dat":                 mismatch(2),
        "broken/outcap.dat":                   outcap(CAP_SLOPES, [1, 1, 1, 1, 1, 1, -1, 1]),
        "broken/range_step.dat":               range_step(28.0),
        "broken/dip.dat":                      dip((0, 0, 0, 0, 0, -0.03, 0, 0)),
        "broken/supply_current.dat":           supply_current(-469.2e-6),
        "trim/sweep.dat":                      trim_sweep(),
        "trim/header.spice":                   TRIM_HEADER,
        "broken/trim.dat":                     trim_sweep(range(63)),
        "broken/header.spice":                 TRIM_HEADER.replace(".temp -40\n", ""),
        "broken/wake.dat":                     wake([4, 5, 6, 7, 3, 4, 5, 40]),
        "broken/pd.dat":                       pd(),
    }
    found.update({f"table/{name}": text for name, text in TABLES.items()})
    return found


def main(folder=HERE):
    for name, text in files().items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
