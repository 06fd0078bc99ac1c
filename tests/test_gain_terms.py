import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import gain_terms  # noqa: E402
import measure  # noqa: E402
import records  # noqa: E402

UA = 1e-6
NS = 1e-9
VDD = 3.0
PERIOD = 500 * NS
STEP = 0.01 * NS


def ramp(time, center, rising):
    value = np.clip((time - center) / NS + 0.5, 0.0, 1.0)
    return value if rising else 1.0 - value


def pieces(time, starts, values):
    # piecewise constant, each value from its start on
    result = np.full_like(time, values[0])
    for start, value in zip(starts, values):
        result[time >= start] = value
    return result


def clocked(levels, front_end=0.03 * UA, p_side=0.004 * UA, n_side=0.002 * UA, dv=5e-6,
            settle=0.001 * UA):
    # three kinds of interval per period: track, the sampling sequence and hold, each
    # with its own constant values; a level's terms scale with the sign of its input
    count = len(levels)
    time = np.arange(0.0, count * PERIOD + 30 * NS, STEP)
    phaz_rises = 10 * NS + PERIOD * np.arange(count)
    phaz_falls = phaz_rises + 250 * NS
    phh_rises = phaz_falls + 12 * NS
    phh_falls = phaz_rises + PERIOD - 2 * NS
    changes = phaz_rises + 30 * NS

    phaz = np.zeros_like(time)
    phh = np.zeros_like(time)
    for k in range(count):
        phaz += VDD * (ramp(time, phaz_rises[k], True) - ramp(time, phaz_falls[k], True))
        phh += VDD * (ramp(time, phh_rises[k], True) - ramp(time, phh_falls[k], True))

    swing = 0.23 / (200 * UA)
    gm = None
    columns = {name: [] for name in ("iip", "iin", "vinp", "vinn", "xf", "xr", "va", "vb", "vcs",
                                     "pg", "is3a", "is3b", "ip2f", "ip2r", "in2f", "in2r", "iop",
                                     "ion")}
    starts = []
    for k, level in enumerate(levels):
        sign = np.sign(level)
        ideal = level * UA
        s3 = ideal + sign * front_end
        v_track = swing * ideal
        if gm is None:
            # loop transconductance of the record, from n2 against va - vb
            gm = (2 * 200 * UA + 2 * front_end) / (2 * swing * 200 * UA)
        n_track = s3
        n_read = n_track + sign * n_side + gm * sign * dv
        p_read = sign * p_side
        meter = (n_read - p_read) + sign * settle

        track = dict(iip=ideal / 2, iin=-ideal / 2, xf=1.2 + v_track / 2, xr=1.2 - v_track / 2,
                     va=1.25 + v_track / 2, vb=1.25 - v_track / 2, vcs=2.18 + 0.01 * sign,
                     pg=1.98,
                     s3a=s3 / 2, s3b=-s3 / 2, ip2f=150 * UA, ip2r=150 * UA,
                     in2f=150 * UA + n_track / 2, in2r=150 * UA - n_track / 2,
                     iop=0.0, ion=0.0)
        sequence = dict(track, xf=0.4 if sign > 0 else 2.1, xr=2.1 if sign > 0 else 0.4,
                        va=track["va"] + 0.05, vb=track["vb"] - 0.05, pg=2.3)
        hold = dict(track, xf=1.2 - sign * 0.02, xr=1.2 + sign * 0.02,
                    va=track["va"] + sign * dv / 2, vb=track["vb"] - sign * dv / 2,
                    ip2f=151 * UA + p_read / 2, ip2r=151 * UA - p_read / 2,
                    in2f=150 * UA + n_read / 2, in2r=150 * UA - n_read / 2,
                    iop=meter / 2, ion=-meter / 2)
        for part, start in ((track, phaz_rises[k] - (10 * NS if k == 0 else 0)),
                            (sequence, phaz_falls[k]), (hold, phh_rises[k])):
            starts.append(start)
            for name in columns:
                if name in ("vinp", "vinn"):
                    continue
                key = {"is3a": "s3a", "is3b": "s3b"}.get(name, name)
                columns[name].append(part[key])

    table = {"time": time}
    for name, values in columns.items():
        if name in ("vinp", "vinn", "is3a", "is3b"):
            continue
        table[name] = pieces(time, starts, values)
    # the input changes early in track, the rest of the track state follows it at once
    for name in ("iip", "iin"):
        level = pieces(time, [phaz_rises[k] - (10 * NS if k == 0 else 0) for k in range(count)],
                       [value / 2 * UA * (1 if name == "iip" else -1) for value in levels])
        table[name] = level
    s3a = pieces(time, starts, columns["is3a"])
    s3b = pieces(time, starts, columns["is3b"])
    table["is3a"] = np.abs(s3a)
    table["is3b"] = np.abs(s3b)
    table["vinp"] = table["xf"] + 0.05 * np.sign(s3a)
    table["vinn"] = table["xr"] + 0.05 * np.sign(s3b)
    table["phaz"] = phaz
    table["phh"] = phh

    return table, gm


