#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py   datasheet plots from bench runs and the layout
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from PIL import Image

plt.rcParams.update({"font.size": 9, "axes.titlesize": 9})

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cinchbias import measure, trim
from cinchbias.measure import MeasureError
from cinchbias.model import MODEL_INSTANCE
from cinchbias.post import (HEADROOM, NOMINAL, OUTPUTS, RIPPLE_WINDOW, SINKS, SOURCES,
                            V_REFERENCE, VDD_HIGH, VDD_LOW, VDD_NOMINAL, WAKE_EDGE)


# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

RUNS       = ROOT / "build" / "datasheet"
DOC        = ROOT / "doc"
GDS        = ROOT / "build" / "layout" / "cb_array.gds"
OSDI       = ROOT / "build" / "model" / "cinchbias.osdi"
PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
              / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
RANGES  = {0: "20 uA range", 1: "100 uA range"}
STYLES  = {"sink": "-", "source": "--"}

SIZE     = (8, 5)           # in
DPI      = 100
LIMIT_KB = 100

COMPLIANCE_LIMIT = 1.0      # %
ROUT_STRETCH     = 3.0      # MOhm
SUPPLY_ENDS      = {"1.08": 0.8, "1.32": 1.8}   # run folders' spelling, line width
RIPPLE_CORNER    = "ss_cold"
STARTUP_RAMP     = "1e-06"  # s, as the run folders spell it
STARTUP_SPAN     = 10e-6    # s shown
SAMPLES          = 300
WAKE_SPAN        = 12e-6    # s shown after PD falls
TRIM_CORNERS     = ["tt", "ss_cold", "ff_hot"]
TRIM_STEP_LIMIT  = 0.8      # %
MODEL_STEP       = 0.005    # V
TIMEOUT          = 600      # s, one ngspice run

# model parameters as the model bench prints them
MODEL_PARAMETERS = [
    # printed                     parameter             scale
    ("sink_20_ua",                "sink_20",            1e-6),
    ("sink_100_ua",               "sink_100",           1e-6),
    ("source_20_ua",              "source_20",          1e-6),
    ("source_100_ua",             "source_100",         1e-6),
    ("sink_supply_per_v",         "sink_supply",        1),
    ("source_supply_per_v",       "source_supply",      1),
    ("sink_conductance_per_v",    "sink_conductance",   1),
    ("source_conductance_per_v",  "source_conductance", 1),
    ("sink_knee_mv",              "sink_knee",          1e-3),
    ("source_knee_mv",            "source_knee",        1e-3),
    ("sink_trim_pct",             "sink_trim",          1e-2),
    ("source_trim_pct",           "source_trim",        1e-2),
    ("sink_leak_ua",              "sink_leak",          1e-6),
    ("source_leak_ua",            "source_leak",        1e-6),
]

MODEL_DECK = """\
* cinchbias model curves
.model cbout cinchbias_output
+ {parameters}
+ vdd_nominal={vdd} v_hold={hold}

.include {root}/benches/pins.spice
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k
xpins   VDD    PD     TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  cb_pins

""" + MODEL_INSTANCE + """\
set wr_singlescale
set wr_vecnames

dc Vout 0 {vdd} {step}
let vout   = v(HOLD)
let sink   = -i(Vms)
let source = i(Vmq)
wrdata output.dat vout sink source

dc Vdd {low} {high} 0.01
let vdd    = v(VDD)
let sink   = -i(Vms)
let source = i(Vmq)
wrdata supply.dat vdd sink source
.endc
.end
"""

# KLayout's own Python draws the layout, with the kit's layer colours
RENDER = """
import json, sys
import klayout.lay as lay

gds, properties, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = 900
width = round(height * box.width() / box.height())
view.save_image_with_options(png, width, height, 0, 2, 0, box, False)

layers = []
node = view.begin_layers()
while not node.at_end():
    item = node.current()
    if item.visible and not item.bbox().empty():
        name = (item.name or item.source).replace(".drawing", "")
        layers.append([name, "#%06x" % (item.eff_fill_color(True) & 0xffffff)])
    node.next()
print(json.dumps({"box": [box.left, box.bottom, box.right, box.top], "layers": layers}))
"""


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


