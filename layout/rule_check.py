#!/usr/bin/env python3
"""Prints the margins of LU.b and the wide-metal spaces on a drawn layout, and fails on a broken rule.
Run as python3 layout/rule_check.py GDS, or as klayout -zz -r layout/rule_check.py -rd gds=GDS."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 512  # the tie's reach is a polygon inside the circle, so a distance reads at most 0.4 nm long at 20 um

# rule, metal, wider than (um), run above (um), space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
SEARCH_UM = 5.0  # neighbours farther than the space plus this are not measured

NEEDED = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
          *(f"Metal{n}.drawing" for n in range(1, 6)), "TopMetal2.drawing"]
REQUIRED_IN_LAYOUT = ["Activ.drawing", "pSD.drawing", "Metal1.drawing"]


class CheckError(Exception):
    pass


@dataclass
class Result:
    rule: str
    what: str
    value: float | None
    limit: float
    margin: float | None

    @property
    def broken(self):
        return self.margin is not None and self.margin < 0


def layer_table(path):
    """{layer name: (layer, datatype)} from the kit's KLayout layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the layer table {path}: {error}") from None
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise CheckError(f"the layer table {path} has no {', '.join(missing)}")
    return found


def read_layout(path, top=None):
    if not os.path.isfile(path):
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if top:
        if not layout.has_cell(top):
            raise CheckError(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, layout.cell(tops[0])


def region(layout, cell, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def circle(radius):
    """A polygon inside the circle of this radius (dbu), with a point on each axis."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * n / CIRCLE_POINTS)), round(radius * math.sin(2 * math.pi * n / CIRCLE_POINTS)))
              for n in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, cell, layers):
    """LU.b: the farthest any part of an N+ area outside a well lies from a substrate tie (P+ outside a well)."""
    activ = region(layout, cell, layers, "Activ.drawing")
    psd = region(layout, cell, layers, "pSD.drawing")
    well = region(layout, cell, layers, "NWell.drawing")
    n_plus = activ - psd - region(layout, cell, layers, "nSD.block") - well
    ties = (activ & psd) - well
    if n_plus.is_empty():
        return Result("LU.b", "no N+ area outside a well", None, TIE_DISTANCE_UM, None)
    if ties.is_empty():
        return Result("LU.b", "N+ areas outside a well but no substrate tie", math.inf, TIE_DISTANCE_UM, -math.inf)

    def reached(radius):
        return (n_plus - ties.minkowski_sum(circle(radius))).is_empty() if radius else (n_plus - ties).is_empty()

    low, high = 0, 1
    while not reached(high):
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if reached(middle) else (middle, high)
    distance = high * layout.dbu
    return Result("LU.b", "farthest N+ outside a well from a substrate tie", distance, TIE_DISTANCE_UM, TIE_DISTANCE_UM - distance)


def wide_spacing(layout, cell, layers, rule, metal, width, run, space):
    """The least space between a line wider than width and any other metal, where they run side by side over more than run."""
    drawn = region(layout, cell, layers, f"{metal}.drawing")
    what = f"{metal} beside lines wider than {width:g} um over a run above {run:g} um"
    if drawn.is_empty():
        return Result(rule, f"{what}: no {metal}", None, space, None)
    half = round(width / 2 / layout.dbu)
    wide = drawn.sized(-half).sized(half) & drawn
    if wide.is_empty():
        return Result(rule, f"{what}: none that wide", None, space, None)
    pairs = drawn.separation_check(wide, round((space + SEARCH_UM) / layout.dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / layout.dbu) + 1)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return Result(rule, f"{what}: no neighbour within {space + SEARCH_UM:g} um", None, space, None)
    least = min(distances) * layout.dbu
    return Result(rule, what, least, space, least - space)


def check(path, top=None, table=None):
    table = table or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_TABLE)
    layers = layer_table(table)
    layout, cell = read_layout(path, top)
    for name in REQUIRED_IN_LAYOUT:
        if region(layout, cell, layers, name).is_empty():
            raise CheckError(f"{path} has no {name} ({layers[name][0]}/{layers[name][1]}), which the check needs")
    return [tie_distance(layout, cell, layers), *(wide_spacing(layout, cell, layers, *rule) for rule in WIDE_SPACING)]


def report(result):
    if result.value is None:
        return f"{result.rule:7} {result.what}"
    if result.rule == "LU.b":
        return f"{result.rule:7} {result.what}: {result.value:.3f} um, limit {result.limit:g} um, margin {result.margin:.3f} um"
    return f"{result.rule:7} {result.what}: least space {result.value:.3f} um, rule {result.limit:g} um, margin {result.margin:.3f} um"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="the kit's KLayout layer table (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.top, args.layers)
    except CheckError as error:
        print(f"rule check FAILED: {error}")
        return 1
    for result in results:
        print(report(result))
    broken = [result.rule for result in results if result.broken]
    if broken:
        print(f"rule check FAILED: {', '.join(broken)} broken in {args.gds}")
        return 1
    print(f"rule check passed: {args.gds}")
    return 0


if __name__ == "__main__":
    # klayout -zz -r passes its -rd values (gds, top, layers) as globals, not as arguments
    given = globals()
    if "gds" in given:
        sys.exit(main([given["gds"], *(f"--{key}={given[key]}" for key in ("top", "layers") if key in given)]))
    sys.exit(main())
