import math
import re
from dataclasses import dataclass

import numpy as np

READ_WINDOW = 100e-9
SAMPLE_TO_READ = 200e-9
# S2 starts to open where phi_h leaves 90% of the supply, and the converter's read ends there
READ_END_SHARE = 0.9
SETTLE_TOLERANCE = 1e-9
QUIET_BEFORE_SAMPLE = 200e-9
# an input plateau shorter than this is part of an edge, not a level
SHORTEST_LEVEL = 20e-9
PERIOD_GUARD = 250e-9
LATEST_STEP_SAMPLE = 200e-9
FULL_SCALE_RMS = 200e-6 / math.sqrt(2)
HELD_COLUMNS = ("time", "iop", "ion", "iip", "iin", "phaz", "phh")
KICK_COLUMNS = ("time", "vdop", "vdon", "ikp", "ikn", "phaz", "phh")
PROBE_COLUMNS = ("frequency", "vx_re", "vx_im", "vs_re", "vs_im", "ix_re", "ix_im")
TERM_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class MeasureError(Exception):
    pass


# data files

def read_table(path, first="time", repeated_scale=False):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if repeated_scale:
        lines = drop_repeated_scale(path, lines, first)
    return parse_table(path, lines, first)


def drop_repeated_scale(path, lines, first):
    # wrdata of saved device values and node voltages writes the scale once for each group
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if index == 0 or name != first]
    if len(keep) == len(names):
        return lines
    repeats = [index for index in range(1, len(names)) if names[index] == first]
    result = [" ".join(names[index] for index in keep)]
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise MeasureError(f"{path} line {number}: {len(tokens)} fields for {len(names)} columns")
        if any(tokens[index] != tokens[0] for index in repeats):
            raise MeasureError(f"{path} line {number}: the repeated {first} columns differ")
        result.append(" ".join(tokens[index] for index in keep))
    return result


def read_runs(path, first="time"):
    # ngspice appends one block, with its own header, for each run of a loop
    with open(path) as handle:
        lines = handle.read().splitlines()
    starts = [number for number, line in enumerate(lines) if line.split()[:1] == [first]]
    if not starts or any(line.strip() for line in lines[:starts[0]]):
        raise MeasureError(f"{path} does not start with a header")
    ends = starts[1:] + [len(lines)]
    return [parse_table(path, lines[start:end], first, start) for start, end in zip(starts, ends)]


def parse_table(path, lines, first="time", skipped=0):
    if not lines or not lines[0].split():
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if names[0] != first:
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not {first}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {' '.join(names)}")

    rows = [(number, line.split()) for number, line in enumerate(lines[1:], start=skipped + 2)
            if line.strip()]
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise MeasureError(f"{path} line {number}: {len(tokens)} fields for {len(names)} columns")
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float).reshape(len(rows), len(names))
    except ValueError:
        for number, tokens in rows:
            for token in tokens:
                try:
                    float(token)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: {token!r} is not a number") from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path} line {rows[row][0]}: {names[column]} is not finite")
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows")

    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: {first} does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def columns(table, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"missing column {' '.join(missing)} (present: {' '.join(table)})")
    return tuple(table[name] for name in names)


def read_terms(path):
    terms = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != 2 or not TERM_NAME.match(tokens[0]):
                raise MeasureError(f"{path} line {number}: expected 'term value', got {line.strip()!r}")
            name, text = tokens
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {text!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path} line {number}: {name} has value {text}")
            if name in terms:
                raise MeasureError(f"{path} line {number}: {name} appears twice")
            terms[name] = value
    if not terms:
        raise MeasureError(f"{path} has no noise terms")
    return terms


# waveform primitives

def level(phase, vdd=None, share=0.5):
    if vdd is not None:
        return share * vdd
    high = float(np.max(phase))
    if high <= 0:
        raise MeasureError("phase never goes high")
    return share * high


def crossings(time, signal, threshold, edge="falling"):
    above = signal > threshold
    if edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    elif edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        raise ValueError(f"unknown edge {edge!r}")
    start, end = signal[index], signal[index + 1]
    return time[index] + (threshold - start) * (time[index + 1] - time[index]) / (end - start)


