# =============================================================================
# layout_rules.py  Latch-up and wide-metal spacing on a GDS
# =============================================================================

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "sg13g2.lyp"
LAYER_MAP        = "sg13g2.map"
GDS_HEADER       = b"\x00\x06\x00\x02"

LU_B_RANGE_UM    = 20.0
CIRCLE_POINTS    = 360
DIGISUB_GAP_UM   = 0.001

# Front-end layers by their names in the kit's layer properties
FRONT_LAYERS = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub":     "DigiSub.drawing",
    "ind":         "IND.drawing",
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# Wide-metal rules of the kit's DRC deck
#   rule      layer        width above  run above  space at least
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,        1.0,      0.22),
    ("M1.f",   "Metal1",    10.00,       10.0,      0.60),
    ("M2.e",   "Metal2",     0.39,        1.0,      0.24),
    ("M2.f",   "Metal2",    10.00,       10.0,      0.60),
    ("M3.e",   "Metal3",     0.39,        1.0,      0.24),
    ("M3.f",   "Metal3",    10.00,       10.0,      0.60),
    ("M4.e",   "Metal4",     0.39,        1.0,      0.24),
    ("M4.f",   "Metal4",    10.00,       10.0,      0.60),
    ("M5.e",   "Metal5",     0.39,        1.0,      0.24),
    ("M5.f",   "Metal5",    10.00,       10.0,      0.60),
    ("TM2.bR", "TopMetal2",  5.00,       50.0,      5.00),
]

# The kit leaves TopMetal2 inside IND out of the wide lines of TM2.bR
OUTSIDE_INDUCTOR = {"TM2.bR"}


class MeasurementError(ValueError):
    """Kept apart from pemcas.waveform so that the script runs without numpy."""


# =============================================================================
# Kit layer tables
# =============================================================================

def layer_pair(text, where):
    try:
        number, datatype = (int(part) for part in text.split("/"))
    except ValueError:
        raise MeasurementError(f"{where}: layer source {text!r} is not number/datatype") from None
    return number, datatype


def front_layers(tech):
    path = tech / LAYER_PROPERTIES
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path}: cannot parse: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if name and source and name not in sources:
            sources[name] = source.split("@")[0].strip()
    layers = {}
    for key, name in FRONT_LAYERS.items():
        if name not in sources:
            raise MeasurementError(f"{path}: no layer {name}")
        layers[key] = (name, layer_pair(sources[name], f"{path} {name}"))
    return layers


def metal_layers(tech):
    path = tech / LAYER_MAP
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    drawn = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 4 or fields[0].startswith("#"):
                continue
            name, purposes, gds_layer, gds_type = fields
            if "NET" not in purposes.split(",") or name in drawn:
                continue
            try:
                drawn[name] = (int(gds_layer), int(gds_type))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    layers = {}
    for name in METALS:
        if name not in drawn:
            raise MeasurementError(f"{path}: no drawing layer for {name}")
        layers[name] = (name, drawn[name])
    return layers


def kit_tech(option):
    if option:
        tech = Path(option)
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasurementError("PDK_ROOT is not set and no --tech folder is given")
        tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    if not tech.is_dir():
        raise MeasurementError(f"{tech}: kit KLayout tech folder not found")
    return tech


# =============================================================================
# Layout
# =============================================================================

