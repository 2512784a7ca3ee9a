#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cir2sch.py   xschem schematics from hand-written subcircuits
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

HELP = """\
Types out NAME.sch, an xschem schematic of the subcircuit in NAME.cir, from
the IHP SG13G2 symbols and the xschem pins and labels. The schematic is
written beside the .cir file.

The .cir file holds exactly one .subckt, named as the file. Its ports keep
the order of the .subckt line and are inout unless a *.ipin, *.opin or
*.iopin line names them. Every device line is an X instance, and its model
picks the symbol:

  sg13_lv_nmos, sg13_lv_pmos   d g s b        w l ng m
  rppd                         P M body       w l b m
  cap_cmim                     c0 c1          w l m

Omitted ng, m and b take the values 1, 1 and 0, and w and l are required.
Lines starting with + continue the line above.

The pin instances are written in the order of the .subckt line and carry
sim_pinnumber 1, 2, 3 and so on, because xschem orders the ports of the
netlisted .subckt by either. A NAME.sym beside the .cir overrides both, so
its pins must come in the same order (in the file, or by sim_pinnumber on
every pin), and the script stops with an error where they do not.

The comment lines directly above a device, back to the last blank line,
ruled comment line or statement, are shown as a note beside that device,
wrapped at 36 characters. A group label written directly above the first
device of its group is part of that note. All other comments (banner, port
notes, group labels set apart by a blank line) are dropped. A blank line or
ruled comment line also starts a new row of devices.

With --check nothing is written. Every given .cir is typed out in memory
and compared with the NAME.sch beside it, and each one that differs is
named. The exit status is 0 when all match, 1 when one differs and 2 on an
input error."""

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"


class CellError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit symbols
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kind:
    label:    str
    nodes:    int
    order:    tuple
    defaults: tuple


MOS  = Kind("MOS (d g s b, w l ng m)",   4, ("l", "w", "ng", "m"), (("ng", "1"), ("m", "1")))
RPPD = Kind("rppd (P M body, w l b m)",  3, ("w", "l", "b", "m"),  (("b", "0"), ("m", "1")))
CMIM = Kind("cap_cmim (c0 c1, w l m)",   2, ("w", "l", "m"),       (("m", "1"),))

