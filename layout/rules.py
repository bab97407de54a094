"""Latch-up tie distance and wide-line spacing on the top cell of a GDS, with IHP SG13G2's layers."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_DISTANCE = 20.0
CIRCLE_POINTS = 256

# rule, layer, spacing, width and run that must both be exceeded
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0) for number in range(2, 6)],
    *[(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0) for number in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    **{name: f"{name}.drawing" for name in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]},
}


class CannotRun(Exception):
    pass


def kit_layers(pdk_root):
    """GDS layer and datatype of each name in LAYER_NAMES, from the kit's KLayout layer properties."""
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"the kit's layer table can't be read: {error}") from None
    sources = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip().split("@")[0]
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise CannotRun(f"{path} has no layer {name}")
        layer, datatype = sources[name].split("/")
        layers[key] = (int(layer), int(datatype))
    return layers


def read_top(path, cell_name):
    if not Path(path).is_file():
        raise CannotRun(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path}: not a readable layout: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CannotRun(f"{path}: no cell {cell_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise CannotRun(f"{path}: {len(tops)} top cells, name one with --cell")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise CannotRun(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    """Polygon inscribed in a circle of the radius, in database units.

    With 256 points it falls short of the circle by 1.5 nm at most, below the kit's 5 nm grid.
    """
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)), round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def latchup_ties(layout, top, layers):
    dbu = layout.dbu
    region = {key: flat_region(layout, top, layers[key]) for key in ["activ", "psd", "nsd_block", "nwell", "pwell_block"]}

    substrate = db.Region(top.bbox()) - region["nwell"] - region["pwell_block"]
    n_active = (region["activ"] - region["psd"] - region["nsd_block"]) & substrate
    ties = region["activ"] & region["psd"] & substrate

    reach = ties.minkowski_sum(circle(TIE_DISTANCE / dbu)) if not ties.is_empty() else db.Region()
    beyond = n_active - reach
    beyond.merge()
    return [
        ("LU.b", f"N+ active over {TIE_DISTANCE:g} um from a substrate tie, {place(polygon.bbox(), dbu)}")
        for polygon in beyond.each()
    ]


def wide_line_spacing(layout, top, layers):
    dbu = layout.dbu
    found = []
    for rule, layer, space, width, run in WIDE_LINE_RULES:
        metal = flat_region(layout, top, layers[layer])
        if metal.is_empty():
            continue

        # a line exactly as wide as the limit vanishes here, so only wider ones stay
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # unshielded, because a wide line shields its own edges from the neighbouring wide line
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False
        )
        markers = pairs.polygons()
        markers.merge()
        for polygon in markers.each():
            found.append((rule, f"{layer} under {space:g} um beside a line over {width:g} um wide for over {run:g} um, {place(polygon.bbox(), dbu)}"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check, where the file has several top cells")
    args = parser.parse_args(argv)

    try:
        layers = kit_layers(os.environ.get("PDK_ROOT", "/opt/pdk"))
        layout, top = read_top(args.gds, args.cell)
    except CannotRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    violations = latchup_ties(layout, top, layers) + wide_line_spacing(layout, top, layers)
    for rule, text in violations:
        print(f"{rule}: {text}")
    print(f"checked {top.name}: LU.b, {', '.join(rule for rule, *_ in WIDE_LINE_RULES)}")
    print(f"violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
