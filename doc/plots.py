#!/usr/bin/env python3
"""Draws the datasheet's plots from the data files of a signoff run."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

UA = 1e6


def pedestal(runs, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, path in runs:
        held = measure.samples(measure.read_table(path))
        keep = measure.settled(held)
        error = (held.held_diff - held.ideal_diff)[keep]
        axes.plot(held.ideal_diff[keep] * UA, (error - error.mean()) * UA, marker="o", markersize=3,
                  label=corner)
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


def main(argv):
    # plots.py RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER is build/signoff/isocash/spec
    spec, out = Path(argv[1]), Path(argv[2])
    corners = sorted(path.parent.name for path in spec.glob("pedestal/*/pedestal.dat")
                     if "sample" not in path.parent.name)
    pedestal([(corner, spec / "pedestal" / corner / "pedestal.dat") for corner in corners],
             out / "pedestal.png")
    function(spec / "function" / "tt" / "function.dat", out / "function_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
