#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

# the benches are posted side by side on a shared machine and the work is
# small, so keep numpy's BLAS to one thread
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import measure  # noqa: E402

MICRO = 1e6
NANO = 1e9


def note(text):
    print(text, file=sys.stderr)


def held(path, vdd):
    samples = measure.samples(measure.read_table(path), vdd)
    note(f"{len(samples)} complete samples, {int(measure.settled(samples).sum())} settled")
    return samples


def function(path, vdd):
    return [("error_ua", measure.function_error(held(path, vdd)) * MICRO)]


def pedestal(path, vdd):
    spread, offset = measure.pedestal(held(path, vdd))
    return [("spread_ua", spread * MICRO), ("offset_ua", offset * MICRO)]


def cm_rejection(path, vdd):
    table = measure.read_table(path)
    samples = held(path, vdd)
    change, worst, changes = measure.common_mode_rejection(samples)
    for level, value in changes.items():
        note(f"{level * MICRO:+8.2f} uA differential: held error moves by {value * MICRO:.4f} uA "
             f"over the common mode")

    # output common mode in hold
    mask = measure.settled_only(samples, 9)
    common_in = (samples.ideal_p + samples.ideal_n)[mask] / 2
    common_out = (samples.held_p + samples.held_n)[mask] / 2
    for level, inside, outside in zip(samples.ideal_diff[mask], common_in, common_out):
        note(f"{level * MICRO:+8.2f} uA differential, {inside * MICRO:+6.2f} uA common mode in: "
             f"{outside * MICRO:+.3f} uA common mode held")

    time, vinp, vinn, vdump = measure.columns(table, ("time", "vinp", "vinn", "vdump"))
    after = time >= samples.instants[0]
    pins = np.concatenate((vinp[after], vinn[after]))
    return [("error_ua", change * MICRO), ("worst_diff_ua", worst * MICRO),
            ("out_cm_min_ua", common_out.min() * MICRO), ("out_cm_max_ua", common_out.max() * MICRO),
            ("vpin_min", pins.min()), ("vpin_max", pins.max()),
            ("vdump_min", vdump[after].min()), ("vdump_max", vdump[after].max())]


def dcfa(path, vdd):
    samples = held(path, vdd)
    spread, offset = measure.pedestal(samples)
    mask = measure.settled(samples)
    for level, value in zip(samples.ideal_diff[mask], measure.held_error(samples)[mask]):
        note(f"{level * MICRO:+8.2f} uA held with {value * MICRO:+.4f} uA of error")
    return [("spread_ua", spread * MICRO), ("peak_ua", spread / 2 * MICRO),
            ("offset_ua", offset * MICRO)]


def release(path, vdd):
    table = measure.read_table(path)
    time, clock, reset = measure.columns(table, ("time", "ck", "rstn"))
    releases = measure.crossings(time, reset, measure.level(reset, vdd), edge="rising")
    if releases.size != 1:
        raise measure.MeasureError(f"rst_n rises {releases.size} times, once expected")
    edges = measure.crossings(time, clock, measure.level(clock, vdd), edge="rising")
    edges = edges[edges <= releases[0]]
    if edges.size == 0:
        raise measure.MeasureError("no rising edge of clk2x before the release")

    samples = held(path, vdd)
    error = measure.function_error(samples)
    first = int(np.flatnonzero(measure.settled(samples))[0])
    note(f"release at {releases[0] * NANO:.3f} ns, first hold sampled at {samples.instants[0] * NANO:.1f} ns, "
         f"first valid sample at {samples.instants[first] * NANO:.1f} ns")
    return [
        ("error_ua", error * MICRO),
        ("first_ua", measure.output_error(samples)[first] * MICRO),
        ("first_ns", samples.instants[first] * NANO),
        ("release_ns", releases[0] * NANO),
        ("after_edge_ns", (releases[0] - edges[-1]) * NANO),
    ]


def supply_step(path, vdd):
    figures = []
    for direction, edge, responses in measure.supply_step(measure.read_table(path), vdd):
        note(f"supply {direction} by {edge.size * 1e3:+.1f} mV from {edge.start * NANO:.1f} "
             f"to {edge.end * NANO:.1f} ns")
        figures.append((f"{direction}_mv", edge.size * 1e3))
        for name, response in responses.items():
            figures += [
                (f"{name}_{direction}_before_ua", response.reference * MICRO),
                (f"{name}_{direction}_ua_per_v", response.per_volt * MICRO),
                (f"{name}_{direction}_peak_ua", response.peak * MICRO),
                (f"{name}_{direction}_samples", response.returned),
            ]
    return figures


