import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import records  # noqa: E402
from records import UA  # noqa: E402
from test_measure import fails, figures, write  # noqa: E402

# the bench's nine levels, differential and common mode per side in ua
LEVELS = [(-180, 0), (-180, 40), (-180, -40), (0, -40), (0, 0), (0, 40), (180, 40), (180, 0), (180, -40)]


def record(leak=None, levels=LEVELS, offset=0.4, pins=(1.15, 1.25), follow=0.0):
    # leak gives, for each differential level, the held error in ua per ua of common mode;
    # follow, the held common mode in ua per ua of input common mode about 3 ua
    leak = leak or {}
    ideal_p, ideal_n, held_p, held_n = [], [], [], []
    for diff, common in levels:
        held = diff + offset + leak.get(diff, 0.0) * common
        out = 3.0 + follow * common
        for repeat in range(2):
            garbage = 5.0 if repeat == 0 else 0.0
            ideal_p.append((common + diff / 2) * UA)
            ideal_n.append((common - diff / 2) * UA)
            held_p.append((out + 10 * garbage + (held + garbage) / 2) * UA)
            held_n.append((out + 10 * garbage - (held + garbage) / 2) * UA)
    table = records.clocked(ideal_p, ideal_n, held_p, held_n)
    phase = np.sin(2 * np.pi * table["time"] / 500e-9)
    table["vinp"] = 1.2 + 0.05 * phase
    table["vinn"] = 1.2 - 0.05 * phase
    table["vdump"] = np.interp(table["time"], [0, table["time"][-1]], list(pins))
    return table


def test_known_leak_at_one_level():
    # 0.01 ua per ua of common mode over -40 to +40 ua moves the error by 0.8 ua
    held = measure.samples(record({0: 0.01}))
    change, worst, changes = measure.common_mode_rejection(held)
    assert change == pytest.approx(0.8 * UA, abs=1e-4 * UA)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert [value for level, value in changes.items() if abs(level + 180 * UA) < 1e-12] == \
        [pytest.approx(0.0, abs=1e-4 * UA)]
    assert len(changes) == 3


@pytest.mark.parametrize("leaks", [{-180: 0.002, 180: -0.0005}, {-180: -0.0005, 180: 0.002}])
def test_worst_level_in_both_orders(leaks):
    held = measure.samples(record(leaks))
    change, worst, _ = measure.common_mode_rejection(held)
    larger = max(leaks, key=lambda level: abs(leaks[level]))
    assert change == pytest.approx(0.16 * UA, abs=1e-4 * UA)
    assert worst == pytest.approx(larger * UA)


def test_offset_alone_gives_no_change():
    change, _, _ = measure.common_mode_rejection(measure.samples(record(offset=2.5)))
    assert change == pytest.approx(0.0, abs=1e-4 * UA)


def test_post_prints_change_and_pins(tmp_path):
    result = figures("cm_rejection", write(tmp_path, record({180: 0.001}), "cm_rejection.dat"))
    assert result["error_ua"] == pytest.approx(0.08, abs=1e-4)
    assert result["worst_diff_ua"] == pytest.approx(180.0)
    assert result["vpin_min"] == pytest.approx(1.15, abs=1e-3)
    assert result["vpin_max"] == pytest.approx(1.25, abs=1e-3)
    assert 1.15 < result["vdump_min"] < result["vdump_max"] <= 1.25 + 1e-9


def test_post_prints_constant_output_common_mode(tmp_path):
    result = figures("cm_rejection", write(tmp_path, record(), "cm_rejection.dat"))
    assert result["out_cm_min_ua"] == pytest.approx(3.0, abs=1e-4)
    assert result["out_cm_max_ua"] == pytest.approx(3.0, abs=1e-4)


# the unsettled samples carry 50 ua more common mode, which must not reach the figures
@pytest.mark.parametrize("follow, low, high", [(0.05, 1.0, 5.0), (-0.03, 1.8, 4.2)])
def test_post_prints_output_common_mode_range(tmp_path, follow, low, high):
    result = figures("cm_rejection", write(tmp_path, record(follow=follow), "cm_rejection.dat"))
    assert result["out_cm_min_ua"] == pytest.approx(low, abs=1e-4)
    assert result["out_cm_max_ua"] == pytest.approx(high, abs=1e-4)
    assert result["error_ua"] == pytest.approx(0.0, abs=1e-4)


def test_level_at_one_common_mode_fails(tmp_path):
    levels = [level for level in LEVELS if level[0] != 0] + [(0, 0), (90, 0), (90, 40)]
    assert "one common mode" in fails("cm_rejection", write(tmp_path, record(levels=levels)))


def test_too_few_levels_fail(tmp_path):
    fails("cm_rejection", write(tmp_path, record(levels=LEVELS[:6])))


@pytest.mark.parametrize("column", ["vinp", "vdump", "iop"])
def test_missing_column_fails(tmp_path, column):
    fails("cm_rejection", write(tmp_path, record(), drop=column))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, record())
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    fails("cm_rejection", path)