class Run:

    def __init__(self, folder, bench):
        self.folder = Path(folder)
        self.bench = bench
        self.cases = self.folder / "spec" / bench
        if not self.cases.is_dir():
            raise DatasheetError(f"{self.cases}: no such folder, the {bench} bench "
                                 f"has not been run into {self.folder}")
        self.sources = set()

    def case(self, name):
        folder = self.cases / name
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such run")
        return folder

    def table(self, name, *columns):
        folder = self.case(name)
        path = folder / f"{self.bench}.dat"
        table = measure.read_table(path)
        data = {column: measure.column(table, column, path) for column in columns}
        for column, values in data.items():
            if not np.all(np.isfinite(values)):
                raise DatasheetError(f"{path}: column '{column}' is not finite throughout")
        self.note_source(folder)
        return data

    def note_source(self, folder):
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{cells}: no such file, the run's netlist is unknown")
        text = cells.read_text()
        drawn = [name for name in ("cb_array", "cb_boostn") if f"* {name}, extracted" in text]
        self.sources.add("extracted array and boosters" if len(drawn) == 2
                         else "extracted array" if drawn else "schematic")

    def source(self):
        if len(self.sources) != 1:
            raise DatasheetError(f"{self.folder}: runs on mixed netlists "
                                 f"({', '.join(sorted(self.sources))})")
        return next(iter(self.sources))

    def values(self, row):
        path = self.folder / "spec" / "values.csv"
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
        except FileNotFoundError:
            raise DatasheetError(f"{path}: no such file") from None
        found = {}
        for record in records:
            if record.get("row") != row:
                continue
            try:
                found[record["where"]] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: garbled record of row {row}") from None
        if not found:
            raise DatasheetError(f"{path}: no row {row}")
        return found

    def title(self, what):
        return f"{what}, {self.source()}, run {shown(self.folder)}"


def group_mean(data, kind):
    names = SINKS if kind == "sink" else SOURCES
    return np.mean([data[name] for name in names], axis=0)


def change_pct(values, reference, where):
    if not reference > 0:
        raise DatasheetError(f"{where}: reference current {reference:g} A, expected a positive one")
    return 100 * (values / reference - 1)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def corner_legend(fig, extra=()):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"{kind}s, mean of four")
                for kind, style in STYLES.items()]
    handles += list(extra)
    fig.legend(handles=handles, loc="lower center", ncol=len(handles), frameon=False,
               handlelength=1.8, columnspacing=1.2)


