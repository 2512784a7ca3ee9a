# ----------------------------------------------------------------------------
# trim.py   trim code search, steps and trimmed temperature law
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cinchbias import measure
from cinchbias.measure import MeasureError


ROOT      = Path(__file__).resolve().parent.parent

CODES     = 64
DEFAULT   = 32
BITS      = 6
V_HOLD    = 0.6             # V, every output
VDD_TRIM  = 1.2             # V, trim supply
TEMP_TRIM = 27.0            # C, trim temperature
KELVIN    = 273.15
T_NOMINAL = 300.15          # K
NOMINAL   = {0: 20e-6, 1: 100e-6}
TIMEOUT   = 1800            # s, one ngspice run

OUTPUTS   = [f"sink{index}" for index in range(4)] + \
            [f"source{index}" for index in range(4)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

DECK = """\
* cinchbias trim runs
.include {header}
.include {netlist}
.include {root}/cells/cinchbias.spice
.include {root}/cells/cinchbias_wires.spice

Vdd     VDD    0      {vdd}
Vrange  RIN    0      {range_level}
Rrange  RIN    RANGE  1k
Vpd     PDIN   0      0
Rpd     PDIN   PD     1k
Vt5     T5     0      0
Vt4     T4     0      0
Vt3     T3     0      0
Vt2     T2     0      0
Vt1     T1     0      0
Vt0     T0     0      0
Rt5     T5     TRIM5  1k
Rt4     T4     TRIM4  1k
Rt3     T3     TRIM3  1k
Rt2     T2     TRIM2  1k
Rt1     T1     TRIM1  1k
Rt0     T0     TRIM0  1k

xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias
Vout   HOLD     0      {hold}
Vms0   SINK0    HOLD   0
Vms1   SINK1    HOLD   0
Vms2   SINK2    HOLD   0
Vms3   SINK3    HOLD   0
Vmq0   SOURCE0  HOLD   0
Vmq1   SOURCE1  HOLD   0
Vmq2   SOURCE2  HOLD   0
Vmq3   SOURCE3  HOLD   0

.control
set appendwrite
{points}
.endc
.end
"""

POINT = """\
{alters}
op
let code    = {code}
let sink0   = -i(Vms0)
let sink1   = -i(Vms1)
let sink2   = -i(Vms2)
let sink3   = -i(Vms3)
let source0 = i(Vmq0)
let source1 = i(Vmq1)
let source2 = i(Vmq2)
let source3 = i(Vmq3)
wrdata {table} code sink0 sink1 sink2 sink3 source0 source1 source2 source3
"""


# trimmed outputs from -40 to 125 C at the trim supply, for the datasheet
LAW = """\
{alters}
dc temp {low} {high} {step}
let temp    = {low} + {step} * vector(length(v(VDD)))
let sink0   = -i(Vms0)
let sink1   = -i(Vms1)
let sink2   = -i(Vms2)
let sink3   = -i(Vms3)
let source0 = i(Vmq0)
let source1 = i(Vmq1)
let source2 = i(Vmq2)
let source3 = i(Vmq3)
set wr_singlescale
set wr_vecnames
wrdata {table} temp sink0 sink1 sink2 sink3 source0 source1 source2 source3
"""
LAW_SPAN = (-40, 125, 5)    # C


def alters(code, vdd):
    levels = [vdd * ((code >> bit) & 1) for bit in range(BITS)]
    return "\n".join(f"alter vt{bit} dc = {level:g}" for bit, level in enumerate(levels))


def header_at(header, temp):
    # The corner's process and passive libraries, at another temperature
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{header}: expected one .temp line, found {count}")
    return text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Bench:

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, temp, vdd, range_, codes):
        table = self.folder / f"{name}.dat"
        points = "\n".join(POINT.format(alters=alters(code, vdd), code=code, table=table.name)
                           for code in codes)
        self.simulate(name, temp, vdd, range_, points)
        return read(table, codes)

    def law(self, name, vdd, range_, code):
        low, high, step = LAW_SPAN
        text = LAW.format(alters=alters(code, vdd), low=low, high=high, step=step,
                          table=f"{name}.dat")
        self.simulate(name, TEMP_TRIM, vdd, range_, text)
        table = measure.read_table(self.folder / f"{name}.dat")
        temps = measure.column(table, "temp", name)
        if len(temps) != round((high - low) / step) + 1:
            raise MeasureError(f"{name}: {len(temps)} temperatures, the sweep stopped early")
        return table

    def simulate(self, name, temp, vdd, range_, points):
        header = self.folder / f"{name}.header.spice"
        header.write_text(header_at(self.header, temp))
        (self.folder / f"{name}.dat").unlink(missing_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(DECK.format(header=header, netlist=self.netlist, root=ROOT, vdd=vdd,
                                    range_level=vdd * range_, hold=V_HOLD, points=points))

        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    capture_output=True, text=True,
                                    timeout=TIMEOUT, env=environment)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran out of time ({TIMEOUT} s)") from None
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{name}: ngspice failed, see {name}.log")


