"""Drawing of the project's analog blocks on IHP SG13G2, from their netlists in cells/.

Each block's script gives a Plan: its netlists, the bands of transistors from the bottom up and
the capacitor array above them. Transistors come from the kit's nmosHV and pmosHV PCells, one
unit of one or two fingers at a time, and capacitors from unit cmim PCells.
"""

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field

KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402


@dataclass
class Plan:
    top: str
    netlists: list
    # bands of transistors from the bottom up, each a list of segments (one well or substrate
    # strip each). "centroid" segments interleave their devices about the segment centre,
    # "list" segments keep the order given, left to right, and "mirror" segments do as well but
    # exchange source and drain of each unit right of the middle, so that a right half that
    # repeats the left one with partners exchanged is mirrored at its contacts too
    bands: list
    # capacitor rows above the bands from the bottom up, each given as its left half; the
    # right half is the left one mirrored, each device exchanged for its partner
    cap_rows: list = field(default_factory=list)
    cap_partner: dict = field(default_factory=dict)
    # a capacitor split into one column at each end of the array
    cap_side: str = ""
    # tracks of the channel under the array from the bottom up, or packed when empty
    channel_order: list = field(default_factory=list)
    supplies: list = field(default_factory=lambda: ["vss", "vdd"])
    # devices of nested subcircuits are named by their path (xoaz/xnya) where the same name
    # appears in more than one subcircuit
    full_names: bool = False
    # groups of ports whose columns must leave the bottom edge in this order, left to right,
    # each group's ports in any order among themselves
    port_groups: list = field(default_factory=list)
    # groups of nets whose columns run side by side in this order, about the middle of their loads
    # in the bands and apart from every other column. None leaves a pitch free, and a supply
    # draws a shield column
    bundles: list = field(default_factory=list)


PLAN = None


# geometry in nm, on the 5 nm grid
GRID = 5
UNIT_GAP = 600
SEGMENT_GAP = 4000
BAND_GAP = 3200
PITCH = 700
KEEP_OUT = 3
TRACK = 360
STUB = 280
COLUMN = 360
SUPPLY_COLUMN = 1000
VIA = 190
TIE = 600
CAP_WIDTH = 10000
CAP_GAP = 2000
DROP_OFFSET = 2500


def fail(message):
    sys.exit(f"{PLAN.top}.py: {message}")


# GDS property under which each unit instance carries its device's name
DEVICE_PROPERTY = 1


def snap(value):
    return int(round(value / GRID)) * GRID


def microns(nm):
    return f"{nm / 1000:.3f}u"


