#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ("rtl/clkgen.sv", "tb/delay_line.sv")
BENCHES = {
    "logic_tb": ("tb/logic_tb.sv", "model/isocash.sv"),
    "reset_tb": ("tb/reset_tb.sv",),
}
FIGURES = {"logic_tb": "failures", "reset_tb": "unknowns"}

# mean delay of each tap in ns, both edges, from the logic_edges bench on the drawn transistor
# clock generator (extracted)
TAPS = {
    "tt": (3.518, 2.584, 2.576, 2.470),
    "ss_hot": (5.010, 3.647, 3.638, 3.497),
    "ss_cold": (3.603, 2.773, 2.763, 2.649),
    "ff_cold": (2.462, 1.849, 1.841, 1.759),
}

FIGURE = re.compile(r"^(failures|unknowns) = (\d+)$")
CHECK = re.compile(r"^check (\w+) (\d+)$")
TIMEOUT = 300


class BenchError(Exception):
    pass


def note(text):
    print(f"logic: {text}", file=sys.stderr)


def read_output(text, figure):
    # the bench's figure, exactly once, and the count of each check that it ran
    values = [int(match[2]) for match in map(FIGURE.match, text.splitlines())
              if match and match[1] == figure]
    if len(values) != 1:
        raise BenchError(f"the bench printed {len(values)} lines '{figure} = N', one expected")
    checks = {}
    for line in text.splitlines():
        match = CHECK.match(line)
        if match:
            if match[1] in checks:
                raise BenchError(f"check {match[1]} is counted twice")
            checks[match[1]] = int(match[2])
    if not checks:
        raise BenchError("the bench counted no checks")
    empty = [name for name, count in checks.items() if count == 0]
    if empty:
        raise BenchError(f"checks that never ran: {' '.join(empty)}")
    return values[0], checks


def run(folder, bench, corner, taps):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    binary = folder / f"{bench}_{corner}.vvp"
    parameters = [f"-P{bench}.TAP{index}={delay}" for index, delay in enumerate(taps, start=1)]
    sources = [str(ROOT / name) for name in DESIGN + BENCHES[bench]]
    built = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(binary)] + parameters + sources,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if built.returncode != 0:
        raise BenchError(f"iverilog on {bench}: exit code {built.returncode}\n{built.stdout}{built.stderr}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    (folder / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp on {bench} with the {corner} taps: exit code {done.returncode}")
    return read_output(done.stdout, FIGURES[bench])


def main(argv):
    if len(argv) != 1:
        note("usage: logic.py (runs in SIGNOFF_DIR, or else in build/logic)")
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    totals = {figure: 0 for figure in FIGURES.values()}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for bench, figure in FIGURES.items():
            for corner, taps in TAPS.items():
                value, checks = run(folder, bench, corner, taps)
                totals[figure] += value
                ran = ", ".join(f"{name} {count}" for name, count in checks.items())
                print(f"{bench} with the {corner} taps: {figure} {value}; checks {ran}")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        note(str(error))
        return 1

    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