def save(fig, title, name, legend_space=0.07):
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, legend_space, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, facecolor="white")
    plt.close(fig)

    # A palette of 256 colours keeps the stippled layout and dense curves small
    path = DOC / name
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    size = path.stat().st_size / 1024
    if size > LIMIT_KB:
        raise DatasheetError(f"{path}: {size:.0f} kB, over {LIMIT_KB} kB")
    print(f"{shown(path)}  {size:.0f} kB")


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def plot_compliance(folder):
    run = Run(folder, "compliance")
    curves = {}
    for range_ in RANGES:
        for corner in CORNERS:
            for end in SUPPLY_ENDS:
                where = run.case(f"{corner}_range_{range_}_vdd_{end}")
                data = run.table(where.name, "vsink", "vsource", "vdd", *OUTPUTS)
                vdd = float(np.mean(data["vdd"]))
                measure.require_span(data["vsink"], HEADROOM, vdd, what=f"{where}: sink sweep")
                # the sweep starts before the measured span, which is all that is drawn
                for kind, node, low in (("sink", "vsink", HEADROOM), ("source", "vsource", 0.0)):
                    current = group_mean(data, kind)
                    reference = measure.value_at(data[node], current, V_REFERENCE)
                    inside = data[node] >= low - 1e-9
                    curves[range_, corner, end, kind] = (
                        data[node][inside], change_pct(current[inside], reference, where))

    fig, axes = figure(1, 2, sharey=True)
    for axis, (range_, label) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            for end, width in SUPPLY_ENDS.items():
                for kind, style in STYLES.items():
                    axis.plot(*curves[range_, corner, end, kind], style,
                              color=COLOURS[corner], linewidth=width)
        for limit in (-COMPLIANCE_LIMIT, COMPLIANCE_LIMIT):
            axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
        axis.set_title(f"{label}, thin at 1.08 V, thick at 1.32 V")
        axis.set_xlabel("output voltage (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("current change from its value at 0.6 V (%)")

    limit = Line2D([], [], color="grey", linestyle=":", label="limit")
    corner_legend(fig, extra=[limit])
    save(fig, run.title("Output current against output voltage"), "plot_iout_vout.png")


def plot_rout(folder):
    run = Run(folder, "rout")
    figures = {}
    for corner in CORNERS:
        where = run.case(f"{corner}_range_1")
        log = where / "run.log"
        try:
            text = log.read_text()
        except FileNotFoundError:
            raise DatasheetError(f"{log}: no such file") from None
        found = [float(value) for value in re.findall(r"^rout_mohm\s*=\s*(\S+)", text, re.M)]
        if len(found) != len(OUTPUTS):
            raise DatasheetError(f"{log}: {len(found)} output resistances, "
                                 f"expected {len(OUTPUTS)}")
        run.note_source(where)
        figures[corner] = {"sink": found[:4], "source": found[4:]}

    fig, axis = figure()
    places = np.arange(len(CORNERS))
    for offset, (kind, hatch) in zip((-0.2, 0.2), (("sink", ""), ("source", "//"))):
        least = [min(figures[corner][kind]) for corner in CORNERS]
        axis.bar(places + offset, least, 0.36, hatch=hatch, edgecolor="black",
                 color=[COLOURS[corner] for corner in CORNERS], alpha=0.8,
                 label=f"{kind}s, least of four")
    axis.axhline(ROUT_STRETCH, color="grey", linestyle=":", linewidth=1)
    axis.set_yscale("log")
    axis.set_xticks(places, CORNERS)
    axis.set_ylabel("output resistance at 1 kHz and 0.6 V (MOhm)")
    axis.set_title("100 uA range, stretch goal 3 MOhm dotted")
    axis.grid(alpha=0.3, axis="y")
    handles = [Patch(facecolor="white", edgecolor="black", label="sinks, least of four"),
               Patch(facecolor="white", edgecolor="black", hatch="//",
                     label="sources, least of four")]
    fig.legend(handles=handles, loc="lower center", ncol=2, frameon=False)
    save(fig, run.title("Output resistance"), "plot_rout.png")


def plot_supply(folder):
    run = Run(folder, "supply")
    curves = {}
    for range_ in RANGES:
        for corner in CORNERS:
            where = run.case(f"{corner}_range_{range_}")
            data = run.table(where.name, "vdd", *OUTPUTS)
            measure.require_span(data["vdd"], VDD_LOW, VDD_HIGH, what=f"{where}: vdd sweep")
            for kind in STYLES:
                current = group_mean(data, kind)
                nominal = measure.value_at(data["vdd"], current, VDD_NOMINAL)
                curves[range_, corner, kind] = (data["vdd"], change_pct(current, nominal, where))

    fig, axes = figure(1, 2, sharey=True)
    for axis, (range_, label) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            for kind, style in STYLES.items():
                axis.plot(*curves[range_, corner, kind], style, color=COLOURS[corner])
        axis.set_title(f"{label}, outputs at 0.6 V")
        axis.set_xlabel("VDD (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("current change from its value at 1.2 V (%)")

    corner_legend(fig)
    save(fig, run.title("Output current against VDD"), "plot_iout_vdd.png")


def plot_ripple(folder):
    run = Run(folder, "ripple")
    waves = {}
    for range_ in RANGES:
        where = run.case(f"{RIPPLE_CORNER}_range_{range_}")
        data = run.table(where.name, "time", "sink0", "source0")
        time = data["time"]
        start, end = time[-1] - RIPPLE_WINDOW, time[-1]
        inside = measure.window(time, start, end)
        for name in ("sink0", "source0"):
            mean = measure.window_mean(time, data[name], start, end)
            change = change_pct(data[name][inside], mean, where)
            ripple = measure.ripple_pct(time, data[name], start, end)
            waves[range_, name] = (1e9 * time[inside], change, ripple)

    fig, axes = figure(1, 2, sharey=True)
    for axis, (range_, label) in zip(axes, RANGES.items()):
        for name, colour in (("sink0", "tab:blue"), ("source0", "tab:red")):
            time, change, ripple = waves[range_, name]
            axis.plot(time, change, color=colour, linewidth=1,
                      label=f"{name}, {ripple:.2f} % peak to peak")
        axis.set_title(label)
        axis.set_xlabel("time (ns)")
        axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), frameon=False)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("current change from its mean (%)")

    title = run.title(f"Ripple, 50 mV p-p 100 MHz square on VDD at {RIPPLE_CORNER}")
    save(fig, title, "plot_ripple.png", legend_space=0)