# kit layers, by name from the kit's layer properties
def kit_layers():
    path = os.path.join(KIT, "tech", "sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the kit's layer table {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source.strip()):
            layers[name] = tuple(int(n) for n in source.strip().split("/"))
    return layers


# netlist
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "cap_cmim": "c"}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        fail(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_subckts(paths):
    subckts = {}
    for path in paths:
        try:
            raw = open(path).read().splitlines()
        except OSError as error:
            fail(f"cannot read {path}: {error}")
        lines = []
        for line in raw:
            line = line.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    fail(f"{path}: continuation without a line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = subckts[words[1].lower()] = {"ports": [w.lower() for w in words[2:]], "items": []}
            elif key == ".ends":
                current = None
            elif current is not None:
                current["items"].append([w.lower() for w in words])
            else:
                fail(f"{path}: line outside a subcircuit: {line}")
    return subckts


def flatten(subckts, name, nets, prefix, devices):
    cell = subckts[name]
    mapping = dict(zip(cell["ports"], nets))
    for words in cell["items"]:
        instance = words[0]
        if not instance.startswith("x"):
            fail(f"{prefix}{instance}: only subcircuit instances can be drawn")
        args = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model, pins = args[-1], [mapping.get(p, prefix + p) for p in args[:-1]]
        if "m" in params:
            fail(f"{instance}: m= is not drawn, repeat the instance")
        if model in subckts:
            flatten(subckts, model, pins, prefix + instance + "/", devices)
        elif model in MODELS:
            if PLAN.full_names:
                instance = prefix + instance
            if instance in devices:
                fail(f"{instance}: the name is used twice")
            kind = MODELS[model]
            device = {"name": instance, "kind": kind, "pins": pins,
                      "w": snap(value(params["w"]) * 1e9), "l": snap(value(params["l"]) * 1e9)}
            if kind == "c":
                if len(pins) != 2:
                    fail(f"{instance}: a cap_cmim has two pins")
            else:
                if len(pins) != 4:
                    fail(f"{instance}: a MOS has four pins")
                device["ng"] = int(value(params.get("ng", "1")))
            devices[instance] = device
        else:
            fail(f"{instance}: unknown model {model}")


def read_devices(cells):
    subckts = read_subckts([os.path.join(cells, name) for name in PLAN.netlists])
    if PLAN.top not in subckts:
        fail(f"no subcircuit {PLAN.top} in {cells}")
    devices = {}
    flatten(subckts, PLAN.top, subckts[PLAN.top]["ports"], "", devices)
    return subckts[PLAN.top]["ports"], devices


def check_placement(devices):
    placed = [name for band in PLAN.bands for _, names in band for name in names]
    placed += sorted({name for row in PLAN.cap_rows for name in row}) + ([PLAN.cap_side] if PLAN.cap_side else [])
    missing = sorted(set(devices) - set(placed))
    if missing:
        fail("no place in the placement table for " + ", ".join(missing))
    unknown = sorted(set(placed) - set(devices))
    if unknown:
        fail("the placement table names devices that the netlist lacks: " + ", ".join(unknown))
    if len(placed) != len(set(placed)):
        fail("a device has two places in the placement table")


class Core:
    def __init__(self, layers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(PLAN.top)
        self.layers = layers
        self.index = {}
        self.pcells = {}

    def layer(self, name):
        if name not in self.index:
            if name not in self.layers:
                fail(f"the kit has no layer {name}")
            self.index[name] = self.layout.layer(*self.layers[name])
        return self.index[name]

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size):
        half = size // 2
        self.box(name, x - half, y - half, x - half + size, y - half + size)

    def label(self, name, x, y, text):
        self.top.shapes(self.layer(name)).insert(db.Text(text, db.Trans(x, y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                fail(f"the kit's PCell {name} {params} drew nothing")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, name):
        boxes = [s.bbox() for s in cell.shapes(self.layer(name)).each() if not s.is_text()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def place(self, cell, x, y, device=None):
        instance = db.CellInstArray(cell.cell_index(), db.Trans(x, y))
        if device is None:
            self.top.insert(instance)
        else:
            self.top.insert(instance, self.layout.properties_id({DEVICE_PROPERTY: device}))


# transistor units
def finger_units(device, mode):
    ng, w = device["ng"], device["w"]
    finger = snap(w / ng)
    if mode == "centroid":
        fingers = 2 if ng % 4 == 0 else 1
    else:
        fingers = 2 if ng % 2 == 0 else 1
    return finger, fingers, ng // fingers


def unit_cell(core, kind, finger, length, fingers):
    name = "nmosHV" if kind == "n" else "pmosHV"
    cell = core.pcell(name, {"w": microns(finger * fingers), "l": microns(length), "ng": str(fingers)})
    activ = core.shapes_of(cell, "Activ.drawing")
    area = activ[0]
    for b in activ[1:]:
        area += b
    strips = [b for b in core.shapes_of(cell, "Metal1.drawing") if b.height() >= finger - 5]
    gates = core.shapes_of(cell, "GatPoly.drawing")
    if len(strips) != fingers + 1 or len(gates) != fingers:
        fail(f"{name} {finger}/{length} x{fingers}: the PCell drew {len(strips)} contact strips and {len(gates)} gates")
    return {"cell": cell, "area": area, "strips": [b.center().x for b in strips],
            "gates": [(b.left, b.right) for b in gates], "finger": finger}


def centroid_order(items):
    # items: (name, units); returns the left half, mirrored by the caller
    keyed = []
    odd = [name for name, units in items if units % 2]
    if odd:
        fail("common-centroid segment with an odd number of units: " + ", ".join(odd))
    for order, (name, units) in enumerate(items):
        pairs = units // 2
        keyed += [((j + 0.5) / pairs, order, name) for j in range(pairs)]
    half = [name for _, _, name in sorted(keyed)]
    return half + half[::-1]


def build_segment(core, devices, mode, names):
    kinds = {devices[n]["kind"] for n in names}
    bulks = {devices[n]["pins"][3] for n in names}
    if len(kinds) != 1 or len(bulks) != 1:
        fail("a segment mixes device types or bulks: " + ", ".join(names))
    kind, bulk = kinds.pop(), bulks.pop()
    if kind == "n" and bulk != "vss":
        fail(f"{names[0]}: an NMOS bulk other than vss needs an isolated well")
    units = {}
    for name in names:
        units[name] = finger_units(devices[name], mode)
    if mode == "centroid":
        order = centroid_order([(n, units[n][2]) for n in names])
    else:
        order = [n for n in names for _ in range(units[n][2])]
    slots = []
    for k, name in enumerate(order):
        finger, fingers, _ = units[name]
        drain, gate, source, _ = devices[name]["pins"]
        nets = (drain, source) if mode == "mirror" and 2 * k >= len(order) else (source, drain)
        slots.append({"device": name, "geometry": unit_cell(core, kind, finger, devices[name]["l"], fingers),
                      "nets": nets, "gate": gate})
    # dummies repeat the end units, tied to the bulk
    for end in (0, -1):
        like = slots[end]["geometry"]
        dummy = {"device": None, "geometry": like, "nets": (bulk, bulk), "gate": None, "outer": end}
        slots.insert(0 if end == 0 else len(slots), dummy)
    x = 0
    for slot in slots:
        area = slot["geometry"]["area"]
        slot["x"] = x - area.left
        x += area.width() + UNIT_GAP
    return {"kind": kind, "bulk": bulk, "slots": slots, "width": x - UNIT_GAP}


class Router:
    """Horizontal tracks on Metal2 and vertical columns on Metal3, one column per net."""

    def __init__(self, core):
        self.core = core
        self.tracks = {}      # (region, net) -> {"y", "xs"}
        self.reserved = []    # x of fixed Metal3 drops
        self.columns = {}
        self.shields = []     # (supply, x) of Metal3 columns beside a bundle

    def connect(self, region, net, x):
        self.tracks.setdefault((region, net), {"xs": []})["xs"].append(x)

    def nets_in(self, region):
        return sorted({net for (r, net) in self.tracks if r == region})


def draw(devices, ports):
    core = Core(kit_layers())
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev PCells)
    check_placement(devices)
    router = Router(core)

    # transistor bands, x first
    bands = []
    for index, band in enumerate(PLAN.bands):
        segments = [build_segment(core, devices, mode, names) for mode, names in band]
        width = sum(s["width"] for s in segments) + SEGMENT_GAP * (len(segments) - 1)
        x = -width // 2
        x = snap(x)
        for segment in segments:
            segment["x0"] = x
            segment["x1"] = x + segment["width"]
            for slot in segment["slots"]:
                slot["x"] += x
            x += segment["width"] + SEGMENT_GAP
        bands.append(segments)
        for segment in segments:
            for slot in segment["slots"]:
                geometry = slot["geometry"]
                for k, sx in enumerate(geometry["strips"]):
                    net = slot["nets"][k % 2]
                    router.connect(("sd", index), net, slot["x"] + sx)
                if slot["gate"]:
                    gates = geometry["gates"]
                    router.connect(("gate", index), slot["gate"], slot["x"] + (gates[0][0] + gates[-1][1]) // 2)

    # capacitor array, x first
    row_names, column_x, side_x, regions, drops = [], [], [], [], []
    if PLAN.cap_rows:
        row_names = [row + [PLAN.cap_partner.get(name, name) for name in row[::-1]] for row in PLAN.cap_rows]
        columns = len(row_names[0])
        if any(len(r) != columns for r in row_names):
            fail("capacitor rows differ in length")
        pitch = CAP_WIDTH + CAP_GAP
        array_x0 = -(columns * pitch - CAP_GAP) // 2
        column_x = [array_x0 + i * pitch for i in range(columns)]
        side_x = [array_x0 - pitch, array_x0 + columns * pitch]
        count = {}
        for row in row_names:
            for name in row:
                count[name] = count.get(name, 0) + 1
        if PLAN.cap_side:
            count[PLAN.cap_side] = 2
        heights = {name: snap(devices[name]["w"] * devices[name]["l"] / (count[name] * CAP_WIDTH)) for name in count}
        tops = []
        for i in range(columns):
            nets = {devices[row[i]]["pins"][0] for row in row_names}
            if len(nets) != 1:
                fail(f"capacitor column {i} mixes top plates {sorted(nets)}")
            tops.append(nets.pop())
        regions = []
        for i, net in enumerate(tops):
            if regions and regions[-1]["net"] == net and regions[-1]["last"] == i - 1:
                regions[-1]["last"] = i
            else:
                regions.append({"net": net, "first": i, "last": i})
        for region in regions:
            region["x0"] = column_x[region["first"]]
            region["x1"] = column_x[region["last"]] + CAP_WIDTH
            region["tab"] = snap((region["x0"] + region["x1"]) / 2)
            router.connect("channel", region["net"], region["tab"])
        drops = []
        bottom_row = row_names[0]
        for i, name in enumerate(bottom_row):
            sign = -1 if column_x[i] + CAP_WIDTH / 2 < 0 else 1
            x = snap(column_x[i] + CAP_WIDTH / 2 + sign * DROP_OFFSET)
            drops.append({"x": x, "net": devices[name]["pins"][1], "row": 0})
        if not PLAN.cap_side:
            side_x = []
        else:
            side_top, side_bottom = devices[PLAN.cap_side]["pins"]
        for k, x in enumerate(side_x):
            sign = -1 if k == 0 else 1
            drops.append({"x": snap(x + CAP_WIDTH / 2 + sign * DROP_OFFSET), "net": side_bottom, "row": 0})
            router.connect("channel", side_top, snap(x + CAP_WIDTH / 2))
        for drop in drops:
            router.reserved.append(drop["x"])
        for region in regions:
            router.reserved.append(region["tab"])
        for x in side_x:
            router.reserved.append(snap(x + CAP_WIDTH / 2))
        runs = plate_runs(row_names, devices)
        for line in gap_lines(runs, column_x, router.reserved):
            drops.append(line)
            router.reserved.append(line["x"])
        for drop in drops:
            router.connect("channel", drop["net"], drop["x"])

    # extents
    xs = [s["x0"] for b in bands for s in b] + (side_x[:1] or column_x[:1])
    xe = [s["x1"] for b in bands for s in b] + [x + CAP_WIDTH for x in (side_x[1:] or column_x[-1:])]
    left, right = min(xs) - 2000, max(xe) + 2000
    supply_x = {}
    for k, net in enumerate(PLAN.supplies):
        offset = 1500 + k * 1500
        supply_x[net] = (left - offset, right + offset)

    # columns: one per net that spans more than one track, or that is a port
    net_tracks = {}
    for (region, net), track in router.tracks.items():
        net_tracks.setdefault(net, []).append(region)
    wanted, band_mean = {}, {}
    for net, regions_of in net_tracks.items():
        if net in PLAN.supplies:
            continue
        if len(regions_of) > 1 or net in ports:
            xs_net = [x for r in regions_of for x in router.tracks[(r, net)]["xs"]]
            wanted[net] = sum(xs_net) / len(xs_net)
            in_bands = [x for r in regions_of if r != "channel" for x in router.tracks[(r, net)]["xs"]]
            if in_bands:
                band_mean[net] = sum(in_bands) / len(in_bands)
    for net in ports:
        if net not in wanted and net not in PLAN.supplies and net not in net_tracks:
            fail(f"port {net} has no device")
    taken = list(router.reserved)

    def free(x):
        return all(abs(x - t) >= PITCH for t in taken)

    # bundles run side by side in their own order, about the middle of their loads in the bands
    # (the channel under the array is mirrored by itself and reaches any column between its ends),
    # with no other column within KEEP_OUT pitches
    for bundle in PLAN.bundles:
        missing = [net for net in bundle if net and net not in wanted and net not in PLAN.supplies]
        if missing:
            fail("the bundle names nets without a column: " + ", ".join(missing))
        loads = [band_mean.get(net, wanted[net]) for net in bundle if net in wanted]
        axis = snap(sum(loads) / len(loads))
        offsets = [(2 * k - len(bundle) + 1) * PITCH // 2 for k in range(len(bundle))]
        shifts = sorted(range(-800, 801), key=lambda k: (abs(k), k))
        shift = next(k * (PITCH // 2) for k in shifts if all(free(axis + k * (PITCH // 2) + d) for d in offsets))
        for net, d in zip(bundle, offsets):
            if net in PLAN.supplies:
                router.shields.append((net, axis + shift + d))
            elif net:
                router.columns[net] = axis + shift + d
        taken += [axis + shift + d for d in offsets]
        taken += [axis + shift + offsets[end] + sign * k * PITCH for end, sign in ((0, -1), (-1, 1))
                  for k in range(1, KEEP_OUT)]

    # pairs (xf and xr, va and vb, inp and inn) get columns mirrored about the middle of their loads
    partners = {}
    for net in wanted:
        if net in router.columns:
            continue
        for a, b in (("f", "r"), ("a", "b"), ("p", "n")):
            if net.endswith(a) and net[:-1] + b in wanted:
                partners[net] = net[:-1] + b
    for net in sorted(partners):
        other = partners[net]
        if other in router.columns:
            continue
        axis = snap((wanted[net] + wanted[other]) / 2)
        sign = -1 if wanted[net] <= wanted[other] else 1
        spread = abs(wanted[net] - wanted[other]) / 2
        steps = [PITCH // 2 + k * (PITCH // 2) for k in range(800)]
        best = min((d for d in steps if free(axis - d) and free(axis + d)), key=lambda d: abs(d - spread))
        router.columns[net] = axis + sign * best
        router.columns[other] = axis - sign * best
        taken += [axis - best, axis + best]
    for net in sorted(wanted):
        if net in router.columns:
            continue
        target = snap(wanted[net])
        candidates = [target + k * (PITCH // 2) for k in range(-800, 801)]
        best = min((x for x in candidates if free(x)), key=lambda x: abs(x - target))
        taken.append(best)
        router.columns[net] = best

    # tracks reach their columns
    for (region, net), track in router.tracks.items():
        if net in PLAN.supplies:
            track["xs"] += list(supply_x[net])
        elif net in router.columns:
            track["xs"].append(router.columns[net])

    # y: bands from the bottom up
    y = 0
    column_points = {net: [] for net in router.columns}
    supply_points = {net: [] for net in PLAN.supplies}
    for index, segments in enumerate(bands):
        base = y
        sd_slot, sd_count = pack(router, ("sd", index))
        sd_y = {net: base + TIE + 600 + TRACK // 2 + k * PITCH for net, k in sd_slot.items()}
        active = base + TIE + 600 + sd_count * PITCH + 1000
        tallest = max(slot["geometry"]["finger"] for s in segments for slot in s["slots"])
        gate_base = active + tallest + 520 + 600 + TRACK // 2
        gate_slot, gate_count = pack(router, ("gate", index))
        gate_y = {net: gate_base + k * PITCH for net, k in gate_slot.items()}
        top_tie = gate_base + max(gate_count - 1, 0) * PITCH + TRACK // 2 + 600
        for net, ty in sd_y.items():
            draw_track(core, router.tracks[(("sd", index), net)]["xs"], ty)
            (supply_points if net in PLAN.supplies else column_points).setdefault(net, []).append(ty)
        for net, ty in gate_y.items():
            draw_track(core, router.tracks[(("gate", index), net)]["xs"], ty)
            (supply_points if net in PLAN.supplies else column_points).setdefault(net, []).append(ty)
        for segment in segments:
            draw_segment(core, segment, base, active, tallest, sd_y, gate_y, top_tie)
        y = top_tie + TIE + BAND_GAP

    # channel under the capacitors
    array_top = y - BAND_GAP
    if PLAN.cap_rows:
        channel_nets = router.nets_in("channel")
        order = PLAN.channel_order
        shields = []
        if not order:
            channel_slot, channel_count = pack(router, "channel")
        elif sorted(channel_nets) != sorted(set(order)) or any(
                order.count(net) > (2 if net in PLAN.supplies else 1) for net in order):
            fail(f"the channel holds {', '.join(channel_nets)}, its order names {', '.join(order)}")
        else:
            # a supply named twice gets a second track, a shield over the full width
            channel_slot = {}
            for k, net in enumerate(order):
                if net in channel_slot:
                    shields.append((net, k))
                else:
                    channel_slot[net] = k
            channel_count = len(order)
        channel_y = {net: y + TRACK // 2 + k * PITCH for net, k in channel_slot.items()}
        for net, ty in channel_y.items():
            draw_track(core, router.tracks[("channel", net)]["xs"], ty)
            (supply_points if net in PLAN.supplies else column_points).setdefault(net, []).append(ty)
        for net, k in shields:
            ty = y + TRACK // 2 + k * PITCH
            draw_track(core, router.tracks[("channel", net)]["xs"], ty)
            supply_points[net].append(ty)
        stack_y = y + channel_count * PITCH + 800
        row_y = [stack_y + 2600]
        for row in row_names[:-1]:
            row_y.append(row_y[-1] + max(heights[n] for n in row) + CAP_GAP)

        # capacitors
        for r, row in enumerate(row_names):
            for i, name in enumerate(row):
                place_cap(core, CAP_WIDTH, heights[name], column_x[i], row_y[r], name)
        for x in side_x:
            place_cap(core, CAP_WIDTH, heights[PLAN.cap_side], x, row_y[0], PLAN.cap_side)
        upper_top = max(row_y[r] + heights[n] for r in range(len(row_names)) for n in row_names[r])
        for run in runs:
            top = row_y[run["row"]] + max(heights[n] for n in row_names[run["row"]][run["first"]:run["last"] + 1])
            core.box("Metal5.drawing", column_x[run["first"]] - 600, row_y[run["row"]] - 600,
                     column_x[run["last"]] + CAP_WIDTH + 600, top + 600)
        array_top = max([upper_top] + [row_y[0] + heights[PLAN.cap_side] for _ in side_x])
        for region in regions:
            core.box("TopMetal1.drawing", region["x0"] + 160, row_y[0] + 160, region["x1"] - 160, upper_top - 160)
            # a tab between two columns reaches over both plates, since a TopMetal1 edge must keep
            # 0.6 um from the edge of a MIM that it faces
            between = (region["last"] - region["first"]) % 2 == 1
            half = CAP_GAP // 2 + 1500 if between else 820
            draw_tab(core, region["tab"], stack_y, row_y[0], channel_y[region["net"]], half)
        for x in side_x:
            draw_tab(core, snap(x + CAP_WIDTH / 2), stack_y, row_y[0], channel_y[side_top])
        for drop in drops:
            plate_y = row_y[drop["row"]] - 300
            draw_drop(core, drop["x"], plate_y, channel_y[drop["net"]], drop.get("plate_x", drop["x"]))

    # columns, ports on the bottom edge
    bottom = -2000
    for net, x in router.columns.items():
        ys = column_points[net]
        low = bottom if net in ports else min(ys)
        core.box("Metal3.drawing", x - COLUMN // 2, low - 200, x + COLUMN // 2, max(ys) + 200)
        for ty in ys:
            core.square("Via2.drawing", x, ty, VIA)
        if net in ports:
            core.box("Metal3.pin", x - COLUMN // 2, low - 200, x + COLUMN // 2, low + 400)
            core.label("Metal3.text", x, low, net)
    for net, x in router.shields:
        ys = supply_points[net]
        core.box("Metal3.drawing", x - COLUMN // 2, bottom - 200, x + COLUMN // 2, max(ys) + 200)
        for ty in ys:
            core.square("Via2.drawing", x, ty, VIA)
    for net in PLAN.supplies:
        ys = supply_points[net]
        for x in supply_x[net]:
            core.box("Metal3.drawing", x - SUPPLY_COLUMN // 2, bottom - 200, x + SUPPLY_COLUMN // 2, max(ys) + 400)
            for ty in ys:
                core.square("Via2.drawing", x - 250, ty, VIA)
                core.square("Via2.drawing", x + 250, ty, VIA)
        x = supply_x[net][0]
        core.box("Metal3.pin", x - SUPPLY_COLUMN // 2, bottom - 200, x + SUPPLY_COLUMN // 2, bottom + 400)
        core.label("Metal3.text", x, bottom, net)

    check_port_order(router.columns)
    return core, (left, bottom, right, array_top)


def plate_runs(row_names, devices):
    # neighbouring plates of one bottom net in a row above the first, joined on Metal5
    runs = []
    for r, row in enumerate(row_names[1:], 1):
        for i, name in enumerate(row):
            net = devices[name]["pins"][1]
            if runs and runs[-1]["row"] == r and runs[-1]["net"] == net:
                runs[-1]["last"] = i
            else:
                runs.append({"row": r, "net": net, "first": i, "last": i})
    return runs


# metal3 lines up the gaps between columns to the bottom plates of the rows above the first. gap k
# lies right of column k (-1 left of the array). a run of plates in the left half takes a free
# gap inside it or at its ends, outer end first, and its mirror run takes the mirrored gap, so that
# each line has the same plates beside it as its mirror
def gap_lines(runs, column_x, reserved):
    columns = len(column_x)
    pitch = CAP_WIDTH + CAP_GAP

    def gap_x(k):
        return column_x[0] + k * pitch + CAP_WIDTH + CAP_GAP // 2

    def mirror(k):
        return columns - 2 - k

    taken = {k for k in range(-1, columns) if any(abs(gap_x(k) - x) < PITCH for x in reserved)}
    served, lines = set(), []

    def attach(k, run):
        if run["first"] <= k < run["last"]:
            plate_x = gap_x(k)
        elif k == run["first"] - 1:
            plate_x = column_x[run["first"]] - 300
        else:
            plate_x = column_x[run["last"]] + CAP_WIDTH + 300
        lines.append({"x": gap_x(k), "plate_x": plate_x, "net": run["net"], "row": run["row"]})

    for run in runs:
        key = (run["row"], run["first"])
        if key in served:
            continue
        twin_first = columns - 1 - run["last"]
        twin = next(t for t in runs if t["row"] == run["row"] and t["first"] == twin_first)
        middle = sorted(range(run["first"], run["last"]), key=lambda k: abs(2 * k + 1 - run["first"] - run["last"]))
        for k in middle + [run["first"] - 1, run["last"]]:
            if k in taken or mirror(k) in taken or (k == mirror(k) and twin is not run):
                continue
            attach(k, run)
            if k != mirror(k):
                attach(mirror(k), twin)
            taken |= {k, mirror(k)}
            break
        else:
            fail(f"no free gap for the {run['net']} plates in capacitor row {run['row']}")
        served |= {key, (twin["row"], twin["first"])}
    return lines


def check_port_order(columns):
    missing = [net for group in PLAN.port_groups for net in group if net not in columns]
    if missing:
        fail("the port order names nets without a column: " + ", ".join(missing))
    spans = [(min(columns[n] for n in group), max(columns[n] for n in group), group) for group in PLAN.port_groups]
    for (_, end, group), (start, _, after) in zip(spans, spans[1:]):
        if end >= start:
            fail(f"ports {', '.join(group)} do not all leave left of {', '.join(after)}")


def pack(router, region):
    # tracks that do not overlap share a height, lowest free slot first
    spans = sorted((min(router.tracks[(region, net)]["xs"]), max(router.tracks[(region, net)]["xs"]), net)
                   for net in router.nets_in(region))
    ends, slot = [], {}
    for x0, x1, net in spans:
        for k, end in enumerate(ends):
            if end + 1000 + 600 <= x0:
                ends[k] = x1
                slot[net] = k
                break
        else:
            slot[net] = len(ends)
            ends.append(x1)
    return slot, len(ends)


def draw_track(core, xs, y):
    core.box("Metal2.drawing", min(xs) - 500, y - TRACK // 2, max(xs) + 500, y + TRACK // 2)


def draw_segment(core, segment, base, active, tallest, sd_y, gate_y, top_tie):
    kind, bulk = segment["kind"], segment["bulk"]
    x0, x1 = segment["x0"], segment["x1"]

    # ties along the bottom and the top of the segment
    for ty in (base, top_tie):
        core.box("Activ.drawing", x0 - 300, ty, x1 + 300, ty + TIE)
        core.box("Metal1.drawing", x0 - 300, ty, x1 + 300, ty + TIE)
        if kind == "n":
            core.box("pSD.drawing", x0 - 400, ty - 100, x1 + 400, ty + TIE + 100)
        cx = x0 - 200
        while cx + 160 <= x1 + 200:
            core.box("Cont.drawing", cx, ty + (TIE - 160) // 2, cx + 160, ty + (TIE + 160) // 2)
            cx += 360
    if kind == "p":
        core.box("NWell.drawing", x0 - 1000, base - 620, x1 + 1000, top_tie + TIE + 620)
        core.box("pSD.drawing", x0 - 300, active - 400, x1 + 300, active + tallest + 700)
    core.box("ThickGateOx.drawing", x0 - 600, active - 600, x1 + 600, active + tallest + 900)

    for slot in segment["slots"]:
        geometry = slot["geometry"]
        x, finger = slot["x"], geometry["finger"]
        core.place(geometry["cell"], x, active, slot["device"])

        # gate bar, contacts and pad above the fingers
        gates = [(x + a, x + b) for a, b in geometry["gates"]]
        bar0, bar1 = active + finger + 220, active + finger + 520
        for a, b in gates:
            core.box("GatPoly.drawing", a, active + finger, b, bar1)
            cx = a + 70
            while cx + 160 <= b - 70:
                core.box("Cont.drawing", cx, bar0 + 70, cx + 160, bar0 + 230)
                cx += 360
        core.box("GatPoly.drawing", gates[0][0], bar0, gates[-1][1], bar1)
        pad0, pad1 = gates[0][0], gates[-1][1]
        strips = [x + s for s in geometry["strips"]]

        if slot["device"] is None:
            # dummy: outer strip from tie to tie, gate pad joined to it
            outer = strips[0] if slot["outer"] == 0 else strips[-1]
            core.box("Metal1.drawing", outer - STUB // 2, base + 300, outer + STUB // 2, top_tie + 300)
            pad0, pad1 = min(pad0, outer - STUB // 2), max(pad1, outer + STUB // 2)
            core.box("Metal1.drawing", pad0, bar0 + 20, pad1, bar1 - 20)
            for k, sx in enumerate(strips):
                ty = sd_y[bulk]
                if sx != outer:
                    core.box("Metal1.drawing", sx - STUB // 2, ty - 200, sx + STUB // 2, active + 300)
                core.square("Via1.drawing", sx, ty, VIA)
            continue

        core.box("Metal1.drawing", pad0, bar0 + 20, pad1, bar1 - 20)
        gx = (pad0 + pad1) // 2
        ty = gate_y[slot["gate"]]
        core.box("Metal1.drawing", gx - STUB // 2, bar0 + 20, gx + STUB // 2, ty + 200)
        core.square("Via1.drawing", gx, ty, VIA)
        for k, sx in enumerate(strips):
            ty = sd_y[slot["nets"][k % 2]]
            core.box("Metal1.drawing", sx - STUB // 2, ty - 200, sx + STUB // 2, active + 300)
            core.square("Via1.drawing", sx, ty, VIA)


def place_cap(core, width, height, x, y, device):
    cell = core.pcell("cmim", {"w": microns(width), "l": microns(height)})
    mim = core.shapes_of(cell, "MIM.drawing")[0]
    if mim.width() != width or mim.height() != height:
        fail(f"cmim {width}x{height} was drawn as {mim.width()}x{mim.height()}")
    core.place(cell, x - mim.left, y - mim.bottom, device)


def stack_down(core, x, y):
    # Metal5 to Metal3 at one point
    core.square("Via4.drawing", x, y, VIA)
    core.square("Metal4.drawing", x, y, 400)
    core.square("Via3.drawing", x, y, VIA)


def draw_tab(core, x, stack_y, plate_y, track_y, half=820):
    via_y = stack_y + 700
    core.box("TopMetal1.drawing", x - half, via_y - 630, x + half, plate_y + 1500)
    core.square("TopVia1.drawing", x, via_y, 420)
    core.box("Metal5.drawing", x - 310, stack_y - 200, x + 310, via_y + 310)
    stack_down(core, x, stack_y)
    core.box("Metal3.drawing", x - COLUMN // 2, track_y - 200, x + COLUMN // 2, stack_y + 200)
    core.square("Via2.drawing", x, track_y, VIA)


def draw_drop(core, x, plate_y, track_y, plate_x):
    stack_down(core, plate_x, plate_y)
    core.box("Metal3.drawing", x - COLUMN // 2, track_y - 200, x + COLUMN // 2, plate_y + 200)
    if plate_x != x:
        core.box("Metal3.drawing", min(x, plate_x) - COLUMN // 2, plate_y - COLUMN // 2,
                 max(x, plate_x) + COLUMN // 2, plate_y + COLUMN // 2)
    core.square("Via2.drawing", x, track_y, VIA)


def main(argv, plan):
    global PLAN
    PLAN = plan
    if len(argv) not in (2, 3):
        sys.exit(f"usage: python3 layout/{plan.top}.py OUT.gds [CELLS_DIR]")
    out = argv[1]
    cells = argv[2] if len(argv) == 3 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
    ports, devices = read_devices(cells)
    core, _ = draw(devices, ports)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    core.layout.write(out)
    box = core.top.bbox()
    print(f"{plan.top}: {len(devices)} devices, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um,"
          f" {box.width() * box.height() / 1e6:.0f} um2, written to {out}")
