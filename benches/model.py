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
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402
from noise_check import finite, run_folder  # noqa: E402
from noise_terms import read_values  # noqa: E402
from post import supply  # noqa: E402

MICRO = 1e6
BLOCK_DECKS = ("model_blocks.sp", "model_clock.sp", "noise.sp")
PEDESTAL_DECK = "pedestal.sp"
MODEL_SOURCES = (ROOT / "model" / "isocash_tb.sv", ROOT / "model" / "isocash.sv")
BLOCK_VALUES = ("gm_loop_s", "pin_track_v_per_a", "x_track_v_per_a", "r_frontend_ohm",
                "c_phi_s_track_f", "x_coupling", "x_read_v_per_a", "r_x_ohm", "c_phi_s_hold_f")
LEVELS = 17
SNDR_SAMPLES = 4096
# the held level that the loop's own slew moves between, the copier's class-A range 2J
CLASS_A_RANGE_UA = 320.0
LEVEL_TOLERANCE = 1e-9
# phi_t's excursion is taken over this time before phi_az falls, and resampled at this step
KICK_WINDOW = 100e-9
KICK_STEP = 5e-12


def note(text):
    print(f"model: {text}", file=sys.stderr)


# block benches

def loop_fit(frequency, response, floor=0.6):
    # closed loop 1/H = 1 + a s + b s^2, fitted where |H| has not fallen below floor of its
    # first point
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 4 or frequency.shape != response.shape:
        raise measure.MeasureError("the loop response needs 4 points or more")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise measure.MeasureError("the loop response is zero or not finite")
    closed = response / response[0]
    inside = np.abs(closed) >= floor
    inside &= np.cumprod(inside).astype(bool)
    if inside.sum() < 4:
        raise measure.MeasureError("fewer than 4 points of the loop response lie above the floor")
    # the first point is not quite dc, so the fit takes its own real dc level
    scale = 2 * np.pi * frequency[inside][-1]
    s = 2j * np.pi * frequency[inside] / scale
    target = 1 / response[inside]
    matrix = np.column_stack([np.ones(s.size), s, s ** 2])
    stacked = np.concatenate([matrix.real, matrix.imag])
    level, a, b = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]),
                                  rcond=None)[0]
    a, b = a / level / scale, b / level / scale ** 2
    if not (a > 0 and b > 0):
        raise measure.MeasureError(f"the loop response is not a damped second-order one "
                                   f"(a {a:.3g}, b {b:.3g})")
    omega = 1 / math.sqrt(b)
    return 1 / omega, a * omega / 2


def dcfa_terms(frequency, va_vb, dip_din, dop_don, read_delay=measure.SAMPLE_TO_READ):
    # a differential current of 1 a into va and out of vb. its admittance over j omega is the
    # capacitance that a charge on va meets: at the highest frequency the amplifier no longer
    # answers, and at the lowest it has settled. the hold loop settles within tens of ns, so a
    # charge that lands at the sampling instant meets the low-frequency figure at the read
    frequency = np.asarray(frequency, dtype=float)
    v, d, o = (np.asarray(value, dtype=complex) for value in (va_vb, dip_din, dop_don))
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the dcfa sweep needs 3 rising frequencies or more")
    if np.any(v == 0) or np.any(d == 0):
        raise measure.MeasureError("va - vb or dip - din does not answer the drive")
    read = 1 / (2 * np.pi * read_delay)
    if not frequency[0] < read / 10 < read < frequency[-1]:
        raise measure.MeasureError(f"the dcfa sweep does not reach a decade below {read:.3g} Hz "
                                   f"and above it")
    capacitance = np.abs(1 / (2j * np.pi * frequency * v))
    own = float(capacitance[-1])
    gain = float(np.abs(o[0] / d[0]))
    return {"dcfa_gain": gain, "c_va_f": own, "dcfa_attenuation": float(capacitance[0]) / own}


def read_sweep(path, names):
    table = measure.read_table(path, first="frequency")
    return measure.columns(table, ("frequency",) + names)