def trapezoid(values, time):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def window_mean(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is outside the record "
                           f"({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return trapezoid(values, points) / (stop - start)


# held samples

@dataclass(frozen=True)
class Level:
    start: float
    end: float
    ideal_p: float
    ideal_n: float

    def describe(self):
        return (f"the input level of {(self.ideal_p - self.ideal_n) / 1e-6:+.3f} uA differential, "
                f"{(self.ideal_p + self.ideal_n) / 2e-6:+.3f} uA common mode, "
                f"from {self.start:.4e} to {self.end:.4e} s")


def input_levels(time, iip, iin, tolerance=SETTLE_TOLERANCE, shortest=SHORTEST_LEVEL):
    still = (np.abs(np.diff(iip)) <= tolerance) & (np.abs(np.diff(iin)) <= tolerance)
    edges = np.diff(np.concatenate(([0], still.astype(int), [0])))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    return tuple(Level(float(time[first]), float(time[last]), float(iip[first]), float(iin[first]))
                 for first, last in zip(starts, stops) if time[last] - time[first] >= shortest)


@dataclass(frozen=True)
class Samples:
    instants: np.ndarray
    held_p: np.ndarray
    held_n: np.ndarray
    ideal_p: np.ndarray
    ideal_n: np.ndarray
    quiet: np.ndarray
    read_ends: np.ndarray
    levels: tuple

    def __len__(self):
        return len(self.instants)

    @property
    def held_diff(self):
        return self.held_p - self.held_n

    @property
    def ideal_diff(self):
        return self.ideal_p - self.ideal_n


def samples(table, vdd=None, window=READ_WINDOW):
    time, iop, ion, iip, iin, phaz, phh = columns(table, HELD_COLUMNS)
    instants = crossings(time, phaz, level(phaz, vdd))
    hold_ends = crossings(time, phh, level(phh, vdd, READ_END_SHARE))
    if instants.size == 0:
        raise MeasureError("phaz never falls, no sampling instant")

    position = np.searchsorted(hold_ends, instants, side="right")
    complete = position < hold_ends.size
    ends = np.full(instants.size, np.nan)
    ends[complete] = hold_ends[position[complete]]
    complete[complete] = ends[complete] - window >= time[0]
    if not complete[:-1].all():
        first = int(np.flatnonzero(~complete)[0])
        raise MeasureError(f"sample {first} at {instants[first]:.4e} s has no read window")
    if not complete[-1]:
        instants, ends = instants[:-1], ends[:-1]

    early = np.flatnonzero(ends - window < instants)
    if early.size:
        k = int(early[0])
        raise MeasureError(f"read window of sample {k} starts before its sampling instant "
                           f"(hold from {instants[k]:.4e} to {ends[k]:.4e} s)")
    late = np.flatnonzero(ends[:-1] > instants[1:])
    if late.size:
        raise MeasureError(f"phh does not fall between samples {late[0]} and {late[0] + 1}")

    ideal_p = np.interp(instants, time, iip)
    ideal_n = np.interp(instants, time, iin)
    return Samples(
        instants=instants,
        held_p=np.array([window_mean(time, iop, end - window, end) for end in ends]),
        held_n=np.array([window_mean(time, ion, end - window, end) for end in ends]),
        ideal_p=ideal_p,
        ideal_n=ideal_n,
        quiet=np.array([quiet_time(time, iip, iin, instant, p, n)
                        for instant, p, n in zip(instants, ideal_p, ideal_n)]),
        read_ends=ends,
        levels=input_levels(time, iip, iin),
    )


def quiet_time(time, iip, iin, instant, ideal_p, ideal_n, tolerance=SETTLE_TOLERANCE):
    # how long both ideal inputs have stayed at their value of the sampling instant
    before = time < instant
    moved = before & ((np.abs(iip - ideal_p) > tolerance) | (np.abs(iin - ideal_n) > tolerance))
    if not moved.any():
        return float(instant - time[0])
    last = int(np.flatnonzero(moved)[-1])
    if last + 1 < time.size and time[last + 1] < instant:
        # the input reaches its value between two points, so take the crossing of the tolerance
        drift = max(abs(iip[last] - ideal_p), abs(iin[last] - ideal_n))
        step = max(abs(iip[last] - iip[last + 1]), abs(iin[last] - iin[last + 1]))
        share = (drift - tolerance) / step if step > 0 else 1.0
        return float(instant - (time[last] + share * (time[last + 1] - time[last])))
    return 0.0


def settled(held, quiet=QUIET_BEFORE_SAMPLE):
    # the first sample after the release of rst_n is never valid
    mask = held.quiet >= quiet
    mask[:1] = False
    return mask


def settled_only(held, minimum):
    # the benches place their samples by a fixed release of rst_n, so a level that has lost
    # its settled sample means the holds have moved, and the figure must not shrink to the rest
    mask = settled(held)
    for level in held.levels:
        inside = (held.instants > level.start) & (held.instants <= level.end)
        if not (mask & inside).any():
            raise MeasureError(f"{level.describe()} has no settled sample")
    if len(held.levels) < minimum:
        raise MeasureError(f"{len(held.levels)} input levels, {minimum} needed")
    return mask


def held_error(held):
    return held.held_diff - held.ideal_diff


def output_error(held):
    # each output against half the differential input, so common mode that reaches it counts
    half = held.ideal_diff / 2
    return np.maximum(np.abs(held.held_p - half), np.abs(held.held_n + half))


# bench figures

def function_error(held, minimum=6):
    return float(np.max(output_error(held)[settled_only(held, minimum)]))


def pedestal(held, minimum=17):
    error = held_error(held)[settled_only(held, minimum)]
    return float(np.max(error) - np.min(error)), float(np.mean(error))


def common_mode_rejection(held, minimum=9):
    # the change of the differential held error as the input common mode moves, at each
    # differential level; the worst level and its change
    mask = settled_only(held, minimum)
    error = held_error(held)[mask]
    differential = held.ideal_diff[mask]
    common = (held.ideal_p + held.ideal_n)[mask] / 2
    changes = {}
    for key in np.unique(np.round(differential / SETTLE_TOLERANCE)):
        inside = np.round(differential / SETTLE_TOLERANCE) == key
        if np.unique(np.round(common[inside] / SETTLE_TOLERANCE)).size < 2:
            raise MeasureError(f"{differential[inside][0] / 1e-6:+.3f} uA differential is held at one "
                               f"common mode only")
        changes[float(differential[inside][0])] = float(np.max(error[inside]) - np.min(error[inside]))
    worst = max(changes, key=changes.get)
    return changes[worst], worst, changes


@dataclass(frozen=True)
class Step:
    start: float
    middle: float
    end: float
    before: float
    after: float


def find_step(time, signal, tolerance=SETTLE_TOLERANCE):
    jumps = np.diff(signal)
    if jumps.size == 0:
        raise MeasureError("too few points to find a step")
    center = int(np.argmax(np.abs(jumps)))
    size = jumps[center]
    if abs(size) <= tolerance:
        raise MeasureError("no step in iip - iin")

    # a step with a finite rise spans several points, some of them very
    # close, so take in every neighbour that still moves the same way by more
    # than the solver noise of a flat source
    sign = np.sign(size)
    small = 1e-9 * abs(size)
    left = center
    while left > 0 and sign * jumps[left - 1] > small:
        left -= 1
    right = center
    while right < jumps.size - 1 and sign * jumps[right + 1] > small:
        right += 1

    before, after = signal[left], signal[right + 1]
    edge = slice(left, right + 2)
    middle = float(np.interp(sign * (before + after) / 2, sign * signal[edge], time[edge]))
    return Step(float(time[left]), middle, float(time[right + 1]), float(before), float(after))


def step_error(held, start, latest=LATEST_STEP_SAMPLE):
    after = np.flatnonzero(held.instants > start)
    if after.size == 0 or after[0] + 2 >= len(held):
        raise MeasureError(f"fewer than 3 complete samples after the step at {start:.4e} s")
    first = int(after[0])
    lead = held.instants[first] - start
    if lead > latest:
        raise MeasureError(f"the first sample after the step comes {lead * 1e9:.1f} ns after it starts, "
                           f"at most {latest * 1e9:.0f} ns allowed")
    diff = held.held_diff
    return float(abs(diff[first] - diff[first + 2])), float(diff[first + 2])


def startup_error(held, release, index=8):
    # the index-th sample whose sampling instant follows the release of rst_n
    after = np.flatnonzero(held.instants > release)
    if after.size < index:
        raise MeasureError(f"{after.size} complete samples after the release, {index} needed")
    k = int(after[index - 1])
    return float(output_error(held)[k]), float(held.instants[k])


# supply steps

SUPPLY_COLUMNS = HELD_COLUMNS + ("supply",)
RETURN_BAND = 0.1e-6
STEADY_SAMPLES = 3


@dataclass(frozen=True)
class SupplyEdge:
    start: float
    end: float
    size: float


def supply_edges(time, supply, after, share=0.02):
    # the edges of one supply pulse: away from the level at after, and back to it
    base = float(np.interp(after, time, supply))
    later = time >= after
    far = float(supply[later][np.argmax(np.abs(supply[later] - base))])
    size = far - base
    if abs(size) < 1e-3:
        raise MeasureError(f"the supply moves by {size * 1e3:.3g} mV after {after:.4e} s, no step")

    band = share * abs(size)
    off_base = later & (np.abs(supply - base) > band)
    near_far = later & (np.abs(supply - far) <= band)
    edges = []
    for leaving, arriving in ((off_base, near_far), (~near_far & later, ~off_base & later)):
        begun = time > (edges[-1].end if edges else after)
        first = np.flatnonzero(leaving & begun)
        if first.size == 0:
            raise MeasureError("the supply does not return to its level before the step")
        start = time[first[0]]
        arrived = np.flatnonzero(arriving & (time > start))
        if arrived.size == 0:
            raise MeasureError(f"the supply edge at {start:.4e} s does not end in the record")
        end = time[arrived[0]]
        edges.append(SupplyEdge(float(start), float(end), (far - base) if not edges else (base - far)))
    if np.any(off_base & (time > edges[-1].end)):
        raise MeasureError("the supply leaves its level again after the pulse")
    return edges


@dataclass(frozen=True)
class SupplyResponse:
    reference: float
    per_volt: float
    peak: float
    returned: int


def supply_response(values, held, valid, edge, until, band=RETURN_BAND, steady=STEADY_SAMPLES):
    # the samples read before the edge starts set the reference, the rest up to until answer it
    before = np.flatnonzero(valid & (held.read_ends < edge.start))
    after = np.flatnonzero(valid & (held.read_ends >= edge.start) & (held.read_ends < until))
    if before.size < steady or after.size < 2 * steady:
        raise MeasureError(f"{before.size} samples before and {after.size} after the supply edge at "
                           f"{edge.start:.4e} s, {steady} and {2 * steady} needed")
    reference = float(np.mean(values[before[-steady:]]))
    deviation = values[after] - reference
    final = float(np.mean(values[after[-steady:]]))

    # the count runs to the level that the samples settle at, because a supply that stays
    # moved can leave a shift of its own, which per_volt gives
    inside = np.abs(values[after] - final) <= band
    if not inside[-steady:].all():
        raise MeasureError(f"the last {steady} samples after the supply edge at {edge.start:.4e} s "
                           f"spread beyond {band * 1e6:.2f} uA, so they have not settled")
    returned = int(np.flatnonzero(~inside)[-1]) + 1 if not inside.all() else 0
    peak = float(deviation[np.argmax(np.abs(deviation))])
    return SupplyResponse(reference, (final - reference) / edge.size, peak, returned)


def supply_step(table, vdd=None):
    time, supply = columns(table, ("time", "supply"))
    columns(table, SUPPLY_COLUMNS)
    held = samples(table, vdd)
    valid = settled(held)
    if not valid.any():
        raise MeasureError("no settled sample")
    edges = supply_edges(time, supply, held.instants[np.flatnonzero(valid)[0]])
    quantities = {"error": held_error(held), "common": (held.held_p + held.held_n) / 2}
    results = []
    for edge, until in zip(edges, (edges[1].start, math.inf)):
        direction = "up" if edge.size > 0 else "down"
        results.append((direction, edge, {name: supply_response(values, held, valid, edge, until)
                                          for name, values in quantities.items()}))
    return results


# supply ripple

RIPPLE_SCALE = 10e-3
RIPPLE_SAMPLES = 4
QUIET_SUPPLY = 1e-5


@dataclass(frozen=True)
class RippleResponse:
    amplitude: float
    changes: dict
    worst: float
    worst_level: float

    @property
    def per_volt(self):
        return self.worst / self.amplitude

    def scaled(self, ripple=RIPPLE_SCALE):
        return self.per_volt * ripple


def level_errors(held, mask):
    # the settled held errors of each differential level, keyed by the level in steps of the
    # settling tolerance
    keys = np.round(held.ideal_diff / SETTLE_TOLERANCE)
    error = held_error(held)
    return {key: error[mask & (keys == key)] for key in np.unique(keys[mask])}


def supply_ripple(clean, rippled, vdd=None, minimum_levels=3, minimum_samples=RIPPLE_SAMPLES):
    # each level's held errors under ripple against the same level without it; the largest
    # change, including any shift of the mean, against the ripple's amplitude over the samples
    clean_held, held = samples(clean, vdd), samples(rippled, vdd)
    clean_errors = level_errors(clean_held, settled(clean_held))
    errors = level_errors(held, settled(held))
    if len(errors) < minimum_levels:
        raise MeasureError(f"{len(errors)} levels under ripple, {minimum_levels} needed")

    changes = {}
    for key, values in errors.items():
        if values.size < minimum_samples:
            raise MeasureError(f"{values.size} settled samples of {key * SETTLE_TOLERANCE * 1e6:+.3f} uA "
                               f"under ripple, {minimum_samples} needed")
        if key not in clean_errors:
            raise MeasureError(f"no settled sample of {key * SETTLE_TOLERANCE * 1e6:+.3f} uA without ripple")
        changes[float(key * SETTLE_TOLERANCE)] = values - float(np.mean(clean_errors[key]))

    time, ripple = columns(rippled, ("time", "ripple"))
    span = (time >= held.instants[settled(held)][0] - PERIOD_GUARD) & (time <= held.read_ends[-1])
    amplitude = float(np.max(ripple[span]) - np.min(ripple[span])) / 2
    if amplitude < 1e-3:
        raise MeasureError(f"the ripple is {amplitude * 1e3:.3g} mV over the samples, no ripple")
    quiet = columns(clean, ("ripple",))[0]
    if np.max(np.abs(quiet)) > QUIET_SUPPLY:
        raise MeasureError(f"the record without ripple has {np.max(np.abs(quiet)) * 1e3:.3g} mV on its supply")

    level, worst = max(((level, float(np.max(np.abs(values)))) for level, values in changes.items()),
                       key=lambda item: item[1])
    return RippleResponse(amplitude, changes, worst, level)


def harmonic_bin(harmonic, cycles, length):
    place = (cycles * harmonic) % length
    return min(place, length - place)


def thd(record, cycles=7, harmonics=range(2, 10)):
    record = np.asarray(record, dtype=float)
    spectrum = np.fft.rfft(record)
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    if int(np.argmax(power)) != cycles:
        raise MeasureError(f"the largest bin is {int(np.argmax(power))}, not the fundamental {cycles}")

    places = [harmonic_bin(h, cycles, record.size) for h in harmonics]
    if 0 in places or cycles in places:
        raise ValueError("a harmonic lands on DC or on the fundamental")
    ratio = sum(power[place] for place in places) / power[cycles]

    # an exact sine has no distortion power at all, so clamp to keep the figure finite
    thd_dbc = 10 * math.log10(max(ratio, 1e-30))
    return thd_dbc, 2 * abs(spectrum[cycles]) / record.size


# review checks on the clocked circuit

def track_mean(time, signal, instant, length=50e-9, guard=5e-9):
    # mean over the end of the track that the sampling instant closes
    return window_mean(time, signal, instant - guard - length, instant - guard)


def around_step(held, edge):
    before = np.flatnonzero(held.instants < edge.start)
    after = np.flatnonzero(held.instants > edge.end)
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"no sample on both sides of the step at {edge.start:.4e} s")
    return int(before[-1]), int(after[0])


