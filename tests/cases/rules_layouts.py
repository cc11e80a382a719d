#----------------------------------------------------------------------
# rules_layouts.py  small layouts for the rules script tests
#----------------------------------------------------------------------
# Usage: python3 tests/cases/rules_layouts.py CASE OUT.gds

import sys

import klayout.db as db

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)


def tie(draw, x, y):
    draw(ACTIV, (x, y, x + 1.0, y + 1.0))
    draw(PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))
    draw(CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))


def pair(draw, layer, wide, narrow, space, run):
    """A wide line and a narrow one beside it over the given run."""
    draw(layer, (0.0, 0.0, wide, run))
    draw(layer, (wide + space, 0.0, wide + space + narrow, run))


def latchup_far(draw):
    draw(ACTIV, (0.0, 0.0, 1.0, 1.0))
    tie(draw, 30.0, 0.0)


def latchup_near(draw):
    draw(ACTIV, (0.0, 0.0, 1.0, 1.0))
    tie(draw, 15.0, 0.0)


def latchup_in_well(draw):
    draw(ACTIV, (0.0, 0.0, 1.0, 1.0))
    draw(NWELL, (-1.0, -1.0, 2.0, 2.0))
    tie(draw, 40.0, 0.0)


def latchup_long(draw):
    # Only the strip's far end lies beyond 20 um of the tie
    draw(ACTIV, (0.0, 0.0, 30.0, 0.5))
    tie(draw, -2.0, -0.25)


def latchup_no_contact(draw):
    draw(ACTIV, (0.0, 0.0, 1.0, 1.0))
    draw(ACTIV, (5.0, 0.0, 6.0, 1.0))
    draw(PSD, (4.9, -0.1, 6.1, 1.1))


CASES = {
    "latchup_far":        latchup_far,
    "latchup_near":       latchup_near,
    "latchup_in_well":    latchup_in_well,
    "latchup_long":       latchup_long,
    "latchup_no_contact": latchup_no_contact,
    "metal1_close":       lambda draw: pair(draw, METAL1, 0.40, 0.16, 0.20, 5.0),
    "metal1_spaced":      lambda draw: pair(draw, METAL1, 0.40, 0.16, 0.22, 5.0),
    "metal1_short":       lambda draw: pair(draw, METAL1, 0.40, 0.16, 0.20, 1.0),
    "metal1_narrow":      lambda draw: pair(draw, METAL1, 0.30, 0.16, 0.20, 5.0),
    "metal3_close":       lambda draw: pair(draw, METAL3, 0.50, 0.20, 0.22, 3.0),
    "metal2_wide":        lambda draw: pair(draw, METAL2, 12.0, 0.30, 0.50, 15.0),
    "metal2_wide_short":  lambda draw: pair(draw, METAL2, 12.0, 0.30, 0.50, 9.0),
    "topmetal2_close":    lambda draw: pair(draw, TOPMETAL2, 6.0, 2.0, 4.0, 60.0),
    "topmetal2_short":    lambda draw: pair(draw, TOPMETAL2, 6.0, 2.0, 4.0, 40.0),
}


def write(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("planted")

    def draw(spec, box):
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))

    CASES[case](draw)
    layout.write(str(path))


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2])
