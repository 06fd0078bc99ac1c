import contextlib
import functools
import io
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import post  # noqa: E402
import records  # noqa: E402
from records import NS, UA  # noqa: E402


# post.py runner

def run(bench, path=None, env=None, cli=False):
    argv = [str(POST), bench] + ([] if path is None else [str(path)])
    saved = dict(os.environ)
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        del os.environ[key]
    os.environ.update(env or {})
    try:
        if cli:
            done = subprocess.run([sys.executable] + argv, capture_output=True, text=True,
                                  cwd=ROOT, timeout=60)
            code, stdout, stderr = done.returncode, done.stdout, done.stderr
        else:
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                code = post.main(argv)
            stdout, stderr = out.getvalue(), err.getvalue()
    finally:
        os.environ.clear()
        os.environ.update(saved)

    result = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name.strip()] = float(value)
    return code, stdout, stderr, result


def figures(bench, path, env=None, cli=False):
    code, _, stderr, result = run(bench, path, env, cli)
    assert code == 0, stderr
    return result


def fails(bench, path, env=None, cli=False):
    code, stdout, stderr, result = run(bench, path, env, cli)
    assert code != 0
    assert " = " not in stdout and not result
    assert stderr.strip()
    return stderr


def write(tmp_path, table, name="bench.dat", drop=None):
    names = [column for column in table if column != drop]
    return records.write_table(tmp_path / name, table, names)


def corrupt(path, token, line=40, field=2):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[field] = token
    lines[line] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


# bench records

def pairs(levels):
    return [level for level in levels for _ in range(2)]


FUNCTION_LEVELS = [(65, -25), (-100, 100), (180, -180), (0, 0), (20, 20), (-20, -20)]


def function_record(errors_p=None, errors_n=None, passes_common_mode=False, levels=FUNCTION_LEVELS):
    errors_p = [0.0] * len(levels) if errors_p is None else errors_p
    errors_n = [0.0] * len(levels) if errors_n is None else errors_n
    ideal_p, ideal_n, held_p, held_n = [], [], [], []
    for index, (p, n) in enumerate(levels):
        for repeat in range(2):
            half = (p - n) / 2
            if passes_common_mode:
                out_p, out_n = p, n
            else:
                out_p, out_n = half, -half
            if repeat == 0:
                # the first sample of a level is not settled, so give it a large error
                out_p, out_n = out_p + 9, out_n - 9
            else:
                out_p, out_n = out_p + errors_p[index], out_n + errors_n[index]
            ideal_p.append(p * UA)
            ideal_n.append(n * UA)
            held_p.append(out_p * UA)
            held_n.append(out_n * UA)
    return records.clocked(ideal_p, ideal_n, held_p, held_n)


PATTERN = [0.0, 0.03, 0.11, -0.01, 0.02, 0.05, -0.03, 0.04, 0.0,
           0.01, -0.02, 0.06, 0.03, -0.04, -0.07, 0.02, 0.01]


def pedestal_record(pattern=PATTERN, offset=1.3, input_common=20.0, output_common=7.0, garbage=5.0,
                    short=None):
    # short gives one level a single period, whose only sample is not settled
    ideal_p, ideal_n, held_p, held_n = [], [], [], []
    for index, (diff, error) in enumerate(zip(np.linspace(-180, 180, len(pattern)), pattern)):
        for repeat in range(1 if index == short else 2):
            held = diff + (garbage if repeat == 0 else offset + error)
            ideal_p.append((input_common + diff / 2) * UA)
            ideal_n.append((input_common - diff / 2) * UA)
            held_p.append((output_common + held / 2) * UA)
            held_n.append((output_common - held / 2) * UA)
    return records.clocked(ideal_p, ideal_n, held_p, held_n)


