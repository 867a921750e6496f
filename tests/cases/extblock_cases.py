# =============================================================================
# extblock_cases.py  Small GDS cases for the EXTBlock step
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

#   name        layer  datatype
GAT_POLY  = (5,   0)
POLY_RES  = (128, 0)
SAL_BLOCK = (28,  0)


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def transistor_gate(layout, top):
    box(layout, top, GAT_POLY, 20.0, 0.0, 20.5, 4.0)


def chain(path):
    """Two rppd bodies 0.48 um apart with their heads, in a subcell, beside a gate."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("case")
    resistors = layout.create_cell("resistors")
    for left in (0.0, 1.48):
        box(layout, resistors, POLY_RES, left, 0.0, left + 1.0, 10.0)
        box(layout, resistors, GAT_POLY, left, -0.43, left + 1.0, 0.0)
        box(layout, resistors, GAT_POLY, left, 10.0, left + 1.0, 10.43)
    box(layout, resistors, SAL_BLOCK, -0.2, 0.0, 2.68, 10.0)
    top.insert(db.DCellInstArray(resistors.cell_index(), db.DTrans(db.DVector(2.0, 3.0))))
    transistor_gate(layout, top)
    layout.write(str(path))


def gates_only(path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("case")
    transistor_gate(layout, top)
    layout.write(str(path))


def main(folder):
    folder = Path(folder)
    chain(folder / "chain.gds")
    gates_only(folder / "gates_only.gds")


if __name__ == "__main__":
    main(sys.argv[1])
