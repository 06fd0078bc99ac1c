#!/usr/bin/env python3
"""Draws the datasheet's plots from the data files of a signoff run."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import sweep  # noqa: E402

UA = 1e6


def pedestal_curve(path):
    # the settled held errors less their mean, against the differential input, in ua
    held = measure.samples(measure.read_table(path))
    keep = measure.settled(held)
    error = (held.held_diff - held.ideal_diff)[keep]
    return held.ideal_diff[keep] * UA, (error - error.mean()) * UA


def pedestal(runs, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, path in runs:
        axes.plot(*pedestal_curve(path), marker="o", markersize=3, label=corner)
    axes.axhspan(-0.1, 0.1, color="0.9", label="0.2 uA spread")
    axes.set_xlabel("differential input (uA)")
    axes.set_ylabel("held error less its mean (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "drawn by doc/plots.py from a signoff run"})


def function(path, output):
    table = measure.read_table(path)
    held = measure.samples(table)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(table["time"] * 1e6, (table["iip"] - table["iin"]) / 2 * UA, "k--", linewidth=0.6,
              label="half the differential input")
    axes.plot(held.instants * 1e6, held.held_p * UA, "o", markersize=4, label="held outp")
    axes.plot(held.instants * 1e6, held.held_n * UA, "s", markersize=4, label="held outn")
    axes.set_xlabel("sampling instant (us)")
    axes.set_ylabel("current into the pin (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "drawn by doc/plots.py from a signoff run"})


def step(path, output):
    table = measure.read_table(path)
    held = measure.samples(table)
    time = table["time"]
    edge = measure.find_step(time, table["iip"] - table["iin"])
    near = (time > edge.start - 0.3e-6) & (time < edge.start + 1.3e-6)
    chosen = (held.instants > edge.start - 0.6e-6) & (held.instants < edge.start + 1.3e-6)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot((time[near] - edge.start) * 1e9, (table["iip"] - table["iin"])[near] * UA, "k--",
              linewidth=0.6, label="differential input")
    axes.plot((time[near] - edge.start) * 1e9, (table["iop"] - table["ion"])[near] * UA,
              linewidth=0.8, label="outp - outn")
    axes.plot((held.instants[chosen] - edge.start) * 1e9, held.held_diff[chosen] * UA, "o",
              markersize=4, label="held value at its sampling instant")
    # the converter's pin charges through s2 as each hold starts, a spike of several hundred
    # ua that ends long before the read window, so the axis is cut to the signal range
    axes.set_ylim(-250, 250)
    axes.set_xlabel("time from the start of the step (ns)")
    axes.set_ylabel("current (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "drawn by doc/plots.py from a signoff run"})


def spectrum(path, output, cycles=7, length=64):
    record = measure.samples(measure.read_table(path)).held_diff[-length:]
    if record.size != length:
        raise measure.MeasureError(f"{record.size} held values, {length} needed")
    power = np.abs(np.fft.rfft(record)) ** 2
    level = 10 * np.log10(np.maximum(power / power[cycles], 1e-30))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    bins = np.arange(level.size)
    axes.vlines(bins[1:], -140, level[1:], linewidth=1.5)
    for harmonic in range(2, 10):
        place = measure.harmonic_bin(harmonic, cycles, length)
        axes.annotate(str(harmonic), (place, level[place]), textcoords="offset points", xytext=(0, 3),
                      ha="center", fontsize=6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel(f"bin of the {length}-sample record (fundamental in bin {cycles})")
    axes.set_ylabel("power against the fundamental (dBc)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "drawn by doc/plots.py from a signoff run"})


def model(runs, output):
    # each curve with its own mean removed, as the agreement figure takes them
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for index, (corner, folder) in enumerate(runs):
        colour = f"C{index}"
        for path, style, label in ((folder / "pedestal.dat", "-o", "transistors"),
                                   (folder / "model_pedestal" / "model_pedestal.dat", "--s", "model")):
            axes.plot(*pedestal_curve(path), style, color=colour, markersize=3, linewidth=0.8,
                      label=f"{corner}, {label}")
    axes.set_xlabel("differential input (uA)")
    axes.set_ylabel("held error less its mean (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "drawn by doc/plots.py from a signoff run"})


def sweep_curves(points, scale, limit, axis_labels, output):
    # one log-log curve for each corner of a sweep's rows, against a dashed limit
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in sorted({row[0] for row in points}):
        chosen = sorted((row[1] * scale, row[3][0]) for row in points if row[0] == corner)
        axes.loglog(*zip(*chosen), "-o", markersize=4, label=corner)
    axes.axhline(limit[0], color="0.5", linestyle="--", linewidth=0.8, label=limit[1])
    axes.set_xlabel(axis_labels[0])
    axes.set_ylabel(axis_labels[1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "drawn by doc/plots.py from review sweeps"})


def supply_rejection(folders, output):
    # the held error per volt of ripple, from the review-ripple folders
    points = [row for folder in folders for row in sweep.rows(folder, "ripple_freq", ["ua_per_v"])]
    sweep_curves(points, 1.0, (5, "0.05 uA for 10 mV"),
                 ("ripple frequency (Hz)", "held error per volt of ripple (uA/V)"), output)


def converter_load(folder, output, resistance=200.0):
    # pedestal spread against the converter input's time constant, its sense resistor times cin
    points = sweep.rows(folder, "converter_c", ["spread_ua"])
    sweep_curves(points, resistance * 1e9, (0.1, "0.1 uA"),
                 ("converter input time constant (ns)", "pedestal spread (uA)"), output)


def sweeps(argv):
    # plots.py --sweeps BUILD_SIGNOFF OUTPUT_FOLDER, after make review-ripple and review-converter
    runs, out = Path(argv[2]), Path(argv[3])
    supply_rejection([runs / "ripple_low" / "spec" / "supply_ripple",
                      runs / "ripple_frequency" / "spec" / "supply_ripple"], out / "supply_rejection.png")
    converter_load(runs / "converter_load" / "spec" / "pedestal", out / "converter_load.png")
    return 0


def main(argv):
    if len(argv) == 4 and argv[1] == "--sweeps":
        return sweeps(argv)
    # plots.py RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER is build/signoff/isocash/spec
    spec, out = Path(argv[1]), Path(argv[2])
    corners = sorted(path.parent.name for path in spec.glob("pedestal/*/pedestal.dat")
                     if "sample" not in path.parent.name)
    pedestal([(corner, spec / "pedestal" / corner / "pedestal.dat") for corner in corners],
             out / "pedestal.png")
    function(spec / "function" / "tt" / "function.dat", out / "function_tt.png")
    step(spec / "step" / "ss_hot" / "step.dat", out / "step_ss_hot.png")
    spectrum(spec / "thd" / "ss_hot" / "thd.dat", out / "thd_ss_hot.png")
    model([(corner, spec / "model" / corner) for corner in corners], out / "model.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