# Pin offsets in @pinlist order. The third rppd node goes to the body
# attribute, because the symbol has no body pin.
SYMBOLS = {
    "sg13_lv_nmos": (MOS,  [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": (MOS,  [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "rppd":         (RPPD, [(0, -30), (0, 30)]),
    "cap_cmim":     (CMIM, [(0, -30), (0, 30)]),
}
REQUIRED = ("w", "l")

PIN_SYMBOLS = {
    "ipin":  "devices/ipin.sym",
    "opin":  "devices/opin.sym",
    "iopin": "devices/iopin.sym",
}
LABEL_SYMBOL = "devices/lab_pin.sym"

# xschem reads commas, colons and .. in a label as bus notation and a
# leading # as an unnamed net, so those are refused in net names
NET_NAME    = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.<>\[\]-]*")
DEVICE_NAME = re.compile(r"[Xx][A-Za-z0-9_]+")
VALUE       = re.compile(r"[^\s{}\"\\=]+")
RULE        = re.compile(r"[-=*#_~+. ]*")
DIRECTIVE   = re.compile(r"\*\.(ipin|opin|iopin)\b(.*)", re.IGNORECASE)
GENERATED   = re.compile(r"[lp]\d+", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Subcircuit reader
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name:    str
    model:   str
    kind:    Kind
    nodes:   list
    params:  dict
    note:    list
    line:    int
    new_row: bool


@dataclass
class Cell:
    name:       str
    path:       Path
    ports:      list
    directions: dict = field(default_factory=dict)
    devices:    list = field(default_factory=list)


def statements(path, text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined or not joined[-1][1] or joined[-1][1].startswith("*"):
                raise CellError(f"{path}:{number}: continuation line follows no statement")
            first, previous = joined[-1]
            joined[-1] = (first, previous + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def check_net(where, net, what):
    if not NET_NAME.fullmatch(net) or ".." in net:
        raise CellError(f"{where}: {what} '{net}' is not a plain net name "
                        "(letters, digits, _ . - < > [ ] and no leading #)")


def read_device(path, number, line, note, new_row):
    where = f"{path}:{number}"
    fields = line.split()
    name = fields[0]
    if not DEVICE_NAME.fullmatch(name):
        raise CellError(f"{where}: device name '{name}' may hold only letters, "
                        "digits and underscores after the X")
    if GENERATED.fullmatch(name[1:]):
        raise CellError(f"{where}: device name '{name}' would clash with the "
                        "pin and label names of the schematic")

    # nodes and model, then parameters
    positional = []
    params = {}
    for item in fields[1:]:
        if "=" not in item:
            if params:
                raise CellError(f"{where}: {name} has '{item}' among its parameters, "
                                "where only key=value can stand")
            positional.append(item)
            continue
        key, _, value = item.partition("=")
        key = key.lower()
        if key in params:
            raise CellError(f"{where}: {name} gives '{key}' twice")
        if not VALUE.fullmatch(value):
            raise CellError(f"{where}: {name} has an empty or unreadable value in '{item}'")
        params[key] = value
    if not positional:
        raise CellError(f"{where}: {name} has no nodes and no model")

    # symbol from the model
    *nodes, model = positional
    model = model.lower()
    if model not in SYMBOLS:
        raise CellError(f"{where}: unknown device '{name}' with model '{positional[-1]}', "
                        f"expected one of {', '.join(SYMBOLS)}")
    kind, _ = SYMBOLS[model]
    if len(nodes) != kind.nodes:
        raise CellError(f"{where}: {name} needs {kind.nodes} nodes before its model "
                        f"{model}, found {len(nodes)}")
    for node in nodes:
        check_net(where, node, f"{name} node")
    for key in params:
        if key not in kind.order:
            raise CellError(f"{where}: {name} has parameter '{key}', "
                            f"which a {kind.label} does not take")
    for key in REQUIRED:
        if key not in params:
            raise CellError(f"{where}: {name} lacks {key}=")
    for key, value in kind.defaults:
        params.setdefault(key, value)

    return Device(name, model, kind, nodes, params, note, number, new_row)


def read_directive(where, cell, directive):
    direction = directive.group(1).lower()
    names = directive.group(2).split()
    if not names:
        raise CellError(f"{where}: *.{direction} names no port")
    for name in names:
        if name not in cell.ports:
            raise CellError(f"{where}: '{name}' in *.{direction} is not a port of {cell.name}")
        if name in cell.directions:
            raise CellError(f"{where}: port '{name}' is given a direction twice")
        cell.directions[name] = direction


def read_subckt(where, path, line):
    fields = line.split()[1:]
    if not fields:
        raise CellError(f"{where}: .subckt without a name")
    name, ports = fields[0], fields[1:]
    if name != path.stem:
        raise CellError(f"{where}: subcircuit '{name}' must be named as its file, "
                        f"'{path.stem}'")
    if not ports:
        raise CellError(f"{where}: {name} has no ports")
    for port in ports:
        if "=" in port or port.lower() == "params:":
            raise CellError(f"{where}: parameters on the .subckt line are not supported")
        check_net(where, port, "port")
        if ports.count(port) > 1:
            raise CellError(f"{where}: port {port} is listed twice")
    return Cell(name, path, ports)


def read_cell(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CellError(f"{path}: cannot read ({error})") from None

    cell = None
    ended = False
    note = []
    new_row = True
    for number, line in statements(path, text):
        where = f"{path}:{number}"
        inside = cell is not None and not ended

        # blank lines and comments
        if not line:
            note, new_row = [], True
            continue
        if line.startswith("*"):
            directive = DIRECTIVE.match(line)
            comment = line[1:].strip()
            if not inside:
                pass
            elif directive:
                read_directive(where, cell, directive)
                note = []
            elif RULE.fullmatch(comment):
                note, new_row = [], True
            else:
                note.append(comment)
            continue

        # statements
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise CellError(f"{where}: a second .subckt, but a cell file holds exactly one")
            cell = read_subckt(where, path, line)
        elif keyword == ".ends":
            if not inside:
                raise CellError(f"{where}: .ends without an open .subckt")
            rest = line.split()[1:]
            if rest and rest[0] != cell.name:
                raise CellError(f"{where}: .ends {rest[0]} closes {cell.name}")
            ended = True
        elif keyword == ".end" and ended:
            pass
        elif keyword.startswith("x") and inside:
            device = read_device(path, number, line, note, new_row)
            for other in cell.devices:
                if other.name.lower() == device.name.lower():
                    raise CellError(f"{where}: {device.name} is already used on line {other.line}")
            cell.devices.append(device)
            new_row = False
        else:
            raise CellError(f"{where}: unsupported line '{line}', expected a comment, "
                            ".subckt, .ends or an X device between them")
        note = []

    if cell is None:
        raise CellError(f"{path}: no .subckt found")
    if not ended:
        raise CellError(f"{path}: {cell.name} has no .ends")
    return cell


# ----------------------------------------------------------------------------
# Symbol pin order
# ----------------------------------------------------------------------------

def symbol_ports(path):
    # xschem sorts the pins by sim_pinnumber only when every pin carries one
    pins = []
    for line in path.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        name = re.search(r"\bname=(\S+)", line)
        number = re.search(r"\bsim_pinnumber=(\d+)", line)
        if name:
            pins.append((name.group(1), int(number.group(1)) if number else None))
    if pins and all(number is not None for _, number in pins):
        pins.sort(key=lambda pin: pin[1])
    return [name for name, _ in pins]


def check_symbol(cell):
    # A NAME.sym beside the schematic sets the .subckt port order when xschem
    # netlists the cell, whatever the order of the pin instances.
    symbol = cell.path.with_suffix(".sym")
    if not symbol.exists():
        return
    ports = symbol_ports(symbol)
    if ports != cell.ports:
        raise CellError(f"{symbol}: pins {' '.join(ports)} differ from the ports "
                        f"{' '.join(cell.ports)} of {cell.path}, and xschem netlists "
                        "the cell in the order of the symbol")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

COLUMNS     = 6
PIN_PITCH   = 40
GRID_LEFT   = 400
WIRE        = 30
BODY_WIRE   = 80
NOTE_RIGHT  = 160
NOTE_WIDTH  = 36
LABEL_SIZE  = 0.33
NOTE_SIZE   = 0.3
TITLE_SIZE  = 0.4


def text_width(text, size):
    # xschem font cell of 20 plus 10 spacing, times the text size
    return 30 * size * len(text)


def snap(value, step=20):
    return int(math.ceil(value / step) * step)


def pin_stubs(device):
    _, pins = SYMBOLS[device.model]
    stubs = []
    for (x, y), net in zip(pins, device.nodes):
        if x < 0:
            end, flip = (x - WIRE, y), 0
        elif y == 0:
            end, flip = (x + BODY_WIRE, y), 1
        else:
            end, flip = (x, y + WIRE if y > 0 else y - WIRE), 0
        stubs.append(((x, y), end, flip, net))
    return stubs


def note_lines(device):
    lines = []
    for line in device.note:
        lines += textwrap.wrap(line, NOTE_WIDTH, break_long_words=False)
    return lines


def note_offset(device):
    if device.kind is MOS:
        return snap(20 + BODY_WIRE + 20 + text_width(device.nodes[3], LABEL_SIZE))
    return NOTE_RIGHT


def layout(cell):
    left = max([10 - end[0] + text_width(net, LABEL_SIZE)
                for device in cell.devices
                for _, end, flip, net in pin_stubs(device) if not flip] + [60])
    right = max([note_offset(device)
                 + max([text_width(line, NOTE_SIZE) for line in note_lines(device)] + [0])
                 for device in cell.devices] + [NOTE_RIGHT])
    lines = max([len(note_lines(device)) for device in cell.devices] + [0])
    column_pitch = snap(left + right + 60, 40)
    row_pitch = snap(max(220, 50 * NOTE_SIZE * lines + 180), 40)
    origin = snap(GRID_LEFT + left, 40)

    groups = []
    for device in cell.devices:
        if device.new_row or not groups:
            groups.append([])
        groups[-1].append(device)

    # a long group is split into rows of even length
    places = []
    row = 0
    for group in groups:
        width = math.ceil(len(group) / math.ceil(len(group) / COLUMNS))
        for index, _ in enumerate(group):
            places.append((origin + column_pitch * (index % width),
                           row_pitch * (row + index // width)))
        row += math.ceil(len(group) / width)
    return places


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def instance(symbol, x, y, flip, attributes):
    return f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}"


def text(body, x, y, size):
    return f"T {{{quote(body)}}} {x} {y} 0 0 {size} {size} {{}}"


def device_attributes(device):
    # The instance name drops the X and spiceprefix puts it back, so the
    # netlist shows the name of the .cir. The rppd value expression is left
    # to the symbol template.
    lines = [f"name={device.name[1:]}"]
    lines += [f"{key}={device.params[key]}" for key in device.kind.order]
    lines.append(f"model={device.model}")
    if device.kind is RPPD:
        lines.append(f"body={device.nodes[2]}")
    lines.append(f"spiceprefix={device.name[0]}")
    return "\n".join(lines)


def schematic(cell):
    texts = []
    wires = []
    parts = []

    # title
    title = f"Typed out by tools/cir2sch.py from {cell.name}.cir. Do not edit by hand."
    texts.append(text(title, -120, -160, TITLE_SIZE))

    # ports in .subckt order
    for index, port in enumerate(cell.ports, 1):
        symbol = PIN_SYMBOLS[cell.directions.get(port, "iopin")]
        parts.append(instance(symbol, 0, PIN_PITCH * (index - 1), 0,
                              f"name=p{index} lab={port} sim_pinnumber={index}"))

    # devices, labels and notes
    label = 0
    for device, (x, y) in zip(cell.devices, layout(cell)):
        parts.append(instance(f"sg13g2_pr/{device.model}.sym", x, y, 0,
                              device_attributes(device)))
        for (pin_x, pin_y), (end_x, end_y), flip, net in pin_stubs(device):
            # xschem saves a wire with its lower end point first
            start, end = sorted([(x + pin_x, y + pin_y), (x + end_x, y + end_y)])
            wires.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}")
            label += 1
            parts.append(instance(LABEL_SYMBOL, x + end_x, y + end_y, flip,
                                  f"name=l{label} sig_type=std_logic lab={net}"))
        if device.note:
            texts.append(text("\n".join(note_lines(device)), x + note_offset(device), y - 30,
                              NOTE_SIZE))

    head = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + texts + wires + parts) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="cir2sch.py", description=HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cells", nargs="+", metavar="NAME.cir",
                        help="hand-written subcircuit, typed out to NAME.sch beside it")
    parser.add_argument("--check", action="store_true",
                        help="write nothing and name every .sch that is not current")
    options = parser.parse_args(argv)

    failed = False
    stale = []
    for name in options.cells:
        path = Path(name)
        try:
            if path.suffix != ".cir":
                raise CellError(f"{path}: expected a .cir file")
            cell = read_cell(path)
            check_symbol(cell)
            typed = schematic(cell)
        except CellError as error:
            print(f"cir2sch: {error}", file=sys.stderr)
            failed = True
            continue

        target = path.with_suffix(".sch")
        if not options.check:
            target.write_text(typed)
        elif not target.exists():
            stale.append(f"{target} (missing)")
        elif target.read_text() != typed:
            stale.append(f"{target} (differs from {path})")

    for entry in stale:
        print(f"cir2sch: not current: {entry}", file=sys.stderr)
    if failed:
        return 2
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
