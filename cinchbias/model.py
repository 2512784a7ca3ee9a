# ----------------------------------------------------------------------------
# model.py   Verilog-A model fitted from block runs, against the chain
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from cinchbias import fit, measure
from cinchbias.measure import MeasureError


ROOT     = Path(__file__).resolve().parent.parent
OSDI     = ROOT / "build" / "model" / "cinchbias.osdi"

V_HOLD   = 0.6          # V, every output in the agreement run
VDD_LOW  = 1.08         # V
VDD_HIGH = 1.32         # V
V_STEP   = 0.005        # V, output sweep
TIMEOUT  = 1800         # s, one ngspice run
DEFAULT_CODE = 32
TOP_CODE     = 63


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SUPPLY = """\
.include {root}/benches/pins.spice
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k
xpins   VDD    PD     TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  cb_pins  pd={pd} code={code}
"""

# Reference, bank, generator and the two master boosters, with the master
# currents brought out. The boosters take the unfiltered references, which
# carry the same DC voltage as the filtered ones.
BLOCKS = """\
* cinchbias model blocks
.include {header}
.include {netlist}
{supply}
xref   VDD 0 PD PREF NREF                                cb_reference
xbank  VDD 0 RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      PREF NREF DBNB VXNR VBNR DBPB VXPR                cb_bank
xgen   VDD 0 RANGE DBN VXNR VBNR VBPR VXPR
+      VCNM XNM VCPM XPM DBP PREF NREF PD                cb_biasgen
xbnm   VDD 0 PREF VXNR XNM VCNM                          cb_boostn
xbpm   VDD 0 PREF NREF VXPR XPM VCPM                     cb_boostp
Vmn    DBNB  DBN    0
Vmp    DBP   DBPB   0

.control
dc Vdd {low} {high} 0.01
let vdd    = v(VDD)
let sink   = i(Vmn)
let source = i(Vmp)
set wr_singlescale
set wr_vecnames
wrdata {table} vdd sink source
.endc
.end
"""

# whole chain with every output swept or held
CHAIN = """\
* cinchbias model chain
.include {header}
.include {netlist}
.include {root}/cells/cinchbias.spice
.include {root}/cells/cinchbias_wires.spice
{supply}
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
{analysis}
let vout    = v(HOLD)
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
wrdata {table} vout sink0 sink1 sink2 sink3 source0 source1 source2 source3
.endc
.end
"""

# one sink and one source of the model, held at 0.6 V, and the model loaded
MODEL_INSTANCE = """\
Nout   SINK    SOURCE  VDD  0  RANGE  PD  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  cbout
Vms    SINK    HOLD    0
Vmq    SOURCE  HOLD    0
Vout   HOLD    0       {hold}

.control
pre_osdi {osdi}
"""

