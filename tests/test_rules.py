# ----------------------------------------------------------------------------
# test_rules.py   known-answer tests of the LU.b and wide-spacing figures
# ----------------------------------------------------------------------------

# The layouts are drawn at test time from the rectangles (um) under
# cases/rules, each in the order written and in reverse.

import json
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"
SCRIPT = ROOT / "tools" / "rules.py"
PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
              / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
ORDERS = ["written", "reversed"]
NONE = 999.0

# Only KLayout's Python writes the layouts, so this runs under $PYTHON_EXE.
DRAW = """
import json, sys
import klayout.db as db

for job in json.load(open(sys.argv[1])):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in job["cells"]:
        layout.create_cell(name)
    for name, content in job["cells"].items():
        cell = layout.cell(name)
        for layer, items in content.items():
            if layer == "instances":
                for child, x, y in items:
                    cell.insert(db.DCellInstArray(layout.cell(child).cell_index(), db.DTrans(db.DVector(x, y))))
            else:
                index = layout.layer(*job["numbers"][layer])
                for box in items:
                    cell.shapes(index).insert(db.DBox(*box))
    layout.write(job["gds"])
"""


# ----------------------------------------------------------------------------
# Interpreter, layers and layouts
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set. It must name a Python with KLayout's module (klayout.db).")
    try:
        found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE={python} does not run ({error.strerror})")
    if found.returncode != 0:
        reason = (found.stderr.strip().splitlines() or ["no message"])[-1]
        pytest.fail(f"PYTHON_EXE={python} cannot import klayout.db ({reason})")
    return python


@pytest.fixture(scope="session")
def layer_numbers():
    # The case files name the kit's layers, and the kit's own layer
    # properties give their numbers, so the script's table is checked too.
    if not PROPERTIES.is_file():
        pytest.fail(f"no KLayout layer properties of the kit at {PROPERTIES}")
    text = PROPERTIES.read_text()
    numbers = {}
    for name, layer, datatype in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", text):
        numbers[name] = [int(layer), int(datatype)]
    return numbers


def reversed_cells(cells):
    return {name: {layer: items[::-1] for layer, items in reversed(content.items())}
            for name, content in reversed(cells.items())}