def supply_ripple(path, vdd):
    # the deck writes the record without ripple beside the one with it
    clean = os.path.join(os.path.dirname(path) or ".", "supply_clean.dat")
    response = measure.supply_ripple(measure.read_table(clean), measure.read_table(path), vdd)
    for level, values in response.changes.items():
        note(f"{level * MICRO:+8.2f} uA: held error moves by "
             + " ".join(f"{value * MICRO:+.4f}" for value in values) + " uA")
    note(f"ripple of {response.amplitude * 1e3:.2f} mV, scaled to {measure.RIPPLE_SCALE * 1e3:g} mV")
    return [("error_ua", response.scaled() * MICRO), ("ua_per_v", response.per_volt * MICRO),
            ("ripple_mv", response.amplitude * 1e3), ("worst_level_ua", response.worst_level * MICRO)]


def step(path, vdd):
    table = measure.read_table(path)
    time, iip, iin = measure.columns(table, ("time", "iip", "iin"))
    edge = measure.find_step(time, iip - iin)
    note(f"step of {(edge.after - edge.before) * MICRO:.3f} uA at {edge.start:.4e} s")
    error, settled = measure.step_error(measure.samples(table, vdd), edge.start)
    return [("error_ua", error * MICRO), ("settled_ua", settled * MICRO)]


def startup(path, vdd):
    table = measure.read_table(path)
    time, vinp, vinn, rstn = measure.columns(table, ("time", "vinp", "vinn", "rstn"))
    releases = measure.crossings(time, rstn, measure.level(rstn, vdd), edge="rising")
    if releases.size != 1:
        raise measure.MeasureError(f"rst_n rises {releases.size} times, once expected")
    error, instant = measure.startup_error(measure.samples(table, vdd), releases[0])
    note(f"release at {releases[0]:.4e} s, eighth sample at {instant:.4e} s")
    return [("error_ua", error * MICRO), ("vinp_min", vinp.min()), ("vinp_max", vinp.max()),
            ("vinn_min", vinn.min()), ("vinn_max", vinn.max())]


def thd(path, vdd):
    samples = held(path, vdd)
    if len(samples) < 64:
        raise measure.MeasureError(f"{len(samples)} complete samples, 64 needed")
    thd_dbc, fundamental = measure.thd(samples.held_diff[-64:])
    return [("thd_dbc", thd_dbc), ("fund_ua", fundamental * MICRO)]


def margin_figures(frequency, gain):
    margin = measure.loop_margin(frequency, gain)
    note(f"loop gain {20 * math.log10(margin.low_gain):.1f} dB at {frequency[0]:.3g} Hz")
    return [
        ("pm_deg", margin.degrees),
        ("crossover_mhz", margin.crossover / 1e6),
    ]


def loop_sample(path, vdd):
    return margin_figures(*measure.closed_loop_gain(measure.read_table(path), vdd))


def loop_copier_cm(path, vdd):
    edge, fit = measure.loop_step(measure.read_table(path), vdd, mode="common", nodes=("vinp", "vinn"))
    note(f"step of {(edge.after - edge.before) * MICRO:.3f} uA at {edge.middle:.4e} s, "
         f"fit wn {fit.wn:.4e} rad/s, residual {100 * fit.residual / abs(fit.amplitude):.2f}%")
    return [
        ("pm_deg", measure.phase_margin(fit.zeta)),
        ("overshoot_pct", 100 * measure.overshoot(fit.zeta)),
        ("zeta", fit.zeta),
    ]


def loop_dcfa(path, vdd, mode="differential"):
    pulse, fit, kick = measure.loop_kick(measure.read_table(path), vdd, mode=mode)
    note(f"kick of {pulse.charge * 1e15:.3f} fC at {pulse.centroid:.4e} s, "
         f"fit wn {fit.wn:.4e} rad/s, residual {100 * fit.residual / abs(kick):.2f}%")
    return [
        ("pm_deg", measure.phase_margin(fit.zeta)),
        ("zeta", fit.zeta),
        ("kick_mv", kick * 1e3),
    ]


def loop_probe(path, vdd):
    return margin_figures(*measure.probe_loop_gain(measure.read_table(path, first="frequency")))


def reset_window(path, vdd):
    trials = [measure.release_trial(table, vdd) for table in measure.read_runs(path)]
    window = measure.reset_window(trials)
    note(f"{len(trials)} releases from {min(t[0] for t in trials) * NANO:.3f} to "
         f"{max(t[0] for t in trials) * NANO:.3f} ns before the clock edge")
    return [
        ("recovery_ns", window.recovery * NANO),
        ("removal_ns", window.removal * NANO),
        ("delay_ns", window.delay * NANO),
    ]


def n1_step(path, vdd):
    steps = measure.input_step(measure.read_table(path), vdd)
    note(f"input step of {steps.pop('input') * MICRO:+.3f} uA into inp and out of inn")
    return [(f"{name}_step_ua", value * MICRO) for name, value in steps.items()]


