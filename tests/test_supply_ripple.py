import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import UA  # noqa: E402
from test_measure import corrupt, fails, figures  # noqa: E402

LEVELS = (-180, 0, 180)
CLEAN = {-180: 0.1, 0: 0.0, 180: -0.1}
CHANGES = {-180: [0.02, -0.05, 0.03, 0.0, 0.01], 0: [0.01, -0.02, 0.0, 0.02, -0.01],
           180: [0.3, -0.2, 0.1, -0.05, 0.0]}


def held_record(errors, ripple=0.0, frequency=1.37e6):
    # each level's first sample follows an input change and is not settled, so it is
    # repeated with the level's first error
    ideal_p, ideal_n, held_p, held_n = [], [], [], []
    for level in LEVELS:
        values = list(errors[level])
        for error in values[:1] + values:
            ideal_p.append(level / 2 * UA)
            ideal_n.append(-level / 2 * UA)
            held_p.append((level + error) / 2 * UA)
            held_n.append(-(level + error) / 2 * UA)
    table = records.clocked(ideal_p, ideal_n, held_p, held_n)
    table["ripple"] = ripple * np.sin(2 * np.pi * frequency * table["time"])
    return table


def clean_errors(offset=0.0):
    return {level: [CLEAN[level] + offset] for level in LEVELS}


def rippled_errors(changes=CHANGES):
    return {level: [CLEAN[level] + change for change in changes[level]] for level in LEVELS}


def write_pair(tmp_path, clean=None, rippled=None, drop=None):
    clean = held_record(clean_errors()) if clean is None else clean
    rippled = held_record(rippled_errors(), ripple=0.05) if rippled is None else rippled
    records.write_table(tmp_path / "supply_clean.dat", clean)
    names = [name for name in rippled if name != drop]
    return records.write_table(tmp_path / "supply_ripple.dat", rippled, names)


def test_known_answer(tmp_path):
    result = figures("supply_ripple", write_pair(tmp_path))
    assert result["ripple_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["ua_per_v"] == pytest.approx(0.3 / 0.05, rel=1e-3)
    assert result["error_ua"] == pytest.approx(0.3 * 0.01 / 0.05, rel=1e-3)
    assert result["worst_level_ua"] == pytest.approx(180.0)


def test_twice_the_ripple_halves_the_figure(tmp_path):
    rippled = held_record(rippled_errors(), ripple=0.1)
    result = figures("supply_ripple", write_pair(tmp_path, rippled=rippled))
    assert result["error_ua"] == pytest.approx(0.3 * 0.01 / 0.1, rel=1e-3)


def test_worst_level_in_either_order_and_sign(tmp_path):
    changes = dict(CHANGES)
    changes[-180] = [0.0, -0.4, 0.1, 0.0, 0.0]
    result = figures("supply_ripple", write_pair(tmp_path, rippled=held_record(rippled_errors(changes), 0.05)))
    assert result["worst_level_ua"] == pytest.approx(-180.0)
    assert result["error_ua"] == pytest.approx(0.4 * 0.01 / 0.05, rel=1e-3)


def test_shift_of_the_level_counts(tmp_path):
    # every held value 0.5 ua lower than without ripple, with no change from sample to sample
    shifted = {level: [0.0] * 5 for level in LEVELS}
    shifted[0] = [-0.5] * 5
    result = figures("supply_ripple", write_pair(tmp_path, rippled=held_record(rippled_errors(shifted), 0.05)))
    assert result["error_ua"] == pytest.approx(0.5 * 0.01 / 0.05, rel=1e-3)
    assert result["worst_level_ua"] == pytest.approx(0.0, abs=1e-9)


def test_no_ripple_fails(tmp_path):
    assert "no ripple" in fails("supply_ripple", write_pair(tmp_path, rippled=held_record(rippled_errors())))


def test_rippled_reference_fails(tmp_path):
    clean = held_record(clean_errors(), ripple=0.01)
    assert "without ripple" in fails("supply_ripple", write_pair(tmp_path, clean=clean))


def test_too_few_samples_fail(tmp_path):
    short = {level: CHANGES[level][:3] for level in LEVELS}
    assert "needed" in fails("supply_ripple", write_pair(tmp_path, rippled=held_record(rippled_errors(short), 0.05)))


def test_level_missing_without_ripple_fails(tmp_path):
    clean = held_record({-180: [0.1], 0: [0.0], 180: [-0.1]})
    clean["iip"] = np.where(clean["iip"] > 45 * UA, 45 * UA, clean["iip"])
    clean["iin"] = -clean["iip"]
    assert "without ripple" in fails("supply_ripple", write_pair(tmp_path, clean=clean))


def test_missing_reference_file_fails(tmp_path):
    path = write_pair(tmp_path)
    (tmp_path / "supply_clean.dat").unlink()
    fails("supply_ripple", path)


@pytest.mark.parametrize("column", ["ripple", "iop", "phaz"])
def test_missing_column(tmp_path, column):
    assert "missing column" in fails("supply_ripple", write_pair(tmp_path, drop=column))


def test_garbled(tmp_path):
    fails("supply_ripple", corrupt(write_pair(tmp_path), "0.1z"))
