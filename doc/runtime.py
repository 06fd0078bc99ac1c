#!/usr/bin/env python3
"""Prints the run-time table of doc/runtime.md from the run folders of a whole signoff run."""
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def seconds(folder):
    # ngspice writes run.log from the moment its command line is written to run.log.cmd, and a
    # command bench does the same with command.log
    for name in ("run.log", "command.log"):
        start, end = folder / f"{name}.cmd", folder / name
        if start.is_file() and end.is_file():
            return end.stat().st_mtime - start.stat().st_mtime
    raise SystemExit(f"runtime.py: {folder} has no run.log or command.log with its .cmd")


def collect(spec):
    times = defaultdict(dict)
    samples = defaultdict(list)
    folders = {path.parent for name in ("run.log.cmd", "command.log.cmd") for path in spec.glob(f"*/*/{name}")}
    for folder in sorted(folders):
        bench, where = folder.parent.name, folder.name
        if "_sample_" in where:
            samples[bench].append(seconds(folder))
        else:
            times[bench][where] = seconds(folder)
    if not times and not samples:
        raise SystemExit(f"runtime.py: no run folders under {spec}")
    return times, samples


def label(spec):
    # BUILD/signoff/NAME/spec, or BUILD/signoff/NAME/faults/FAULT/run/spec for a fault's rerun
    parts = spec.resolve().parts
    if "faults" in parts:
        at = len(parts) - 1 - parts[::-1].index("faults")
        return f"{parts[at - 1]}, fault {parts[at + 1]}"
    return spec.resolve().parent.name


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: runtime.py BUILD/signoff/NAME/spec ... [BUILD/signoff/NAME/faults/FAULT/run/spec ...]")
    total = 0.0
    print("| Configuration | Bench | " + " | ".join(CORNERS) + " | Mismatch samples |")
    print("|---|---|" + "---|" * (len(CORNERS) + 1))
    for spec in map(Path, argv[1:]):
        times, samples = collect(spec)
        name = label(spec)
        for bench in sorted(set(times) | set(samples)):
            cells = [f"{times[bench][c]:.0f} s" if c in times[bench] else "" for c in CORNERS]
            extra = sorted(set(times[bench]) - set(CORNERS))
            if extra:
                raise SystemExit(f"runtime.py: {bench} ran at {', '.join(extra)}, not a locked corner")
            mismatch = ""
            if samples[bench]:
                runs = samples[bench]
                mismatch = f"{len(runs)} runs, {sum(runs) / len(runs):.0f} s mean, {sum(runs):.0f} s in all"
            total += sum(times[bench].values()) + sum(samples[bench])
            print(f"| {name} | {bench} | " + " | ".join(cells) + f" | {mismatch} |")
    print()
    print(f"Sum of the simulation times: {total / 60:.1f} minutes.")


if __name__ == "__main__":
    main(sys.argv)