def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read: {error.strerror}") from None
    if head != GDS_HEADER:
        raise MeasurementError(f"{path}: not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "unknown reader error"
        raise MeasurementError(f"{path}: cannot read GDS: {message}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise MeasurementError(f"{path}: no cell {cell_name!r} (top cells: {tops})")
    return layout, cell


def flat_region(layout, cell, pair):
    index = layout.find_layer(db.LayerInfo(*pair))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value_um, name):
    steps = value_um / layout.dbu
    rounded = round(steps)
    if abs(steps - rounded) > 1e-6:
        raise MeasurementError(f"{name} of {value_um} um is not a whole number of {layout.dbu} um database units")
    return int(rounded)


def box_text(layout, box):
    dbu = layout.dbu
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def layer_text(entry):
    name, (number, datatype) = entry
    return f"{name.split('.')[0]} ({number}/{datatype})"


# =============================================================================
# LU.b
# =============================================================================

def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latch_up(layout, cell, front):
    regions = {key: flat_region(layout, cell, pair) for key, (_, pair) in front.items()}
    activ = regions["activ"]

    # Derived layers as in the kit's deck
    chip = db.Region(cell.bbox())
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-to_dbu(layout, DIGISUB_GAP_UM, "DigiSub gap"))
    pwell = chip - regions["pwell_block"] - regions["nwell"] - digisub_gap
    nactiv = activ - (regions["psd"] + regions["nsd_block"])
    pactiv = activ & regions["psd"]
    ties = (pactiv & pwell).merged()
    nplus = (nactiv & pwell).merged()

    # Reach of the ties
    # The 20 um circle is a 360-gon with vertices on it, so a point off the
    # axes may be flagged up to 2 nm inside the limit. On the axes it is exact.
    radius = to_dbu(layout, LU_B_RANGE_UM, "LU.b range")
    reach = ties.minkowski_sum(circle(radius)).merged() if not ties.is_empty() else db.Region()

    # Every part of an N+ area is measured, while the kit's deck flags only
    # the N+ areas that no tie reaches at all.
    far = (nplus - reach).merged()

    violations = []
    for polygon in far.each():
        violations.append(
            f"violation LU.b on {layer_text(front['activ'])}: N+ part farther than "
            f"{LU_B_RANGE_UM:g} um from a substrate tie, within {box_text(layout, polygon.bbox())}")
    counts = [
        ("nplus_areas", nplus.count()),
        ("substrate_ties", ties.count()),
        ("lu_b_violations", len(violations)),
    ]
    return counts, violations


# =============================================================================
# Wide-metal spacing
# =============================================================================

def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def wide_spacing(layout, cell, metals, inductor):
    regions = {name: flat_region(layout, cell, pair) for name, (_, pair) in metals.items()}
    counts = []
    violations = []
    total = 0

    # Space beside the wide parts
    # Sizing in and out keeps the parts wider than the limit, which is exact
    # for Manhattan lines. The run is the projection of one facing edge onto
    # the other, so a run broken by a jog is not added up across the jog.
    # Shielding is off because the wide part's own edges would shield two wide
    # lines from each other. Measuring through a third line then needs that
    # line to break the kit's minimum width or space, or this rule itself.
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        source = metal - inductor if rule in OUTSIDE_INDUCTOR else metal
        half = to_dbu(layout, width / 2, f"{rule} half width")
        wide = source.sized(-half).sized(half).merged()
        pairs = metal.separation_check(
            wide, to_dbu(layout, space, f"{rule} space"),
            metrics=db.Metrics.Projection,
            shielded=False,
            min_projection=to_dbu(layout, run, f"{rule} run") + 1)

        found = {}
        for pair in pairs.each():
            key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
            found.setdefault(key, pair)
        for pair in sorted(found.values(), key=lambda item: (item.bbox().left, item.bbox().bottom)):
            length = min(pair.first.length(), pair.second.length()) * layout.dbu
            violations.append(
                f"violation {rule} on {layer_text(metals[layer])}: space "
                f"{pair.distance() * layout.dbu:.3f} um, limit {space:g} um, run {length:.3f} um "
                f"beside a line wider than {width:g} um, at {box_text(layout, pair.bbox())}")

        label = rule.lower().replace(".", "_")
        counts.append((f"{label}_wide_parts", wide.count()))
        counts.append((f"{label}_violations", len(found)))
        total += len(found)

    counts.append(("wide_metal_violations", total))
    return counts, violations


# =============================================================================
# Command
# =============================================================================

def measure(gds, cell_name, tech_option):
    tech = kit_tech(tech_option)
    front = front_layers(tech)
    metals = metal_layers(tech)
    layout, cell = read_cell(gds, cell_name)

    for entry in (front["activ"], metals["Metal1"]):
        if flat_region(layout, cell, entry[1]).is_empty():
            raise MeasurementError(f"{gds}: cell {cell_name} has no {layer_text(entry)} shapes, nothing to measure")

    inductor = flat_region(layout, cell, front["ind"][1])
    lu_counts, lu_violations = latch_up(layout, cell, front)
    metal_counts, metal_violations = wide_spacing(layout, cell, metals, inductor)
    return [("cell", cell_name)] + lu_counts + metal_counts, lu_violations + metal_violations


def main(arguments):
    """Exit 0 when both rules hold, 1 on a violation, 2 when the layout cannot be measured."""
    parser = argparse.ArgumentParser(prog="layout_rules.py", description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--tech", help="kit KLayout tech folder, by default under $PDK_ROOT")
    options = parser.parse_args(arguments)
    try:
        results, violations = measure(options.gds, options.cell, options.tech)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in results:
        print(f"{name} = {value}")
    for line in violations:
        print(line)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
