"""Centroids of the matched device groups of a drawn block, from the device name that
layout/block.py records on each unit instance of its GDS.

usage: python3 layout/centroids.py BLOCK LAYOUT.gds
"""

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import block  # noqa: E402
import rules  # noqa: E402
import klayout.db as db  # noqa: E402

LAYERS = ["Activ", "GatPoly", "MIM"]


class CentroidError(Exception):
    pass


def kit_layers(path=None):
    try:
        return rules.kit_layers(path, LAYERS)
    except rules.Unreadable as error:
        raise CentroidError(str(error))


def matched_groups(plan):
    # the centroid segments of the bands, the capacitor pairs, and the side capacitor, whose
    # columns at both ends of the array are one device held against the array's axis
    groups = []
    for b, band in enumerate(plan.bands):
        for s, (mode, names) in enumerate(band):
            if mode == "centroid":
                groups.append({"name": f"band {b + 1} segment {s + 1}", "members": list(names), "frame": "own"})
    pairs = []
    for first, second in plan.cap_partner.items():
        if first != second and (second, first) not in pairs:
            pairs.append((first, second))
    for first, second in pairs:
        groups.append({"name": f"{first} and {second}", "members": [first, second], "frame": "own"})
    if plan.cap_side:
        groups.append({"name": f"{plan.cap_side} about the array", "members": [plan.cap_side], "frame": "capacitors"})
    return groups


def placed_devices(plan):
    names = {name for band in plan.bands for _, segment in band for name in segment}
    names |= {name for row in plan.cap_rows for name in row}
    names |= {plan.cap_partner.get(name, name) for row in plan.cap_rows for name in row}
    if plan.cap_side:
        names.add(plan.cap_side)
    return names


def moments(region):
    # area and first moments of a region's merged polygons, holes subtracted
    area = sx = sy = 0.0
    for polygon in region.merged().each():
        contours = [(list(polygon.each_point_hull()), 1)]
        contours += [(list(polygon.each_point_hole(h)), -1) for h in range(polygon.holes())]
        for points, sign in contours:
            a = mx = my = 0.0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                a += cross
                mx += (p.x + q.x) * cross
                my += (p.y + q.y) * cross
            a /= 2.0
            if a:
                area += sign * abs(a)
                sx += sign * abs(a) * mx / (6.0 * a)
                sy += sign * abs(a) * my / (6.0 * a)
    return area, sx, sy


# each recorded device's units: area (nm2), centroid and extent (nm), channel or mim
def read_units(path, layers):
    try:
        layout, top = rules.read_layout(path)
    except rules.Unreadable as error:
        raise CentroidError(str(error))
    scale = layout.dbu * 1000.0
    index = {name: layout.find_layer(*layers[name]) for name in LAYERS}

    def region_of(cell, name):
        if index[name] is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index[name]))

    units = {}
    for instance in top.each_inst():
        device = instance.property(block.DEVICE_PROPERTY)
        if device is None:
            continue
        if instance.is_regular_array():
            raise CentroidError(f"{path}: {device} is recorded on an array of instances")
        cell = instance.cell
        shapes, kind = region_of(cell, "Activ") & region_of(cell, "GatPoly"), "channel"
        if shapes.is_empty():
            shapes, kind = region_of(cell, "MIM"), "mim"
        if shapes.is_empty():
            raise CentroidError(f"{path}: a unit of {device} has neither a channel nor a MIM plate")
        shapes.transform(instance.cplx_trans)
        area, sx, sy = moments(shapes)
        box = shapes.bbox()
        units.setdefault(str(device), []).append({
            "area": area * scale ** 2, "x": sx / area * scale, "y": sy / area * scale,
            "extent": (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale), "kind": kind})
    return units


def centroid(parts):
    area = sum(p["area"] for p in parts)
    return sum(p["area"] * p["x"] for p in parts) / area, sum(p["area"] * p["y"] for p in parts) / area


def middle(parts):
    return (min(p["extent"][0] for p in parts) + max(p["extent"][2] for p in parts)) / 2


# a group passes when its members' centroids lie within one grid step of each other in x and in
# y. a lone device is held in x against the middle of its own units, or of the other capacitors
def check(plan, path, layers, step=block.GRID):
    units = read_units(path, layers)
    if not units:
        raise CentroidError(f"{path} records no device name on any unit")
    failures = [f"{name}: recorded in the layout, unknown to the plan" for name in sorted(set(units) - placed_devices(plan))]
    rows = []
    for group in matched_groups(plan):
        missing = [name for name in group["members"] if name not in units]
        if missing:
            failures.append(f"{group['name']}: no unit of {', '.join(missing)} is recorded")
            continue
        points = {name: centroid(units[name]) for name in group["members"]}
        xs = [x for x, _ in points.values()]
        ys = [y for _, y in points.values()]
        if len(points) > 1:
            apart_x, apart_y = max(xs) - min(xs), max(ys) - min(ys)
        else:
            lone = group["members"][0]
            if group["frame"] == "capacitors":
                frame = [p for name, parts in units.items() if name != lone for p in parts if p["kind"] == "mim"]
            else:
                frame = units[lone]
            if not frame:
                failures.append(f"{group['name']}: no other capacitor marks the array's axis")
                continue
            apart_x, apart_y = abs(xs[0] - middle(frame)), None
        ok = apart_x <= step + 1e-6 and (apart_y is None or apart_y <= step + 1e-6)
        rows.append({"group": group["name"], "points": points, "x": apart_x, "y": apart_y, "ok": ok})
        if not ok:
            failures.append(f"{group['name']}: centroids {apart_x:.1f} nm apart in x"
                            + ("" if apart_y is None else f" and {apart_y:.1f} nm in y"))
    return rows, failures, len(units)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip())
    name, path = argv[1], argv[2]
    try:
        plan = importlib.import_module(name).PLAN
    except (ImportError, AttributeError) as error:
        sys.exit(f"centroids.py: no plan for {name}: {error}")
    try:
        rows, failures, recorded = check(plan, path, kit_layers())
    except CentroidError as error:
        sys.exit(f"centroids.py: {name}: {error}")
    for row in rows:
        members = ", ".join(f"{member} ({x / 1000:.3f}, {y / 1000:.3f})" for member, (x, y) in row["points"].items())
        against = "from the middle" if row["y"] is None else "apart"
        y_text = "" if row["y"] is None else f", {row['y']:.1f} nm in y"
        print(f"{name}: {row['group']}: {members} um; {against} {row['x']:.1f} nm in x{y_text}:"
              f" {'pass' if row['ok'] else 'FAIL'}")
    for failure in failures:
        print(f"{name}: FAIL {failure}")
    if failures:
        sys.exit(1)
    print(f"{name}: {len(rows)} matched groups within {block.GRID} nm, {recorded} devices recorded")


if __name__ == "__main__":
    main(sys.argv)