def expected(levels, front_end=0.03 * UA, p_side=0.004 * UA, n_side=0.002 * UA, dv=5e-6,
             settle=0.001 * UA, gm=None):
    low, high = np.sign(min(levels)), np.sign(max(levels))
    spread = high - low
    return {
        "front_end_ua": spread * front_end / UA,
        "p_side_ua": -spread * p_side / UA,
        "n_side_ua": spread * n_side / UA,
        "dcfa_ua": spread * gm * dv / UA,
        "other_ua": spread * settle / UA,
    }


def figures_of(table):
    levels, gm, state = gain_terms.gain_terms(table, VDD)
    return dict(gain_terms.term_figures(levels, gm)) | state, levels, gm


# the first sample after the release is never counted, so each record starts with a spare one
@pytest.mark.parametrize("levels", [(0, 0, -200, 200), (0, 0, 200, -200)])
def test_terms_known_answer_in_both_orders(levels):
    table, gm = clocked(levels)
    figures, split, measured_gm = figures_of(table)
    assert measured_gm == pytest.approx(gm, rel=1e-6)
    for name, value in expected(levels, gm=gm).items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-7), name
    total = sum(figures[f"{name}_ua"] for name in gain_terms.TERMS)
    assert total == pytest.approx(figures["total_ua"], rel=1e-9, abs=1e-9)
    assert figures["dx_track_v"] == pytest.approx(0.46, rel=1e-6)
    assert figures["dx_read_v"] == pytest.approx(-0.08, rel=1e-6)

    # the track state of the zero sample, where the sign of the level is 0
    assert figures["xcm_track_v"] == pytest.approx(1.2, rel=1e-9)
    assert figures["vcs_track_v"] == pytest.approx(2.18, rel=1e-9)
    assert figures["pg_track_v"] == pytest.approx(1.98, rel=1e-9)


def test_each_term_lands_in_its_own_place():
    # unequal terms, each moved alone, so a swapped term or a factor of 2 is seen
    base, gm = clocked((0, 0, -200, 200))
    reference, _, _ = figures_of(base)
    for name, change in (("front_end", dict(front_end=0.06 * UA)), ("p_side", dict(p_side=0.008 * UA)),
                         ("n_side", dict(n_side=0.004 * UA)), ("dcfa", dict(dv=10e-6)),
                         ("other", dict(settle=0.002 * UA))):
        table, _ = clocked((0, 0, -200, 200), **change)
        figures, _, _ = figures_of(table)
        for other in gain_terms.TERMS:
            key = f"{other}_ua"
            if other == name:
                assert figures[key] == pytest.approx(2 * reference[key], rel=0.01), name
            else:
                assert figures[key] == pytest.approx(reference[key], rel=0.01, abs=2e-6), (name, other)


def test_one_level_fails():
    table, _ = clocked((0, 100, 100, 100))
    with pytest.raises(measure.MeasureError):
        gain_terms.gain_terms(table, VDD)


def test_no_zero_level_fails():
    table, _ = clocked((0, -100, -200, 200))
    with pytest.raises(measure.MeasureError, match="zero"):
        gain_terms.gain_terms(table, VDD)