def plot_startup(folder):
    run = Run(folder, "startup")
    settle = {where.split()[0]: value for where, value in run.values("startup").items()
              if where.endswith(f"ramp={STARTUP_RAMP}")}
    if "tt" not in settle:
        raise DatasheetError(f"{run.folder}: no startup figure at tt with a {STARTUP_RAMP} s ramp")
    slowest = max(settle, key=settle.get)
    corners = ["tt"] if slowest == "tt" else ["tt", slowest]

    waves = {}
    for corner in corners:
        where = run.case(f"{corner}_ramp_{STARTUP_RAMP}")
        data = run.table(where.name, "time", "sink0", "source0")
        measure.require_span(data["time"], data["time"][0], STARTUP_SPAN, what=f"{where}: record")
        inside = data["time"] <= STARTUP_SPAN
        waves[corner] = {name: (1e6 * data["time"][inside], 1e6 * data[name][inside])
                         for name in ("sink0", "source0")}

    fig, axis = figure()
    for corner in corners:
        for kind, style in STYLES.items():
            axis.plot(*waves[corner][f"{kind}0"], style, color=COLOURS[corner])
    ramp = 1e6 * float(STARTUP_RAMP)
    axis.axvline(ramp, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output current, 100 uA range (uA)")
    axis.grid(alpha=0.3)

    handles = [Line2D([], [], color=COLOURS[corner],
                      label=f"{corner}, settled {settle[corner]:.2f} us after the ramp")
               for corner in corners]
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"{kind}0")
                for kind, style in STYLES.items()]
    handles.append(Line2D([], [], color="grey", linestyle=":", label="end of the ramp"))
    axis.legend(handles=handles, loc="lower right")

    title = run.title(f"Start-up from a {ramp:g} us supply ramp")
    save(fig, title, "plot_startup.png", legend_space=0)