def step_record(sign=1.0, samples=8, change=records.CHANGE):
    diffs = [-190, -190, -180, -180, 180, 180, 180, 180][:samples]
    helds = [-189.99, -190.01, -179.98, -180.01, 180.31, 180.06, 180.02, 180.015][:samples]
    ideal_p = [sign * (5 + d / 2) * UA for d in diffs]
    ideal_n = [sign * (5 - d / 2) * UA for d in diffs]
    held_p = [(3 + sign * h / 2) * UA for h in helds]
    held_n = [(3 - sign * h / 2) * UA for h in helds]
    return records.clocked(ideal_p, ideal_n, held_p, held_n, change=change)


def sine(count, amplitude, harmonics=(), offset=0.0, phase=0.4):
    k = np.arange(count)
    angle = 2 * np.pi * 7 * k / 64 + phase
    value = amplitude * np.sin(angle) + offset
    for order, size in harmonics:
        value = value + size * np.sin(order * angle + 0.3 * order)
    return value


def thd_record(amplitude=160.0, harmonics=(), count=70, garbage=6):
    held = sine(count, amplitude, harmonics, offset=0.7)
    held[:garbage] = np.linspace(300, -300, garbage)
    ideal = sine(count, amplitude)
    return records.clocked(ideal / 2 * UA, -ideal / 2 * UA, (2 + held / 2) * UA, (2 - held / 2) * UA)


@functools.lru_cache(maxsize=None)
def cached(kind):
    return {
        "function": lambda: function_record(),
        "pedestal": lambda: pedestal_record(),
        "step": lambda: step_record(),
        "thd": lambda: thd_record(harmonics=((2, 0.08), (3, 0.05))),
        "loop_sample": lambda: records.loop(0.6),
    }[kind]()


# data file reader

NGSPICE_HEAD = (
    " time              iop               ion               iip               iin"
    "               phaz              phh              \n"
    " 0.0000000000e+00 -1.3703361362e-13  2.0000000000e-06  6.5000000000e-05"
    " -2.5000000000e-05  3.3000000000e+00  0.0000000000e+00 \n"
    " 1.0000000000e-11 -1.3703361362e-13  2.0000000000e-06  6.5000000000e-05"
    " -2.5000000000e-05  3.2670000000e+00  0.0000000000e+00 \n"
)


def test_reader_takes_ngspice_layout(tmp_path):
    path = tmp_path / "head.dat"
    path.write_text(NGSPICE_HEAD)
    table = measure.read_table(path)
    assert list(table) == ["time", "iop", "ion", "iip", "iin", "phaz", "phh"]
    assert table["time"][1] == 1e-11
    assert table["iin"][0] == -25e-6
    assert table["phaz"][1] == pytest.approx(3.267)


@pytest.mark.parametrize("text", [
    "",
    " iop time\n 1 2\n 3 4\n",
    " time iop\n 0 1\n 1e-9 2 3\n",
    " time iop\n 0 1\n 1e-9 abc\n",
    " time iop\n 0 1\n 1e-9 nan\n",
    " time iop\n 0 1\n 1e-9 inf\n",
    " time iop\n 1e-9 1\n 0 2\n",
    " time iop\n 0 1\n",
    " time iop iop\n 0 1 1\n 1e-9 1 1\n",
])
def test_reader_rejects(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_missing_column_is_named():
    with pytest.raises(measure.MeasureError, match="phh"):
        measure.columns({"time": np.zeros(2), "phaz": np.zeros(2)}, ("time", "phaz", "phh"))


# waveform primitives

def test_crossings_pick_the_edge():
    time = np.array([0, 1, 1.5, 4, 6, 6.2, 9, 10.0])
    phase = np.array([0, 0, 3, 3, 0, 0, 3, 3.0])
    assert measure.crossings(time, phase, 1.5, "falling") == pytest.approx([5.0])
    assert measure.crossings(time, phase, 1.5, "rising") == pytest.approx([1.25, 7.6])


def test_level_from_supply_or_maximum():
    phase = np.array([0.0, 3.0, 2.9])
    assert measure.level(phase) == 1.5
    assert measure.level(phase, 3.6) == 1.8


def test_window_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0])
    ramp = 2.0 * time
    assert measure.window_mean(time, ramp, 0.5, 3.5) == pytest.approx(4.0, abs=1e-12)
    assert measure.window_mean(time, ramp, 1.0, 4.0) == pytest.approx(5.0, abs=1e-12)
    assert np.mean(ramp[1:]) != pytest.approx(5.0, abs=0.1)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, ramp, 3.5, 4.5)