def read(path, codes):
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no table")
    try:
        data = np.atleast_2d(np.loadtxt(path))
    except ValueError as problem:
        raise MeasureError(f"{path}: {problem}") from None

    # wrdata writes the scale before each vector, so every other column
    if data.shape != (len(codes), 2 * (1 + len(OUTPUTS))):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                           f"expected {len(codes)} of {2 * (1 + len(OUTPUTS))}")
    values = data[:, 1::2]
    if list(values[:, 0].astype(int)) != list(codes):
        raise MeasureError(f"{path}: codes out of order")
    currents = values[:, 1:]
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError(f"{path}: an output current is not positive")
    return currents


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def closest_code(currents, nominal):
    # the code whose mean output is nearest nominal
    return int(np.argmin(np.abs(currents.mean(axis=1) / nominal - 1)))


def steps_pct(currents):
    # every output's step over its own code-32 current
    return 100 * np.diff(currents, axis=0) / currents[DEFAULT]


def error_pct(currents, nominal):
    return float(100 * np.max(np.abs(currents / nominal - 1)))


def trim(bench, temp, vdd, law=False):
    sweep = bench.run("sweep", TEMP_TRIM, VDD_TRIM, 1, range(CODES))
    code = closest_code(sweep, NOMINAL[1])
    steps = steps_pct(sweep)
    figures = [("code", code),
               ("untrimmed_norm", float(sweep[DEFAULT].mean() / NOMINAL[1])),
               ("span_low", float(sweep[0].mean() / sweep[DEFAULT].mean())),
               ("span_high", float(sweep[-1].mean() / sweep[DEFAULT].mean())),
               ("step_max_pct", float(steps.max())),
               ("step_min_pct", float(steps.min()))]

    low = bench.run("low", TEMP_TRIM, VDD_TRIM, 0, [code])
    errors = [error_pct(sweep[code], NOMINAL[1]), error_pct(low[0], NOMINAL[0])]
    figures.append(("error_pct", max(errors)))

    # trimmed outputs at the corner's own temperature and supply against a
    # PTAT law through nominal at 27 C
    law = (temp + KELVIN) / T_NOMINAL
    for range_ in (0, 1):
        own = bench.run(f"own{range_}", temp, vdd, range_, [code])
        ratios = own[0] / (NOMINAL[range_] * law)
        figures += [("temp_ratio", float(ratio)) for ratio in ratios]

    if law:
        bench.law("law", VDD_TRIM, 1, code)
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment(name, options_value=None):
    value = options_value if options_value is not None else os.environ.get(name)
    if value in (None, ""):
        raise MeasureError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cinchbias.trim")
    parser.add_argument("--dir")
    parser.add_argument("--law", action="store_true",
                        help="also sweep the trimmed outputs from -40 to 125 C into law.dat")
    options = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR", options.dir))
        bench = Bench(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        temp = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))
        figures = trim(bench, temp, vdd, options.law)
    except (MeasureError, ValueError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
