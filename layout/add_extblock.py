# =============================================================================
# add_extblock.py  EXTBlock over the rppd resistors of a Magic GDS
# =============================================================================

# $PYTHON_EXE layout/add_extblock.py GDS

import sys
from pathlib import Path

import klayout.db as db

GAT_POLY  = (5, 0)
POLY_RES  = (128, 0)
EXT_BLOCK = (111, 0)

# Rppd.d wants 0.18 um of EXTBlock round the resistor's poly, and gaps
# under EXTB.b's 0.31 um are closed, as the kit's Magic output rules do.
ENCLOSURE_UM = 0.18
CLOSING_UM   = 0.155


def fail(message):
    print(f"add_extblock: {message}", file=sys.stderr)
    sys.exit(1)


def block_of(layout, cell, poly, body):
    """EXTBlock of one cell's own resistor bodies and their contact heads."""
    bodies = db.Region(cell.shapes(body))
    if bodies.is_empty():
        return bodies
    heads = db.Region(cell.shapes(poly)).interacting(bodies.sized(1))
    enclosure = round(ENCLOSURE_UM / layout.dbu)
    closing = round(CLOSING_UM / layout.dbu)
    return (bodies + heads).merged().sized(enclosure).sized(closing).sized(-closing)


def main(arguments):
    if len(arguments) != 1:
        fail("give the GDS to mend")
    path = Path(arguments[0])
    if not path.is_file():
        fail(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")

    poly = layout.layer(*GAT_POLY)
    body = layout.layer(*POLY_RES)
    block = layout.layer(*EXT_BLOCK)
    mended = []
    for cell in layout.each_cell():
        region = block_of(layout, cell, poly, body)
        if region.is_empty():
            continue
        if not cell.shapes(block).is_empty():
            fail(f"cell {cell.name} already has EXTBlock")
        cell.shapes(block).insert(region)
        mended.append(cell.name)

    layout.write(str(path))
    names = ", ".join(mended) if mended else "none"
    print(f"add_extblock: {path}, EXTBlock added in {len(mended)} cells ({names})")


if __name__ == "__main__":
    main(sys.argv[1:])