def input_step(table, vdd=None):
    time, iip, iin, in1f, in1r = columns(table, ("time", "iip", "iin", "in1f", "in1r"))
    held = samples(table, vdd)
    edge = find_step(time, iip - iin)
    before, after = around_step(held, edge)
    first, second = held.instants[before], held.instants[after]
    return {
        "input": (edge.after - edge.before) / 2,
        "n1f": track_mean(time, in1f, second) - track_mean(time, in1f, first),
        "n1r": track_mean(time, in1r, second) - track_mean(time, in1r, first),
        "outp": held.held_p[after] - held.held_p[before],
        "outn": held.held_n[after] - held.held_n[before],
    }


FOLLOW_COLUMNS = ("time", "iip", "iin", "phaz", "vcs", "pg", "xcm", "vcsref", "vbcm")


def common_mode_follow(table, vdd=None):
    time, iip, iin, phaz, vcs, pg, xcm, vcsref, vbcm = columns(table, FOLLOW_COLUMNS)
    edge = find_step(time, (iip + iin) / 2)
    instants = crossings(time, phaz, level(phaz, vdd))
    before = instants[instants < edge.start]
    after = instants[instants > edge.end]
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"no track on both sides of the step at {edge.start:.4e} s")
    levels = {name: track_mean(time, signal, before[-1])
              for name, signal in (("vcs", vcs), ("pg", pg), ("xcm", xcm), ("vcsref", vcsref),
                                   ("vbcm", vbcm))}
    vcs_step = track_mean(time, vcs, after[0]) - levels["vcs"]
    pg_step = track_mean(time, pg, after[0]) - levels["pg"]
    if abs(vcs_step) < 1e-4:
        raise MeasureError(f"vcs moves by {vcs_step * 1e3:.3g} mV with the common-mode step")
    return levels, vcs_step, pg_step