@pytest.fixture(scope="session")
def layouts(python_exe, layer_numbers, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    jobs = []
    for path in sorted(CASES.glob("*.json")):
        cells = json.loads(path.read_text())["cells"]
        names = {layer for content in cells.values() for layer in content} - {"instances"}
        numbers = {}
        for name in names:
            kit_name = name if "." in name else f"{name}.drawing"
            if kit_name not in layer_numbers:
                pytest.fail(f"{path.name}: the kit has no layer {kit_name}")
            numbers[name] = layer_numbers[kit_name]
        for order, drawn in zip(ORDERS, (cells, reversed_cells(cells))):
            jobs.append({"cells": drawn, "numbers": numbers, "gds": str(folder / f"{path.stem}.{order}.gds")})

    plan = folder / "jobs.json"
    plan.write_text(json.dumps(jobs))
    drawn = subprocess.run([python_exe, "-c", DRAW, str(plan)], capture_output=True, text=True)
    if drawn.returncode != 0:
        pytest.fail(f"the test layouts were not drawn: {drawn.stderr.strip()}")
    return folder


def run(python_exe, gds, *options):
    return subprocess.run([python_exe, str(SCRIPT), str(gds), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        assert match, f"unparsed line: {line!r}"
        found[match[1]] = float(match[2])
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# LU.b distances may lie up to 5 nm above the exact value, never below it.
# Spaces are exact.
EXPECTED = [
    # case                  LU.b worst  count   space worst  count
    ("lub_pass",               18.5,      0,       NONE,       0),
    ("lub_fail",               24.0,      1,       NONE,       0),
    ("lub_near_miss",          20.05,     1,       NONE,       0),
    ("lub_diagonal_pass",      19.986,    0,       NONE,       0),
    ("lub_diagonal_fail",      20.05,     1,       NONE,       0),
    ("lub_two_areas",          23.5,      1,       NONE,       0),
    ("lub_two_violations",     25.0,      2,       NONE,       0),
    ("lub_two_ends",           24.187,    1,       NONE,       0),
    ("lub_ignored",            15.0,      0,       NONE,       0),
    ("lub_hierarchy",          15.0,      0,       NONE,       0),
    ("lub_no_tie",             NONE,      1,       NONE,       0),
    ("other_top",              18.5,      0,       NONE,       0),
    ("m1_pass",                 0.0,      0,       0.22,       0),
    ("m1_fail",                 0.0,      0,       0.2,        1),
    ("m1_near_miss",            0.0,      0,       0.215,      1),
    ("m1_both_wide_pass",       0.0,      0,       0.22,       0),
    ("m1_both_wide_fail",       0.0,      0,       0.2,        1),
    ("m1_not_wide",             0.0,      0,       NONE,       0),
    ("m1_short_run",            0.0,      0,       NONE,       0),
    ("m1_run_over",             0.0,      0,       0.2,        1),
    ("m1_two_spaces",           0.0,      0,       0.25,       0),
    ("m1_two_violations",       0.0,      0,       0.2,        2),
    ("m1_wide_long",            0.0,      0,       0.2,        1),
    ("m2_wide_long_pass",       0.0,      0,       0.6,        0),
    ("m2_wide_long_fail",       0.0,      0,       0.55,       1),
    ("m2_wide_short_run",       0.0,      0,       0.45,       0),
    ("m3_pass",                 0.0,      0,       0.24,       0),
    ("m3_fail",                 0.0,      0,       0.23,       1),
    ("m3_not_wide",             0.0,      0,       NONE,       0),
    ("mn_every_layer",          0.0,      0,       0.23,       3),
    ("tm2_pass",                0.0,      0,       5.0,        0),
    ("tm2_fail",                0.0,      0,       4.5,        1),
    ("tm2_both_wide",           0.0,      0,       4.5,        1),
    ("tm2_short_run",           0.0,      0,       NONE,       0),
    ("tm2_not_wide",            0.0,      0,       NONE,       0),
    ("space_two_layers",        0.0,      0,       0.25,       0),
]


def test_every_case_has_figures():
    listed = {case for case, *_ in EXPECTED} | {"two_tops", "no_activ"}
    assert listed == {path.stem for path in CASES.glob("*.json")}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("case, lub_worst, lub_count, space_worst, space_count", EXPECTED,
                         ids=[row[0] for row in EXPECTED])
def test_figures(python_exe, layouts, case, order, lub_worst, lub_count, space_worst, space_count):
    found = figures(run(python_exe, layouts / f"{case}.{order}.gds"))
    assert set(found) == {"lub_worst_um", "lub_violations", "wide_space_violations", "wide_space_worst_um"}

    if lub_worst in (0.0, NONE):
        assert found["lub_worst_um"] == lub_worst
    else:
        assert lub_worst <= found["lub_worst_um"] <= lub_worst + 0.005
    assert found["lub_violations"] == lub_count
    assert found["wide_space_worst_um"] == pytest.approx(space_worst, abs=0.0005)
    assert found["wide_space_violations"] == space_count


# ----------------------------------------------------------------------------
# Inputs that can't be measured
# ----------------------------------------------------------------------------

def missing(layouts, folder):
    return folder / "missing.gds"


def garbled(layouts, folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def truncated(layouts, folder):
    whole = (layouts / "lub_pass.written.gds").read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def two_tops(layouts, folder):
    return layouts / "two_tops.written.gds"


def no_activ(layouts, folder):
    return layouts / "no_activ.written.gds"


@pytest.mark.parametrize("make, words", [
    (missing,   "no such file"),
    (garbled,   "not a GDS file"),
    (truncated, "unreadable GDS"),
    (two_tops,  "no cell cb_array and 2 top cells"),
    (no_activ,  "no Activ 1/0"),
], ids=["missing", "garbled", "truncated", "two_tops", "no_activ"])
def test_refused(python_exe, layouts, tmp_path, make, words):
    refused(run(python_exe, make(layouts, tmp_path)), words)


def refused(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert message.startswith("rules.py: ") and words in message, message


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def test_netlist_of_measured_cell(python_exe, layouts):
    netlist = CASES / "netlist_cb_array.spice"
    found = figures(run(python_exe, layouts / "lub_pass.written.gds", "--netlist", str(netlist)))
    assert 18.5 <= found["lub_worst_um"] <= 18.505


@pytest.mark.parametrize("netlist, words", [
    ("netlist_cb_bank.spice", "no subcircuit cb_array"),
    ("netlist_missing.spice", "cannot read"),
], ids=["other_cell", "missing"])
def test_netlist_refused(python_exe, layouts, netlist, words):
    result = run(python_exe, layouts / "lub_pass.written.gds", "--netlist", str(CASES / netlist))
    refused(result, words)
