#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402
from noise_terms import read_values  # noqa: E402
from post import supply  # noqa: E402

DECKS = ("noise_transfer.sp", "noise_transient.sp")
TOLERANCE = 0.3
MINIMUM_INJECTED = 100
MINIMUM_QUIET = 3
SOURCE_COLUMNS = ("time", "random", "gate")
SIMULATOR_ERROR = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|"
                             r"simulation\(s\) aborted|interrupted due to error|Timestep too small")
INCLUDE = re.compile(r"""(?i)^(\.include\s+)['"]?([^'"\s]+)['"]?\s*$""")


def note(text):
    print(f"noise_check: {text}", file=sys.stderr)


# decks

def compose(deck, header, netlist):
    # the deck's own includes are made absolute and the run's models and cells go first. the
    # run's parameters are repeated at the end, because the last .param wins over the deck's
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and not Path(match[2]).is_absolute():
            line = f'{match[1]}"{(Path(deck).parent / match[2]).resolve()}"'
        if line.strip().lower() != ".end":
            body.append(line)
    parameters = [line for line in Path(header).read_text().splitlines()
                  if line.lower().startswith(".param")]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body,
                      *parameters, ".end"]) + "\n"


def simulate(folder, header, netlist, decks=DECKS):
    for name in decks:
        (folder / name).write_text(compose(BENCHES / name, header, netlist))
        log = folder / f"{Path(name).stem}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        found = SIMULATOR_ERROR.search(text)
        if done.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {done.returncode}"
            raise measure.MeasureError(f"ngspice on {name}: {reason}; see {log}")
        if "Transient op finished" in text:
            note(f"an operating point of {name} converged only by ngspice's transient fallback")


def run_folder(argv, script, decks=DECKS):
    # with a folder the figures are read again from it; with none this is the bench's command,
    # which simulates its decks in signoff's run folder
    if len(argv) > 2:
        raise measure.MeasureError(f"usage: {script} [folder]")
    if len(argv) == 2:
        folder = Path(argv[1])
    else:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise measure.MeasureError(f"{' '.join(missing)} not set and no folder given")
        folder = Path(os.environ["SIGNOFF_DIR"])
        simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], decks)
    if not folder.is_dir():
        raise measure.MeasureError(f"no run folder {folder}")
    return folder


def finite(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
    return figures


# prediction

def source_psd(frequency, sigma, step):
    # one-sided density of gaussian steps of rms sigma held for step seconds
    return 2 * sigma ** 2 * step * np.sinc(np.asarray(frequency, dtype=float) * step) ** 2


def predicted_variance(frequency, transfer, gm_loop, sigma, step, points=20000):
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(transfer)) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise measure.MeasureError("transfer and frequency must be equal 1-d arrays of 2 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise measure.MeasureError("the transfer is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the transfer's frequencies must rise from above 0")
    if not (math.isfinite(gm_loop) and gm_loop > 0 and sigma > 0 and step > 0):
        raise measure.MeasureError(f"gm_loop {gm_loop}, sigma {sigma} and step {step} must be positive")
    if frequency[0] > 1e-3 / step or frequency[-1] < 10 / step:
        raise measure.MeasureError(f"the transfer spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                                   f"narrower than 1e-3 to 10 over the step of {step:.4g} s")

    # |h|^2 is smooth, so it is interpolated in log-log onto a grid that resolves the lobes of
    # sinc^2, and held flat from 0 to the first point
    grid = np.geomspace(frequency[0], frequency[-1], points)
    logs = np.log(np.maximum(power, 1e-300))
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), logs))
    grid = np.concatenate(([0.0], grid))
    fine = np.concatenate(([power[0]], fine))
    return gm_loop ** 2 * measure.trapezoid(fine * source_psd(grid, sigma, step), grid)


def read_transfer(path, names=("h_re", "h_im")):
    table = measure.read_table(path, first="frequency")
    frequency, real, imaginary = measure.columns(table, ("frequency",) + names)
    return frequency, real + 1j * imaginary


# the recorded source

