"""Coupling capacitance of an extracted netlist between the nodes that DCFA does not attenuate
(dip, din) or that hold the sample (va, vb) and every other net, summed over parallel capacitors,
and the total wiring capacitance of dip against din and of dop against don.

usage: python3 layout/coupling.py EXTRACTED.spice [MIN_FF]
"""

import re
import sys

VICTIMS = (("dip", "din"), ("va", "vb"))
BALANCED = (("dip", "din"), ("dop", "don"))
# largest difference of a balanced pair's totals, against the smaller of the two
LIMIT = 0.01
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


class CouplingError(Exception):
    pass


def femtofarads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)f?", text.lower())
    if not match:
        raise CouplingError(f"cannot read the capacitance {text}")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value * 1e15


def read_capacitors(text):
    # wiring capacitors only: C lines with two nets and a value
    pairs = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"cannot read the capacitor line {line.strip()!r}")
        key = tuple(sorted((words[1].lower(), words[2].lower())))
        pairs[key] = pairs.get(key, 0.0) + femtofarads(words[3])
    if not pairs:
        raise CouplingError("the netlist holds no wiring capacitor")
    return pairs


def coupling(pairs, victim, other):
    return pairs.get(tuple(sorted((victim, other))), 0.0)


def partner(net, nets):
    # the other side of an f and r pair (xf and xr, va and vb, dip and din, g2f and g2r)
    for a, b in (("f", "r"), ("a", "b"), ("p", "n")):
        for this, that in ((a, b), (b, a)):
            if net.endswith(this) and net[:-1] + that in nets:
                return net[:-1] + that
    return net


def imbalance(pairs, victims=VICTIMS, least=0.0):
    # each net's capacitance to the first node of a pair against its partner's to the second,
    # so a net of one side is compared with its mirror and a shared net with itself
    rows = []
    every = {net for pair in pairs for net in pair}
    for first, second in victims:
        nets = {net for pair in pairs for net in pair if first in pair or second in pair} - {first, second}
        for net in sorted(nets):
            mirror = partner(net, every)
            a, b = coupling(pairs, first, net), coupling(pairs, second, mirror)
            if max(a, b) >= least:
                rows.append((first, net, second, mirror, a, b))
    return rows


def totals(pairs):
    total = {}
    for (first, second), value in pairs.items():
        for net in {first, second}:
            total[net] = total.get(net, 0.0) + value
    return total


def balance(pairs, nets=BALANCED, limit=LIMIT):
    total = totals(pairs)
    rows = []
    for first, second in nets:
        missing = [net for net in (first, second) if total.get(net, 0.0) <= 0.0]
        if missing:
            raise CouplingError("the netlist holds no wiring capacitor on " + ", ".join(missing))
        a, b = total[first], total[second]
        apart = abs(a - b) / min(a, b)
        rows.append((first, second, a, b, apart, apart <= limit))
    return rows


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__.strip())
    try:
        least = float(argv[2]) if len(argv) == 3 else 0.1
        with open(argv[1]) as handle:
            pairs = read_capacitors(handle.read())
        balanced = balance(pairs)
    except (OSError, ValueError, CouplingError) as error:
        sys.exit(f"coupling.py: {error}")
    print("| Node, net | Mirror node, net | First (fF) | Mirror (fF) | Difference (fF) |")
    print("|---|---|---|---|---|")
    for first, net, second, mirror, a, b in sorted(imbalance(pairs, least=least), key=lambda row: -abs(row[4] - row[5])):
        print(f"| {first}, {net} | {second}, {mirror} | {a:.2f} | {b:.2f} | {a - b:+.2f} |")
    print()
    print("| Node | Mirror node | Total (fF) | Mirror total (fF) | Apart | Limit |")
    print("|---|---|---|---|---|---|")
    for first, second, a, b, apart, ok in balanced:
        print(f"| {first} | {second} | {a:.2f} | {b:.2f} | {100 * apart:.2f}% | {100 * LIMIT:.0f}%, {'pass' if ok else 'FAIL'} |")
    if not all(row[-1] for row in balanced):
        sys.exit(1)

if __name__ == "__main__":
    main(sys.argv)
