#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

MICRO = 1e6
TERM_COLUMNS = ("vinp", "vinn", "xf", "xr", "va", "vb", "vcs", "pg", "is3a", "is3b", "ip2f", "ip2r",
                "in2f", "in2r")
RESISTANCE_COLUMNS = ("va", "xf", "xr", "ipf", "ipr", "inf", "inr")
TERMS = ("front_end", "p_side", "n_side", "dcfa", "other")
TRACK_SPAN = 10e-9
TRACK_GUARD = 2e-9


@dataclass(frozen=True)
class Level:
    ideal: float
    held: float
    terms: dict
    x_track: float
    x_read: float
    dcfa_peak: float


def read_ends(table, vdd):
    # the read window ends where measure.samples ends it, as s2 starts to open
    phh = table["phh"]
    return measure.crossings(table["time"], phh, measure.level(phh, vdd, measure.READ_END_SHARE))


def next_after(edges, instant, name):
    later = edges[edges > instant]
    if later.size == 0:
        raise measure.MeasureError(f"no {name} after the sample at {instant:.4e} s")
    return float(later[0])


def peak(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return float(np.max(np.abs(np.concatenate((signal[inside], ends)))))


def level_terms(table, held, k, ends, window):
    time = table["time"]
    diff = {name: table[f"{name}f"] - table[f"{name}r"] for name in ("x", "ip2", "in2")}
    # a switch's ids is a magnitude, so its direction comes from the voltage across it
    diff["s3"] = (np.sign(table["vinp"] - table["xf"]) * table["is3a"]
                  - np.sign(table["vinn"] - table["xr"]) * table["is3b"])
    diff["v"] = table["va"] - table["vb"]

    sample = float(held.instants[k])
    end = next_after(ends, sample, "end of a read window")
    if end - window < sample:
        raise measure.MeasureError(f"the read window of the sample at {sample:.4e} s starts "
                                   "before it")

    # track values come from the last 10 ns before the sampling sequence starts, because the
    # opening of s4 already kicks x and the pins at the sampling instant
    def track(name):
        return measure.window_mean(time, diff[name], sample - TRACK_GUARD - TRACK_SPAN,
                                   sample - TRACK_GUARD)

    def read(name):
        return measure.window_mean(time, diff[name], end - window, end)

    return {
        "s3": track("s3"),
        "p_track": track("ip2"), "p_read": read("ip2"),
        "n_track": track("in2"), "n_read": read("in2"),
        "v_track": track("v"), "v_read": read("v"),
        "v_peak": peak(time, diff["v"] - track("v"), sample, end),
        "x_track": track("x"), "x_read": read("x"),
    }


def split(values, ideal, held, gm_loop):
    # held - ideal, term by term; the sum is exact, so 'other' holds what no term names
    # (current into x in track other than through n2 and p2, and the current of x's own
    # capacitance and of s1 in the read window)
    v = values
    terms = {
        "front_end": v["s3"] - ideal,
        "p_side": -(v["p_read"] - v["p_track"]),
        "n_side": (v["n_read"] - v["n_track"]) - gm_loop * (v["v_read"] - v["v_track"]),
        "dcfa": gm_loop * (v["v_read"] - v["v_track"]),
    }
    terms["other"] = (held - ideal) - sum(terms.values())
    return terms


def gain_terms(table, vdd=None, window=measure.READ_WINDOW):
    measure.columns(table, TERM_COLUMNS)
    held = measure.samples(table, vdd, window)
    mask = measure.settled(held)
    if mask.sum() < 2:
        raise measure.MeasureError(f"{int(mask.sum())} settled samples, 2 needed")
    index = np.flatnonzero(mask)
    ideal = held.ideal_diff[index]
    low = int(index[np.flatnonzero(ideal == ideal.min())[-1]])
    high = int(index[np.flatnonzero(ideal == ideal.max())[-1]])
    if held.ideal_diff[high] - held.ideal_diff[low] <= 0:
        raise measure.MeasureError("the settled samples have one level only")
    zero = index[np.abs(ideal) <= measure.SETTLE_TOLERANCE]
    if zero.size == 0:
        raise measure.MeasureError("no settled sample at zero input")

    ends = read_ends(table, vdd)
    values = {k: level_terms(table, held, k, ends, window) for k in (low, high)}

    # loop transconductance in track, from va - vb to the n2 currents between the two levels
    swing = values[high]["v_track"] - values[low]["v_track"]
    if swing == 0:
        raise measure.MeasureError("va - vb does not move between the levels")
    gm_loop = (values[high]["n_track"] - values[low]["n_track"]) / swing

    levels = {}
    for name, k in (("low", low), ("high", high)):
        levels[name] = Level(
            ideal=float(held.ideal_diff[k]), held=float(held.held_diff[k]),
            terms=split(values[k], float(held.ideal_diff[k]), float(held.held_diff[k]), gm_loop),
            x_track=values[k]["x_track"], x_read=values[k]["x_read"],
            dcfa_peak=gm_loop * values[k]["v_peak"])
    return levels, gm_loop, track_state(table, float(held.instants[zero[-1]]))


def track_state(table, sample):
    # common mode of x, vcs and the p1 gates at the end of the track of a zero sample
    time = table["time"]
    start, stop = sample - TRACK_GUARD - TRACK_SPAN, sample - TRACK_GUARD
    return {
        "xcm_track_v": measure.window_mean(time, (table["xf"] + table["xr"]) / 2, start, stop),
        "vcs_track_v": measure.window_mean(time, table["vcs"], start, stop),
        "pg_track_v": measure.window_mean(time, table["pg"], start, stop),
    }


def term_figures(levels, gm_loop):
    low, high = levels["low"], levels["high"]
    figures = [("total_ua", ((high.held - high.ideal) - (low.held - low.ideal)) * MICRO)]
    figures += [(f"{name}_ua", (high.terms[name] - low.terms[name]) * MICRO) for name in TERMS]
    figures += [
        ("gm_loop_ms", gm_loop * 1e3),
        ("dx_track_v", high.x_track - low.x_track),
        ("dx_read_v", high.x_read - low.x_read),
    ]
    return figures


# resistance at x in the static hold state

def read_sweep(path, names=RESISTANCE_COLUMNS):
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise measure.MeasureError(f"{path} is empty")
    missing = [name for name in names if name not in header]
    if missing:
        raise measure.MeasureError(f"{path}: missing column {' '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(header):
        raise measure.MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                                   f"for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in names}


def side_resistance(x, current):
    # ohms, from the slope of the device current against x; infinite where it does not move
    if np.any(np.diff(x) <= 0):
        raise measure.MeasureError("x does not rise along the sweep")
    slope = np.abs(np.gradient(current, x))
    with np.errstate(divide="ignore"):
        return np.where(slope > 0, 1 / slope, np.inf)


def x_resistance(sweep):
    # the sweep runs x inside each held level, the levels one after the other
    levels = np.unique(sweep["va"])
    if levels.size < 2:
        raise measure.MeasureError("the sweep holds one level only")
    worst = {"p": math.inf, "n": math.inf}
    rows = []
    for level in levels:
        rows_here = sweep["va"] == level
        if rows_here.sum() < 3:
            raise measure.MeasureError(f"level va = {level} has fewer than 3 points")
        for side in ("f", "r"):
            x = sweep[f"x{side}"][rows_here]
            order = np.argsort(x)
            for kind in ("p", "n"):
                resistance = side_resistance(x[order], sweep[f"i{kind}{side}"][rows_here][order])
                lowest = float(resistance.min())
                worst[kind] = min(worst[kind], lowest)
                rows.append((float(level), side, kind, lowest, float(x.min()), float(x.max())))
    return worst, rows


def note(text):
    print(text, file=sys.stderr)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("terms", "resistance"):
        note("usage: gain_terms.py {terms|resistance} [file]")
        return 2
    mode = argv[1]
    name = "gain_terms.dat" if mode == "terms" else "x_resistance.dat"
    try:
        if len(argv) == 3:
            path = argv[2]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], name)
        else:
            raise measure.MeasureError("SIGNOFF_DIR is not set and no file was given")
        if mode == "terms":
            vdd = os.environ.get("SIGNOFF_VDD")
            levels, gm_loop, state = gain_terms(measure.read_table(path),
                                                float(vdd) if vdd else None)
            for label, level in levels.items():
                note(f"{label} level {level.ideal * MICRO:.3f} uA, held error "
                     f"{(level.held - level.ideal) * MICRO:.5f} uA: "
                     + ", ".join(f"{term} {level.terms[term] * MICRO:.5f}" for term in TERMS)
                     + f"; the dcfa term peaked at {level.dcfa_peak * MICRO:.4f} uA before the read")
            figures = term_figures(levels, gm_loop) + list(state.items())
        else:
            worst, rows = x_resistance(read_sweep(path))
            for level, side, kind, lowest, low, high in rows:
                note(f"va {level:.4f} V, side {side}, {kind} side: at least {lowest / 1e6:.4g} Mohm "
                     f"for x from {low:.3f} to {high:.3f} V")
            figures = [("r_p_min_mohm", worst["p"] / 1e6), ("r_n_min_mohm", worst["n"] / 1e6)]
        for label, value in figures:
            if not math.isfinite(value):
                raise measure.MeasureError(f"{label} is not finite")
    except (measure.MeasureError, OSError, ValueError) as error:
        note(f"gain_terms: {error}")
        return 1
    for label, value in figures:
        print(f"{label} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