def parameters(folder):
    values = read_values(folder / "model_blocks.txt", BLOCK_VALUES)
    for name in ("gm_loop_s", "r_frontend_ohm", "c_phi_s_track_f", "c_phi_s_hold_f"):
        if values[name] <= 0:
            raise measure.MeasureError(f"{name} is {values[name]:.4g}, not positive")

    frequency, real, imaginary = read_sweep(folder / "model_loop.dat", ("loop_re", "loop_im"))
    tau, zeta = loop_fit(frequency, real + 1j * imaginary)

    frequency, *parts = read_sweep(folder / "model_dcfa.dat",
                                   ("v_re", "v_im", "d_re", "d_im", "o_re", "o_im"))
    dcfa = dcfa_terms(frequency, parts[0] + 1j * parts[1], parts[2] + 1j * parts[3],
                      parts[4] + 1j * parts[5])

    # each s1 leaves half its channel on va, and the channel follows x
    channel = (values["c_phi_s_track_f"] - values["c_phi_s_hold_f"]) / 2
    if channel <= 0:
        raise measure.MeasureError("the phi_s line carries less in track than in hold")
    x_track = values["x_track_v_per_a"] / MICRO

    # the static transfer splits into the front end's loss, the pins' voltage over its
    # resistance, and the copier's own error from track to hold, both sides at full size
    static = static_transfer(folder / "model_static.txt")
    level, error, pin = static["level"], static["error"], static["pin"]
    swing_pin = straight_line_gain((level, pin))
    hold_gain = straight_line_gain((level, error + pin / values["r_frontend_ohm"]))
    x_gain = x_coupling_gain(static, values["x_coupling"])
    lag, excursion = phase_excursion(measure.read_table(folder / "model_clock.dat"))
    frequency, transfers = kick_transfers(folder / "model_kick.dat", level.size)
    kick = kick_responses(frequency, transfers, lag, excursion)
    kick_gain = straight_line_gain((level, static["gm_read"] * kick))

    noise = noise_parameters(folder)
    result = {
        "hold_gain": hold_gain,
        "x_coupling_gain": x_gain,
        "track_kick_gain": kick_gain,
        "r_frontend_ohm": values["r_frontend_ohm"],
        "swing_pin_v_per_ua": swing_pin * 1e-6,
        "gm_loop_s": values["gm_loop_s"],
        "tau_loop_s": tau,
        "zeta_loop": zeta,
        # the buffer's pole, 2 zeta / tau, limits how fast the loop moves across its range
        "slew_ua_per_ns": CLASS_A_RANGE_UA * 2 * zeta / tau * 1e-9,
        "q_s1_c_per_ua": channel / 4 * x_track,
        "c_va_f": dcfa["c_va_f"],
        "dcfa_attenuation": dcfa["dcfa_attenuation"],
        "offset_ua": 0.0,
        "noise_frozen_ua": noise["frozen"] * MICRO,
        "noise_read_ua": noise["read"] * MICRO,
    }
    # printed beside the model's figures, not used by it: the small-signal resistance at x
    # from two operating points and x's move from track to the read
    diagnostics = {"r_x_ohm": values["r_x_ohm"],
                   "swing_x_v_per_ua": values["x_read_v_per_a"] / MICRO - x_track,
                   "static_gain": straight_line_gain((level, error)),
                   "x_coupling": values["x_coupling"],
                   "phi_t_excursion_v": float(excursion[np.argmax(np.abs(excursion))]),
                   "kick_v_per_ua": straight_line_gain((level, kick)) * 1e-6}
    return result, dcfa["dcfa_gain"], diagnostics


def noise_parameters(folder):
    constants = read_values(folder / "noise_gm.txt", ("gm_loop", "k_dip"))
    terms = measure.noise_terms(measure.read_spectra(folder / "noise_track.dat"),
                                measure.read_spectra(folder / "noise_hold.dat"),
                                constants["gm_loop"])
    frozen = [value for name, value in terms.items() if name.endswith("_frozen")]
    read = [value for name, value in terms.items() if name.endswith("_read")]
    if not frozen or not read:
        raise measure.MeasureError("the noise bench gave no frozen or no read term")
    return {"frozen": measure.rss(frozen), "read": measure.rss(read)}


def x_coupling_gain(static, coupling):
    # x moves from track to the read by x_swing at each level, va - vb follows it by coupling,
    # and the held current follows va - vb by that level's transconductance
    change = static["gm_read"] * coupling * static["x_swing"]
    return straight_line_gain((static["level"], change))


