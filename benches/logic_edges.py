#!/usr/bin/env python3
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402
from noise_check import finite, run_folder  # noqa: E402
from post import supply  # noqa: E402

DECK = "logic_edges.sp"
INPUTS = ("clk2x", "rst_n", "d1", "d2", "d3", "d4")
OUTPUTS = ("d0", "phi_az", "phi_az_b", "phi_s", "phi_s_b", "phi_t", "phi_t_b", "phi_h", "phi_h_b",
           "phi_r", "phi_r_b", "phi_d", "phi_d_b", "phi_c", "phi_c_b")
TAPS = ("d0", "d1", "d2", "d3", "d4")
SOURCES = ("rtl/clkgen.sv", "tb/edges_tb.sv")
NS = 1e-9

# the rtl's phases follow its inputs without delay, while the transistor block adds its
# flip-flop and two inverters ahead of d0 and a gate and a driver after every tap
START = 5 * NS
EARLY = 0.5 * NS
LATE = 4 * NS


def note(text):
    print(f"logic_edges: {text}", file=sys.stderr)


# digital views of the waveforms

def digital(time, signal, threshold, start=START):
    # the level at start and every crossing after it, as (time, level)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or start >= time[-1]:
        raise measure.MeasureError(f"start {start:.4e} s lies outside the record")
    initial = int(np.interp(start, time, signal) > threshold)
    edges = [(float(moment), 1) for moment in measure.crossings(time, signal, threshold, "rising")]
    edges += [(float(moment), 0) for moment in measure.crossings(time, signal, threshold, "falling")]
    edges = sorted(edge for edge in edges if edge[0] > start)
    level = initial
    for moment, value in edges:
        if value == level:
            raise measure.MeasureError(f"two edges of one direction at {moment:.4e} s")
        level = value
    return initial, edges


def transistor_traces(table, vdd, names, start=START):
    if vdd is None:
        raise measure.MeasureError("the edges need the supply voltage")
    waves = dict(zip(names, measure.columns(table, names)))
    time = measure.columns(table, ("time",))[0]
    return {name: digital(time, wave, 0.5 * vdd, start) for name, wave in waves.items()}


def stimulus_lines(traces):
    # the inputs of the rtl at time 0 and at each of their edges, in ns
    events = []
    for index, name in enumerate(INPUTS):
        initial, edges = traces[name]
        events.append((0.0, index, initial))
        events += [(moment, index, value) for moment, value in edges]
    events.sort(key=lambda event: (event[0], event[1]))
    return [f"{moment / NS:.4f} {index} {value}" for moment, index, value in events]


def read_rtl(path, start=START):
    # $fmonitor lines "time vector" with the last output first, and a closing "end time"
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[-1].startswith("end "):
        raise measure.MeasureError(f"{path} has no end line, so the rtl run did not finish")
    history = []
    for number, line in enumerate(lines[:-1], start=1):
        tokens = line.split()
        if len(tokens) != 2 or len(tokens[1]) != len(OUTPUTS):
            raise measure.MeasureError(f"{path} line {number}: expected 'time vector', got {line!r}")
        try:
            moment = float(tokens[0]) * NS
        except ValueError:
            raise measure.MeasureError(f"{path} line {number}: {tokens[0]!r} is not a time") from None
        history.append((moment, tokens[1][::-1]))
    if not history or history[0][0] > start:
        raise measure.MeasureError(f"{path} has no outputs before {start:.4e} s")

    traces = {}
    for index, name in enumerate(OUTPUTS):
        initial = None
        edges = []
        for moment, vector in history:
            bit = vector[index]
            if moment <= start:
                initial = bit
                continue
            if bit not in "01":
                raise measure.MeasureError(f"{name} of the rtl is {bit} at {moment:.4e} s")
            level = edges[-1][1] if edges else int(initial)
            if int(bit) != level:
                edges.append((moment, int(bit)))
        if initial not in ("0", "1"):
            raise measure.MeasureError(f"{name} of the rtl is {initial} at {start:.4e} s")
        traces[name] = (int(initial), edges)
    return traces


# comparison

