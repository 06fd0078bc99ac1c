"""Own measurement of two SG13G2 rules on a GDS: latch-up tie distance (LU.b) and wide-metal spacing.

usage: python3 layout/rules.py LAYOUT.gds [TOPCELL]
"""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

TIE_REACH = 20.0

# name, layer, width above which the line is wide, space, parallel run above which the space applies
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", 10.0, 0.6, 10.0),
] + [
    rule
    for n in range(2, 6)
    for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 0.24, 1.0), (f"M{n}.f", f"Metal{n}", 10.0, 0.6, 10.0))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

LAYERS = ["Activ", "pSD", "NWell", "Cont"] + [f"Metal{n}" for n in range(1, 6)] + ["TopMetal2"]


class Unreadable(Exception):
    pass


def kit_layers(path=None, layers=LAYERS):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise Unreadable("PDK_ROOT is not set, so the kit's layer table cannot be found")
        path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise Unreadable(f"cannot read the kit's layer table {path}: {error}")
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name") or "", (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if name.endswith(".drawing") and match:
            found[name[: -len(".drawing")]] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in layers if name not in found]
    if missing:
        raise Unreadable(f"the kit's layer table {path} lacks " + ", ".join(missing))
    return {name: found[name] for name in layers}


def read_layout(path, top=None):
    if not os.path.isfile(path):
        raise Unreadable(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise Unreadable(f"{path} has no cell {top}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells, name one")
        cell = layout.cell(tops[0])
    return layout, cell


def regions(layout, cell, layers):
    shapes = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        shapes[name] = region
    return shapes


def disc(radius_dbu, points=128):
    # inscribed, so a point is taken as reached only when it truly is
    return db.Polygon([db.Point(round(radius_dbu * math.cos(2 * math.pi * k / points)),
                                round(radius_dbu * math.sin(2 * math.pi * k / points))) for k in range(points)])


def latchup(shapes, dbu):
    """N+ Activ outside NWell that lies farther than 20 um from every contacted P+ substrate tie."""
    nplus = shapes["Activ"] - shapes["pSD"] - shapes["NWell"]
    ties = ((shapes["Activ"] & shapes["pSD"]) - shapes["NWell"]).interacting(shapes["Cont"])
    reach = round(TIE_REACH / dbu)
    if nplus.is_empty():
        return {"nplus": 0, "ties": ties.count(), "far": [], "worst_um": 0.0}
    far = nplus - (ties.minkowski_sum(disc(reach)) if not ties.is_empty() else db.Region())
    # the worst distance, by bisection on the reach, to 10 nm
    low, high = 0, reach
    if not far.is_empty():
        low, high = reach, None
    else:
        while high - low > 10:
            middle = (low + high) // 2
            if (nplus - ties.minkowski_sum(disc(middle))).is_empty():
                high = middle
            else:
                low = middle
    worst = None if high is None else high * dbu
    return {"nplus": nplus.count(), "ties": ties.count(), "far": [p.bbox() for p in far.each()],
            "worst_um": worst}


def wide_spacing(shapes, dbu):
    results = []
    for name, layer, width, space, run in WIDE_SPACING:
        metal = shapes[layer]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        # no shielding: where both lines are wide, the edges of the wide copy coincide with the
        # metal's own and would hide each other
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        results.append({"rule": name, "layer": layer, "wide": wide.count(),
                        "errors": [p.bbox() for p in pairs.each()]})
    return results


def check(path, top=None, table=None):
    layers = kit_layers(table)
    layout, cell = read_layout(path, top)
    shapes = regions(layout, cell, layers)
    return latchup(shapes, layout.dbu), wide_spacing(shapes, layout.dbu), layout.dbu


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        tie, spacing, dbu = check(argv[1], argv[2] if len(argv) == 3 else None)
    except Unreadable as error:
        print(f"rules: FAIL, {error}", file=sys.stderr)
        return 1
    failed = False
    if tie["far"]:
        failed = True
        print(f"LU.b: FAIL, {len(tie['far'])} N+ areas outside an NWell lie more than {TIE_REACH:g} um"
              f" from a substrate tie ({tie['ties']} ties)")
        for box in tie["far"][:10]:
            print(f"  at {where(box, dbu)}")
    else:
        print(f"LU.b: pass, {tie['nplus']} N+ areas and {tie['ties']} substrate ties,"
              f" farthest N+ point {tie['worst_um']:.2f} um from a tie")
    for result in spacing:
        if result["errors"]:
            failed = True
            print(f"{result['rule']}: FAIL, {len(result['errors'])} spaces beside wide {result['layer']}")
            for box in result["errors"][:10]:
                print(f"  at {where(box, dbu)}")
        else:
            print(f"{result['rule']}: pass, {result['wide']} wide {result['layer']} shapes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
