#----------------------------------------------------------------------
# rules.py  latch-up and wide-metal spacing checks
#----------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/rules.py LAYOUT.gds [--cell NAME]
# Layer numbers and rule values are those of the kit's layout rules
# (SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2).

import argparse
import sys

import klayout.db as db

#----------------------------------------------------------------------
# layers
#----------------------------------------------------------------------

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METALS    = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
             "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

#----------------------------------------------------------------------
# rules in um
#----------------------------------------------------------------------

TIE_DISTANCE = 20.0

# rule, layer, line wider than, parallel run above, least space
SPACINGS = [
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22),
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24),
    ("M1.f",   "Metal1",    10.0,   10.0,  0.60),
    ("M2.f",   "Metal2",    10.0,   10.0,  0.60),
    ("M3.f",   "Metal3",    10.0,   10.0,  0.60),
    ("M4.f",   "Metal4",    10.0,   10.0,  0.60),
    ("M5.f",   "Metal5",    10.0,   10.0,  0.60),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,  5.00),
]

# The tie's reach is a polygon inscribed in the 20 um circle, so a point
# it misses may lie up to 25 nm inside the limit and is still reported.
CIRCLE_SIDES = 64


class InputError(Exception):
    pass


def read(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{path} has no cell {name}")
    else:
        tops = [cell for cell in layout.top_cells() if not cell.name.startswith("$$$")]
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def place(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; " \
           f"{box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f})"


#----------------------------------------------------------------------
# LU.b, N+ outside a well near a substrate tie
#----------------------------------------------------------------------

def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))

    radius = round(TIE_DISTANCE / layout.dbu)
    reach = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_SIDES)
    covered = ties.minkowski_sum(reach) if not ties.is_empty() else db.Region()
    found = []
    for part in (nplus - covered).each():
        found.append(f"LU.b    N+ Activ outside NWell at {place(layout, part.bbox())} "
                     f"lies more than {TIE_DISTANCE:g} um from a substrate tie")
    return found


#----------------------------------------------------------------------
# wide-line spacing
#----------------------------------------------------------------------

def spacing(layout, cell):
    found = []
    for rule, name, width, run, space in SPACINGS:
        metal = region(layout, cell, METALS[name])
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / layout.dbu),
                                       min_projection=round(run / layout.dbu) + 1)
        for pair in pairs.each():
            found.append(f"{rule:<7} {name} space {pair.distance() * layout.dbu:.3f} um "
                         f"at {place(layout, pair.bbox())} beside a line wider than {width:g} um "
                         f"over more than {run:g} um, least {space:g} um")
    return found


#----------------------------------------------------------------------
# main
#----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a layout")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(argv)

    try:
        layout, cell = read(options.gds, options.cell)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    found = latchup(layout, cell) + spacing(layout, cell)
    for line in found:
        print(line)
    print(f"rules: {cell.name}: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