def plot_wake(folder):
    run = Run(folder, "wake")
    fig, axes = figure(1, 2, sharey=True)
    for axis, (range_, label) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            data = run.table(f"{corner}_range_{range_}", "time", *OUTPUTS)
            time = data["time"]
            measure.require_span(time, WAKE_EDGE, WAKE_EDGE + WAKE_SPAN, what=f"{corner}: record")
            shown_part = time <= WAKE_EDGE + WAKE_SPAN
            for kind, style in STYLES.items():
                current = group_mean(data, kind)
                final = measure.window_mean(time, current, time[-1] - 1e-6, time[-1])
                axis.plot(1e6 * (time[shown_part] - WAKE_EDGE), 100 * current[shown_part] / final,
                          style, color=COLOURS[corner])
        axis.axhspan(99, 101, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(label)
        axis.set_xlabel("time after PD falls (us)")
        axis.set_ylim(0, 110)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output current over its final value (%)")
    corner_legend(fig, [Patch(color="grey", alpha=0.15, label="1% band")])
    save(fig, run.title("Wake-up after PD falls"), "plot_wake.png")


def trim_cases(folder):
    run = Run(folder, "trim_law")
    cases = {}
    for corner in TRIM_CORNERS:
        case = run.case(corner)
        run.note_source(case)
        cases[corner] = case
    return run, cases


def plot_trim(folder):
    run, cases = trim_cases(folder)
    fig, (level, step) = figure(1, 2)
    codes = np.arange(trim.CODES)
    for corner, case in cases.items():
        currents = trim.read(case / "sweep.dat", codes)
        for kind, columns in (("sink", slice(0, 4)), ("source", slice(4, 8))):
            mean = currents[:, columns].mean(axis=1)
            level.plot(codes, mean / NOMINAL[1], STYLES[kind], color=COLOURS[corner])
            step.plot(codes[1:], 100 * np.diff(mean) / mean[trim.DEFAULT], STYLES[kind],
                      color=COLOURS[corner])
    level.axhline(1, color="grey", linewidth=1)
    level.set_xlabel("TRIM code")
    level.set_ylabel("output over nominal, 27 C, 1.2 V")
    step.axhline(TRIM_STEP_LIMIT, color="grey", linestyle=":", linewidth=1)
    step.set_xlabel("upper code of the step")
    step.set_ylabel("step over the code-32 current (%)")
    step.set_ylim(0, 1)
    for axis in (level, step):
        axis.grid(alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=f"{corner} process and passives")
               for corner in cases]
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"{kind}s, mean of four")
                for kind, style in STYLES.items()]
    handles.append(Line2D([], [], color="grey", linestyle=":", label="0.8% step limit"))
    fig.legend(handles=handles, loc="lower center", ncol=3, frameon=False)
    save(fig, run.title("Current against TRIM code, 100 uA range"), "plot_trim.png",
         legend_space=0.12)


def plot_trim_law(folder):
    run, cases = trim_cases(folder)
    fig, axis = figure()
    for corner, case in cases.items():
        path = case / "law.dat"
        table = measure.read_table(path)
        temp = measure.column(table, "temp", path)
        data = {name: measure.column(table, name, path) for name in OUTPUTS}
        for kind, style in STYLES.items():
            axis.plot(temp, group_mean(data, kind) / NOMINAL[1], style, color=COLOURS[corner])
    kelvin = temp + trim.KELVIN
    law = kelvin / trim.T_NOMINAL
    axis.plot(temp, law, color="grey", linewidth=1)
    axis.fill_between(temp, 0.97 * law, 1.03 * law, color="grey", alpha=0.15, linewidth=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("trimmed output over nominal, 1.2 V")
    axis.grid(alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=f"{corner} process, trimmed at 27 C")
               for corner in cases]
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"{kind}s, mean of four")
                for kind, style in STYLES.items()]
    handles.append(Patch(color="grey", alpha=0.15, label="T / 300.15 K within 3%"))
    fig.legend(handles=handles, loc="lower center", ncol=3, frameon=False)
    save(fig, run.title("Trimmed current against temperature, 100 uA range"),
         "plot_trim_law.png", legend_space=0.12)