def step_lead(table, vdd=None):
    time, iip, iin = columns(table, ("time", "iip", "iin"))
    edge = find_step(time, iip - iin)
    held = samples(table, vdd)
    later = held.instants[held.instants > edge.start]
    if later.size == 0:
        raise MeasureError(f"no sampling instant after the step at {edge.start:.4e} s")
    return float(later[0] - edge.start)


def final_means(table, window=100e-9):
    # mean of every column over the end of the record
    time = columns(table, ("time",))[0]
    if time[-1] - window < time[0]:
        raise MeasureError(f"the record is shorter than {window:.3e} s")
    return {name: window_mean(time, values, time[-1] - window, time[-1])
            for name, values in table.items() if name != "time"}


# clock phases

# phcb and phrb drive pmos switches (s5, the ccm refresh and s6), so they are low while on
PHASE_COLUMNS = ("phaz", "phs", "pht", "phh", "phd", "phcb", "phrb")
GAPS = (
    ("az_s", "phaz", "falling", "phs", "falling"),
    ("s_t", "phs", "falling", "pht", "falling"),
    ("t_h", "pht", "falling", "phh", "rising"),
    ("t_d", "pht", "falling", "phd", "rising"),
    ("h_t", "phh", "falling", "pht", "rising"),
    ("d_t", "phd", "falling", "pht", "rising"),
    ("c_r", "phcb", "rising", "phrb", "falling"),
    ("r_c", "phrb", "rising", "phcb", "falling"),
)
# the edges of each phase change in this order, at the start of a hold and at the start of a track
ORDERS = (
    (("phaz", "falling"), ("phs", "falling"), ("pht", "falling"), ("phh", "rising")),
    (("phh", "falling"), ("pht", "rising"), ("phs", "rising"), ("phaz", "rising")),
)


def phase_gaps(table, vdd, start=0.0, reach=50e-9):
    # a gap runs from the phase that turns its switch off reaching its far rail (10% of vdd when
    # it falls, 90% when it rises) to the next one leaving its rail (90% when it falls, 10% when
    # it rises); the smallest of each kind after start
    if vdd is None:
        raise MeasureError("the gaps need the supply voltage")
    time = columns(table, ("time",))[0]
    phases = dict(zip(PHASE_COLUMNS, columns(table, PHASE_COLUMNS)))
    low, high = 0.1 * vdd, 0.9 * vdd

    def moments(name, edge, threshold):
        found = crossings(time, phases[name], threshold, edge=edge)
        return found[found > start]

    def partner(moments_after, moment, name, edge, first, first_edge):
        found = moments_after[(moments_after > moment - reach) & (moments_after < moment + reach)]
        if found.size != 1:
            raise MeasureError(f"{name} has {found.size} {edge} edges near the "
                               f"{first_edge} edge of {first} at {moment:.4e} s")
        return found[0]

    gaps = {}
    for label, first, first_edge, second, second_edge in GAPS:
        off = moments(first, first_edge, low if first_edge == "falling" else high)
        leaving = moments(second, second_edge, high if second_edge == "falling" else low)
        values = [partner(leaving, moment, second, second_edge, first, first_edge) - moment
                  for moment in off]
        if not values:
            raise MeasureError(f"no {first_edge} edge of {first} after {start:.4e} s")
        gaps[label] = float(min(values))

    # the order at half the supply: each edge must come after the one before it in its list
    order = {}
    for sequence in ORDERS:
        lead, lead_edge = sequence[0]
        starts = moments(lead, lead_edge, 0.5 * vdd)
        if not starts.size:
            raise MeasureError(f"no {lead_edge} edge of {lead} after {start:.4e} s")
        for moment in starts:
            previous, previous_edge, before = lead, lead_edge, moment
            for name, edge in sequence[1:]:
                at = partner(moments(name, edge, 0.5 * vdd), moment, name, edge, lead, lead_edge)
                if at <= before:
                    raise MeasureError(f"{name} {edge} at {at:.4e} s does not follow {previous} "
                                       f"{previous_edge} at {before:.4e} s")
                label = f"{previous[2:]}_{name[2:]}"
                order[label] = min(order.get(label, math.inf), float(at - before))
                previous, previous_edge, before = name, edge, at

    edges = []
    for name, values in phases.items():
        for edge, begin, end in (("rising", low, high), ("falling", high, low)):
            begins = moments(name, edge, begin)
            ends = moments(name, edge, end)
            for moment in begins:
                after = ends[ends >= moment]
                if after.size:
                    edges.append(after[0] - moment)
    if not edges:
        raise MeasureError("no complete phase edge")
    return gaps, order, float(max(edges))


