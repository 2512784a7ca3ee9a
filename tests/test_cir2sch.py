# ----------------------------------------------------------------------------
# test_cir2sch.py   schematics typed out from hand-written subcircuits
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "cir2sch.py"
CASES = ROOT / "tests" / "cases" / "cir2sch"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
XSCHEMRC = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

EXAMPLES = sorted(CASES.glob("ex_*.cir")) + sorted((ROOT / "cells").glob("*.cir"))
IDS = [f"{path.parent.name}/{path.name}" for path in EXAMPLES]

DEFAULTS = {
    "sg13_lv_nmos": {"ng": "1", "m": "1"},
    "sg13_lv_pmos": {"ng": "1", "m": "1"},
    "rppd":         {"b": "0", "m": "1"},
    "cap_cmim":     {"m": "1"},
}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def run_script(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=cwd, capture_output=True, text=True, timeout=60)


def xschem_env(work, home):
    # xschemrc reads PWD rather than the working folder
    env = dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT, PWD=str(work))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return env


def xschem_command(name, *tcl):
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
               "--tcl", "set top_subckt 1", "--tcl", "set undo_type memory"]
    for line in tcl:
        command += ["--tcl", line]
    return command + ["-o", "build/xschem", "-N", f"{name}.spice", f"cells/{name}.sch"]


def require_xschem():
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed, so the schematics cannot be netlisted")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_device(fields):
    positional = [item for item in fields if "=" not in item]
    params = {}
    for item in fields:
        if "=" in item:
            key, value = item.split("=", 1)
            params[key.lower()] = value
    return positional, params


def read_cir(path):
    ports, devices = None, {}
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "xX":
            positional, params = split_device(fields[1:])
            model = positional[-1].lower()
            devices[fields[0]] = (positional[:-1], model, {**DEFAULTS[model], **params})
    return ports, devices


def read_netlist(text):
    header, devices, directions = None, {}, {}
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        if line.startswith("**.subckt"):
            header, inside = fields[1:], True
        elif line.startswith("**.ends"):
            inside = False
        elif inside and line.startswith(("*.ipin", "*.opin", "*.iopin")):
            directions[fields[1]] = fields[0][2:]
        elif inside and fields and not line.startswith("*"):
            positional, params = split_device(fields[1:])
            devices[fields[0]] = (positional[:-1], positional[-1], params)
    return header, directions, devices


def read_directions(path):
    directions = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("*.ipin", "*.opin", "*.iopin"):
            for name in fields[1:]:
                directions[name] = fields[0][2:].lower()
    return directions


# ----------------------------------------------------------------------------
# Netlists of the examples
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    require_xschem()
    work = tmp_path_factory.mktemp("netlist")
    cells = work / "cells"
    cells.mkdir()
    for path in EXAMPLES:
        assert not (cells / path.name).exists(), f"{path.name} is both a case and a cell"
        shutil.copy(path, cells / path.name)
    result = run_script(*sorted(cells.glob("*.cir")))
    assert result.returncode == 0, result.stderr

    # every run is started before the first one is awaited, with one empty HOME
    env = xschem_env(work, work / "home")
    runs = {path.stem: subprocess.Popen(xschem_command(path.stem), cwd=work, env=env,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True)
            for path in EXAMPLES}
    texts = {}
    for name, run in runs.items():
        output, _ = run.communicate(timeout=120)
        assert run.returncode == 0, output
        texts[name] = (work / "build" / "xschem" / f"{name}.spice").read_text()
    return texts


@pytest.mark.parametrize("path", EXAMPLES, ids=IDS)
def test_port_order(netlists, path):
    ports, _ = read_cir(path)
    header, directions, _ = read_netlist(netlists[path.stem])
    assert header == [path.stem] + ports

    expected = {port: "iopin" for port in ports}
    expected.update(read_directions(path))
    assert directions == expected