def phase_excursion(table, window=KICK_WINDOW, step=KICK_STEP):
    # phi_t's departure from its rail before the last fall of phi_az that has a whole window
    # before it, as a function of the time before that fall
    time, phaz, pht, supply = measure.columns(table, ("time", "phaz", "pht", "supply"))
    rail = float(np.median(supply))
    if not rail > 0:
        raise measure.MeasureError("the clock bench's supply is not positive")
    falls = measure.crossings(time, phaz, rail / 2)
    falls = falls[falls - window >= time[0]]
    if falls.size == 0:
        raise measure.MeasureError("phi_az has no fall with a whole window of phi_t before it")
    lag = np.arange(0.0, window + step / 2, step)
    excursion = np.interp(falls[-1] - lag, time, pht) - rail
    if np.any(excursion < -rail / 2):
        raise measure.MeasureError("phi_t is not high in the window before phi_az falls")
    return lag, excursion


def kick_transfers(path, count):
    # the track state's response of (va - vb) - (dip - din) to phi_t at each level, on a
    # linear grid that starts one step above zero
    runs = measure.read_runs(path, first="frequency")
    if len(runs) != count:
        raise measure.MeasureError(f"{path} has {len(runs)} levels, {count} needed")
    frequency = runs[0]["frequency"]
    transfers = []
    for run in runs:
        grid, real, imaginary = measure.columns(run, ("frequency", "kick_re", "kick_im"))
        if grid.shape != frequency.shape or np.any(np.abs(grid - frequency) > 1e-6 * frequency[-1]):
            raise measure.MeasureError(f"the levels of {path} are not on one frequency grid")
        transfers.append(real + 1j * imaginary)
    return frequency, transfers


def kick_responses(frequency, transfers, lag, excursion):
    # each level's response at the fall of phi_az to the excursion, the integral of h(s) u(s)
    # over s, as the sum over the grid of 2 re(H conj(U)), with H(0) taken from the first point
    frequency = np.asarray(frequency, dtype=float)
    transfers = np.atleast_2d(np.asarray(transfers, dtype=complex))
    lag, excursion = np.asarray(lag, dtype=float), np.asarray(excursion, dtype=float)
    if frequency.size < 4 or transfers.shape[1] != frequency.size or lag.shape != excursion.shape \
            or lag.size < 2:
        raise measure.MeasureError("the kick transfer or the excursion is short or unequal")
    if not (np.all(np.isfinite(transfers)) and np.all(np.isfinite(excursion))):
        raise measure.MeasureError("the kick transfer or the excursion is not finite")
    spacing = frequency[0]
    if not spacing > 0 or np.any(np.abs(np.diff(frequency) - spacing) > 1e-6 * spacing):
        raise measure.MeasureError("the kick transfer is not on a linear grid from one step above zero")
    if lag[-1] > 1 / spacing:
        raise measure.MeasureError("the excursion is longer than the frequency grid's period")
    weight = np.diff(lag, prepend=lag[0]) / 2 + np.diff(lag, append=lag[-1]) / 2
    spectrum = np.array([np.sum(weight * excursion * np.exp(-2j * np.pi * f * lag))
                         for f in np.concatenate(([0.0], frequency))])
    total = transfers[:, 0].real * spectrum[0].real + 2 * np.sum(
        (transfers * np.conj(spectrum[1:])).real, axis=1)
    return total * spacing


def gain_error(values):
    # the model's own equation, in ua per ua, for the printout
    hold = values["hold_gain"]
    frontend = -values["swing_pin_v_per_ua"] / values["r_frontend_ohm"]
    s1 = values["gm_loop_s"] * values["q_s1_c_per_ua"] / (values["c_va_f"]
                                                          * values["dcfa_attenuation"])
    return {"hold": hold, "frontend": frontend * MICRO, "s1": s1 * MICRO,
            "x": values["x_coupling_gain"], "kick": values["track_kick_gain"]}


# the model in icarus

def model_parameters(source=MODEL_SOURCES[1]):
    return set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)\s*=", source.read_text()))