# held error and function

def test_held_error_ignores_blocked_common_mode():
    held = measure.samples(function_record(levels=[(65, -25), (-100, 100)]))
    assert len(held) == 4
    assert held.ideal_p[1] == pytest.approx(65 * UA)
    assert held.held_p[1] == pytest.approx(45 * UA, abs=1e-11)
    assert held.held_n[1] == pytest.approx(-45 * UA, abs=1e-11)
    assert np.abs(measure.held_error(held)[measure.settled(held)]).max() < 1e-11


def test_function_blocked_common_mode_is_exact(tmp_path):
    result = figures("function", write(tmp_path, cached("function")))
    assert result == {"error_ua": pytest.approx(0.0, abs=1e-4)}


def test_function_passed_common_mode_counts(tmp_path):
    result = figures("function", write(tmp_path, function_record(passes_common_mode=True)))
    assert result["error_ua"] == pytest.approx(20.0, abs=1e-4)


WORST_P = [0.1, -1.5, 0.3, 0.2, 0.0, 0.4]
WORST_N = [0.2, 0.5, -0.9, 0.1, 0.3, 1.1]


@pytest.mark.parametrize("errors_p, errors_n", [
    (WORST_P, WORST_N),
    (WORST_N, WORST_P),
    (WORST_P[::-1], WORST_N[::-1]),
    (WORST_N[::-1], WORST_P[::-1]),
])
def test_function_takes_the_worst(tmp_path, errors_p, errors_n):
    result = figures("function", write(tmp_path, function_record(errors_p, errors_n)))
    assert result["error_ua"] == pytest.approx(1.5, abs=1e-4)


def test_function_needs_five_settled(tmp_path):
    fails("function", write(tmp_path, function_record(levels=FUNCTION_LEVELS[:4])))


# pedestal

@pytest.mark.parametrize("pattern", [PATTERN, PATTERN[::-1]])
def test_pedestal_spread_and_offset(tmp_path, pattern):
    result = figures("pedestal", write(tmp_path, pedestal_record(pattern)))
    assert result["spread_ua"] == pytest.approx(0.18, abs=1e-4)
    assert result["offset_ua"] == pytest.approx(1.3 + np.mean(PATTERN), abs=1e-4)


def test_pedestal_blocked_common_mode_is_zero(tmp_path):
    record = pedestal_record([0.0] * 17, offset=0.0, output_common=0.0)
    held = measure.samples(record)
    assert held.ideal_p[1] - held.ideal_n[1] == pytest.approx(-180 * UA)
    assert held.ideal_p[1] + held.ideal_n[1] == pytest.approx(40 * UA)
    result = figures("pedestal", write(tmp_path, record))
    assert result["spread_ua"] == pytest.approx(0.0, abs=1e-4)
    assert result["offset_ua"] == pytest.approx(0.0, abs=1e-4)


def test_pedestal_needs_seventeen_settled(tmp_path):
    fails("pedestal", write(tmp_path, pedestal_record(PATTERN[:16])))


# every level keeps its settled sample

def test_pedestal_level_without_a_settled_sample(tmp_path):
    # 17 settled samples remain, so only the level check can see the lost one
    record = pedestal_record(PATTERN + [0.02], short=8)
    held = measure.samples(record)
    assert measure.settled(held).sum() == 17
    assert len(held.levels) == 18
    message = fails("pedestal", write(tmp_path, record))
    lost = np.linspace(-180, 180, 18)[8]
    assert f"{lost:+.3f} uA differential" in message and "no settled sample" in message