@pytest.mark.parametrize("path", EXAMPLES, ids=IDS)
def test_devices(netlists, path):
    _, devices = read_cir(path)
    _, _, netlisted = read_netlist(netlists[path.stem])
    assert list(netlisted) == list(devices)
    for name, device in devices.items():
        assert netlisted[name] == device, name


@pytest.mark.parametrize("path", EXAMPLES, ids=IDS)
def test_no_globals(netlists, path):
    text = netlists[path.stem].lower()
    assert ".global" not in text
    assert "sub!" not in text
    assert "\n.subckt" not in text


# ----------------------------------------------------------------------------
# Schematic contents
# ----------------------------------------------------------------------------

def test_notes_and_title(tmp_path):
    shutil.copy(CASES / "ex_cascode.cir", tmp_path)
    assert run_script(tmp_path / "ex_cascode.cir").returncode == 0
    text = (tmp_path / "ex_cascode.sch").read_text()

    assert "T {Typed out by tools/cir2sch.py from ex_cascode.cir. Do not edit by hand.}" in text
    assert "T {long channel for output resistance}" in text
    assert "T {shutdown switch \\{off when EN_N is\nhigh\\}}" in text
    assert "source pair" not in text
    assert "example cascoded" not in text


def test_blank_line_starts_a_row(tmp_path):
    shutil.copy(CASES / "ex_mirror.cir", tmp_path)
    assert run_script(tmp_path / "ex_mirror.cir").returncode == 0
    places = {}
    for line in (tmp_path / "ex_mirror.sch").read_text().splitlines():
        if line.startswith("C {sg13g2_pr/"):
            fields = line.split()
            places[fields[-1].split("=")[1]] = (int(fields[2]), int(fields[3]))
    assert places["M1"][1] == places["M2"][1] and places["M1"][0] < places["M2"][0]
    assert places["R1"][0] == places["M1"][0] and places["R1"][1] > places["M1"][1]
    assert places["C1"][1] == places["R1"][1]