def mean_supply(table, length=500e-9):
    # the supply source's current over the last whole period of the record, as drawn current
    time, current = columns(table, ("time", "isup"))
    drawn = -window_mean(time, current, time[-1] - length, time[-1])
    if drawn <= 0:
        raise MeasureError(f"the supply delivers {drawn:.3e} A, so isup is not the source's current")
    return drawn


# vbp while x floats

VBP_COLUMNS = ("time", "iip", "iin", "phaz", "pht", "phh", "vbp")


@dataclass(frozen=True)
class VbpKick:
    level: float
    gap: float
    peak: float
    read: float


def vbp_kick(table, vdd, start=0.0, reference=20e-9, window=READ_WINDOW, reach=100e-9):
    # for each hold after start: vbp's largest move from its value at the end of the track
    # (the mean over the reference time before phi_az falls), between phi_t reaching 10% of vdd
    # and phi_h leaving 10%, and its mean move over the read window that ends where phi_h leaves
    # 90% as it falls
    if vdd is None:
        raise MeasureError("the kick needs the supply voltage")
    time, iip, iin, phaz, pht, phh, vbp = columns(table, VBP_COLUMNS)
    low = 0.1 * vdd
    instants = crossings(time, phaz, 0.5 * vdd)
    instants = instants[instants > start]
    if not instants.size:
        raise MeasureError(f"phaz never falls after {start:.4e} s")
    t_off = crossings(time, pht, low)
    h_on = crossings(time, phh, low, edge="rising")
    h_off = crossings(time, phh, READ_END_SHARE * vdd)

    kicks = []
    for instant in instants:
        following = [moments[(moments > instant) & (moments < instant + reach)]
                     for moments in (t_off, h_on)]
        if any(found.size != 1 for found in following):
            raise MeasureError(f"the hold at {instant:.4e} s has {following[0].size} falls of pht "
                               f"and {following[1].size} rises of phh within {reach:.1e} s")
        opened, closed = following[0][0], following[1][0]
        if closed <= opened:
            raise MeasureError(f"phh rises at {closed:.4e} s, before pht falls at {opened:.4e} s")
        ends = h_off[h_off > closed]
        if not ends.size or ends[0] - window < closed:
            continue
        before = window_mean(time, vbp, instant - reference, instant)
        inside = (time > opened) & (time < closed)
        values = np.concatenate(([np.interp(opened, time, vbp)], vbp[inside],
                                 [np.interp(closed, time, vbp)])) - before
        peak = float(values[np.argmax(np.abs(values))])
        read = window_mean(time, vbp, ends[0] - window, ends[0]) - before
        level = float(np.interp(instant, time, iip - iin))
        kicks.append(VbpKick(level, closed - opened, peak, read))
    if not kicks:
        raise MeasureError("no hold with a read window after its gap")
    return kicks


# headroom of the core's transistors

DEVICE = re.compile(r"@n\.xdut\.xcore\.(.+)\.nsg13_hv_[np]mos\[(vds|vdss)\]$")
HEADROOM_PHASES = ("xdut.phi_az", "xdut.phi_h", "wp", "wn")


@dataclass(frozen=True)
class Headroom:
    device: str
    margin: float
    phase: str
    level: float


def headroom(table, vdd=None, settle=SAMPLE_TO_READ, track_guard=10e-9, hold_guard=50e-9):
    # vds - vdsat of each device at the end of each track and in each read window, for the
    # samples whose input has not moved for the settling time
    time, phaz, phh, wp, wn = columns(table, ("time",) + HEADROOM_PHASES)
    pairs = {}
    for name in table:
        match = DEVICE.match(name)
        if match:
            pairs.setdefault(match.group(1).replace(".", "_"), {})[match.group(2)] = table[name]
    incomplete = [device for device, values in pairs.items() if len(values) != 2]
    if not pairs or incomplete:
        raise MeasureError(f"no vds and vdss pairs for {' '.join(incomplete) or 'any device'}")

    instants = crossings(time, phaz, level(phaz, vdd))[1:]
    hold_ends = crossings(time, phh, level(phh, vdd))
    drive = wp - wn
    points = []
    for instant in instants:
        ends = hold_ends[hold_ends > instant]
        if ends.size == 0 or instant - settle < time[0]:
            continue
        now, earlier = np.interp([instant, instant - settle], time, drive)
        if abs(now - earlier) > 1e-3:
            continue
        points.append(("track", instant - track_guard, now))
        points.append(("hold", ends[0] - hold_guard, now))
    if len({round(level_ua, 3) for _, _, level_ua in points}) < 17:
        raise MeasureError(f"{len(points) // 2} settled samples cover fewer than 17 levels")

    worst = []
    for device, values in sorted(pairs.items()):
        margins = [(float(np.interp(moment, time, np.abs(values["vds"]))
                          - np.interp(moment, time, np.abs(values["vdss"]))), phase, level_ua)
                   for phase, moment, level_ua in points]
        margin, phase, level_ua = min(margins)
        worst.append(Headroom(device, margin, phase, level_ua))
    return sorted(worst, key=lambda item: item.margin)


# loop step response

def step_response(tau, zeta, wn):
    tau = np.maximum(np.asarray(tau, dtype=float), 0.0)
    sigma = zeta * wn
    if zeta <= 1:
        damped = wn * math.sqrt(1 - zeta * zeta)
        return 1 - np.exp(-sigma * tau) * (np.cos(damped * tau)
                                           + sigma * tau * np.sinc(damped * tau / math.pi))

    # overdamped, written with the slow pole factored out to avoid overflow and cancellation
    root = wn * math.sqrt(zeta * zeta - 1)
    slow = wn / (zeta + math.sqrt(zeta * zeta - 1))
    spread = 2 * root * tau
    return 1 - np.exp(-slow * tau) * (0.5 * (1 + np.exp(-spread))
                                      - sigma * np.expm1(-spread) / (2 * root))