def test_function_level_without_a_settled_sample(tmp_path):
    levels = FUNCTION_LEVELS + [(40, -40)]
    ideal_p, ideal_n, held_p, held_n = [], [], [], []
    for index, (p, n) in enumerate(levels):
        for _ in range(1 if index == 2 else 2):
            ideal_p.append(p * UA)
            ideal_n.append(n * UA)
            held_p.append((p - n) / 2 * UA)
            held_n.append(-(p - n) / 2 * UA)
    message = fails("function", write(tmp_path, records.clocked(ideal_p, ideal_n, held_p, held_n)))
    assert "+360.000 uA differential" in message


def test_pedestal_first_level_lost_behind_the_release(tmp_path):
    # the holds one period late: the first level sees only the first sample, never valid
    pattern = PATTERN + [0.02]
    diffs = list(np.linspace(-180, 180, len(pattern)))
    helds = [d + 1.3 + e for d, e in zip(diffs, pattern)]
    record = records.clocked([(20 + d / 2) * UA for d in diffs], [(20 - d / 2) * UA for d in diffs],
                             [(7 + h / 2) * UA for h in helds], [(7 - h / 2) * UA for h in helds],
                             change=ONE_PERIOD_CHANGE)
    held = measure.samples(record)
    assert measure.settled(held).sum() == 17
    assert "-180.000 uA differential" in fails("pedestal", write(tmp_path, record))


def test_levels_of_the_input():
    held = measure.samples(pedestal_record())
    assert len(held.levels) == 17
    assert [level.ideal_p - level.ideal_n for level in held.levels] == pytest.approx(
        list(np.linspace(-180, 180, 17) * UA))
    first, second = held.levels[:2]
    assert first.start == 0.0
    assert second.start == pytest.approx(records.START + 2 * records.PERIOD + records.CHANGE
                                         + records.EDGE / 2, abs=0.01 * NS)


# the read window ends where S2 starts to open

def collapsing(record, vdd=records.VDD):
    # the held current falls to zero as S2 opens, between 90% and 50% of phi_h on its fall
    table = dict(record)
    falling = np.concatenate(([False], np.diff(table["phh"]) < 0))
    share = np.clip((table["phh"] - 0.5 * vdd) / (0.4 * vdd), 0.0, 1.0)
    share = np.where(falling, share, 1.0)
    for name in ("iop", "ion"):
        table[name] = table[name] * share
    return table


@pytest.mark.parametrize("held_p, held_n", [(90 * UA, -90 * UA), (-40 * UA, 70 * UA)])
def test_read_window_ends_before_s2_opens(held_p, held_n):
    record = records.clocked([held_p] * 3, [held_n] * 3, [held_p] * 3, [held_n] * 3,
                             spacing=0.02 * NS)
    held = measure.samples(collapsing(record))
    # the grid puts the start of the collapse between two points, hence 2 na
    assert held.held_p == pytest.approx([held_p] * 3, abs=2e-9)
    assert held.held_n == pytest.approx([held_n] * 3, abs=2e-9)

    # a window that ran on to the middle of the edge would lose 0.2 ns of the 100 ns
    table = collapsing(record)
    end = measure.crossings(table["time"], table["phh"], 0.5 * records.VDD)[0]
    late = measure.window_mean(table["time"], table["iop"], end - measure.READ_WINDOW, end)
    assert late == pytest.approx(held_p * (1 - 0.2 * NS / measure.READ_WINDOW), rel=0.05 * 0.002)


# settled samples: the input unchanged for 200 ns before the sampling instant

ONE_PERIOD_CHANGE = -200 * NS


def one_period_pedestal(pattern=PATTERN, offset=1.3, garbage=5.0):
    # one sample a level, each change 50 ns into the hold before it, behind a first hold
    # after the release that is never valid
    diffs = list(np.linspace(-180, 180, len(pattern)))
    helds = [diffs[0] + garbage] + [d + offset + e for d, e in zip(diffs, pattern)]
    diffs = [diffs[0]] + diffs
    ideal_p = [(20 + d / 2) * UA for d in diffs]
    ideal_n = [(20 - d / 2) * UA for d in diffs]
    held_p = [(7 + h / 2) * UA for h in helds]
    held_n = [(7 - h / 2) * UA for h in helds]
    return records.clocked(ideal_p, ideal_n, held_p, held_n, change=ONE_PERIOD_CHANGE)