def plot_mismatch(folder):
    run = Run(folder, "mismatch")
    samples = sorted(path.name for path in run.cases.iterdir()
                     if path.is_dir() and re.fullmatch(r"tt_range_1(\.0)?_sample_\d+", path.name))
    if len(samples) != SAMPLES:
        raise DatasheetError(f"{run.cases}: {len(samples)} samples at tt in the 100 uA "
                             f"range, expected {SAMPLES}")

    deviations = {"sink": [], "source": []}
    for sample in samples:
        data = run.table(sample, *OUTPUTS)
        for kind, names in (("sink", SINKS), ("source", SOURCES)):
            values = [data[name] for name in names]
            if any(len(value) != 1 for value in values):
                raise DatasheetError(f"{run.case(sample)}: expected one row")
            deviations[kind] += list(measure.group_deviation_pct([value[0] for value in values]))

    fig, axis = figure()
    reach = max(np.max(np.abs(values)) for values in deviations.values())
    bins = np.linspace(-reach, reach, 41)
    for kind, colour in (("sink", "tab:blue"), ("source", "tab:red")):
        values = np.array(deviations[kind])
        axis.hist(values, bins=bins, color=colour, alpha=0.5,
                  label=f"{kind}s, sigma {np.std(values):.2f} %")
    axis.set_xlabel("deviation from the mean of its group of four (%)")
    axis.set_ylabel(f"outputs in {SAMPLES} samples")
    axis.legend(loc="upper right")
    axis.grid(alpha=0.3)

    title = run.title(f"Mismatch, {SAMPLES} samples at tt, 100 uA range")
    save(fig, title, "plot_mismatch.png", legend_space=0)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_parameters(run, case):
    path = run.case(case) / "command.log"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    printed = {}
    for line in lines:
        name, equals, value = line.partition("=")
        if equals:
            try:
                printed[name.strip()] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}: '{line}' is not a number") from None
    missing = [name for name, _, _ in MODEL_PARAMETERS if name not in printed]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {parameter: scale * printed[name] for name, parameter, scale in MODEL_PARAMETERS}


def corner_settings(run, case):
    path = run.case(case) / "header.spice"
    settings = {}
    for line in path.read_text().splitlines() if path.is_file() else []:
        fields = line.split()
        if len(fields) == 2 and fields[0] == ".param":
            name, _, value = fields[1].partition("=")
            settings[name] = value
    try:
        return float(settings["vdd"]), int(float(settings["range"]))
    except (KeyError, ValueError):
        raise DatasheetError(f"{path}: no vdd and range parameters") from None


def model_curves(run, case, folder):
    parameters = model_parameters(run, case)
    vdd, range_ = corner_settings(run, case)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("output.dat", "supply.dat"):
        (folder / stale).unlink(missing_ok=True)

    deck = folder / "curves.sp"
    deck.write_text(MODEL_DECK.format(
        parameters=" ".join(f"{name}={value:.6g}" for name, value in parameters.items()),
        vdd=vdd, hold=V_REFERENCE, range=range_, osdi=OSDI, step=MODEL_STEP, root=ROOT,
        low=VDD_LOW, high=VDD_HIGH))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"{deck}: ngspice ran out of time ({TIMEOUT} s)") from None
    log = folder / "curves.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise DatasheetError(f"{deck}: ngspice failed, see {log}")

    curves = {}
    for name, scale in (("output", "vout"), ("supply", "vdd")):
        path = folder / f"{name}.dat"
        table = measure.read_table(path)
        data = {column: measure.column(table, column, path) for column in (scale, "sink", "source")}
        for kind in STYLES:
            curves[name, kind] = (data[scale], 1e6 * data[kind])
    return range_, curves