def phase_margin(zeta):
    denominator = math.sqrt(1 / (math.sqrt(1 + 4 * zeta ** 4) + 2 * zeta ** 2))
    return math.degrees(math.atan2(2 * zeta, denominator))


def overshoot(zeta):
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


@dataclass(frozen=True)
class StepFit:
    zeta: float
    wn: float
    offset: float
    amplitude: float
    residual: float
    unsettled: float
    converged: bool


def fit_step_response(time, response, start, stop, origin, points=2000, iterations=200):
    grid = np.linspace(start, stop, points)
    values = np.interp(grid, time, response)
    tau = grid - origin
    span = stop - origin

    def project(parameters):
        zeta, wn = math.exp(parameters[0]), math.exp(parameters[1]) / span
        shape = step_response(tau, zeta, wn)
        centered = shape - shape.mean()
        weight = float(centered @ centered)
        if weight <= 1e-24 * points:
            amplitude = 0.0
        else:
            amplitude = float(centered @ (values - values.mean())) / weight
        offset = values.mean() - amplitude * shape.mean()
        return values - offset - amplitude * shape, offset, amplitude, shape

    def cost(parameters):
        residual = project(parameters)[0]
        return float(residual @ residual)

    # coarse grid first, the cost has local minima in wn for ringing responses
    zetas = np.log(np.logspace(math.log10(0.03), math.log10(20), 32))
    speeds = np.log(np.logspace(0, 3.5, 48))
    best = min(((cost((z, w)), (z, w)) for z in zetas for w in speeds), key=lambda pair: pair[0])
    parameters = np.array(best[1])
    current = best[0]

    damping = 1e-3
    converged = False
    for _ in range(iterations):
        residual = project(parameters)[0]
        jacobian = np.empty((points, 2))
        for index in range(2):
            delta = np.zeros(2)
            delta[index] = 1e-6
            jacobian[:, index] = (project(parameters + delta)[0]
                                  - project(parameters - delta)[0]) / 2e-6
        gradient = jacobian.T @ residual
        hessian = jacobian.T @ jacobian
        try:
            change = np.linalg.solve(hessian + damping * np.diag(np.diag(hessian) + 1e-30),
                                     -gradient)
        except np.linalg.LinAlgError:
            break
        trial = parameters + change
        trial_cost = cost(trial)
        if trial_cost < current:
            parameters, current = trial, trial_cost
            damping = max(damping / 3, 1e-12)
            if np.max(np.abs(change)) < 1e-9:
                converged = True
                break
        else:
            damping *= 4
            if damping > 1e10:
                converged = True
                break
        if not (math.log(0.005) < parameters[0] < math.log(100)
                and math.log(0.1) < parameters[1] < math.log(1e5)):
            break

    residual, offset, amplitude, shape = project(parameters)
    return StepFit(
        zeta=math.exp(parameters[0]),
        wn=math.exp(parameters[1]) / span,
        offset=float(offset),
        amplitude=float(amplitude),
        residual=float(np.sqrt(np.mean(residual ** 2))),
        unsettled=float(np.max(np.abs(1 - shape))),
        converged=converged,
    )


def step_in_track(time, drive, phaz, vdd=None, lead=0.0):
    # the input step, which must lie in a track phase from lead before it, and the end of
    # that track phase
    threshold = level(phaz, vdd)
    step = find_step(time, drive)
    if np.any(np.interp([step.start - lead, step.end], time, phaz) <= threshold):
        raise MeasureError(f"the step at {step.start:.4e} s is not inside a track phase")
    falls = crossings(time, phaz, threshold)
    falls = falls[falls > step.end]
    if falls.size == 0:
        raise MeasureError("the record ends before the track phase of the step")
    return step, falls[0]


def loop_step(table, vdd=None, delay=2e-9, guard=5e-9, mode="differential", nodes=("vinp", "vinn")):
    time, iip, iin, phaz = columns(table, ("time", "iip", "iin", "phaz"))
    positive, negative = columns(table, nodes)
    if mode == "differential":
        response, drive = positive - negative, iip - iin
    elif mode == "common":
        response, drive = (positive + negative) / 2, (iip + iin) / 2
    else:
        raise MeasureError(f"unknown loop mode {mode!r}")
    step, fall = step_in_track(time, drive, phaz, vdd)

    # the fit starts a little after the step because the pins first jump
    # through their own capacitance before the loop takes over, a fast part
    # that the second-order model does not have
    start = step.middle + delay
    stop = fall - guard
    if stop - start < 10 * delay:
        raise MeasureError(f"fit window of {stop - start:.3e} s is too short")

    fit = fit_step_response(time, response, start, stop, step.middle)
    size = abs(fit.amplitude)
    if not fit.converged:
        raise MeasureError(f"the step response fit did not converge "
                           f"(last zeta {fit.zeta:.3g}, wn {fit.wn:.3e} rad/s)")
    if size == 0:
        raise MeasureError("no response to the step")
    if fit.residual > 0.05 * size:
        raise MeasureError(f"fit residual is {100 * fit.residual / size:.1f}% of the step in rms")
    if fit.unsettled < 0.05:
        raise MeasureError("the response settles before the fit starts")
    return step, fit


def closed_loop_gain(table, vdd=None, nodes=("d3r", "d3f"), lead=10e-9, guard=5e-9,
                     spacing=0.05e-9, lowest=1e6, highest=200e6, points=600):
    # the gates of the memory pair carry the loop's own current, which answers the input step
    # as H = L/(1 + L), so the loop gain is H/(1 - H). H is the transform of the response's
    # derivative over that of the input's, so the input's own edge drops out
    time, iip, iin, phaz = columns(table, ("time", "iip", "iin", "phaz"))
    positive, negative = columns(table, nodes)
    response, drive = positive - negative, iip - iin
    step, fall = step_in_track(time, drive, phaz, vdd, lead)
    start, stop = step.start - lead, fall - guard

    grid = np.arange(start, stop, spacing)
    answer = np.interp(grid, time, response)
    source = np.interp(grid, time, drive)
    tail = grid > stop - 10e-9
    change = answer[tail].mean() - answer[0]
    if change * (step.after - step.before) <= 0:
        raise MeasureError("the loop's current answers the step with the wrong sign")
    if np.ptp(answer[tail]) > 0.01 * abs(change):
        raise MeasureError("the loop's current has not settled before the track ends")

    frequency = np.geomspace(lowest, highest, points)
    kernel = np.exp(-2j * np.pi * np.outer(frequency, grid - grid[0]))
    closed = (kernel @ np.gradient(answer / change, grid)) / (
        kernel @ np.gradient(source / (step.after - step.before), grid))
    if np.any(closed == 1):
        raise MeasureError("the closed-loop gain is exactly 1")
    return frequency, closed / (1 - closed)


