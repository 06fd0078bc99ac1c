#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        key, equals, text = token.partition("=")
        if not equals:
            raise NetlistError(f"{name}: parameter {token!r} has no value")
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    return name, drain, gate, source, bulk, model, params


def merge(text):
    # fingers that share all four nets, model and length are one device with ng fingers, so that
    # ngspice evaluates one PSP instance for each of them. The extraction is capacitive only, so
    # the fingers of a device are exactly in parallel
    lines = joined_lines(text)
    groups = {}
    order = []
    kept = []
    for line in lines:
        mos = parse_mos(line) if line[:1] in "xX" else None
        if mos is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        if drain == gate == source == bulk:
            # a dummy shorted on its bulk carries no current and no charge
            continue
        extra = {key: params[key] for key in params if key not in ("w", "l", "ng") + JUNCTION}
        ends = (drain, source) if drain <= source else (source, drain)
        key = (model, gate, bulk, ends, value(params["l"]), tuple(sorted(extra.items())))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "l": params["l"], "extra": extra,
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            kept.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["w"] += value(params["w"])
        group["ng"] += int(value(params.get("ng", "1")))
        for side in ("d", "s"):
            other = "s" if side == "d" else "d"
            take = other if swapped else side
            group["a" + side] += value(params["a" + take])
            group["p" + side] += value(params["p" + take])

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        fields = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                  group["model"], f"w={group['w']:.6g}", f"l={group['l']}", f"ng={group['ng']}",
                  f"ad={group['ad']:.6g}", f"as={group['as']:.6g}", f"pd={group['pd']:.6g}",
                  f"ps={group['ps']:.6g}"]
        fields += [f"{key}={text}" for key, text in group["extra"].items()]
        out.append(" ".join(fields))
    count = sum(1 for line in lines if line[:1] in "xX" and parse_mos(line))
    return "\n".join(out) + "\n", count, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        merged, before, after = merge(text)
        if before == 0:
            raise NetlistError("no sg13_hv MOS in the netlist")
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise NetlistError("no complete subcircuit in the netlist")
    except (OSError, NetlistError, ValueError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* made by layout/merge_fingers.py from {source}, parallel fingers merged\n"
    target.write_text(header + merged)
    print(f"merge_fingers: {before} transistors into {after} in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
