# =============================================================================
# layout_rule_cases.py  Small GDS cases for the layout rule script
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
TOP = "case"

# Layer numbers as the kit's layer table gives them
#   name            layer  datatype
LAYERS = {
    "Activ":        (1,    0),
    "pSD":          (14,   0),
    "nSD.block":    (7,   21),
    "NWell":        (31,   0),
    "PWell.block":  (46,  21),
    "IND":          (27,   0),
    "Metal1":       (8,    0),
    "Metal2":       (10,   0),
    "Metal3":       (30,   0),
    "Metal4":       (50,   0),
    "Metal5":       (67,   0),
    "TopMetal2":    (134,  0),
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(TOP)
        self.tie_cell = None

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        target = cell or self.top
        target.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y):
        """A 1 um P+ substrate tie, placed from a child cell to exercise flattening."""
        if self.tie_cell is None:
            self.tie_cell = self.layout.create_cell("ptap")
            self.box("Activ", 0, 0, 1, 1, self.tie_cell)
            self.box("pSD", -0.2, -0.2, 1.2, 1.2, self.tie_cell)
        self.top.insert(db.DCellInstArray(self.tie_cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))


# =============================================================================
# Common parts
# =============================================================================

def base(draw):
    """A tied N+ area and a Metal1 line far from the case under test."""
    draw.tie(-200, -200)
    draw.box("Activ", -197, -200, -195, -199)
    draw.box("Metal1", -200, -195, -199.84, -190)


def metal_pair(draw, layer, x, y, width, space, run, length=None, neighbour=0.2):
    length = length or run + 2
    draw.box(layer, x, y, x + width, y + length)
    left = x + width + space
    draw.box(layer, left, y, left + neighbour, y + run)


# =============================================================================
# Clean case
# =============================================================================

def clean(draw):
    base(draw)

    # N+ within 20 um of a tie, along the axis and diagonally
    draw.tie(0, 0)
    draw.box("Activ", 3, 0, 19, 1)
    draw.box("Activ", 14, 14, 15, 15)

    # N+ and P+ inside NWell, and Activ under nSD block, all far from ties
    draw.box("NWell", 40, -2, 60, 20)
    draw.box("Activ", 42, 2, 44, 4)
    draw.box("Activ", 46, 2, 48, 4)
    draw.box("pSD", 45.8, 1.8, 48.2, 4.2)
    draw.box("Activ", 3, -32, 5, -30)
    draw.box("nSD.block", 2.8, -32.2, 5.2, -29.8)
    draw.box("Activ", 3, -62, 5, -60)
    draw.box("PWell.block", 2.5, -62.5, 5.5, -59.5)

    # Far corner 19.94 um from the tie corner, off the axes
    draw.box("Activ", 14.1, -14.1, 15.1, -13.1)

    # Wide lines at exactly the limit
    metal_pair(draw, "Metal1", 0, 200, 0.5, 0.22, 5)
    metal_pair(draw, "Metal3", 0, 300, 0.45, 0.24, 5)
    metal_pair(draw, "Metal4", 0, 400, 12, 0.6, 15, length=20)
    metal_pair(draw, "TopMetal2", 0, 500, 6, 5, 60, neighbour=2)


# =============================================================================
# Violations
# =============================================================================

def lu_b_far(draw):
    base(draw)
    draw.tie(0, 0)
    draw.box("Activ", 26, 0, 28, 1)


def lu_b_part(draw):
    base(draw)
    draw.tie(0, 0)
    draw.box("Activ", 5, 0, 31, 1)


def lu_b_diagonal(draw):
    base(draw)
    draw.tie(0, 0)
    draw.box("Activ", 16, 16, 17, 17)


def lu_b_diagonal_near(draw):
    """20.5 um from the tie corner, inside an octagon drawn around 20 um."""
    base(draw)
    draw.tie(0, 0)
    draw.box("Activ", 15.5, 15.5, 16.5, 16.5)


def lu_b_nwell_tie(draw):
    """P+ inside NWell is no substrate tie, so the N+ area is 41 um from one."""
    base(draw)
    draw.tie(0, 0)
    draw.box("NWell", 30, -5, 40, 10)
    draw.box("Activ", 32, 0, 34, 1)
    draw.box("pSD", 31.8, -0.2, 34.2, 1.2)
    draw.box("Activ", 42, 0, 43, 1)


def m1_space(draw):
    base(draw)
    metal_pair(draw, "Metal1", 0, 0, 0.5, 0.2, 2)


def m1_both_wide(draw):
    base(draw)
    metal_pair(draw, "Metal1", 0, 0, 0.5, 0.2, 2, neighbour=0.5)


def m3_space(draw):
    base(draw)
    metal_pair(draw, "Metal3", 0, 0, 0.45, 0.22, 3)


def m4_wide10(draw):
    base(draw)
    metal_pair(draw, "Metal4", 0, 0, 12, 0.5, 15, length=20)


def tm2_space(draw):
    base(draw)
    metal_pair(draw, "TopMetal2", 0, 0, 6, 4, 60, neighbour=2)


def metal_stack(draw):
    """The same 0.45 um line at 0.22 um on each of Metal1 to Metal5."""
    base(draw)
    for step, layer in enumerate(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]):
        metal_pair(draw, layer, 10 * step, 0, 0.45, 0.22, 3)


# =============================================================================
# Near misses
# =============================================================================

def m1_run_0p9(draw):
    base(draw)
    metal_pair(draw, "Metal1", 0, 0, 0.5, 0.2, 0.9, length=5)


def m1_run_1p0(draw):
    base(draw)
    metal_pair(draw, "Metal1", 0, 0, 0.5, 0.2, 1.0, length=5)


def m1_narrow(draw):
    base(draw)
    metal_pair(draw, "Metal1", 0, 0, 0.3, 0.2, 2)


def m3_narrow(draw):
    base(draw)
    metal_pair(draw, "Metal3", 0, 0, 0.39, 0.22, 3)


def m4_wide10_width(draw):
    base(draw)
    metal_pair(draw, "Metal4", 0, 0, 10, 0.5, 15, length=20)


def m4_wide10_run(draw):
    base(draw)
    metal_pair(draw, "Metal4", 0, 0, 12, 0.5, 10, length=20)


def tm2_width(draw):
    base(draw)
    metal_pair(draw, "TopMetal2", 0, 0, 5, 4, 60, neighbour=2)


def tm2_run(draw):
    base(draw)
    metal_pair(draw, "TopMetal2", 0, 0, 6, 4, 50, neighbour=2)


def tm2_inductor(draw):
    base(draw)
    metal_pair(draw, "TopMetal2", 0, 0, 6, 4, 60, neighbour=2)
    draw.box("IND", -5, -5, 20, 70)


# =============================================================================
# Layouts that cannot be measured
# =============================================================================

def no_activ(draw):
    metal_pair(draw, "Metal1", 0, 0, 0.5, 0.22, 2)


CASES = [
    clean,
    lu_b_far, lu_b_part, lu_b_diagonal, lu_b_diagonal_near, lu_b_nwell_tie,
    m1_space, m1_both_wide, m3_space, m4_wide10, tm2_space, metal_stack,
    m1_run_0p9, m1_run_1p0, m1_narrow, m3_narrow,
    m4_wide10_width, m4_wide10_run, tm2_width, tm2_run, tm2_inductor,
    no_activ,
]


def main(arguments):
    if len(arguments) != 1:
        print("usage: layout_rule_cases.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        draw = Drawing()
        case(draw)
        draw.write(folder / f"{case.__name__}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
