#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
STOPPED = re.compile(r"timestep too small", re.IGNORECASE)
SAMPLES = 16
# the runs, each as (label, group folder, bench, corner folder pattern, folders, figure); where a
# pattern names the mismatch samples, the worst of them is taken
RUNS = (
    ("cm_rejection tt", "tt", "cm_rejection", "tt", 1, "error_ua"),
    ("pedestal tt", "tt", "pedestal", "tt", 1, "spread_ua"),
    ("pedestal tt seed 14", "tt", "pedestal", "tt_sample_14", 1, "spread_ua"),
    ("pedestal tt worst seed", "tt", "pedestal", "tt_sample_*", SAMPLES, "spread_ua"),
    ("thd ff_cold", "thd", "thd", "ff_cold", 1, "thd_dbc"),
    ("release ff_cold", "release", "release", "ff_cold_release*", 1, "error_ua"),
    ("pedestal ss_hot", "ss_hot", "pedestal", "ss_hot", 1, "spread_ua"),
    ("step ss_hot", "ss_hot", "step", "ss_hot", 1, "error_ua"),
    ("cm_rejection ss_hot", "ss_hot", "cm_rejection", "ss_hot", 1, "error_ua"),
)
# figures in ua that must not move with chgtol by more than this across the three runs
STEADY = ("pedestal ss_hot", "step ss_hot", "cm_rejection ss_hot")
TOLERANCE_UA = 0.002


class CompareError(Exception):
    pass


def figures(folder):
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        found[match[1]] = float(match[2])
                    except ValueError:
                        pass
    return found


def stopped(folder):
    path = folder / "run.log"
    return not path.exists() or bool(STOPPED.search(path.read_text(errors="replace")))


def read_run(root, group, bench, pattern, count, figure):
    # the largest value of the folders that the pattern names; a missing or stopped run gives
    # a problem instead
    base = root / group / "spec" / bench
    folders = sorted(base.glob(pattern))
    if len(folders) != count:
        return None, [f"{len(folders)} folders match {base / pattern}, {count} expected"]
    values, problems = [], []
    for folder in folders:
        value = figures(folder).get(figure)
        if stopped(folder):
            problems.append(f"{folder} stopped on too small a time step or left no log")
        elif value is None or not math.isfinite(value):
            problems.append(f"{folder} printed no {figure}")
        else:
            values.append(value)
    if problems:
        return None, problems
    return max(values), []


def compare(root, chgtols):
    table, problems = {}, []
    for label, group, bench, pattern, count, figure in RUNS:
        for chgtol in chgtols:
            value, found = read_run(root / chgtol, group, bench, pattern, count, figure)
            table[label, chgtol] = value
            problems += [f"{label}, chgtol {chgtol}: {text}" for text in found]
    for label in STEADY:
        values = [table[label, chgtol] for chgtol in chgtols]
        if None not in values and max(values) - min(values) > TOLERANCE_UA:
            problems.append(f"{label} moves by {max(values) - min(values):.4f} uA across chgtol, "
                            f"more than {TOLERANCE_UA} uA")
    return table, problems


def main(argv):
    if len(argv) < 3:
        print("usage: chgtol_compare.py FOLDER CHGTOL...", file=sys.stderr)
        return 2
    root, chgtols = Path(argv[1]), argv[2:]
    try:
        table, problems = compare(root, chgtols)
    except OSError as error:
        print(f"chgtol_compare: {error}", file=sys.stderr)
        return 1
    width = max(len(label) for label, *_ in RUNS)
    print(f"{'run':{width}s}  " + "  ".join(f"{chgtol:>10s}" for chgtol in chgtols))
    for label, *_ in RUNS:
        cells = [table[label, chgtol] for chgtol in chgtols]
        print(f"{label:{width}s}  " + "  ".join("   stopped" if value is None else f"{value:10.5f}"
                                                for value in cells))
    for text in problems:
        print(f"chgtol_compare: {text}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