def changing_levels(change, count=6, side="both"):
    diffs = [10.0 * (k + 1) * (-1) ** k for k in range(count)]
    ideal_p = [(d / 2 if side != "n" else 5.0) * UA for d in diffs]
    ideal_n = [(-d / 2 if side != "p" else -5.0) * UA for d in diffs]
    return records.clocked(ideal_p, ideal_n, ideal_p, ideal_n, change=change)


@pytest.mark.parametrize("pattern", [PATTERN, PATTERN[::-1]])
def test_pedestal_one_period_a_level(tmp_path, pattern):
    held = measure.samples(one_period_pedestal(pattern))
    assert list(measure.settled(held)) == [False] + [True] * 17
    result = figures("pedestal", write(tmp_path, one_period_pedestal(pattern)))
    assert result["spread_ua"] == pytest.approx(0.18, abs=1e-4)
    assert result["offset_ua"] == pytest.approx(1.3 + np.mean(PATTERN), abs=1e-4)


@pytest.mark.parametrize("quiet, expected", [(195 * NS, False), (205 * NS, True)])
def test_settled_needs_200_ns_of_quiet_input(quiet, expected):
    # the ramp of the change ends half an edge after its centre
    change = records.TRACK - quiet - records.EDGE / 2
    held = measure.samples(changing_levels(change))
    assert held.quiet[1:] == pytest.approx(quiet, abs=0.01 * NS)
    assert list(measure.settled(held)) == [False] + [expected] * (len(held) - 1)


@pytest.mark.parametrize("side", ["p", "n"])
def test_settled_watches_both_inputs(side):
    held = measure.samples(changing_levels(records.CHANGE, side=side))
    assert held.quiet[1:] == pytest.approx(records.TRACK - records.CHANGE - records.EDGE / 2,
                                           abs=0.01 * NS)
    assert not measure.settled(held).any()


def test_first_sample_is_never_settled():
    record = records.clocked([30 * UA] * 4, [-30 * UA] * 4, [30 * UA] * 4, [-30 * UA] * 4)
    held = measure.samples(record)
    assert held.quiet[0] > 200 * NS
    assert list(measure.settled(held)) == [False, True, True, True]


def test_pedestal_one_period_needs_seventeen_levels(tmp_path):
    fails("pedestal", write(tmp_path, one_period_pedestal(PATTERN[:16])))


# step

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_error_against_third_sample(tmp_path, sign):
    result = figures("step", write(tmp_path, step_record(sign)))
    assert result["error_ua"] == pytest.approx(0.29, abs=1e-4)
    assert result["settled_ua"] == pytest.approx(sign * 180.02, abs=1e-4)


def test_step_start_is_the_ramp_start():
    table = step_record()
    time, iip, iin = measure.columns(table, ("time", "iip", "iin"))
    edge = measure.find_step(time, iip - iin)
    change = records.START + 4 * records.PERIOD + records.CHANGE
    assert edge.start == pytest.approx(change - records.EDGE / 2, abs=1e-12)
    assert edge.middle == pytest.approx(change, abs=1e-12)
    assert edge.after - edge.before == pytest.approx(360 * UA)

    # picosecond steps inside the ramp and solver noise on the flat parts
    table = records.loop(0.6)
    time = table["time"]
    noise = 1e-15 * np.random.default_rng(5).standard_normal(time.size)
    edge = measure.find_step(time, table["iip"] - table["iin"] + noise)
    assert edge.middle == pytest.approx(records.START + records.PERIOD + 20 * NS, abs=1e-12)
    assert edge.after - edge.before == pytest.approx(2 * UA, abs=1e-14)


def test_step_sample_within_200_ns(tmp_path):
    # the step 50 ns into a hold, so its first sample follows 450 ns later
    table = step_record(change=ONE_PERIOD_CHANGE)
    held = measure.samples(table)
    time, iip, iin = measure.columns(table, ("time", "iip", "iin"))
    start = measure.find_step(time, iip - iin).start
    assert held.instants[held.instants > start][0] - start == pytest.approx(450.5 * NS, abs=0.01 * NS)
    assert "450.5 ns" in fails("step", write(tmp_path, table))