def compare(transistor, rtl, early=EARLY, late=LATE):
    # every output's edges are paired in order, and each pair must lie in the window. two edges
    # that the rtl puts more than the window apart must come in the same order from the
    # transistors; closer ones, such as the phases at an assertion of rst_n, are judged by the
    # window alone, because the rtl leaves out the gate delays that order them
    differences = []
    pairs = []
    for name, (initial, edges) in rtl.items():
        if name not in transistor:
            raise measure.MeasureError(f"no transistor trace of {name}")
        reference_initial, reference_edges = transistor[name]
        if reference_initial != initial:
            differences.append(f"{name} starts at {reference_initial} in transistors, {initial} in rtl")
        for index in range(max(len(edges), len(reference_edges))):
            if index >= len(reference_edges):
                differences.append(f"{name}: rtl edge at {edges[index][0] / NS:.3f} ns has no "
                                   "transistor edge")
                continue
            if index >= len(edges):
                differences.append(f"{name}: transistor edge at {reference_edges[index][0] / NS:.3f} "
                                   "ns has no rtl edge")
                continue
            moment, value = reference_edges[index]
            expected, expected_value = edges[index]
            if value != expected_value:
                differences.append(f"{name}: edge {index} goes to {value} in transistors, "
                                   f"{expected_value} in rtl")
            elif not -early <= moment - expected <= late:
                differences.append(f"{name}: edge at {moment / NS:.3f} ns in transistors, "
                                   f"{expected / NS:.3f} ns in rtl")
            pairs.append((name, moment, expected))

    pairs.sort(key=lambda pair: pair[1])
    for first, (name, moment, expected) in enumerate(pairs):
        for other, other_moment, other_expected in pairs[first + 1:]:
            if other_expected < expected - (early + late):
                differences.append(f"{other} at {other_moment / NS:.3f} ns follows {name} at "
                                   f"{moment / NS:.3f} ns in transistors and leads it in rtl")
    return differences, pairs


def lags(pairs):
    values = [moment - expected for _, moment, expected in pairs]
    if not values:
        raise measure.MeasureError("no edges were compared")
    return min(values), max(values)


# tap delays

def level_at(trace, moment):
    initial, edges = trace
    level = initial
    for edge, value in edges:
        if edge > moment:
            break
        level = value
    return level


def tap_delays(traces):
    # each tap edge against the edge of its input before it, and each edge of d0, d1 to d4
    # against the rising edge of clk2x that started it; only edges with rst_n high throughout
    reset = traces["rst_n"]

    def free(begin, end):
        if not level_at(reset, begin):
            return False
        return not any(begin <= moment <= end for moment, _ in reset[1])

    taps = {}
    for previous, name in zip(TAPS, TAPS[1:]):
        delays = []
        for moment, value in traces[name][1]:
            before = [edge for edge, level in traces[previous][1] if level == value and edge < moment]
            if before and free(before[-1], moment):
                delays.append(moment - before[-1])
        if not delays:
            raise measure.MeasureError(f"no edge of {name} follows {previous} out of reset")
        taps[name] = delays

    clock = [edge for edge, level in traces["clk2x"][1] if level == 1]
    from_clock = {}
    for name in TAPS:
        delays = []
        for moment, _ in traces[name][1]:
            before = [edge for edge in clock if edge < moment]
            if before and free(before[-1], moment):
                delays.append(moment - before[-1])
        if not delays:
            raise measure.MeasureError(f"no edge of {name} follows clk2x out of reset")
        from_clock[name] = delays
    return taps, from_clock


# runs

def run_rtl(folder, lines):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise measure.MeasureError("iverilog or vvp is not installed")
    stimulus = folder / "logic_edges.stim"
    stimulus.write_text("\n".join(lines) + "\n")
    binary = folder / "logic_edges.vvp"
    log = folder / "logic_edges_rtl.log"
    with open(log, "w") as handle:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] +
                               [str(ROOT / source) for source in SOURCES],
                               stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if built.returncode != 0:
            raise measure.MeasureError(f"iverilog exit code {built.returncode}; see {log}")
        edges = folder / "logic_edges.rtl"
        done = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+edges={edges}"],
                              stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise measure.MeasureError(f"vvp exit code {done.returncode}; see {log}")
    return edges


def check(folder, vdd, run=run_rtl):
    table = measure.read_table(folder / "logic_edges.dat")
    traces = transistor_traces(table, vdd, ("clk2x", "rst_n") + TAPS + OUTPUTS[1:])
    edges_path = run(folder, stimulus_lines({name: traces[name] for name in INPUTS}))
    rtl = read_rtl(edges_path)
    differences, pairs = compare({name: traces[name] for name in OUTPUTS}, rtl)
    for line in differences:
        note(line)
    earliest, latest = lags(pairs)
    taps, from_clock = tap_delays(traces)
    figures = [("differences", len(differences)), ("edges", len(pairs)),
               ("lag_min_ns", earliest / NS), ("lag_max_ns", latest / NS)]
    figures += [(f"tap_{name}_ns", float(np.mean(values)) / NS) for name, values in taps.items()]
    for name, values in from_clock.items():
        figures += [(f"{name}_early_ns", min(values) / NS), (f"{name}_late_ns", max(values) / NS)]
    return figures


def main(argv):
    try:
        folder = run_folder(argv, "logic_edges.py", (DECK,))
        figures = finite(check(folder.resolve(), supply()))
    except (measure.MeasureError, OSError, ValueError) as error:
        note(str(error))
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