def plot_model(folder, records):
    run = Run(folder, "model")
    if not OSDI.is_file():
        raise DatasheetError(f"{OSDI}: no compiled model, run make model")
    curves = {}
    for corner in CORNERS:
        for range_ in RANGES:
            case = f"{corner}_range_{range_}"
            found, curves[corner, range_] = model_curves(run, case, Path(records) / case)
            if found != range_:
                raise DatasheetError(f"{run.case(case)}: header gives range {found}")

    fig, axes = figure(2, 2, sharey="row")
    for row, (range_, label) in enumerate(RANGES.items()):
        for column, (sweep, scale) in enumerate((("output", "output voltage (V)"),
                                                 ("supply", "VDD (V), outputs at 0.6 V"))):
            axis = axes[row, column]
            for corner in CORNERS:
                for kind, style in STYLES.items():
                    axis.plot(*curves[corner, range_][sweep, kind], style, color=COLOURS[corner])
            axis.set_title(label)
            axis.set_xlabel(scale)
            axis.grid(alpha=0.3)
        axes[row, 0].set_ylabel("output current (uA)")

    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", linestyle=style, label=kind)
                for kind, style in STYLES.items()]
    fig.legend(handles=handles, loc="lower center", ncol=len(handles), frameon=False)
    title = f"Output current, Verilog-A model fitted in run {shown(run.folder)}"
    save(fig, title, "plot_model.png")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def plot_layout(gds, folder):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DatasheetError("PYTHON_EXE is not set, it must name a Python with klayout.lay")
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such file, run make layout")
    if not PROPERTIES.is_file():
        raise DatasheetError(f"{PROPERTIES}: no layer properties of the kit")

    Path(folder).mkdir(parents=True, exist_ok=True)
    picture = Path(folder) / "cb_array.png"
    picture.unlink(missing_ok=True)
    try:
        result = subprocess.run([python, "-c", RENDER, str(gds), str(PROPERTIES), str(picture)],
                                capture_output=True, text=True, timeout=TIMEOUT)
    except OSError as error:
        raise DatasheetError(f"PYTHON_EXE={python} does not run ({error.strerror})") from None
    if result.returncode != 0 or not picture.is_file():
        reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise DatasheetError(f"{gds}: KLayout drew no picture ({reason})")
    try:
        drawn = json.loads(result.stdout)
        left, bottom, right, top = drawn["box"]
        layers = drawn["layers"]
    except (ValueError, KeyError):
        raise DatasheetError(f"{gds}: KLayout gave no box and layers") from None
    if not layers or right <= left or top <= bottom:
        raise DatasheetError(f"{gds}: the layout is empty")

    fig, axis = figure()
    axis.imshow(plt.imread(picture), extent=(left, right, bottom, top), interpolation="antialiased")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    handles = [Patch(facecolor=colour, edgecolor="black", linewidth=0.5, label=name)
               for name, colour in layers]
    axis.legend(handles=handles, loc="center left", bbox_to_anchor=(1.05, 0.5), frameon=False)

    title = f"cb_array drawn layout, {shown(gds)}, {right - left:.1f} um x {top - bottom:.1f} um"
    save(fig, title, "plot_layout.png", legend_space=0)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py")
    parser.add_argument("plots", nargs="*", help="plots to make, all when none is named")
    for bench in ("compliance", "rout", "supply", "model", "ripple", "startup", "mismatch",
                  "wake", "trim"):
        parser.add_argument(f"--{bench}", default=RUNS / bench, metavar="DIR",
                            help=f"run folder of the {bench} bench")
    parser.add_argument("--records", default=RUNS / "model_curves", metavar="DIR",
                        help="folder for the model's own curves")
    parser.add_argument("--gds", default=GDS)
    options = parser.parse_args(argv)

    plots = {
        "compliance": lambda: plot_compliance(options.compliance),
        "rout":       lambda: plot_rout(options.rout),
        "supply":     lambda: plot_supply(options.supply),
        "model":      lambda: plot_model(options.model, options.records),
        "ripple":     lambda: plot_ripple(options.ripple),
        "startup":    lambda: plot_startup(options.startup),
        "mismatch":   lambda: plot_mismatch(options.mismatch),
        "wake":       lambda: plot_wake(options.wake),
        "trim":       lambda: plot_trim(options.trim),
        "trim_law":   lambda: plot_trim_law(options.trim),
        "layout":     lambda: plot_layout(options.gds, RUNS / "layout"),
    }
    unknown = [name for name in options.plots if name not in plots]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)} (plots: {', '.join(plots)})")

    try:
        for name in options.plots or plots:
            plots[name]()
    except (DatasheetError, MeasureError, OSError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