def test_step_sample_at_the_limit(tmp_path):
    change = records.TRACK - 200 * NS + records.EDGE / 2
    assert "error_ua" in figures("step", write(tmp_path, step_record(change=change)))
    change = records.TRACK - 201 * NS + records.EDGE / 2
    assert "201.0 ns" in fails("step", write(tmp_path, step_record(change=change)))


def test_step_needs_the_third_sample(tmp_path):
    fails("step", write(tmp_path, step_record(samples=6)))


# thd

def test_thd_known_harmonics(tmp_path):
    result = figures("thd", write(tmp_path, cached("thd")), cli=True)
    expected = 10 * math.log10((0.08 ** 2 + 0.05 ** 2) / 160.0 ** 2)
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.1)
    assert result["fund_ua"] == pytest.approx(160.0, rel=1e-6)


def test_thd_pure_sine(tmp_path):
    result = figures("thd", write(tmp_path, thd_record()))
    assert result["thd_dbc"] < -100
    assert result["fund_ua"] == pytest.approx(160.0, rel=1e-6)


def test_thd_folds_high_harmonics():
    record = sine(64, 100.0, ((5, 0.1), (9, 0.2)))
    assert [measure.harmonic_bin(h, 7, 64) for h in range(2, 10)] == [14, 21, 28, 29, 22, 15, 8, 1]
    thd_dbc, amplitude = measure.thd(record)
    assert thd_dbc == pytest.approx(10 * math.log10(0.05 / 1e4), abs=0.01)
    assert amplitude == pytest.approx(100.0)


def test_thd_needs_64_samples(tmp_path):
    fails("thd", write(tmp_path, thd_record(count=63, garbage=0)))


def test_thd_fails_on_a_weak_fundamental(tmp_path):
    fails("thd", write(tmp_path, thd_record(amplitude=20.0, harmonics=((3, 60.0),))))


# loop_sample

@pytest.mark.parametrize("zeta", [0.3, 0.999999, 1.0, 1.000001, 1.2, 20.0])
def test_step_response_shape(zeta):
    wn = 2 * np.pi * 20e6
    tau = np.linspace(0, 300 * NS, 301)
    expected = records.second_order(tau, zeta if zeta != 1.0 else 0.9999999, wn)
    assert measure.step_response(tau, zeta, wn) == pytest.approx(expected, abs=1e-6)


def crossover_margin(zeta, wn=1.0):
    low, high = 1e-6 * wn, 1e3 * wn
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = abs(wn ** 2 / (1j * middle * (1j * middle + 2 * zeta * wn)))
        low, high = (middle, high) if gain > 1 else (low, middle)
    s = 1j * low
    return 180 + math.degrees(np.angle(wn ** 2 / (s * (s + 2 * zeta * wn))))


@pytest.mark.parametrize("zeta", [0.1, 0.3, 0.6, 1.0, 1.2, 3.0])
def test_phase_margin_formula(zeta):
    assert measure.phase_margin(zeta) == pytest.approx(crossover_margin(zeta), abs=1e-6)


def crossover(zeta, wn=1.0):
    return wn * math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)


@pytest.mark.parametrize("zeta, step", [(0.3, 2 * UA), (0.6, 2 * UA), (0.6, -2 * UA), (1.2, 2 * UA)])
def test_loop_margin(tmp_path, zeta, step):
    # the record's loop is wn^2/(s (s + 2 zeta wn)), whose margin and crossover are known
    record = cached("loop_sample") if (zeta, step) == (0.6, 2 * UA) else records.loop(zeta, step=step)
    result = figures("loop_sample", write(tmp_path, record), cli=record is cached("loop_sample"))
    assert result["pm_deg"] == pytest.approx(crossover_margin(zeta), abs=0.5)
    wn = 2 * np.pi * 20e6
    assert result["crossover_mhz"] == pytest.approx(crossover(zeta, wn) / (2 * np.pi * 1e6), rel=0.02)