def source_rms(table, step):
    # the source must hold each draw for exactly one step, as the density assumes
    time, random = measure.columns(table, ("time", "random"))
    count = int((time[-1] - time[0]) / step) - 1
    if count < 100:
        raise measure.MeasureError(f"the record holds {count} steps of the source")
    starts = time[0] + step * np.arange(1, count)
    early = np.interp(starts + 0.25 * step, time, random)
    late = np.interp(starts + 0.75 * step, time, random)
    scale = max(float(np.max(np.abs(early))), 1e-30)
    if np.any(np.abs(late - early) > 1e-6 * scale):
        raise measure.MeasureError(f"the source changes within its step of {step:.4g} s")
    if np.mean(np.abs(np.diff(early)) <= 1e-9 * scale) > 0.01:
        raise measure.MeasureError(f"the source holds its draws for longer than {step:.4g} s")
    return float(np.sqrt(np.mean(early ** 2)))


def classify(held, table, period=500e-9, guard=10e-9, span=200e-9):
    # a sample is injected when the gate is on through the last 200 ns of its track, and quiet
    # when the gate stayed off for a whole period before it
    time, gate = measure.columns(table, ("time", "gate"))
    injected = np.zeros(len(held), dtype=bool)
    quiet = np.zeros(len(held), dtype=bool)
    for index, instant in enumerate(held.instants):
        start = max(instant - period, time[0])
        if instant - span - guard < time[0]:
            continue
        on = measure.window_mean(time, gate, instant - span - guard, instant - guard)
        inside = (time > start) & (time <= instant)
        injected[index] = on > 0.99
        quiet[index] = not np.any(gate[inside] != 0)
    usable = measure.settled(held)
    partial = usable & ~injected & ~quiet
    if partial.any():
        first = int(np.flatnonzero(partial)[0])
        raise measure.MeasureError(f"sample {first} at {held.instants[first]:.4e} s is partly injected")
    return usable & injected, usable & quiet


def spread(values, minimum, what):
    values = np.asarray(values, dtype=float)
    if values.size < minimum:
        raise measure.MeasureError(f"{values.size} {what} samples, {minimum} needed")
    return float(np.var(values, ddof=1))


# figures

def check(folder, vdd=None):
    constants = read_values(folder / "transfer_gm.txt", ("gm_loop", "k_dip"))
    if not 1 <= constants["k_dip"] < 2:
        raise measure.MeasureError(f"1 + cp/c1 is {constants['k_dip']}, outside 1 to 2")
    source = read_values(folder / "noise_source.txt", ("sigma", "step"))
    frequency, transfer = read_transfer(folder / "transfer.dat")
    predicted = predicted_variance(frequency, transfer, constants["gm_loop"],
                                   source["sigma"], source["step"])
    frequency, transfer = read_transfer(folder / "transfer.dat", ("va_re", "va_im"))
    uncorrected = predicted_variance(frequency, transfer, constants["gm_loop"],
                                     source["sigma"], source["step"])

    table = measure.read_table(folder / "noise_transient.dat")
    measure.columns(table, measure.HELD_COLUMNS + SOURCE_COLUMNS)
    drawn = source_rms(table, source["step"])
    if abs(drawn - 1) > 0.03:
        raise measure.MeasureError(f"the source's draws have {drawn:.4f} v rms, not 1 v")
    held = measure.samples(table, vdd)
    injected, quiet = classify(held, table)
    measured = spread(held.held_diff[injected], MINIMUM_INJECTED, "injected")
    floor = spread(held.held_diff[quiet], MINIMUM_QUIET, "quiet")

    count = int(injected.sum())
    note(f"{count} injected and {int(quiet.sum())} quiet samples of {len(held)}")
    note("the prediction is the track .noise transfer of the frozen quantity, not a transient noise run")
    return [
        ("measured_na", math.sqrt(measured) * 1e9),
        ("predicted_na", math.sqrt(predicted) * 1e9),
        ("ratio", measured / predicted),
        ("samples", count),
        ("uncertainty", math.sqrt(2 / (count - 1))),
        ("floor_na", math.sqrt(floor) * 1e9),
        ("va_only_na", math.sqrt(uncorrected) * 1e9),
        ("step_ns", source["step"] * 1e9),
        ("source_rms", drawn),
        ("gm_loop_ms", constants["gm_loop"] * 1e3),
        ("k_dip", constants["k_dip"]),
    ]


def main(argv):
    try:
        folder = run_folder(argv, "noise_check.py")
        figures = finite(check(folder, supply()))
    except (measure.MeasureError, OSError, ValueError) as error:
        note(str(error))
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    ratio = dict(figures)["ratio"]
    if abs(ratio - 1) > TOLERANCE:
        note(f"the held variance is {ratio:.3f} times the prediction, outside 1 +- {TOLERANCE}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
