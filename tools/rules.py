# ----------------------------------------------------------------------------
# rules.py   latch-up reach and wide-metal spacing of a layout
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

import klayout.db as db

TOP = "cb_array"

# Layer numbers as the kit's KLayout technology gives them in its layer
# properties. The kit has no N+ implant layer to draw. Activ that pSD does not
# cover is N+ unless nSD:block is drawn over it, and nSD:drawing only marks
# the high-ohmic resistor, so it is not read.
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "nSD.block": (7, 21),
    "NWell":     (31, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, largest distance of N+ Activ in the substrate from a tie (um)
TIE_REACH = 20.0

# M1.e, M1.f, Mn.e, Mn.f and TM2.bR in um. Beside a line wider than width,
# the space must be at least space where the two edges run in parallel for
# more than run. TopMetal1 has no such rule.
WIDE = [
    # layer        width   run     space
    ("Metal1",      0.30,   1.0,   0.22),
    ("Metal1",     10.00,  10.0,   0.60),
    ("Metal2",      0.39,   1.0,   0.24),
    ("Metal2",     10.00,  10.0,   0.60),
    ("Metal3",      0.39,   1.0,   0.24),
    ("Metal3",     10.00,  10.0,   0.60),
    ("Metal4",      0.39,   1.0,   0.24),
    ("Metal4",     10.00,  10.0,   0.60),
    ("Metal5",      0.39,   1.0,   0.24),
    ("Metal5",     10.00,  10.0,   0.60),
    ("TopMetal2",   5.00,  50.0,   5.00),
]

# Spaces up to twice a rule's value are measured, so that a clean layout
# still shows its closest approach. NONE stands for no space in that reach,
# and for N+ Activ with no tie at all.
REACH = 2.0
NONE = 999.0

# The ties grow by a polygon just inside the circle, its corners rounded
# inward, so the distance found errs high, by at most 4 nm at 20 um.
SIDES = 256
RESOLUTION = 0.001


class RulesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def load(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except FileNotFoundError:
        raise RulesError(f"{path}: no such file") from None
    except OSError as error:
        raise RulesError(f"{path}: cannot read ({error.strerror})") from None

    # A GDS opens with a HEADER record. KLayout would try other formats on
    # anything else, so the check is made here to keep the message plain.
    if head != b"\x00\x06\x00\x02":
        raise RulesError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise RulesError(f"{path}: unreadable GDS ({reason})") from None

    if layout.has_cell(TOP):
        return layout, layout.cell(TOP)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path}: no cell {TOP} and {len(tops)} top cells")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def grown(ties, radius):
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * step / SIDES)),
                                  int(radius * math.sin(2 * math.pi * step / SIDES)))
                         for step in range(SIDES)])
    return ties.minkowski_sum(circle)


def latchup(layout, cell):
    activ = region(layout, cell, "Activ")
    if activ.is_empty():
        raise RulesError(f"{cell.name}: no Activ {LAYERS['Activ'][0]}/{LAYERS['Activ'][1]}")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")

    nplus = (activ - psd - region(layout, cell, "nSD.block") - nwell).merged()
    ties = ((activ & psd) - nwell).overlapping(region(layout, cell, "Cont"))
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return NONE, nplus.count()

    # count at the rule's reach
    dbu = layout.dbu
    outside = nplus - grown(ties, round(TIE_REACH / dbu))
    violations = nplus.overlapping(outside).count()

    # bisect on the radius that covers every N+ area
    box = nplus.bbox() + ties.bbox()
    near, far = 0, math.ceil(math.hypot(box.width(), box.height()))
    while far - near > RESOLUTION / dbu:
        middle = (near + far) // 2
        if (nplus - grown(ties, middle)).is_empty():
            far = middle
        else:
            near = middle
    return far * dbu, violations


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_spacing(layout, cell):
    dbu = layout.dbu
    violations, worst = 0, NONE

    for name in dict.fromkeys(layer for layer, *_ in WIDE):
        metal = region(layout, cell, name)
        markers = db.Region()
        for layer, width, run, space in WIDE:
            if layer != name:
                continue
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)

            # Shielding is off. With it, KLayout lets a wide line's own edges
            # hide the space to another wide line, and so misses every pair
            # of wide lines. Without it, a pair can also be seen past a line
            # in between, which only adds findings.
            pairs = metal.separation_check(wide, round(REACH * space / dbu), shielded=False,
                                           min_projection=round(run / dbu) + 1)
            for pair in pairs.each():
                worst = min(worst, pair.distance() * dbu)
                if pair.distance() < round(space / dbu):
                    markers.insert(pair.polygon(0))
        violations += markers.merged().count()

    return worst, violations


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Under signoff the extracted netlist is given too. It must hold the measured
# cell, so that the figures belong to the circuit that was extracted.
def check_netlist(path, name):
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise RulesError(f"{path}: cannot read ({error.strerror})") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}(\s|$)", text):
        raise RulesError(f"{path}: no subcircuit {name}, the cell measured")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing figures of a GDS")
    parser.add_argument("gds", nargs="?", default="build/layout/cb_array.gds")
    parser.add_argument("--netlist", help="extracted netlist that must hold the measured cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds)
        if arguments.netlist:
            check_netlist(arguments.netlist, cell.name)
        lub_worst, lub_violations = latchup(layout, cell)
        space_worst, space_violations = wide_spacing(layout, cell)
    except RulesError as error:
        sys.exit(f"rules.py: {error}")

    print(f"lub_worst_um = {lub_worst:.3f}")
    print(f"lub_violations = {lub_violations}")
    print(f"wide_space_violations = {space_violations}")
    print(f"wide_space_worst_um = {space_worst:.3f}")


if __name__ == "__main__":
    main()