def test_loop_margin_of_a_slower_loop(tmp_path):
    wn = 2 * np.pi * 8e6
    result = figures("loop_sample", write(tmp_path, records.loop(0.8, wn=wn)))
    assert result["pm_deg"] == pytest.approx(crossover_margin(0.8), abs=0.5)
    assert result["crossover_mhz"] == pytest.approx(crossover(0.8, wn) / (2 * np.pi * 1e6), rel=0.02)


def test_loop_gates_swapped(tmp_path):
    table = dict(records.loop(0.6))
    table["d3r"], table["d3f"] = table["d3f"], table["d3r"]
    assert "wrong sign" in fails("loop_sample", write(tmp_path, table))


def test_loop_must_settle_in_track(tmp_path):
    assert "not settled" in fails("loop_sample", write(tmp_path, records.loop(0.9, wn=2 * np.pi * 2e6)))


def common_mode_record(zeta, **options):
    # the differential record turned into a common-mode one: the sum of the pins carries
    # the response and the sum of the inputs carries the step
    table = records.loop(zeta, **options)
    common = dict(table)
    common["vinn"] = 2.4 - table["vinn"]
    common["iin"] = -table["iin"]
    return common


@pytest.mark.parametrize("zeta", [0.3, 1.2])
def test_common_mode_loop_margin(tmp_path, zeta):
    result = figures("loop_copier_cm", write(tmp_path, common_mode_record(zeta)))
    assert result["pm_deg"] == pytest.approx(measure.phase_margin(zeta), abs=2.0)
    assert result["zeta"] == pytest.approx(zeta, rel=0.03)
    assert result["overshoot_pct"] == pytest.approx(100 * measure.overshoot(zeta), abs=1.0)


def test_common_mode_loop_ignores_a_differential_step(tmp_path):
    # a differential record has no common-mode step to find
    fails("loop_copier_cm", write(tmp_path, records.loop(0.6)))


def test_loop_fit_rejects_a_poor_fit(tmp_path):
    assert "residual" in fails("loop_copier_cm", write(tmp_path, common_mode_record(0.6, ripple=0.1)))


def test_loop_step_must_be_in_track(tmp_path):
    step_at = records.START + records.PERIOD + records.TRACK + 40 * NS
    assert "inside a track" in fails("loop_sample", write(tmp_path, records.loop(0.6, step_at=step_at)))
    assert "inside a track" in fails("loop_copier_cm",
                                     write(tmp_path, common_mode_record(0.6, step_at=step_at)))


def test_loop_crossover_beyond_the_record(tmp_path):
    assert "last frequency" in fails("loop_sample", write(tmp_path, records.loop(0.6, wn=2e10)))


def test_loop_fit_response_must_be_visible(tmp_path):
    message = fails("loop_copier_cm", write(tmp_path, common_mode_record(0.6, wn=2e10)))
    assert "settles" in message or "did not converge" in message


def test_loop_needs_the_whole_track(tmp_path):
    table = records.loop(0.6)
    keep = table["time"] < records.START + records.PERIOD + 150 * NS
    fails("loop_sample", write(tmp_path, {name: values[keep] for name, values in table.items()}))


# noise

NOISE = "s4_frozen 3.0\ncopier_frozen 4.0\namp_frozen 1.0\ncopier_read 2.0\namp_read 2.0\n"


