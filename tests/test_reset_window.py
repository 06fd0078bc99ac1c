import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import NS, VDD  # noqa: E402
from test_measure import corrupt, fails, figures  # noqa: E402

EDGE_AT = 20.5 * NS
OFFSETS = np.round(np.arange(-0.5, 1.0001, 0.025), 3) * NS


def ramp(time, center, rise=True):
    value = np.clip((time - center) / records.EDGE + 0.5, 0.0, 1.0)
    return VDD * (value if rise else 1 - value)


def delay_of(offset):
    # clean from 0.3 ns before the edge, slow down to 0.1 ns, then slower still down to
    # 0.05 ns after the edge, and missed from there on
    if offset >= 0.3 * NS:
        return 0.5 * NS
    if offset >= 0.1 * NS:
        return 0.6 * NS
    if offset > -0.05 * NS:
        return 0.9 * NS
    return None


def trial(offset, delay, early_fall=False, clocks=1):
    marks = [EDGE_AT, EDGE_AT - offset] + ([EDGE_AT + delay] if delay else [])
    marks = np.concatenate([records.edge_marks(marks)])
    time = records.uneven_grid(32 * NS, marks, np.random.default_rng(7), spacing=0.1 * NS)
    clock = sum(ramp(time, EDGE_AT + k * 5 * NS) for k in range(clocks))
    toggle = np.full_like(time, VDD)
    if delay is not None:
        toggle = ramp(time, EDGE_AT + delay, rise=False)
    if early_fall:
        toggle = ramp(time, EDGE_AT - 2 * NS, rise=False)
    return {"time": time, "ck": clock, "rstn": ramp(time, EDGE_AT - offset), "t": toggle}


def write_runs(path, tables, names=("time", "ck", "rstn", "t")):
    with open(path, "w") as handle:
        for table in tables:
            handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
            for row in np.column_stack([table[name] for name in names]):
                handle.write("".join(f"{value: .10e} " for value in row) + "\n")
    return path


def sweep(order=1, **changes):
    offsets = OFFSETS[::order]
    tables = []
    for offset in offsets:
        delay = changes.get("delays", {}).get(round(offset / NS, 3), delay_of(offset))
        tables.append(trial(offset, delay, early_fall=changes.get("early") == round(offset / NS, 3)))
    return tables


@pytest.mark.parametrize("order", [1, -1])
def test_window(tmp_path, order):
    result = figures("reset_window", write_runs(tmp_path / "bench.dat", sweep(order)))
    assert result["recovery_ns"] == pytest.approx(0.3, abs=1e-3)
    assert result["removal_ns"] == pytest.approx(0.05, abs=1e-3)
    assert result["delay_ns"] == pytest.approx(0.5, abs=1e-3)


def test_a_slow_trial_inside_the_clean_range_moves_recovery(tmp_path):
    tables = sweep(delays={0.5: 0.56 * NS})
    result = figures("reset_window", write_runs(tmp_path / "bench.dat", tables), cli=True)
    assert result["recovery_ns"] == pytest.approx(0.525, abs=1e-3)


def test_a_late_toggle_moves_removal(tmp_path):
    tables = sweep(delays={-0.3: 0.9 * NS})
    result = figures("reset_window", write_runs(tmp_path / "bench.dat", tables))
    assert result["removal_ns"] == pytest.approx(0.325, abs=1e-3)


def test_toggle_before_the_edge_fails(tmp_path):
    assert "before the clock edge" in fails("reset_window", write_runs(tmp_path / "bench.dat",
                                                                       sweep(early=0.5)))


def test_sweep_must_reach_both_sides(tmp_path):
    fails("reset_window", write_runs(tmp_path / "bench.dat", sweep(delays={1.0: None})))
    fails("reset_window", write_runs(tmp_path / "bench.dat", sweep(delays={-0.5: 0.9 * NS})))


def test_one_clock_edge_per_run(tmp_path):
    tables = sweep()
    tables[3] = trial(OFFSETS[3], None, clocks=2)
    fails("reset_window", write_runs(tmp_path / "bench.dat", tables))


def test_missing_column(tmp_path):
    assert "rstn" in fails("reset_window", write_runs(tmp_path / "bench.dat", sweep(),
                                                      names=("time", "ck", "t")))


@pytest.mark.parametrize("token", ["nan", "1e", "--"])
def test_garbled_number(tmp_path, token):
    fails("reset_window", corrupt(write_runs(tmp_path / "bench.dat", sweep()), token))


def test_file_without_header(tmp_path):
    path = write_runs(tmp_path / "bench.dat", sweep())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    fails("reset_window", path)
