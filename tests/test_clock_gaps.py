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


SUPPLY = 20e-6
RIPPLE = 250 * NS


def phases(delays=None, supply=-SUPPLY):
    # per hold: (phase, edge into hold, edge out of hold) start times after the hold edge
    delays = delays or [{}, {}]
    marks = []
    table_edges = {}
    for number, hold in enumerate(HOLDS):
        timing = {"phaz": (0.0, 240.0), "phs": (6.0, 236.0), "pht": (9.0, 233.0),
                  "phh": (12.0, 229.0), "phd": (9.5, 232.0), "phcb": (9.2, 234.0),
                  "phrb": (12.5, 229.5)}
        timing.update(delays[number])
        for name, (inward, outward) in timing.items():
            table_edges.setdefault(name, []).append((hold + inward * NS, hold + outward * NS))
            marks += [hold + inward * NS, hold + outward * NS]
    marks = np.concatenate([np.array(marks) + offset for offset in (0, 0.1 * RISE, 0.9 * RISE, RISE)])
    time = records.uneven_grid(2100 * NS, marks, np.random.default_rng(9), spacing=1 * NS)
    table = {"time": time}
    for name, spans in table_edges.items():
        # phaz, phs, pht and phrb are high in track, phh, phd and phcb in hold
        track = name in ("phaz", "phs", "pht", "phrb")
        level = np.ones_like(time) if track else np.zeros_like(time)
        for inward, outward in spans:
            if track:
                level = level - (1 - ramp(time, inward, False)) + ramp(time, outward, True)
            else:
                level = level + ramp(time, inward, True) - ramp(time, outward, True)
        table[name] = VDD * level
    # drawn current with a ripple of whole periods in any 500 ns window
    table["isup"] = supply * (1 + 0.5 * np.cos(2 * np.pi * time / RIPPLE))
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
    # the pmos phases: the rising one reaching 90% to the falling one leaving 90%
    assert result["gap_c_r_ns"] == pytest.approx(12.5 + 0.1 - 9.2 - 0.9, abs=1e-6)
    assert result["gap_r_c_ns"] == pytest.approx(234.0 + 0.1 - 229.5 - 0.9, abs=1e-6)
    assert result["edge_ns"] == pytest.approx(0.8, abs=1e-6)


def test_order_of_the_edges(tmp_path):
    result = gaps(write(tmp_path, phases()))
    # between the half-supply crossings, in hold and then in track
    assert result["order_az_s_ns"] == pytest.approx(6.0, abs=1e-6)
    assert result["order_s_t_ns"] == pytest.approx(3.0, abs=1e-6)
    assert result["order_t_h_ns"] == pytest.approx(3.0, abs=1e-6)
    assert result["order_h_t_ns"] == pytest.approx(4.0, abs=1e-6)
    assert result["order_t_s_ns"] == pytest.approx(3.0, abs=1e-6)
    assert result["order_s_az_ns"] == pytest.approx(4.0, abs=1e-6)


def test_supply_current(tmp_path):
    result = gaps(write(tmp_path, phases()))
    assert result["supply_ua"] == pytest.approx(SUPPLY * 1e6, rel=1e-3)
    fails("clock_gaps", write(tmp_path, phases(supply=SUPPLY)), env={"SIGNOFF_VDD": "3.3"})


@pytest.mark.parametrize("narrow", [0, 1])
def test_smallest_order_and_pmos_gap(tmp_path, narrow):
    delays = [{}, {}]
    delays[narrow] = {"phs": (6.0, 238.5), "phrb": (11.0, 229.5)}
    result = gaps(write(tmp_path, phases(delays)))
    assert result["order_s_az_ns"] == pytest.approx(1.5, abs=1e-6)
    assert result["order_t_s_ns"] == pytest.approx(3.0, abs=1e-6)
    assert result["gap_c_r_ns"] == pytest.approx(11.0 + 0.1 - 9.2 - 0.9, abs=1e-6)


@pytest.mark.parametrize("swap", [
    {"phs": (6.0, 241.0)},     # phi_s rises after phi_az
    {"pht": (9.0, 237.0)},     # phi_t rises after phi_s
    {"phaz": (7.0, 240.0)},    # phi_az falls after phi_s
    {"phh": (8.0, 229.0)},     # phi_h rises before phi_t falls
])
def test_swapped_edge_fails(tmp_path, swap):
    stderr = fails("clock_gaps", write(tmp_path, phases([{}, swap])), env={"SIGNOFF_VDD": "3.3"})
    assert "does not follow" in stderr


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


@pytest.mark.parametrize("column", ["phaz", "phd", "phcb", "phrb", "isup"])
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