def test_noise_figures(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(NOISE)
    code, _, stderr, result = run("noise", path, cli=True)
    assert code == 0, stderr
    assert "estimate" in stderr and ".noise" in stderr
    total = math.sqrt(34.0)
    assert result == {
        "s4_frozen_na": 3.0, "copier_frozen_na": 4.0, "amp_frozen_na": 1.0,
        "copier_read_na": 2.0, "amp_read_na": 2.0,
        "total_na": pytest.approx(total, rel=1e-6),
        "dr_db": pytest.approx(20 * math.log10(141421.356 / total), abs=1e-4),
    }


@pytest.mark.parametrize("text", [
    "",
    "s4_frozen 3.0\ncopier_frozen\n",
    "s4_frozen 3.0\ncopier_frozen abc\n",
    "s4_frozen 3.0\ncopier_frozen nan\n",
    "s4_frozen 3.0\ncopier_frozen -1\n",
    "s4_frozen 3.0\ns4_frozen 1.0\n",
    "s4_frozen = 3.0\n",
    "s4_frozen 0\n",
])
def test_noise_rejects(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    fails("noise", path)


def test_psd_rms():
    frequency = np.linspace(0, 1e9, 1001)
    assert measure.psd_rms(frequency, np.full_like(frequency, 1e-24)) == pytest.approx(math.sqrt(1e-15))

    corner = 1e6
    frequency = np.concatenate(([0.0], np.geomspace(1.0, 1e12, 40000)))
    lorentz = 1e-24 / (1 + (frequency / corner) ** 2)
    expected = math.sqrt(1e-24 * corner * math.atan(1e12 / corner))
    assert measure.psd_rms(frequency, lorentz) == pytest.approx(expected, rel=1e-5)

    with pytest.raises(measure.MeasureError):
        measure.psd_rms(frequency[::-1], lorentz[::-1])


def test_psd_rms_read_window():
    window = 100 * NS
    assert measure.read_window_weight([0.0, 5e6, 1e7]) == pytest.approx([1.0, 4 / math.pi ** 2, 0.0], abs=1e-15)
    frequency = np.linspace(0, 2000 / window, 400001)
    white = np.full_like(frequency, 1e-24)
    assert measure.psd_rms_read(frequency, white) == pytest.approx(math.sqrt(1e-24 / (2 * window)), rel=1e-3)


# post.py inputs

WAVEFORM_BENCHES = ["function", "pedestal", "step", "thd", "loop_sample"]


def test_post_reads_the_run_folder(tmp_path):
    write(tmp_path, cached("function"), name="function.dat")
    result = figures("function", None, env={"SIGNOFF_DIR": str(tmp_path)}, cli=True)
    assert result["error_ua"] == pytest.approx(0.0, abs=1e-4)
    fails("pedestal", None, env={"SIGNOFF_DIR": str(tmp_path)}, cli=True)
    fails("function", None, cli=True)


def test_post_supply_sets_the_level(tmp_path):
    path = write(tmp_path, cached("function"))
    assert figures("function", path, env={"SIGNOFF_VDD": "3.3"})["error_ua"] == pytest.approx(0.0, abs=1e-4)
    fails("function", path, env={"SIGNOFF_VDD": "10"})
    fails("function", path, env={"SIGNOFF_VDD": "high"})


def test_post_rejects_an_unknown_bench(tmp_path):
    code, _, _, result = run("power", tmp_path / "power.dat", cli=True)
    assert code == 2 and not result


@pytest.mark.parametrize("bench", WAVEFORM_BENCHES + ["noise"])
def test_post_missing_file(tmp_path, bench):
    fails(bench, tmp_path / f"{bench}.dat", cli=True)


@pytest.mark.parametrize("bench, column", [
    ("function", "ion"), ("function", "phh"), ("pedestal", "iin"), ("step", "iip"),
    ("thd", "phaz"), ("thd", "iop"), ("loop_sample", "d3f"), ("loop_sample", "phaz"),
])
def test_post_missing_column(tmp_path, bench, column):
    assert "missing column" in fails(bench, write(tmp_path, cached(bench), drop=column))


@pytest.mark.parametrize("bench", WAVEFORM_BENCHES)
@pytest.mark.parametrize("token", ["1.0e-6x", "NaN"])
def test_post_garbled_number(tmp_path, bench, token):
    fails(bench, corrupt(write(tmp_path, cached(bench)), token), cli=token == "NaN")


def test_post_needs_rows(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(NGSPICE_HEAD)
    for bench in ("function", "step"):
        fails(bench, path)
