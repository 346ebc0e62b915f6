import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYER_NAMES = (
    "Activ.drawing",
    "pSD.drawing",
    "nSD.block",
    "NWell.drawing",
    "PWell.block",
    "Metal1.drawing",
    "Metal2.drawing",
    "Metal3.drawing",
    "Metal4.drawing",
    "Metal5.drawing",
    "TopMetal2.drawing",
)

LU_B_REACH_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = (
    WideRule("M1.e", "Metal1.drawing", 0.3, 1.0, 0.22),
    *(WideRule(f"M{n}.e", f"Metal{n}.drawing", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(WideRule(f"M{n}.f", f"Metal{n}.drawing", 10.0, 10.0, 0.6) for n in range(1, 6)),
    WideRule("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


def kit_layer_table():
    """GDS layer and datatype of each name in the kit's layer properties, such as Metal1.drawing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be read")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the kit's layer table {path}: {error}") from None

    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))

    missing = [name for name in LAYER_NAMES if name not in table]
    if missing:
        raise RuleError(f"{path} has no layer {', '.join(missing)}")
    return table


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None

    tops = layout.top_cells()
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == path.stem]
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        raise RuleError(f"{path}: several top cells and none named {path.stem}")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} is empty")
    return layout, top


def flat_regions(layout, top, table):
    regions = {}
    for name in LAYER_NAMES:
        index = layout.find_layer(*table[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def circle(radius, dbu):
    # vertices lie on the circle, so a diagonal reach errs short by under 2 nm
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


def lu_b_violations(regions, top, dbu):
    """Centre of the far part of every N+ area that is not wholly within reach of a substrate tie."""
    # the N+ area (nact_fet) and substrate tie (ptap) are the kit deck's. N+ area is Activ not
    # pSD and not nSD.block in the p-well, a tie is Activ and pSD in the p-well, and the p-well
    # is the cell's extent not NWell and not PWell.block. The kit's deck flags an area only when
    # no part of it is in reach, while every part is judged here.
    activ = regions["Activ.drawing"]
    psd = regions["pSD.drawing"]
    pwell = db.Region(top.bbox()) - regions["NWell.drawing"] - regions["PWell.block"]
    n_plus = (activ - (psd + regions["nSD.block"])) & pwell
    tie = (activ & psd) & pwell

    reach = db.Region()
    if not tie.is_empty():
        reach = tie.minkowski_sum(circle(LU_B_REACH_UM, dbu))
        reach.merge()

    found = []
    for polygon in n_plus.each_merged():
        far = db.Region(polygon) - reach
        if not far.is_empty():
            found.append(far.bbox().center())
    return found


def wide_space_violations(regions, dbu):
    """Rule name and marker centre of every wide-line space under its limit."""
    found = []
    for rule in WIDE_RULES:
        metal = regions[rule.layer]
        if metal.is_empty():
            continue

        # sizing down and back by half the limit keeps only parts wider than it
        half = round(rule.width_um / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # shielding is off, because with it two facing wide lines went unreported (the edges
        # of the sized copy lie on those of the lines)
        pairs = metal.separation_check(
            wide,
            round(rule.space_um / dbu),
            False,
            db.Metrics.Euclidian,
            None,
            round(rule.run_um / dbu) + 1,
            None,
            False,
        )

        # both lines of a wide pair report the same gap, so merged markers are counted
        markers = pairs.polygons()
        markers.merge()
        found.extend((rule.name, polygon.bbox().center()) for polygon in markers.each())
    return found


def measure(path, table):
    layout, top = read_top(path)
    dbu = layout.dbu
    regions = flat_regions(layout, top, table)
    lines = []
    lu_b = lu_b_violations(regions, top, dbu)
    for point in lu_b:
        lines.append(f"LU.b violation in {path} at x {point.x * dbu:.3f} y {point.y * dbu:.3f} um")
    wide = wide_space_violations(regions, dbu)
    for rule, point in wide:
        lines.append(f"{rule} violation in {path} at x {point.x * dbu:.3f} y {point.y * dbu:.3f} um")
    return len(lu_b), len(wide), lines


def main(argv):
    if not argv:
        print("usage: python -m measure.layout_rules TOP_GDS [TOP_GDS ...]", file=sys.stderr)
        return 2
    try:
        table = kit_layer_table()
        results = [measure(path, table) for path in argv]
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for _, _, lines in results:
        for line in lines:
            print(line)
    lu_b = sum(result[0] for result in results)
    wide = sum(result[1] for result in results)
    print(f"lu_b_violations = {lu_b}")
    print(f"wide_space_violations = {wide}")
    print(f"violations = {lu_b + wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