MODEL = """\
* cinchbias model outputs
.include {header}
.model cbout cinchbias_output
+ sink_20={sink_20} sink_100={sink_100} source_20={source_20} source_100={source_100}
+ vdd_nominal={vdd} v_hold={hold}
+ sink_supply={sink_supply} source_supply={source_supply}
+ sink_conductance={sink_conductance} source_conductance={source_conductance}
+ sink_knee={sink_knee} source_knee={source_knee}
+ sink_trim={sink_trim} source_trim={source_trim}
+ sink_leak={sink_leak} source_leak={source_leak}
{supply}
""" + MODEL_INSTANCE + """op
let sink   = -i(Vms)
let source = i(Vmq)
set wr_singlescale
set wr_vecnames
wrdata {table} sink source
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Bench:

    def __init__(self, folder, header, netlist, vdd, range_):
        self.folder = folder
        self.fields = dict(header=header, netlist=netlist, root=ROOT, osdi=OSDI,
                           low=VDD_LOW, high=VDD_HIGH, hold=V_HOLD, vdd=vdd)
        self.range = range_

    def run(self, name, text, range_=None, pd=0, code=DEFAULT_CODE, **fields):
        supply = SUPPLY.format(vdd="{vdd}", root=ROOT, pd=pd, code=code,
                               range=self.range if range_ is None else range_)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text.format(supply=supply, table=f"{name}.dat",
                                    **dict(self.fields, **fields)))

        # one thread a run, so that parallel corners share the cores fairly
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
        return measure.read_table(self.folder / f"{name}.dat")


def fit_blocks(bench, vdd):
    nominal = {}
    supply = {}
    for range_ in (0, 1):
        table = bench.run(f"blocks{range_}", BLOCKS, range_=range_)
        vdd_sweep = measure.column(table, "vdd", "blocks")
        for kind in ("sink", "source"):
            master = measure.column(table, kind, "blocks")
            nominal[kind, range_] = fit.nominal(measure.value_at(vdd_sweep, master, vdd))
            if range_ == bench.range:
                supply[kind] = fit.supply_coefficient(vdd_sweep, master, vdd)
    return nominal, supply


def fit_trim(bench, vdd):
    # master currents at the ends of the code range, in the bench's range
    ends = {}
    for code in (0, TOP_CODE):
        table = bench.run(f"trim{code}", BLOCKS, code=code)
        vdd_sweep = measure.column(table, "vdd", "trim")
        for kind in ("sink", "source"):
            ends[kind, code] = measure.value_at(vdd_sweep, measure.column(table, kind, "trim"), vdd)
    return ends


def fit_leak(bench, vdd):
    # whole chain powered down, sinks at VDD and sources at VSS
    leak = {}
    for kind, hold in (("sink", vdd), ("source", 0.0)):
        table = bench.run(f"leak_{kind}", CHAIN, pd=1, analysis="op", hold=hold)
        currents = [abs(float(measure.column(table, f"{kind}{index}", "leak")[0]))
                    for index in range(4)]
        leak[kind] = float(np.mean(currents))
    return leak


def fit_array(bench, vdd):
    analysis = f"dc Vout 0 {vdd} {V_STEP}"
    table = bench.run("array", CHAIN, analysis=analysis)
    vout = measure.column(table, "vout", "array")
    conductance = {}
    knee = {}
    for kind, across in (("sink", vout), ("source", vdd - vout)):
        current = np.mean([measure.column(table, f"{kind}{index}", "array")
                           for index in range(4)], axis=0)
        order = np.argsort(across)
        across, current = across[order], current[order]
        top = float(np.max(across))
        conductance[kind] = fit.output_conductance(across, current, V_HOLD, top)
        knee[kind] = fit.knee(across, current, V_HOLD, conductance[kind])
    return conductance, knee


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment(name, options_value=None):
    value = options_value if options_value is not None else os.environ.get(name)
    if value in (None, ""):
        raise MeasureError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cinchbias.model")
    parser.add_argument("--dir")
    options = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR", options.dir))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        range_ = int(float(environment("SIGNOFF_RANGE")))
        if range_ not in (0, 1):
            raise MeasureError(f"SIGNOFF_RANGE must be 0 or 1, got {range_}")
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI}: no compiled model, run make model")

        bench = Bench(folder, header, netlist, vdd, range_)
        nominal, supply = fit_blocks(bench, vdd)
        conductance, knee = fit_array(bench, vdd)
        ends = fit_trim(bench, vdd)
        leak = fit_leak(bench, vdd)
        trim = {kind: fit.trim_step(ends[kind, 0], ends[kind, TOP_CODE],
                                    nominal[kind, range_] / fit.MIRROR_RATIO, TOP_CODE)
                for kind in ("sink", "source")}

        parameters = dict(
            sink_20=nominal["sink", 0], sink_100=nominal["sink", 1],
            source_20=nominal["source", 0], source_100=nominal["source", 1],
            sink_supply=supply["sink"], source_supply=supply["source"],
            sink_conductance=conductance["sink"], source_conductance=conductance["source"],
            sink_knee=knee["sink"], source_knee=knee["source"],
            sink_trim=trim["sink"], source_trim=trim["source"],
            sink_leak=leak["sink"], source_leak=leak["source"])
        model = bench.run("model", MODEL, **{key: f"{value:.6g}" for key, value in parameters.items()})
        chain = bench.run("chain", CHAIN, analysis="op")

        predicted = [float(measure.column(model, kind, "model")[0]) for kind in ("sink", "source")]
        simulated = [float(measure.column(chain, f"{kind}{index}", "chain")[0])
                     for kind in ("sink", "source") for index in range(4)]
        error = fit.error_pct(np.repeat(predicted, 4), simulated)
    except MeasureError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    for key, value in parameters.items():
        if key.endswith("_trim"):
            print(f"{key}_pct = {100 * value:.6g}")
            continue
        scale = 1e6 if key[-3:] in ("_20", "100") or "leak" in key else 1e3 if "knee" in key else 1
        unit = "_ua" if scale == 1e6 else "_mv" if scale == 1e3 else "_per_v"
        print(f"{key}{unit} = {scale * value:.6g}")
    print(f"error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