# loop charge kick

@dataclass(frozen=True)
class Pulse:
    start: float
    end: float
    centroid: float
    charge: float


def find_pulse(time, drive, floor=0.01):
    peak_index = int(np.argmax(np.abs(drive)))
    peak = float(drive[peak_index])
    if abs(peak) <= 1e-15:
        raise MeasureError("no current pulse in the drive")

    outside = np.abs(drive) <= floor * abs(peak)
    left = peak_index
    while left > 0 and not outside[left - 1]:
        left -= 1
    right = peak_index
    while right < drive.size - 1 and not outside[right + 1]:
        right += 1
    if left == 0 or right == drive.size - 1:
        raise MeasureError("the current pulse runs off the record")
    if not (outside[:left].all() and outside[right + 1:].all()):
        raise MeasureError("the drive holds more than one pulse")

    span = slice(left - 1, right + 2)
    charge = trapezoid(drive[span], time[span])
    if charge * peak <= 0:
        raise MeasureError("the current pulse has no net charge")
    centroid = trapezoid(time[span] * drive[span], time[span]) / charge
    return Pulse(float(time[left - 1]), float(time[right + 1]), float(centroid), float(charge))


def loop_kick(table, vdd=None, delay=1e-9, guard=5e-9, before=10e-9, mode="differential"):
    # the response of a two-pole loop to a charge kick at its output returns to its level
    # along one minus the step response of the closed loop, so the step fit applies with
    # the kick at the pulse's centroid
    time, vdop, vdon, ikp, ikn, phaz, phh = columns(table, KICK_COLUMNS)
    if mode == "differential":
        response, drive = vdop - vdon, ikp - ikn
    elif mode == "common":
        response, drive = (vdop + vdon) / 2, (ikp + ikn) / 2
    else:
        raise MeasureError(f"unknown loop mode {mode!r}")
    pulse = find_pulse(time, drive)

    threshold = level(phaz, vdd)
    falls = crossings(time, phaz, threshold)
    rises = crossings(time, phaz, threshold, edge="rising")
    falls = falls[falls < pulse.start]
    rises = rises[rises > falls[-1]] if falls.size else rises
    if falls.size == 0 or rises.size == 0 or rises[0] < pulse.end:
        raise MeasureError(f"the pulse at {pulse.start:.4e} s is not inside a hold phase that ends")
    if pulse.start - before < falls[-1]:
        raise MeasureError(f"the pulse comes {pulse.start - falls[-1]:.3e} s after the hold starts, "
                           f"{before:.1e} s needed")

    # the fit ends where phi_h falls and S2 opens, before the track's switches move dop and don
    hold_ends = crossings(time, phh, level(phh, vdd))
    hold_ends = hold_ends[(hold_ends > pulse.end) & (hold_ends <= rises[0])]
    if hold_ends.size == 0:
        raise MeasureError(f"phi_h does not fall between the pulse at {pulse.start:.4e} s and the end of the hold")
    start = pulse.end + delay
    stop = hold_ends[0] - guard
    if stop - start < 20 * delay:
        raise MeasureError(f"fit window of {stop - start:.3e} s is too short")
    baseline = window_mean(time, response, pulse.start - before, pulse.start)
    fit = fit_step_response(time, response, start, stop, pulse.centroid)
    kick = -fit.amplitude
    size = abs(kick)
    if not fit.converged:
        raise MeasureError(f"the kick response fit did not converge "
                           f"(last zeta {fit.zeta:.3g}, wn {fit.wn:.3e} rad/s)")
    if size == 0:
        raise MeasureError("no response to the kick")
    if fit.residual > 0.05 * size:
        raise MeasureError(f"fit residual is {100 * fit.residual / size:.1f}% of the kick in rms")
    if fit.unsettled < 0.05:
        raise MeasureError("the response settles before the fit starts")
    if kick * pulse.charge <= 0:
        raise MeasureError("the response moves against the charge of the kick")
    if abs(fit.offset + fit.amplitude - baseline) > 0.25 * size:
        raise MeasureError("the response does not return to its level before the kick")
    return pulse, fit, kick


# loop gain by double injection

def double_injection(voltage_gain, current_gain):
    # the voltage and current loop gains of one break, combined as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("the voltage and current loop gains cancel")
    return (voltage_gain * current_gain - 1) / denominator


def probe_loop_gain(table):
    # the voltage source sets v(s) - v(x) to 1, the unit current goes into the switch side s,
    # and ix flows through the probe from s into x
    frequency, vx_re, vx_im, vs_re, vs_im, ix_re, ix_im = columns(table, PROBE_COLUMNS)
    vx, vs, ix = vx_re + 1j * vx_im, vs_re + 1j * vs_im, ix_re + 1j * ix_im
    if np.any(vs == 0) or np.any(ix == 1):
        raise MeasureError("the probe record has a zero on its switch side")
    if frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive")
    return frequency, double_injection(-vx / vs, ix / (1 - ix))


@dataclass(frozen=True)
class Margin:
    degrees: float
    crossover: float
    low_gain: float


def loop_margin(frequency, gain):
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1")
    # a negative loop starts near 0 degrees, or near -90 above its dominant pole
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not -135 < phase[0] < 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, so the loop is positive")

    above = magnitude > 1
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size == 0:
        raise MeasureError("the loop gain stays above 1 up to the last frequency")
    margins = []
    for index in edges:
        low, high = np.log(frequency[index]), np.log(frequency[index + 1])
        start, end = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = start / (start - end)
        crossover = math.exp(low + share * (high - low))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), crossover))
    worst, crossover = min(margins)
    return Margin(float(worst), float(crossover), float(magnitude[0]))


# reset release against the clock

RESET_COLUMNS = ("time", "ck", "rstn", "t")