def cmfb_follow(path, vdd):
    levels, vcs_step, pg_step = measure.common_mode_follow(measure.read_table(path), vdd)
    figures = [(f"{name}_v", value) for name, value in levels.items()]
    return figures + [("vcs_step_mv", vcs_step * 1e3), ("pg_step_mv", pg_step * 1e3),
                      ("follow", pg_step / vcs_step)]


def step_lead(path, vdd):
    lead = measure.step_lead(measure.read_table(path), vdd)
    return step(path, vdd) + [("lead_ns", lead * NANO)]


def headroom(path, vdd):
    worst = measure.headroom(measure.read_table(path, repeated_scale=True), vdd)
    for item in worst[:5]:
        note(f"{item.device}: {item.margin * 1e3:.0f} mV in {item.phase} at {item.level:+.0f} uA")
    return [("worst_mv", worst[0].margin * 1e3)] + [(f"{item.device}_mv", item.margin * 1e3)
                                                     for item in worst]


def clock_gaps(path, vdd):
    # the first hold after the release of rst_n at 1125 ns starts at 1250 ns
    table = measure.read_table(path)
    gaps, order, edge = measure.phase_gaps(table, vdd, start=1.2e-6)
    return ([(f"gap_{name}_ns", value * NANO) for name, value in gaps.items()]
            + [(f"order_{name}_ns", value * NANO) for name, value in order.items()]
            + [("edge_ns", edge * NANO), ("supply_ua", measure.mean_supply(table) * MICRO)])


def vbp_kick(path, vdd):
    # the first hold after the release of rst_n at 1125 ns starts at 1250 ns and is skipped,
    # since the circuit comes out of reset in it
    kicks = measure.vbp_kick(measure.read_table(path), vdd, start=1.5e-6)
    for kick in kicks:
        note(f"{kick.level * MICRO:+8.2f} uA: gap {kick.gap * NANO:.2f} ns, vbp moves "
             f"{kick.peak * 1e3:+.2f} mV in it and {kick.read * 1e3:+.3f} mV in the read window")
    sides = {"minus": [k for k in kicks if k.level < 0], "plus": [k for k in kicks if k.level > 0]}
    for name, group in sides.items():
        if not group:
            raise measure.MeasureError(f"no hold at a {name} differential level")
    figures = [("gap_ns", max(k.gap for k in kicks) * NANO),
               ("vbp_gap_mv", max(abs(k.peak) for k in kicks) * 1e3),
               ("vbp_read_mv", max(abs(k.read) for k in kicks) * 1e3)]
    for name, group in sides.items():
        worst = max(group, key=lambda k: abs(k.peak))
        figures.append((f"vbp_gap_{name}_mv", worst.peak * 1e3))
    return figures


def bias_op(path, vdd):
    values = measure.final_means(measure.read_table(path))
    if "supply" not in values:
        raise measure.MeasureError("missing column supply")
    supply = values.pop("supply")
    return [(f"{name}_v", value) for name, value in values.items()] + [("supply_ua", supply * MICRO)]


def noise(path, vdd):
    terms = measure.read_terms(path)
    total = measure.rss(terms.values())
    note("noise figures are an estimate from .noise, not from a transient noise run")
    figures = [(f"{name}_na", value) for name, value in terms.items()]
    figures.append(("total_na", total))
    figures.append(("dr_db", measure.dynamic_range_db(total / NANO)))
    return figures


BENCHES = {
    "function": function,
    "pedestal": pedestal,
    "step": step,
    "thd": thd,
    "startup": startup,
    "loop_sample": loop_sample,
    "loop_copier_cm": loop_copier_cm,
    "loop_dcfa": loop_dcfa,
    "loop_dcfa_cm": lambda path, vdd: loop_dcfa(path, vdd, mode="common"),
    "loop_probe": loop_probe,
    "reset_window": reset_window,
    "n1_step": n1_step,
    "cmfb_follow": cmfb_follow,
    "step_lead": step_lead,
    "headroom": headroom,
    "clock_gaps": clock_gaps,
    "dcfa": dcfa,
    "cm_rejection": cm_rejection,
    "release": release,
    "supply_step": supply_step,
    "supply_ripple": supply_ripple,
    "bias_op": bias_op,
    "vbp_kick": vbp_kick,
    "noise": noise,
}


def supply():
    text = os.environ.get("SIGNOFF_VDD", "").strip()
    if not text:
        return None
    try:
        vdd = float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise measure.MeasureError(f"SIGNOFF_VDD {text!r} is not a supply voltage")
    return vdd


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        note(f"usage: post.py {{{'|'.join(BENCHES)}}} [file]")
        return 2
    bench = argv[1]

    try:
        if len(argv) == 3:
            path = argv[2]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.dat")
        else:
            raise measure.MeasureError("SIGNOFF_DIR is not set and no file was given")
        figures = BENCHES[bench](path, supply())
        for name, value in figures:
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
    except (measure.MeasureError, OSError) as error:
        note(f"{bench}: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
