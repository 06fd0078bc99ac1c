import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import NS, VDD, edge_marks, edges, uneven_grid  # noqa: E402
from test_measure import fails, figures, write  # noqa: E402

FEMTO = 1e-15
CROSSOVER = 2 * math.pi * 30e6
LOAD = 1e-12
KICK_AT = 60 * NS
WIDTH = 0.4 * NS
HOLD_EARLY = 40 * NS


def two_pole_loop(margin, crossover=CROSSOVER):
    # loop gain wu / (s (1 + s/p2)) with the given phase margin at the given crossover
    pole = crossover / math.tan(math.radians(90 - margin))
    unity = crossover * math.hypot(1, crossover / pole)
    return unity, pole


def kick_response(time, start, width, charge, margin, load=LOAD):
    # output voltage of the loop for a square current pulse into its output node:
    # (1/C) (s + p2) / (s^2 + p2 s + wu p2), summed over its two poles
    unity, pole = two_pole_loop(margin)
    roots = np.roots([1.0, pole, unity * pole]).astype(complex)
    current = charge / width
    response = np.zeros(time.size, dtype=complex)
    for index, root in enumerate(roots):
        other = roots[1 - index]
        residue = (root + pole) / (root - other)
        for origin, sign in ((start, 1.0), (start + width, -1.0)):
            tau = np.maximum(time - origin, 0.0)
            response += sign * residue / root * np.expm1(root * tau)
    return current / load * response.real


def kick(margin, mode="differential", charge=20 * FEMTO, kick_at=KICK_AT, width=WIDTH,
         pulses=1, ripple=0.0, sign=1.0, settle=True, end=None, seed=4, after_hold=0.0,
         hold_early=HOLD_EARLY):
    period = records.PERIOD
    falls = np.array([records.START, records.START + period])
    rises = falls + records.TRACK
    end = falls[0] + period - 20 * NS if end is None else end
    starts = [falls[0] + kick_at + n * 40 * NS for n in range(pulses)]

    fine = np.concatenate([start + width + np.cumsum(np.geomspace(2e-12, 1 * NS, 60))
                           for start in starts])
    marks = np.concatenate([edge_marks(falls), edge_marks(rises), fine]
                           + [[s - records.SHARP, s + records.SHARP, s + width - records.SHARP,
                               s + width + records.SHARP] for s in starts])
    time = uneven_grid(end, marks, np.random.default_rng(seed), spacing=0.5 * NS)

    drive = np.zeros_like(time)
    response = np.zeros_like(time)
    for start in starts:
        drive += charge / width * ((time > start) & (time < start + width))
        response += kick_response(time, start, width, charge, margin)
    if not settle:
        response += charge / LOAD * np.clip((time - starts[0]) / (20 * NS), 0.0, 1.0)
    response += ripple * charge / LOAD * np.sign(np.sin(2 * np.pi * (time - starts[0]) / (20 * NS)))
    response = sign * response

    # hold is the low phase of phi_az, which rises again at the end of the track; phi_h is high
    # within it and falls hold_early before phi_az rises, when the track's switches start to move
    phaz = VDD - edges(time, falls, rises)
    phh = edges(time, falls + 10 * NS, rises - hold_early)
    response += after_hold * charge / LOAD * (time > rises[0] - hold_early + 5 * NS)
    level = 1.53 + 0.4e-3 * np.sin(2 * np.pi * time / (700 * NS))
    if mode == "differential":
        vdop, vdon = level + 0.2e-3 + response / 2, level - 0.2e-3 - response / 2
        ikp, ikn = drive / 2, -drive / 2
    else:
        vdop, vdon = level + 0.2e-3 + response, level - 0.2e-3 + response
        ikp, ikn = drive, drive
    return {"time": time, "vdop": vdop, "vdon": vdon, "ikp": ikp, "ikn": ikn, "phaz": phaz,
            "phh": phh}


def test_response_model_has_its_margin():
    # the loop of the record crosses over where it was asked to, with the margin asked for
    unity, pole = two_pole_loop(62.0)
    gain = unity / (CROSSOVER * math.hypot(1, CROSSOVER / pole))
    phase = -90 - math.degrees(math.atan(CROSSOVER / pole))
    assert gain == pytest.approx(1.0)
    assert 180 + phase == pytest.approx(62.0)


@pytest.mark.parametrize("margin", [40.0, 55.0, 70.0])
def test_differential_kick_margin(tmp_path, margin):
    result = figures("loop_dcfa", write(tmp_path, kick(margin)))
    assert result["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert result["kick_mv"] == pytest.approx(20.0, rel=0.03)


@pytest.mark.parametrize("margin", [45.0, 65.0])
def test_common_mode_kick_margin(tmp_path, margin):
    result = figures("loop_dcfa_cm", write(tmp_path, kick(margin, mode="common")), cli=True)
    assert result["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert result["kick_mv"] == pytest.approx(20.0, rel=0.03)


def test_negative_charge(tmp_path):
    result = figures("loop_dcfa", write(tmp_path, kick(55.0, charge=-20 * FEMTO)))
    assert result["pm_deg"] == pytest.approx(55.0, abs=1.0)
    assert result["kick_mv"] == pytest.approx(-20.0, rel=0.03)


def test_modes_do_not_mix(tmp_path):
    fails("loop_dcfa_cm", write(tmp_path, kick(55.0)))
    fails("loop_dcfa", write(tmp_path, kick(55.0, mode="common")))


def test_swapped_sign_fails(tmp_path):
    assert "against the charge" in fails("loop_dcfa", write(tmp_path, kick(55.0, sign=-1.0)))


def test_response_that_stays_fails(tmp_path):
    fails("loop_dcfa", write(tmp_path, kick(55.0, settle=False)))


def test_poor_fit_fails(tmp_path):
    assert "residual" in fails("loop_dcfa", write(tmp_path, kick(55.0, ripple=0.1)))


def test_kick_must_be_in_hold(tmp_path):
    in_track = records.TRACK + 30 * NS
    assert "hold" in fails("loop_dcfa", write(tmp_path, kick(55.0, kick_at=in_track)))
    assert "after the hold starts" in fails("loop_dcfa", write(tmp_path, kick(55.0, kick_at=5 * NS)))


def test_one_pulse_only(tmp_path):
    assert "more than one" in fails("loop_dcfa", write(tmp_path, kick(55.0, pulses=2)))


def test_record_must_reach_the_end_of_hold(tmp_path):
    short = records.START + 200 * NS
    fails("loop_dcfa", write(tmp_path, kick(55.0, end=short)))


def test_fit_ends_where_phi_h_falls(tmp_path):
    # a jump of half the kick after phi_h falls, as the track's switches give, is left out; a
    # window that ran to phi_az's rise would take it in and fail on its residual
    assert figures("loop_dcfa", write(tmp_path, kick(55.0, after_hold=0.5)))["pm_deg"] == pytest.approx(55.0, abs=1.0)


def test_phi_h_must_fall_in_the_hold(tmp_path):
    assert "phi_h" in fails("loop_dcfa", write(tmp_path, kick(55.0, hold_early=-5 * NS)))


@pytest.mark.parametrize("column", ["vdop", "vdon", "ikp", "ikn", "phaz", "phh"])
def test_missing_column(tmp_path, column):
    assert column in fails("loop_dcfa", write(tmp_path, kick(55.0), drop=column))


@pytest.mark.parametrize("token", ["nan", "1.2.3", "x"])
def test_garbled_number(tmp_path, token):
    from test_measure import corrupt
    fails("loop_dcfa_cm", corrupt(write(tmp_path, kick(55.0, mode="common")), token))