def test_missing_column_fails():
    table, _ = clocked((0, 0, -200, 200))
    del table["in2r"]
    with pytest.raises(measure.MeasureError):
        gain_terms.gain_terms(table, VDD)


def test_unsteady_sample_is_left_out():
    # the input moves 100 ns before the last sampling instant, so that sample is left out
    table, _ = clocked((0, 0, -200, 150, 200))
    late = table["time"] > 4 * PERIOD + 160 * NS
    table["iip"][late] += 1 * UA
    levels, _, _ = gain_terms.gain_terms(table, VDD)
    assert levels["high"].ideal == pytest.approx(150 * UA)


def run_script(mode, path, vdd="3.0"):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "gain_terms.py"), mode, str(path)],
                          capture_output=True, text=True, timeout=120,
                          env={"SIGNOFF_VDD": vdd, "PATH": "/usr/bin:/bin"})


def test_script_prints_terms(tmp_path):
    table, gm = clocked((0, 0, -200, 200))
    path = records.write_table(tmp_path / "gain_terms.dat", table)
    done = run_script("terms", path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gm_loop_ms"]) == pytest.approx(gm * 1e3, rel=1e-5)
    assert float(figures["front_end_ua"]) == pytest.approx(0.06, rel=1e-3)


def test_script_fails_on_garbled_record(tmp_path):
    table, _ = clocked((0, 0, -200, 200))
    path = records.write_table(tmp_path / "gain_terms.dat", table)
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_script("terms", path)
    assert done.returncode != 0 and " = " not in done.stdout
    assert run_script("terms", tmp_path / "missing.dat").returncode != 0


# resistance at x

def sweep(resistances, levels=(1.1, 1.25, 1.4), points=15):
    # resistances in ohms, keyed pf pr nf nr; the p current falls and the n current rises with x
    rows = []
    for level in levels:
        for vx in np.linspace(1.1, 1.45, points):
            xf = vx - 0.03 * (level - 1.25)
            xr = vx + 0.03 * (level - 1.25)
            rows.append((vx, level, xf, xr,
                         150e-6 - xf / resistances["pf"], 150e-6 - xr / resistances["pr"],
                         (150 + 400 * (level - 1.25)) * 1e-6 + xf / resistances["nf"],
                         (150 - 400 * (level - 1.25)) * 1e-6 + xr / resistances["nr"]))
    names = ("v-sweep", "va", "xf", "xr", "ipf", "ipr", "inf", "inr")
    return names, np.array(rows)


def write_sweep(path, names, data):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")
    return path


@pytest.mark.parametrize("worse", ["f", "r"])
def test_resistance_picks_the_lowest_side(tmp_path, worse):
    values = {"pf": 300e6, "pr": 300e6, "nf": 800e6, "nr": 800e6}
    values[f"p{worse}"] = 120e6
    values["n" + ("r" if worse == "f" else "f")] = 45e6
    names, data = sweep(values)
    path = write_sweep(tmp_path / "x_resistance.dat", names, data)
    worst, rows = gain_terms.x_resistance(gain_terms.read_sweep(path))
    assert worst["p"] == pytest.approx(120e6, rel=1e-4)
    assert worst["n"] == pytest.approx(45e6, rel=1e-4)
    assert len(rows) == 3 * 2 * 2


def test_resistance_script_and_bad_input(tmp_path):
    names, data = sweep({"pf": 200e6, "pr": 250e6, "nf": 90e6, "nr": 70e6})
    path = write_sweep(tmp_path / "x_resistance.dat", names, data)
    done = run_script("resistance", path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["r_p_min_mohm"]) == pytest.approx(200, rel=1e-4)
    assert float(figures["r_n_min_mohm"]) == pytest.approx(70, rel=1e-4)

    for damage in ("column", "nan", "one_level"):
        names_bad, data_bad = list(names), data.copy()
        if damage == "column":
            names_bad[names_bad.index("inr")] = "other"
        elif damage == "nan":
            data_bad[5, 6] = np.nan
        else:
            data_bad[:, 1] = 1.25
        bad = write_sweep(tmp_path / f"bad_{damage}.dat", names_bad, data_bad)
        done = run_script("resistance", bad)
        assert done.returncode != 0 and " = " not in done.stdout, damage