def write_parameters(path, values, seed=1):
    # icarus skips a defparam of a name that the model lacks, so every name is checked here
    known = model_parameters()
    unknown = sorted(set(values) - known)
    if unknown:
        raise measure.MeasureError(f"the model has no parameter {' '.join(unknown)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"{' '.join(bad)} is not finite")
    values = dict({"seed": seed}, **values)
    lines = [f"defparam dut.{name} = {int(value) if name == 'seed' else float(value)!r};"
             for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, values, name, sine=False):
    build = folder / name
    build.mkdir(exist_ok=True)
    write_parameters(build / "model_params.svh", values)
    program = build / "isocash_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(build), "-o", str(program),
                               *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    table = build / f"{name}.dat"
    arguments = ["vvp", "-n", str(program), f"+table={table}"] + (["+sine"] if sine else [])
    done = subprocess.run(arguments, capture_output=True, text=True)
    (build / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise measure.MeasureError(f"the model's run {name} failed; see {build / 'vvp.log'}")
    return measure.read_table(table)


# figures

def levels(held, minimum=LEVELS):
    mask = measure.settled_only(held, minimum)
    return held.ideal_diff[mask], measure.held_error(held)[mask]


def agreement(first, second, tolerance=LEVEL_TOLERANCE):
    # largest gap between two pedestal curves, each with its own mean removed, level by level
    (levels_a, errors_a), (levels_b, errors_b) = first, second
    levels_a, errors_a = np.asarray(levels_a, float), np.asarray(errors_a, float)
    levels_b, errors_b = np.asarray(levels_b, float), np.asarray(errors_b, float)
    if levels_a.size == 0 or levels_a.shape != errors_a.shape or levels_b.shape != errors_b.shape:
        raise measure.MeasureError("a pedestal curve is empty or its levels and errors differ in length")
    if not all(np.all(np.isfinite(value)) for value in (levels_a, errors_a, levels_b, errors_b)):
        raise measure.MeasureError("a pedestal curve is not finite")
    order_a, order_b = np.argsort(levels_a), np.argsort(levels_b)
    if levels_a.size != levels_b.size or np.any(
            np.abs(levels_a[order_a] - levels_b[order_b]) > tolerance):
        raise measure.MeasureError("the two pedestal curves are not taken at the same levels")
    if np.any(np.diff(levels_a[order_a]) <= tolerance):
        raise measure.MeasureError("a level appears twice in a pedestal curve")
    gap = (errors_a[order_a] - errors_a.mean()) - (errors_b[order_b] - errors_b.mean())
    return float(np.max(np.abs(gap)))


def straight_line_gain(curve):
    # slope of the least-squares line through a pedestal curve, in ua of error per ua of input
    levels_, errors = (np.asarray(value, dtype=float) for value in curve)
    if levels_.ndim != 1 or levels_.size < 3 or levels_.shape != errors.shape:
        raise measure.MeasureError("a pedestal curve needs 3 levels or more, each with its error")
    if not (np.all(np.isfinite(levels_)) and np.all(np.isfinite(errors))):
        raise measure.MeasureError("a pedestal curve is not finite")
    if np.ptp(levels_) <= LEVEL_TOLERANCE:
        raise measure.MeasureError("a pedestal curve has a single level")
    return float(np.polyfit(levels_, errors, 1)[0])


def gain_ratio(model_gain, transistor_gain):
    # the model's straight-line gain error over the transistors'; a transistor slope that is
    # nil or not finite leaves nothing to compare with
    if not (math.isfinite(model_gain) and math.isfinite(transistor_gain)):
        raise measure.MeasureError("a straight-line gain error is not finite")
    if transistor_gain == 0:
        raise measure.MeasureError("the transistors' straight-line gain error is zero")
    return model_gain / transistor_gain


def static_transfer(path):
    # the block bench's static transfer at each level: the held error with va, vb, dip and din
    # kept, the pins' differential voltage in track, x's move from track to hold and the held
    # current's transconductance against va - vb in hold
    table = measure.read_table(path, first="level_ua")
    level, error, pin, swing, gm = measure.columns(
        table, ("level_ua", "error_na", "pin_v", "x_swing_v", "gm_read_s"))
    if level.size != LEVELS:
        raise measure.MeasureError(f"the static transfer has {level.size} levels, {LEVELS} needed")
    if not np.all(gm > 0):
        raise measure.MeasureError("the held current's transconductance is not positive at every level")
    return {"level": level / MICRO, "error": error * 1e-9, "pin": pin, "x_swing": swing,
            "gm_read": gm}


def sndr(record, cycles=None):
    # signal bin against every other bin but dc, for a coherent record without a window
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise measure.MeasureError("the sine record is too short or not finite")
    power = np.abs(np.fft.rfft(record)) ** 2
    power[0] = 0.0
    peak = int(np.argmax(power))
    if cycles is not None and peak != cycles:
        raise measure.MeasureError(f"the largest bin is {peak}, not the signal's {cycles}")
    rest = float(power.sum() - power[peak])
    if power[peak] <= 0:
        raise measure.MeasureError("the sine record is constant")
    # an exact sine has no other power at all, so clamp to keep the figure finite
    return 10 * math.log10(power[peak] / max(rest, power[peak] * 1e-30))


def figures(folder, vdd):
    values, dcfa_gain, diagnostics = parameters(folder)
    for name, value in values.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")

    silent = dict(values, noise_frozen_ua=0.0, noise_read_ua=0.0)
    model = measure.samples(run_model(folder, silent, "model_pedestal"))
    model_curve = levels(model)
    transistors = measure.samples(measure.read_table(folder / "pedestal.dat"), vdd)
    transistor_curve = levels(transistors)

    sine = measure.samples(run_model(folder, values, "model_sine", sine=True))
    if len(sine) < SNDR_SAMPLES:
        raise measure.MeasureError(f"the model's sine has {len(sine)} samples, {SNDR_SAMPLES} needed")
    sndr_db = sndr(sine.held_diff[-SNDR_SAMPLES:], cycles=449)

    terms = gain_error(values)
    note("the model's pedestal runs without its noise, because the transistors' transient has none")
    note("the model's offset is zero: no block bench measures one, and the agreement removes both offsets")
    note(f"gain error terms in ppm: hold {terms['hold'] * 1e6:.4g}, front end {terms['frontend'] * 1e6:.4g}, "
         f"s1 {terms['s1'] * 1e6:.4g}, x coupling {terms['x'] * 1e6:.4g}, "
         f"track kick {terms['kick'] * 1e6:.4g}")
    model_spread = float(np.ptp(model_curve[1]))
    model_gain = straight_line_gain(model_curve)
    transistor_gain = straight_line_gain(transistor_curve)
    return [
        ("agreement_ua", agreement(model_curve, transistor_curve) * MICRO),
        ("gain_ratio", gain_ratio(model_gain, transistor_gain)),
        ("model_gain_ppm", model_gain * 1e6),
        ("transistor_gain_ppm", transistor_gain * 1e6),
        ("static_gain_ppm", diagnostics["static_gain"] * 1e6),
        ("sndr_db", sndr_db),
        ("model_spread_ua", model_spread * MICRO),
        ("spread_ua", float(np.ptp(transistor_curve[1])) * MICRO),
        ("offset_ua", float(np.mean(transistor_curve[1])) * MICRO),
        ("gain_error_ppm", sum(terms.values()) * 1e6),
        ("hold_gain_ppm", values["hold_gain"] * 1e6),
        ("x_coupling_gain_ppm", values["x_coupling_gain"] * 1e6),
        ("x_coupling_ppm", diagnostics["x_coupling"] * 1e6),
        ("track_kick_gain_ppm", values["track_kick_gain"] * 1e6),
        ("kick_nv_per_ua", diagnostics["kick_v_per_ua"] * 1e9),
        ("phi_t_excursion_mv", diagnostics["phi_t_excursion_v"] * 1e3),
        ("r_x_mohm", diagnostics["r_x_ohm"] / 1e6),
        ("swing_x_mv_per_ua", diagnostics["swing_x_v_per_ua"] * 1e3),
        ("r_frontend_mohm", values["r_frontend_ohm"] / 1e6),
        ("swing_pin_mv_per_ua", values["swing_pin_v_per_ua"] * 1e3),
        ("gm_loop_ms", values["gm_loop_s"] * 1e3),
        ("tau_loop_ns", values["tau_loop_s"] * 1e9),
        ("zeta_loop", values["zeta_loop"]),
        ("slew_ua_per_ns", values["slew_ua_per_ns"]),
        ("dcfa_gain_db", 20 * math.log10(dcfa_gain)),
        ("q_s1_ac_per_ua", values["q_s1_c_per_ua"] * 1e18),
        ("c_va_pf", values["c_va_f"] * 1e12),
        ("dcfa_attenuation", values["dcfa_attenuation"]),
        ("noise_frozen_na", values["noise_frozen_ua"] * 1e3),
        ("noise_read_na", values["noise_read_ua"] * 1e3),
    ]


def main(argv):
    try:
        folder = run_folder(argv, "model.py", BLOCK_DECKS + (PEDESTAL_DECK,))
        results = finite(figures(folder, supply()))
    except (measure.MeasureError, OSError, ValueError, np.linalg.LinAlgError) as error:
        note(str(error))
        return 1

    for name, value in results:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