def test_rppd_value_expression(tmp_path):
    require_xschem()
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "ex_mirror.cir", tmp_path / "cells")
    assert run_script(tmp_path / "cells" / "ex_mirror.cir").returncode == 0
    assert "value=" not in (tmp_path / "cells" / "ex_mirror.sch").read_text()

    # the LVS format prints the symbol's value expression with the instance sizes
    env = xschem_env(tmp_path, tmp_path / "home")
    run = subprocess.run(xschem_command("ex_mirror", "set lvs_netlist 1"), cwd=tmp_path,
                         env=env, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    text = (tmp_path / "build" / "xschem" / "ex_mirror.spice").read_text()
    line = next(" ".join(item.split()) for item in logical_lines(text)
                if item.startswith("RR1 "))
    assert line.startswith("RR1 a b expr_eng( ( 70.0e-6 / 1u + 260.0 *")
    assert "$SUB=VSS $[rppd] w=1u l=20u b=0 m=1" in line


def test_xschem_saves_the_same_file(tmp_path):
    require_xschem()
    for path in sorted(CASES.glob("ex_*.cir")):
        shutil.copy(path, tmp_path)
        assert run_script(tmp_path / path.name).returncode == 0
        saved = tmp_path / f"saved_{path.stem}.sch"
        script = tmp_path / "save.tcl"
        script.write_text(f"xschem saveas {{{saved}}}\nexit\n")
        env = xschem_env(tmp_path, tmp_path / "home")
        run = subprocess.run(["xschem", "-n", "-s", "-x", "--rcfile", str(XSCHEMRC),
                              "--script", str(script), f"{path.stem}.sch"],
                             cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stdout + run.stderr

        # the first line carries the version of the xschem that saved the file
        written = (tmp_path / f"{path.stem}.sch").read_text().split("\n", 1)
        assert saved.read_text().split("\n", 1)[1] == written[1]


# ----------------------------------------------------------------------------
# Committed schematics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", EXAMPLES, ids=IDS)
def test_committed_schematic_is_current(path):
    result = run_script("--check", path)
    assert result.returncode == 0, result.stderr


def test_output_is_deterministic(tmp_path):
    shutil.copy(CASES / "ex_cascode.cir", tmp_path)
    assert run_script(tmp_path / "ex_cascode.cir").returncode == 0
    first = (tmp_path / "ex_cascode.sch").read_bytes()
    assert run_script(tmp_path / "ex_cascode.cir").returncode == 0
    assert (tmp_path / "ex_cascode.sch").read_bytes() == first
    assert first == (CASES / "ex_cascode.sch").read_bytes()


def test_check_names_stale_and_missing(tmp_path):
    for name in ("ex_mirror", "ex_single"):
        shutil.copy(CASES / f"{name}.cir", tmp_path)
    shutil.copy(CASES / "ex_mirror.sch", tmp_path)
    stale = tmp_path / "ex_mirror.sch"
    stale.write_text(stale.read_text().replace("w=10u", "w=12u", 1))

    result = run_script("--check", tmp_path / "ex_mirror.cir", tmp_path / "ex_single.cir")
    assert result.returncode == 1
    assert f"{tmp_path / 'ex_mirror.sch'} (differs from" in result.stderr
    assert f"{tmp_path / 'ex_single.sch'} (missing)" in result.stderr
    assert not (tmp_path / "ex_single.sch").exists()


# ----------------------------------------------------------------------------
# Symbol beside the schematic
# ----------------------------------------------------------------------------

def test_symbol_pin_order_is_guarded(tmp_path):
    require_xschem()
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "ex_single.cir", tmp_path / "cells")
    assert run_script(tmp_path / "cells" / "ex_single.cir").returncode == 0

    # xschem takes the port order from a symbol beside the schematic
    symbol = tmp_path / "cells" / "ex_single.sym"
    shutil.copy(CASES / "ex_single_swapped.sym", symbol)
    env = xschem_env(tmp_path, tmp_path / "home")
    run = subprocess.run(xschem_command("ex_single"), cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    header, _, _ = read_netlist((tmp_path / "build" / "xschem" / "ex_single.spice").read_text())
    assert header == ["ex_single", "B", "A"]

    result = run_script(tmp_path / "cells" / "ex_single.cir")
    assert result.returncode == 2
    assert f"{symbol}: pins B A differ from the ports A B" in result.stderr

    # sim_pinnumber on every pin puts the symbol back in .subckt order
    text = symbol.read_text()
    text = text.replace("{name=B dir=inout}", "{name=B dir=inout sim_pinnumber=2}")
    text = text.replace("{name=A dir=inout}", "{name=A dir=inout sim_pinnumber=1}")
    symbol.write_text(text)
    assert run_script(tmp_path / "cells" / "ex_single.cir").returncode == 0


# ----------------------------------------------------------------------------
# Input errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, line, message", [
    ("bad_garbled", 6, "XM2 needs 4 nodes before its model sg13_lv_nmos, found 3"),
    ("bad_unknown", 6, "unknown device 'XQ1'"),
    ("bad_param",   5, "XM1 has parameter 'ad'"),
    ("bad_port",    5, "'OUT' in *.opin is not a port of bad_port"),
    ("bad_title",   4, "subcircuit 'cb_other' must be named as its file"),
])
def test_input_error(tmp_path, name, line, message):
    shutil.copy(CASES / f"{name}.cir", tmp_path)
    result = run_script(f"{name}.cir", cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr.startswith(f"cir2sch: {name}.cir:{line}: {message}")
    assert not (tmp_path / f"{name}.sch").exists()


def test_missing_file(tmp_path):
    result = run_script(tmp_path / "cb_none.cir")
    assert result.returncode == 2
    assert f"cir2sch: {tmp_path / 'cb_none.cir'}: no such file" in result.stderr


def test_error_does_not_stop_other_files(tmp_path):
    for name in ("bad_unknown", "ex_single"):
        shutil.copy(CASES / f"{name}.cir", tmp_path)
    result = run_script("bad_unknown.cir", "ex_single.cir", cwd=tmp_path)
    assert result.returncode == 2
    assert (tmp_path / "ex_single.sch").exists()
