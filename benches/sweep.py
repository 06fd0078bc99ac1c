#!/usr/bin/env python3
"""Prints the figures of a swept bench, one row for each corner and parameter value.

usage: python3 benches/sweep.py RUN_FOLDER PARAMETER FIGURE [FIGURE ...]
"""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SweepError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SweepError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SweepError(f"{log}: {match.group(1)} is not finite")
            values[match.group(1)] = value
    return values


def rows(folder, parameter, names):
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    found = []
    for run in runs:
        corner, marker, value = run.name.partition(f"_{parameter}_")
        if not marker:
            raise SweepError(f"{run.name} is not a run of {parameter}")
        # a run with further --at parameters names them after the swept one
        value = value.partition("_")[0]
        log = run / "post.log"
        if not log.exists():
            raise SweepError(f"{run.name} has no post.log")
        values = figures(log)
        missing = [name for name in names if name not in values]
        if missing:
            raise SweepError(f"{run.name} printed no {' '.join(missing)}")
        found.append((corner, spice_number(value), value, [values[name] for name in names]))
    if not found:
        raise SweepError(f"no runs in {folder}")
    return sorted(found, key=lambda row: (row[0], row[1]))


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        table = rows(argv[1], argv[2], argv[3:])
    except (SweepError, OSError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print("| Corner | " + argv[2] + " | " + " | ".join(argv[3:]) + " |")
    print("|---" * (len(argv) - 1) + "|")
    for corner, _, text, values in table:
        print(f"| {corner} | {text} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
