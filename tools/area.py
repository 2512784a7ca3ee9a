# ----------------------------------------------------------------------------
# area.py   floorplan estimate of the macro from device areas
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

DIFFUSION = 0.38        # um, contact strip between fingers
RESISTOR_HEAD = 1.0     # um, both contact heads of a poly resistor
RESISTOR_SPACE = 0.4    # um, added to a resistor's width
CAP_BORDER = 1.0        # um, added to each side length of a MIM capacitor

UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


class AreaError(ValueError):
    pass


def length_um(text, where):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([unmp]?)", text)
    if not match:
        raise AreaError(f"{where}: cannot read the length '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def device_areas(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AreaError(f"{path}: cannot read ({error.strerror})") from None
    devices = 0.0
    caps = 0.0
    found = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Xx":
            continue
        where = f"{path}:{number}"
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        models = [field for field in fields[1:] if "=" not in field]
        model = models[-1] if models else ""
        try:
            if model.startswith("sg13_lv_"):
                width = length_um(values["w"], where)
                length = length_um(values["l"], where)
                fingers = int(values.get("ng", "1"))
                finger = width / fingers
                devices += finger * (fingers * (length + DIFFUSION) + DIFFUSION)
            elif model in ("rppd", "rhigh", "rsil"):
                width = length_um(values["w"], where)
                length = length_um(values["l"], where)
                devices += (length + RESISTOR_HEAD) * (width + RESISTOR_SPACE)
            elif model == "cap_cmim":
                width = length_um(values["w"], where)
                length = length_um(values["l"], where)
                caps += (width + CAP_BORDER) * (length + CAP_BORDER)
            else:
                raise AreaError(f"{where}: no area rule for the model '{model}'")
        except KeyError as missing:
            raise AreaError(f"{where}: no {missing.args[0]}= on the device") from None
        found = True
    if not found:
        raise AreaError(f"{path}: no devices")
    return devices, caps


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def estimate(drawn_area, drawn_netlist, netlists):
    drawn_devices, drawn_caps = device_areas(drawn_netlist)
    if drawn_area <= 0:
        raise AreaError(f"drawn area must be positive, got {drawn_area}")
    if drawn_caps:
        raise AreaError(f"{drawn_netlist}: the drawn cell holds capacitors")

    # the drawn array's own ratio of cell area to device area
    overhead = drawn_area / drawn_devices
    rows = []
    devices_total = 0.0
    caps_total = 0.0
    for path in netlists:
        devices, caps = device_areas(path)
        rows.append((Path(path).stem, devices, caps, devices * overhead))
        devices_total += devices * overhead
        caps_total += caps

    # MIM capacitors lie over the devices, so only an excess adds area
    footprint = drawn_area + devices_total
    return overhead, rows, footprint + max(0.0, caps_total - footprint), caps_total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/area.py")
    parser.add_argument("--drawn-area", type=float, required=True, help="um2 of the drawn cell")
    parser.add_argument("--drawn", required=True, help="schematic netlist of the drawn cell")
    parser.add_argument("netlists", nargs="+", help="schematic netlists of the undrawn cells")
    options = parser.parse_args(argv)
    try:
        overhead, rows, macro, caps = estimate(options.drawn_area, options.drawn, options.netlists)
    except AreaError as problem:
        print(f"area: {problem}", file=sys.stderr)
        return 1

    print(f"overhead = {overhead:.3f}")
    for name, devices, cell_caps, placed in rows:
        print(f"{name}_devices_um2 = {devices:.0f}")
        print(f"{name}_placed_um2 = {placed:.0f}")
        print(f"{name}_caps_um2 = {cell_caps:.0f}")
    print(f"caps_um2 = {caps:.0f}")
    print(f"macro_um2 = {macro:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
