import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import NS, VDD  # noqa: E402
from test_measure import corrupt, fails, figures, write  # noqa: E402
from test_measure import run  # noqa: E402

RISE = 1 * NS
HOLDS = (1250 * NS, 1750 * NS)


def ramp(time, start, rising):
    # a linear edge that leaves its rail at start and reaches the other after RISE
    value = np.clip((time - start) / RISE, 0.0, 1.0)
    return value if rising else 1 - value


def phases(delays=None):
    # per hold: (phase, edge into hold, edge out of hold) start times after the hold edge
    delays = delays or [{}, {}]
    marks = []
    table_edges = {}
    for number, hold in enumerate(HOLDS):
        timing = {"phaz": (0.0, 240.0), "phs": (6.0, 236.0), "pht": (9.0, 233.0),
                  "phh": (12.0, 229.0), "phd": (9.5, 232.0)}
        timing.update(delays[number])
        for name, (inward, outward) in timing.items():
            table_edges.setdefault(name, []).append((hold + inward * NS, hold + outward * NS))
            marks += [hold + inward * NS, hold + outward * NS]
    marks = np.concatenate([np.array(marks) + offset for offset in (0, 0.1 * RISE, 0.9 * RISE, RISE)])
    time = records.uneven_grid(2100 * NS, marks, np.random.default_rng(9), spacing=1 * NS)
    table = {"time": time}
    for name, spans in table_edges.items():
        # phaz, phs and pht are high in track, phh and phd in hold
        track = name in ("phaz", "phs", "pht")
        level = np.ones_like(time) if track else np.zeros_like(time)
        for inward, outward in spans:
            if track:
                level = level - (1 - ramp(time, inward, False)) + ramp(time, outward, True)
            else:
                level = level + ramp(time, inward, True) - ramp(time, outward, True)
        table[name] = VDD * level
    return table


def gaps(table, env=None):
    code, _, stderr, result = run("clock_gaps", table, env={"SIGNOFF_VDD": "3.3"} if env is None else env)
    assert code == 0, stderr
    return result


def test_gaps_of_the_phase_order(tmp_path):
    result = gaps(write(tmp_path, phases()))
    # 10% of one edge to the 90% (falling) or 10% (rising) point of the next
    assert result["gap_az_s_ns"] == pytest.approx(6.0 - 0.9 + 0.1, abs=1e-6)
    assert result["gap_s_t_ns"] == pytest.approx(3.0 - 0.9 + 0.1, abs=1e-6)
    assert result["gap_t_h_ns"] == pytest.approx(3.0 - 0.9 + 0.1, abs=1e-6)
    assert result["gap_t_d_ns"] == pytest.approx(0.5 - 0.9 + 0.1, abs=1e-6)
    assert result["gap_h_t_ns"] == pytest.approx(4.0 - 0.9 + 0.1, abs=1e-6)
    assert result["gap_d_t_ns"] == pytest.approx(1.0 - 0.9 + 0.1, abs=1e-6)
    assert result["edge_ns"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("narrow", [0, 1])
def test_smallest_gap_of_each_kind(tmp_path, narrow):
    delays = [{}, {}]
    delays[narrow] = {"phs": (2.0, 236.0)}
    result = gaps(write(tmp_path, phases(delays)))
    assert result["gap_az_s_ns"] == pytest.approx(2.0 - 0.9 + 0.1, abs=1e-6)


def test_missing_partner_edge_fails(tmp_path):
    delays = [{}, {"phh": (80.0, 229.0)}]
    code, stdout, stderr, result = run("clock_gaps", write(tmp_path, phases(delays)),
                                       env={"SIGNOFF_VDD": "3.3"})
    assert code != 0 and not result and "phh" in stderr


def test_gaps_need_the_supply(tmp_path):
    fails("clock_gaps", write(tmp_path, phases()))


@pytest.mark.parametrize("column", ["phaz", "phd"])
def test_missing_column(tmp_path, column):
    fails("clock_gaps", write(tmp_path, phases(), drop=column), env={"SIGNOFF_VDD": "3.3"})


def test_garbled(tmp_path):
    fails("clock_gaps", corrupt(write(tmp_path, phases()), "abc"), env={"SIGNOFF_VDD": "3.3"})


# bias_op

def bias_record(length=3000 * NS):
    time = np.linspace(0.0, length, 3001)
    settle = 1 - np.exp(-time / (200 * NS))
    return {"time": time, "vbp": 1.2 * settle, "vdump": 1.2 + 0.02 * (time > length - 50 * NS),
            "supply": 290e-6 * settle}


def test_bias_final_values(tmp_path):
    result = figures("bias_op", write(tmp_path, bias_record()))
    assert result["vbp_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["vdump_v"] == pytest.approx(1.21, abs=1e-4)
    assert result["supply_ua"] == pytest.approx(290.0, abs=1e-3)


def test_bias_needs_supply_and_length(tmp_path):
    fails("bias_op", write(tmp_path, bias_record(), drop="supply"))
    fails("bias_op", write(tmp_path, bias_record(length=50 * NS)))
    fails("bias_op", corrupt(write(tmp_path, bias_record()), "nan"))
