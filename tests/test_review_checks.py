import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import CHANGE, EDGE, GAP, NS, PERIOD, START, TRACK, UA, VDD  # noqa: E402
from test_measure import corrupt, fails, figures, step_record, write  # noqa: E402

J = 160 * UA


# n1_step

def n1_record(sign=1.0):
    ideal_p = [0.0] * 3 + [1 * UA] * 3
    ideal_n = [-value for value in ideal_p]
    held_p = [0.3 * UA + value for value in ideal_p]
    held_n = [-0.2 * UA + value for value in ideal_n]
    table = records.clocked(ideal_p, ideal_n, held_p, held_n)
    table["in1f"] = J + sign * table["iip"]
    table["in1r"] = J + 2 * UA + sign * table["iin"]
    return table


def test_n1_follows_the_input(tmp_path):
    result = figures("n1_step", write(tmp_path, n1_record()))
    assert result == {
        "n1f_step_ua": pytest.approx(1.0, abs=1e-6), "n1r_step_ua": pytest.approx(-1.0, abs=1e-6),
        "outp_step_ua": pytest.approx(1.0, abs=1e-6), "outn_step_ua": pytest.approx(-1.0, abs=1e-6),
    }


def test_n1_swapped_sign_shows(tmp_path):
    result = figures("n1_step", write(tmp_path, n1_record(sign=-1.0)))
    assert result["n1f_step_ua"] == pytest.approx(-1.0, abs=1e-6)
    assert result["n1r_step_ua"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("column", ["in1f", "in1r", "iop", "phaz"])
def test_n1_missing_column(tmp_path, column):
    fails("n1_step", write(tmp_path, n1_record(), drop=column))


def test_n1_garbled(tmp_path):
    fails("n1_step", corrupt(write(tmp_path, n1_record()), "x"))


# cmfb_follow

def follow_record(vcs_move=0.02, pg_move=0.012):
    periods = np.arange(4)
    rises = START + periods * PERIOD
    falls = rises + TRACK
    step_at = falls[1] + 50 * NS
    marks = np.concatenate((records.edge_marks(rises), records.edge_marks(falls), [step_at]))
    time = records.uneven_grid(falls[-1] + 20 * NS, marks, np.random.default_rng(2), spacing=1 * NS)
    common = records.steps(time, [step_at], [0.0, 20 * UA])
    moved = common / (20 * UA)
    return {
        "time": time, "iip": 5 * UA + common, "iin": -5 * UA + common,
        "phaz": records.edges(time, rises, falls),
        "vcs": 2.1 + vcs_move * moved, "pg": 2.3 + pg_move * moved, "xcm": 1.2 + 0.01 * moved,
        "vcsref": np.full_like(time, 2.09), "vbcm": np.full_like(time, 2.31),
    }


def test_follow_ratio(tmp_path):
    result = figures("cmfb_follow", write(tmp_path, follow_record()))
    assert result["follow"] == pytest.approx(0.6, abs=1e-6)
    assert result["vcs_step_mv"] == pytest.approx(20.0, abs=1e-6)
    assert result["pg_step_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["vcs_v"] == pytest.approx(2.1)
    assert result["xcm_v"] == pytest.approx(1.2)
    assert result["vbcm_v"] == pytest.approx(2.31)


def test_frozen_gates_show(tmp_path):
    result = figures("cmfb_follow", write(tmp_path, follow_record(pg_move=0.0)))
    assert result["follow"] == pytest.approx(0.0, abs=1e-9)


def test_still_vcs_fails(tmp_path):
    fails("cmfb_follow", write(tmp_path, follow_record(vcs_move=0.0)))


@pytest.mark.parametrize("column", ["pg", "vcs", "vcsref"])
def test_follow_missing_column(tmp_path, column):
    fails("cmfb_follow", write(tmp_path, follow_record(), drop=column))


# step_lead

def test_step_lead(tmp_path):
    result = figures("step_lead", write(tmp_path, step_record()))
    assert result["lead_ns"] == pytest.approx((TRACK - CHANGE + EDGE / 2) / NS, abs=1e-6)
    assert result["error_ua"] == pytest.approx(0.29, abs=1e-4)


# headroom

LEVELS = [-200 + 25 * k for k in range(17)]


def headroom_record(margins, levels=LEVELS):
    # margins maps a device to a function of (phase, level) giving vds - vdsat in volts
    count = len(levels) + 1
    periods = np.arange(count + 1)
    rises = START + periods * PERIOD
    falls = rises + TRACK
    hold_rises = falls + GAP
    hold_falls = rises + PERIOD - GAP
    changes = falls[:-1] + 50 * NS
    marks = np.concatenate([records.edge_marks(values)
                            for values in (rises, falls, hold_rises, hold_falls, changes)])
    time = records.uneven_grid(hold_falls[count - 1] + 20 * NS, marks, np.random.default_rng(6),
                               spacing=2 * NS)

    drive = records.steps(time, changes[:len(levels)], [levels[0]] + list(levels))
    table = {"time": time, "xdut.phi_az": records.edges(time, rises, falls),
             "xdut.phi_h": records.edges(time, hold_rises, hold_falls),
             "wp": drive / 2, "wn": -drive / 2}
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, count)
    in_track = time < falls[index]
    # the track of period k takes sample k, which the following hold keeps
    level_now = np.array([levels[min(max(k - 1, 0), len(levels) - 1)] for k in index])
    for device, margin in margins.items():
        vdsat = 0.25 + 0.001 * np.abs(level_now)
        vds = vdsat + np.array([margin("track" if track else "hold", level)
                                for track, level in zip(in_track, level_now)])
        sign = -1.0 if "xp" in device else 1.0
        table[f"@n.xdut.xcore.{device}.nsg13_hv_nmos[vds]"] = sign * vds
        table[f"@n.xdut.xcore.{device}.nsg13_hv_nmos[vdss]"] = sign * vdsat
    return table


def memory(phase, level):
    return 0.4 - (0.0015 * level if phase == "track" else 0.0)


def cascode(phase, level):
    return 0.35 + (0.0009 * level if phase == "hold" else 0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_worst_device(tmp_path, order):
    devices = [("xcopier.xn1f", memory), ("xbuffer.xp4r", cascode)][::order]
    result = figures("headroom", write(tmp_path, headroom_record(dict(devices))))
    assert result["xcopier_xn1f_mv"] == pytest.approx(100.0, abs=1e-3)
    assert result["xbuffer_xp4r_mv"] == pytest.approx(170.0, abs=1e-3)
    assert result["worst_mv"] == pytest.approx(100.0, abs=1e-3)


def test_headroom_needs_seventeen_levels(tmp_path):
    record = headroom_record({"xcopier.xn1f": memory}, levels=LEVELS[:16])
    assert "17 levels" in fails("headroom", write(tmp_path, record))


def test_headroom_needs_both_values(tmp_path):
    record = headroom_record({"xcopier.xn1f": memory, "xbuffer.xp4r": cascode})
    assert "xbuffer_xp4r" in fails("headroom", write(
        tmp_path, record, drop="@n.xdut.xcore.xbuffer.xp4r.nsg13_hv_nmos[vdss]"))


@pytest.mark.parametrize("column", ["xdut.phi_az", "xdut.phi_h", "wp"])
def test_headroom_missing_column(tmp_path, column):
    fails("headroom", write(tmp_path, headroom_record({"xcopier.xn1f": memory}), drop=column))


def test_headroom_garbled(tmp_path):
    fails("headroom", corrupt(write(tmp_path, headroom_record({"xcopier.xn1f": memory})), "1..2"))


def test_headroom_reads_a_repeated_scale(tmp_path):
    record = headroom_record({"xcopier.xn1f": memory})
    path = write(tmp_path, record)
    lines = path.read_text().splitlines()
    lines = [line + " " + line.split()[0] for line in lines]
    path.write_text("\n".join(lines) + "\n")
    assert figures("headroom", path)["worst_mv"] == pytest.approx(100.0, abs=1e-3)

    lines[5] = lines[5].rsplit(" ", 1)[0] + " 1.0e-3"
    path.write_text("\n".join(lines) + "\n")
    assert "differ" in fails("headroom", path)


# dcfa on and off

def test_dcfa_spread_and_peak(tmp_path):
    from test_measure import PATTERN, pedestal_record
    for pattern in (PATTERN, PATTERN[::-1]):
        result = figures("dcfa", write(tmp_path, pedestal_record(pattern)))
        assert result["spread_ua"] == pytest.approx(0.18, abs=1e-4)
        assert result["peak_ua"] == pytest.approx(0.09, abs=1e-4)
        assert result["offset_ua"] == pytest.approx(1.3 + np.mean(PATTERN), abs=1e-4)


def test_dcfa_needs_every_level(tmp_path):
    from test_measure import PATTERN, pedestal_record
    fails("dcfa", write(tmp_path, pedestal_record(PATTERN + [0.02], short=3)))
    fails("dcfa", write(tmp_path, pedestal_record(PATTERN[:16])))


# release of rst_n

RELEASE_LEVELS = [(-90, 90), (-45, 45), (0, 0), (45, -45), (90, -90), (55, -35)]


def release_record(release=START + 1 * NS, errors=(0.4, 0.1, -0.2, 0.9, 0.0, -0.1)):
    ideal_p, ideal_n, held_p, held_n = [], [], [], []
    for (p, n), error in zip(RELEASE_LEVELS, errors):
        for repeat in range(2):
            half = (p - n) / 2
            extra = 3.0 if repeat == 0 else error
            ideal_p.append(p * UA)
            ideal_n.append(n * UA)
            held_p.append((half + extra) * UA)
            held_n.append(-half * UA)
    table = records.clocked(ideal_p, ideal_n, held_p, held_n)
    time = table["time"]
    # clk2x rises with phi_az here, once a track
    table["ck"] = records.edges(time, START + PERIOD * np.arange(20) - PERIOD,
                                START + PERIOD * np.arange(20) - PERIOD + 125 * NS)
    # a slow ramp, so that the random grid finds its midpoint exactly
    table["rstn"] = VDD * np.clip((time - release) / (40 * NS), 0.0, 1.0)
    return table


def test_release_figures(tmp_path):
    result = figures("release", write(tmp_path, release_record()))
    assert result["release_ns"] == pytest.approx((START + 21 * NS) / NS, abs=1e-3)
    assert result["after_edge_ns"] == pytest.approx(21.0, abs=1e-3)
    # the sample after the release carries 3 ua more and is never valid
    assert result["first_ua"] == pytest.approx(0.4, abs=1e-4)
    assert result["first_ns"] == pytest.approx((START + PERIOD + TRACK) / NS, abs=0.01)
    assert result["error_ua"] == pytest.approx(0.9, abs=1e-4)


def test_release_worst_first(tmp_path):
    result = figures("release", write(tmp_path, release_record(errors=(-0.9, 0.1, -0.2, 0.4, 0.0, -0.1))))
    assert result["first_ua"] == pytest.approx(0.9, abs=1e-4)
    assert result["error_ua"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("column", ["rstn", "ck", "phh"])
def test_release_missing_column(tmp_path, column):
    assert "missing column" in fails("release", write(tmp_path, release_record(), drop=column))


def test_release_twice_fails(tmp_path):
    table = release_record()
    time = table["time"]
    table["rstn"] = table["rstn"] * (1 - np.clip((time - 3 * PERIOD) / (40 * NS), 0, 1)) + VDD * np.clip(
        (time - 3 * PERIOD - 100 * NS) / (40 * NS), 0, 1)
    assert "rises 2 times" in fails("release", write(tmp_path, table))


# supply step

UP_AT = START + 5 * PERIOD + 100 * NS
DOWN_AT = START + 14 * PERIOD + 100 * NS
ERROR_UP = [1.2, 0.4, 0.2, 0.05, 0.05, 0.05, 0.05, 0.05, 0.05]
ERROR_DOWN = [-0.8, -0.2, -0.05, -0.05, -0.05, -0.05, -0.05, -0.05, -0.05, -0.05]
COMMON_UP = [-0.3, -0.12, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
COMMON_DOWN = [0.5, 0.05, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]


def supply_record(step=0.1, error_down=ERROR_DOWN):
    # +100 ua in, held error 0.2 ua and common mode 7 ua before the supply moves
    errors = [0.2] * 5 + [0.2 + e for e in ERROR_UP] + [0.25 + e for e in error_down]
    commons = [7.0] * 5 + [7.0 + c for c in COMMON_UP] + [7.0 + c for c in COMMON_DOWN]
    ideal_p = [50 * UA] * len(errors)
    ideal_n = [-50 * UA] * len(errors)
    held_p = [(50 + e / 2 + c) * UA for e, c in zip(errors, commons)]
    held_n = [(-50 - e / 2 + c) * UA for e, c in zip(errors, commons)]
    table = records.clocked(ideal_p, ideal_n, held_p, held_n)
    table["supply"] = records.steps(table["time"], [UP_AT, DOWN_AT], [VDD, VDD + step, VDD])
    return table


def test_supply_step_known_answer(tmp_path):
    result = figures("supply_step", write(tmp_path, supply_record()))
    assert result["up_mv"] == pytest.approx(100.0)
    assert result["down_mv"] == pytest.approx(-100.0)
    assert result["error_up_before_ua"] == pytest.approx(0.2, abs=1e-6)
    assert result["error_up_ua_per_v"] == pytest.approx(0.5, abs=1e-5)
    assert result["error_up_peak_ua"] == pytest.approx(1.2, abs=1e-6)
    assert result["error_up_samples"] == 3
    assert result["error_down_before_ua"] == pytest.approx(0.25, abs=1e-6)
    assert result["error_down_ua_per_v"] == pytest.approx(0.5, abs=1e-5)
    assert result["error_down_peak_ua"] == pytest.approx(-0.8, abs=1e-6)
    assert result["error_down_samples"] == 2
    assert result["common_up_before_ua"] == pytest.approx(7.0, abs=1e-6)
    assert result["common_up_ua_per_v"] == pytest.approx(0.0, abs=1e-5)
    assert result["common_up_peak_ua"] == pytest.approx(-0.3, abs=1e-6)
    assert result["common_up_samples"] == 2
    assert result["common_down_peak_ua"] == pytest.approx(0.5, abs=1e-6)
    assert result["common_down_samples"] == 1


def test_supply_step_of_the_other_sign(tmp_path):
    # the same answer to a dip instead of a rise, so every slope changes its sign
    result = figures("supply_step", write(tmp_path, supply_record(step=-0.1)))
    assert result["down_mv"] == pytest.approx(-100.0)
    assert result["up_mv"] == pytest.approx(100.0)
    assert result["error_down_ua_per_v"] == pytest.approx(-0.5, abs=1e-5)
    assert result["error_up_ua_per_v"] == pytest.approx(-0.5, abs=1e-5)
    assert result["error_down_peak_ua"] == pytest.approx(1.2, abs=1e-6)
    assert result["error_up_peak_ua"] == pytest.approx(-0.8, abs=1e-6)


def test_supply_step_keeps_a_shift(tmp_path):
    # the error stays 0.3 ua lower once the supply is back, and settles there after one sample
    result = figures("supply_step", write(tmp_path, supply_record(error_down=[e - 0.25 for e in ERROR_DOWN])))
    assert result["error_down_ua_per_v"] == pytest.approx(3.0, abs=1e-5)
    assert result["error_down_peak_ua"] == pytest.approx(-1.05, abs=1e-6)
    assert result["error_down_samples"] == 2


def test_supply_step_must_settle(tmp_path):
    ringing = ERROR_DOWN[:7] + [0.15, -0.15, 0.15]
    assert "not settled" in fails("supply_step", write(tmp_path, supply_record(error_down=ringing)))


def test_supply_step_needs_a_step(tmp_path):
    assert "no step" in fails("supply_step", write(tmp_path, supply_record(step=0.0)))


@pytest.mark.parametrize("column", ["supply", "ion", "iip"])
def test_supply_step_missing_column(tmp_path, column):
    assert "missing column" in fails("supply_step", write(tmp_path, supply_record(), drop=column))


def test_supply_step_garbled(tmp_path):
    fails("supply_step", corrupt(write(tmp_path, supply_record()), "1e-3x", field=7))
