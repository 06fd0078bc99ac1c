import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import NS, VDD  # noqa: E402
from test_measure import corrupt, fails, figures, write  # noqa: E402

HOLDS = (1250 * NS, 1750 * NS, 2250 * NS, 2750 * NS)
LEVELS = (-200e-6, -200e-6, 200e-6, 200e-6)
VBP = 0.6
# phi_az falls at the hold's start, phi_t 10 ns later and phi_h rises 14 ns after it
T_OFF, H_ON, H_OFF = 10 * NS, 14 * NS, 240 * NS


def ramp(time, start, rising):
    value = np.clip((time - start) / NS, 0.0, 1.0)
    return value if rising else 1 - value


def record(kicks=None, late=None, length=3050 * NS):
    # kicks: per hold, (peak in V at the middle of the gap, offset in V through the read window)
    kicks = kicks or [(0.0, 0.0)] * len(HOLDS)
    peaks = [hold + (T_OFF + 1 * NS + H_ON) / 2 for hold in HOLDS]
    marks = np.concatenate([np.array([0, T_OFF, H_ON, H_OFF, 250 * NS]) + hold for hold in HOLDS])
    marks = np.concatenate([marks + offset for offset in (0, 0.1 * NS, 0.9 * NS, NS)] + [peaks])
    time = records.uneven_grid(length, marks, np.random.default_rng(3), spacing=0.5 * NS)
    phaz, pht, phh = np.ones_like(time), np.ones_like(time), np.zeros_like(time)
    vbp = np.full_like(time, VBP)
    level = np.full_like(time, LEVELS[0])
    for hold, value, (peak, offset) in zip(HOLDS, LEVELS, kicks):
        phaz += ramp(time, hold + 249 * NS, True) - ramp(time, hold, True)
        pht += ramp(time, hold + 245 * NS, True) - ramp(time, hold + T_OFF, True)
        rise = hold + H_ON + (late or 0.0)
        phh += ramp(time, rise, True) - ramp(time, hold + H_OFF, True)
        # a triangle inside the gap, then a constant offset up to the end of the hold
        middle, half = hold + (T_OFF + 1 * NS + H_ON) / 2, 1.5 * NS  # as in peaks
        vbp += peak * np.clip(1 - np.abs(time - middle) / half, 0.0, 1.0)
        vbp += offset * ((time > hold + 100 * NS) & (time < hold + 250 * NS))
        level = np.where(time > hold - 200 * NS, value, level)
    return {"time": time, "iip": level / 2, "iin": -level / 2, "phaz": VDD * phaz,
            "pht": VDD * pht, "phh": VDD * phh, "vbp": vbp}


ENV = {"SIGNOFF_VDD": "3.3"}


def test_known_kicks(tmp_path):
    result = figures("vbp_kick", write(tmp_path, record(
        [(0.5, 0.0), (0.05, 0.001), (-0.02, -0.003), (0.01, 0.0)])), env=ENV)
    # the first hold comes out of reset and is skipped
    assert result["vbp_gap_mv"] == pytest.approx(50.0, abs=0.5)
    assert result["vbp_gap_minus_mv"] == pytest.approx(50.0, abs=0.5)
    assert result["vbp_gap_plus_mv"] == pytest.approx(-20.0, abs=0.5)
    assert result["vbp_read_mv"] == pytest.approx(3.0, abs=1e-6)
    # from phi_t reaching 10% to phi_h leaving 10%
    assert result["gap_ns"] == pytest.approx(14.0 - 10.9 + 0.1, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_kick_in_both_orders(tmp_path, order):
    kicks = [(0.0, 0.0), (0.0, 0.0), (0.03, 0.0), (-0.04, 0.0)]
    if order:
        kicks[2], kicks[3] = kicks[3], kicks[2]
    result = figures("vbp_kick", write(tmp_path, record(kicks)), env=ENV)
    assert result["vbp_gap_mv"] == pytest.approx(40.0, abs=0.5)
    assert result["vbp_gap_plus_mv"] == pytest.approx(-40.0, abs=0.5)
    assert result["vbp_gap_minus_mv"] == pytest.approx(0.0, abs=1e-6)


def test_kick_outside_the_gap_is_left_out(tmp_path):
    table = record()
    table["vbp"] = table["vbp"] + 0.2 * ((table["time"] > 2300 * NS) & (table["time"] < 2310 * NS))
    result = figures("vbp_kick", write(tmp_path, table), env=ENV)
    assert result["vbp_gap_mv"] == pytest.approx(0.0, abs=1e-6)


def test_phi_h_before_phi_t_fails(tmp_path):
    fails("vbp_kick", write(tmp_path, record(late=-8 * NS)), env=ENV)


def test_one_sign_only_fails(tmp_path):
    table = record()
    table["iip"], table["iin"] = np.abs(table["iip"]), -np.abs(table["iin"])
    assert "minus" in fails("vbp_kick", write(tmp_path, table), env=ENV)


def test_needs_the_supply(tmp_path):
    fails("vbp_kick", write(tmp_path, record()))


@pytest.mark.parametrize("column", ["pht", "phh", "vbp", "iip"])
def test_missing_column(tmp_path, column):
    fails("vbp_kick", write(tmp_path, record(), drop=column), env=ENV)


def test_garbled(tmp_path):
    fails("vbp_kick", corrupt(write(tmp_path, record()), "x1"), env=ENV)