def release_trial(table, vdd=None):
    # one run: the offset of the clock edge after the release, and the delay from that
    # edge to the fall of t, or None where t stays high in the record
    time, clock, reset, toggle = columns(table, RESET_COLUMNS)
    threshold = level(clock, vdd)
    edges = crossings(time, clock, threshold, edge="rising")
    releases = crossings(time, reset, threshold, edge="rising")
    if edges.size != 1 or releases.size != 1:
        raise MeasureError(f"a run has {edges.size} clock edges and {releases.size} releases, "
                           "one each expected")
    if toggle[0] <= threshold:
        raise MeasureError("t is not high in reset")
    falls = crossings(time, toggle, threshold)
    if falls.size and falls[0] < edges[0]:
        raise MeasureError(f"t falls at {falls[0]:.4e} s, before the clock edge")
    delay = float(falls[0] - edges[0]) if falls.size else None
    return float(edges[0] - releases[0]), delay


@dataclass(frozen=True)
class ResetWindow:
    recovery: float
    removal: float
    delay: float


def reset_window(trials, slack=0.1):
    # recovery: the release must come this long before the edge for every later trial to
    # toggle within (1 + slack) of the nominal delay. removal: the release must come this
    # long after the edge for no trial to toggle on it
    trials = sorted(trials, key=lambda trial: trial[0])
    if len(trials) < 3:
        raise MeasureError(f"{len(trials)} release trials, 3 or more needed")
    offsets = np.array([offset for offset, _ in trials])
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two trials release at the same offset")
    nominal = trials[-1][1]
    if nominal is None:
        raise MeasureError("the earliest release does not toggle on the edge")
    if trials[0][1] is not None:
        raise MeasureError("the latest release still toggles on the edge")

    clean = np.array([delay is not None and delay <= (1 + slack) * nominal for _, delay in trials])
    missed = np.array([delay is None for _, delay in trials])
    first_clean = int(np.flatnonzero(~clean)[-1]) + 1
    last_missed = int(np.flatnonzero(~missed)[0]) - 1
    return ResetWindow(float(offsets[first_clean]), float(-offsets[last_missed]), float(nominal))


# noise

def rss(values):
    return math.sqrt(sum(value * value for value in values))


def dynamic_range_db(total, full_scale=FULL_SCALE_RMS):
    if total <= 0:
        raise MeasureError("total noise is zero")
    return 20 * math.log10(full_scale / total)


def psd_rms(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError("frequency and psd must be equal 1-d arrays of 2 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError("psd or frequency is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0 or np.any(psd < 0):
        raise MeasureError("frequency must increase from 0 or above and psd must be positive")
    return math.sqrt(trapezoid(psd, frequency))


def read_window_weight(frequency, window=READ_WINDOW):
    return np.sinc(np.asarray(frequency, dtype=float) * window) ** 2


def psd_rms_read(frequency, psd, window=READ_WINDOW):
    return psd_rms(frequency, np.asarray(psd, dtype=float) * read_window_weight(frequency, window))


# noise spectra of the noise bench

NOISE_PARTS = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain",
               "rgate", "rjund", "rjuns", "rsource", "rwell", "thermal", "1overf", "rs", "id")
NOISE_GROUPS = (("s4", ("xs4a.", "xs4b.")), ("amp", ("xamp.",)), ("copier", ("xcore.",)),
                ("bias", ("xbias.",)))


def read_spectra(path):
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "frequency":
        raise MeasureError(f"{path}: the first column is not frequency")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def device_spectra(spectra):
    # ngspice writes each device's total and then its parts, named by suffix
    devices = {}
    for name, values in spectra.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.rsplit("_", 1)[-1] in NOISE_PARTS and "_" in device:
            continue
        devices[device] = values
    if not devices:
        raise MeasureError("no device noise in the spectra")
    total = spectra.get("onoise_spectrum")
    if total is None:
        raise MeasureError("onoise_spectrum is missing")
    summed = np.sqrt(sum(values ** 2 for values in devices.values()))
    if not np.allclose(summed, total, rtol=0.02, atol=1e-30):
        raise MeasureError("the device spectra do not add up to onoise_spectrum")
    return devices


def gate_devices(netlist, cell, gate):
    # transistors drawn flat in a subcircuit, by the net on their gate, for an extracted
    # netlist whose devices have lost their schematic names
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    names, inside, found = [], False, False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith(("x", "m")) and len(words) > 5 and "mos" in words[5]:
            if words[2] == gate:
                names.append(words[0])
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return names


def noise_group(device, switch_keys=()):
    if any(key in device for key in switch_keys):
        return "s4"
    return next((name for name, keys in NOISE_GROUPS if any(key in device for key in keys)), "frontend")


def group_noise(frequency, devices, weight=None, switch_keys=()):
    # rms of each group, from the squared spectral densities; a group that no device name
    # matches is left out. weight is one array for every group, or a function of the group
    power = {}
    for device, density in devices.items():
        group = noise_group(device, switch_keys)
        share = weight(group) if callable(weight) else weight
        psd = density ** 2 if share is None else density ** 2 * share
        power[group] = power.get(group, 0.0) + psd_rms(frequency, psd) ** 2
    order = [name for name, _ in NOISE_GROUPS] + ["frontend"]
    return {name: math.sqrt(power[name]) for name in order if name in power}


def cds_weight(frequency, delay=SAMPLE_TO_READ):
    # noise slower than the time from the sampling instant to the read is held by the copier
    # and the auto-zero and cancels, so below 1/(2 delay) the frozen and the read term each
    # take half of the correlated double sampling weight 4 sin^2(pi f delay)
    frequency = np.asarray(frequency, dtype=float)
    return np.where(frequency < 0.5 / delay, 2 * np.sin(np.pi * frequency * delay) ** 2, 1.0)


# groups that are the same devices in track and in hold, so that their slow noise cancels
# between the sampling instant and the read. the front end and s4 have no counterpart in hold
CDS_GROUPS = ("amp", "copier", "bias")


def noise_terms(track, hold, gm_loop, switch_keys=()):
    if not (math.isfinite(gm_loop) and gm_loop > 0):
        raise MeasureError(f"loop transconductance {gm_loop} is not positive")

    def weight(frequency, extra=1.0):
        cds = cds_weight(frequency)
        return lambda group: (cds if group in CDS_GROUPS else 1.0) * extra

    frozen = group_noise(track["frequency"], device_spectra(track), weight(track["frequency"]), switch_keys)
    read = group_noise(hold["frequency"], device_spectra(hold),
                       weight(hold["frequency"], read_window_weight(hold["frequency"])), switch_keys)
    terms = {f"{name}_frozen": value * gm_loop for name, value in frozen.items()}
    terms.update({f"{name}_read": value for name, value in read.items() if name != "s4"})
    return terms
