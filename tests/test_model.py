import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

LEVELS = np.arange(-200e-6, 200.1e-6, 25e-6)
CASES = ROOT / "tests" / "cases"


# agreement of two pedestal curves

def test_agreement_removes_each_offset_and_gain_counts():
    transistors = 0.3e-6 + 1e-4 * LEVELS
    model_curve = -1.0e-6 + 1e-4 * LEVELS
    assert model.agreement((LEVELS, model_curve), (LEVELS, transistors)) == pytest.approx(0, abs=1e-15)

    # a gain error of 1e-4 against none: +-20 na at the ends after the mean is removed
    assert model.agreement((LEVELS, 0 * LEVELS), (LEVELS, transistors)) == pytest.approx(20e-9)


def test_agreement_picks_the_largest_gap_in_both_orders():
    bump = np.zeros(LEVELS.size)
    bump[3], bump[12] = 30e-9, -50e-9
    gap = bump - bump.mean()
    expected = float(np.max(np.abs(gap)))
    assert expected == pytest.approx(50e-9 + bump.mean())
    assert model.agreement((LEVELS, bump), (LEVELS, 0 * bump)) == pytest.approx(expected)
    assert model.agreement((LEVELS, 0 * bump), (LEVELS, bump)) == pytest.approx(expected)

    swapped = bump[::-1].copy()
    assert model.agreement((LEVELS, swapped), (LEVELS, 0 * bump)) == pytest.approx(expected)


def test_agreement_pairs_levels_by_value_not_by_order():
    curve = 1e-4 * LEVELS
    shuffled = np.random.default_rng(3).permutation(LEVELS.size)
    assert model.agreement((LEVELS[shuffled], curve[shuffled]), (LEVELS, curve)) == pytest.approx(
        0, abs=1e-15)


@pytest.mark.parametrize("other", [
    (LEVELS[:-1], np.zeros(LEVELS.size - 1)),
    (LEVELS + 1e-6, np.zeros(LEVELS.size)),
    (np.zeros(0), np.zeros(0)),
    (LEVELS, np.full(LEVELS.size, np.nan)),
    (LEVELS, np.zeros(LEVELS.size - 1)),
])
def test_agreement_rejects_curves_that_do_not_pair(other):
    with pytest.raises(measure.MeasureError):
        model.agreement((LEVELS, np.zeros(LEVELS.size)), other)


# sndr of a coherent record

def tone(cycles, amplitude, length=4096, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def test_sndr_of_a_sine_with_one_spur():
    signal = tone(449, 160.0)
    assert model.sndr(signal + tone(3 * 449 % 4096, 1.6), cycles=449) == pytest.approx(40.0, abs=1e-6)
    assert model.sndr(signal + tone(17, 3.2), cycles=449) == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_sndr_of_a_sine_with_white_noise():
    noise = np.random.default_rng(5).normal(0, 0.113, 4096)
    expected = 10 * math.log10((160.0 ** 2 / 2) / np.mean((noise - noise.mean()) ** 2))
    assert model.sndr(tone(449, 160.0) + noise, cycles=449) == pytest.approx(expected, abs=0.1)
    assert 60 < expected < 61


def test_sndr_ignores_dc_and_clamps_an_exact_sine():
    assert model.sndr(tone(449, 160.0) + 5.0, cycles=449) > 250


@pytest.mark.parametrize("record", [np.zeros(4096), np.full(4096, np.nan), np.ones(8)])
def test_sndr_rejects_bad_records(record):
    with pytest.raises(measure.MeasureError):
        model.sndr(record)


def test_sndr_rejects_a_signal_in_the_wrong_bin():
    with pytest.raises(measure.MeasureError):
        model.sndr(tone(448, 160.0), cycles=449)


# parameters from the block benches

def second_order(frequency, tau, zeta, scale=-3.0):
    s = 2j * np.pi * frequency
    return scale / (1 + 2 * zeta * tau * s + (tau * s) ** 2)


def test_loop_fit_recovers_a_known_loop():
    frequency = np.geomspace(1e5, 1e9, 81)
    tau, zeta = model.loop_fit(frequency, second_order(frequency, 4e-9, 0.75))
    assert tau == pytest.approx(4e-9, rel=1e-3)
    assert zeta == pytest.approx(0.75, rel=1e-3)
    tau, zeta = model.loop_fit(frequency, second_order(frequency, 8e-9, 0.4))
    assert (tau, zeta) == pytest.approx((8e-9, 0.4), rel=1e-3)


def test_loop_fit_rejects_an_undamped_or_flat_response():
    frequency = np.geomspace(1e5, 1e9, 81)
    s = 2j * np.pi * frequency
    with pytest.raises(measure.MeasureError):
        model.loop_fit(frequency, 1 / (1 - 2e-9 * s + (4e-9 * s) ** 2))
    with pytest.raises(measure.MeasureError):
        model.loop_fit(frequency[:3], np.ones(3))


def dcfa_sweep(own, gain, pole):
    # va carries own alone where the amplifier is out, and (1 + gain) times own below its pole
    frequency = np.geomspace(1e4, 1e8, 41)
    capacitance = own * (1 + gain / (1 + 1j * frequency / pole))
    v = 1 / (2j * np.pi * frequency * capacitance)
    d = 0.9 * v
    o = gain * 50 * d / (1 + 1j * frequency / pole)
    return frequency, v, d, o


def test_dcfa_terms_of_a_known_sweep():
    # the settled attenuation is the capacitance at 10 khz over the one at 100 mhz
    frequency, v, d, o = dcfa_sweep(1e-12, 1000.0, 1e3)
    terms = model.dcfa_terms(frequency, v, d, o)
    own = abs(1 + 1000 / (1 + 1j * 1e5))
    assert terms["dcfa_attenuation"] == pytest.approx(abs(1 + 1000 / (1 + 10j)) / own, rel=1e-6)
    assert terms["c_va_f"] == pytest.approx(1e-12 * own, rel=1e-6)
    assert terms["dcfa_gain"] == pytest.approx(50000 / abs(1 + 10j), rel=1e-6)

    # ten times the amplifier's gain, ten times the attenuation where the amplifier answers
    frequency, v, d, o = dcfa_sweep(1e-12, 10000.0, 1e3)
    stronger = model.dcfa_terms(frequency, v, d, o)["dcfa_attenuation"]
    assert stronger / terms["dcfa_attenuation"] == pytest.approx(10, rel=0.01)


def test_dcfa_terms_reject_a_sweep_that_misses_the_read():
    frequency, v, d, o = dcfa_sweep(1e-12, 1000.0, 1e3)
    with pytest.raises(measure.MeasureError):
        model.dcfa_terms(frequency[:10], v[:10], d[:10], o[:10])
    # from 0.1 mhz on it does not reach a decade below the read's 0.8 mhz
    with pytest.raises(measure.MeasureError):
        model.dcfa_terms(frequency[10:], v[10:], d[10:], o[10:])


def test_gain_error_terms_of_known_parameters():
    values = {"hold_gain": -8e-6, "x_coupling_gain": 9e-5, "track_kick_gain": 4e-5,
              "swing_pin_v_per_ua": 1.5e-3, "r_frontend_ohm": 10e6, "gm_loop_s": 1e-3,
              "q_s1_c_per_ua": 1e-18, "c_va_f": 1e-12, "dcfa_attenuation": 100.0}
    terms = model.gain_error(values)
    assert terms["hold"] == pytest.approx(-8e-6)
    assert terms["frontend"] == pytest.approx(-1.5e-4)
    assert terms["s1"] == pytest.approx(1e-5)
    assert terms["x"] == pytest.approx(9e-5)
    assert terms["kick"] == pytest.approx(4e-5)


# the bench's inputs

def write_noise(folder, density=1e-9):
    # flat spectra of one copier and one amplifier device, in place of the noise bench's output
    frequency = np.geomspace(1, 1e9, 181)
    names = ["frequency", "onoise_spectrum", "onoise_xcore.x1", "onoise_xamp.x2"]
    rows = np.column_stack([frequency, np.full(frequency.size, density * math.sqrt(2)),
                            np.full(frequency.size, density), np.full(frequency.size, density)])
    for name in ("noise_track.dat", "noise_hold.dat"):
        with open(folder / name, "w") as handle:
            handle.write(" " + " ".join(names) + "\n")
            for row in rows:
                handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / "noise_gm.txt").write_text("gm_loop 0.001\nk_dip 1.08\n")


# the synthetic clock and kick benches of a recorded case: phi_t 10 mv above its rail from 2 to
# 3 ns before phi_az falls, into a first-order h of 2 ns whose gain at each level is chosen so
# that the held current's change is KICK_SLOPE times the known response per unit gain times the
# level, which is then the straight line's slope
KICK_SLOPE = 0.04
KICK_TAU = 2e-9


def kick_per_unit_gain():
    excursion = pulse(0.01, 2e-9, 3e-9)
    return np.sum(1 / KICK_TAU * np.exp(-KICK_LAG / KICK_TAU) * excursion) * 5e-12


def write_clock_and_kick(folder):
    time = np.arange(0, 200e-9 + 2.5e-11, 5e-11)
    fall = 150e-9
    phaz = 3.3 * np.clip((fall - time) / 0.2e-9 + 0.5, 0, 1)
    before = fall - time
    pht = 3.3 + 0.01 * np.clip(np.minimum((before - 2e-9) / 0.2e-9, (3e-9 - before) / 0.2e-9), 0, 1)
    rows = np.column_stack((time, phaz, pht, np.full(time.size, 3.3)))
    with open(folder / "model_clock.dat", "w") as handle:
        handle.write(" time phaz pht supply\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    static = model.static_transfer(folder / "model_static.txt")
    gains = KICK_SLOPE * static["level"] / static["gm_read"]
    write_kick(folder / "model_kick.dat", [first_order(gain, KICK_TAU) for gain in gains])


def copy_case(tmp_path, name):
    # the block benches' output of the extracted blocks at tt, with synthetic noise spectra and
    # synthetic clock and kick benches, whose recorded output would be a long waveform
    folder = tmp_path / "run"
    folder.mkdir()
    for path in (CASES / name).iterdir():
        (folder / path.name).write_bytes(path.read_bytes())
    write_noise(folder)
    write_clock_and_kick(folder)
    return folder


def test_parameters_of_a_recorded_block_run(tmp_path):
    values, gain, diagnostics = model.parameters(copy_case(tmp_path, "model_blocks"))
    assert values["gm_loop_s"] == pytest.approx(1.11895e-3, rel=1e-3)
    assert values["swing_pin_v_per_ua"] == pytest.approx(1.2340e-3, rel=1e-3)
    assert diagnostics["swing_x_v_per_ua"] == pytest.approx(-1.3803e-3, rel=1e-3)
    assert diagnostics["r_x_ohm"] == pytest.approx(2.2771e8, rel=1e-3)
    assert diagnostics["x_coupling"] == pytest.approx(-7.5342e-5, rel=1e-3)
    assert values["hold_gain"] == pytest.approx(-5.007e-6, rel=1e-3)
    assert values["x_coupling_gain"] == pytest.approx(102.24e-6, rel=1e-3)
    assert diagnostics["static_gain"] == pytest.approx(-128.40e-6, rel=1e-3)
    assert values["dcfa_attenuation"] == pytest.approx(1530.0, rel=1e-3)
    assert values["track_kick_gain"] == pytest.approx(KICK_SLOPE * kick_per_unit_gain(), rel=2e-3)
    assert diagnostics["phi_t_excursion_v"] == pytest.approx(0.01, rel=1e-6)
    assert 1e-9 < values["tau_loop_s"] < 20e-9 and 0.3 < values["zeta_loop"] < 2
    assert gain > 100

    # both flat densities of 1 nv per root hz, frozen with the cds weight up to 1 ghz
    frequency = np.geomspace(1, 1e9, 181)
    frozen = measure.psd_rms(frequency, 1e-18 * measure.cds_weight(frequency)) * 1e-3
    assert values["noise_frozen_ua"] == pytest.approx(math.sqrt(2) * frozen * 1e6, rel=1e-6)
    assert values["noise_read_ua"] > 0


@pytest.mark.parametrize("text", [
    "",
    "gm_loop_s -0.001\n",
    "gm_loop_s 1e-3\ngm_loop_s 1e-3\n",
    "gm_loop_s 1e-3 extra\n",
    "gm_loop_s nan\n",
])
def test_parameters_reject_missing_and_garbled_values(tmp_path, text):
    folder = copy_case(tmp_path, "model_blocks")
    original = (folder / "model_blocks.txt").read_text().splitlines()
    kept = [line for line in original if not line.startswith("gm_loop_s")]
    (folder / "model_blocks.txt").write_text("\n".join(kept) + "\n" + text)
    with pytest.raises((measure.MeasureError, ValueError)):
        model.parameters(folder)


@pytest.mark.parametrize("text", ["", "x_coupling nan\n", "x_coupling\n"])
def test_parameters_reject_a_missing_or_garbled_coupling(tmp_path, text):
    folder = copy_case(tmp_path, "model_blocks")
    original = (folder / "model_blocks.txt").read_text().splitlines()
    kept = [line for line in original if not line.startswith("x_coupling")]
    assert len(kept) == len(original) - 1
    (folder / "model_blocks.txt").write_text("\n".join(kept) + "\n" + text)
    with pytest.raises((measure.MeasureError, ValueError)):
        model.parameters(folder)


def test_parameters_reject_a_missing_sweep(tmp_path):
    folder = copy_case(tmp_path, "model_blocks")
    (folder / "model_dcfa.dat").unlink()
    with pytest.raises(OSError):
        model.parameters(folder)


def test_bench_fails_without_its_folder(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model.py"]) == 1
    assert model.main(["model.py", str(tmp_path / "none")]) == 1
    assert model.main(["model.py", str(tmp_path)]) == 1


# straight-line gain error and the ratio of two of them

def test_straight_line_gain_of_a_known_line_with_a_bend():
    # a slope of -70 ppm with an offset and a symmetric bend that a straight line does not take
    errors = -70e-6 * LEVELS + 3e-9 + 1e-12 * (LEVELS / 200e-6) ** 2
    assert model.straight_line_gain((LEVELS, errors)) == pytest.approx(-70e-6, rel=1e-9)


def test_gain_ratio_keeps_its_order_and_sign():
    assert model.gain_ratio(-35e-6, -70e-6) == pytest.approx(0.5)
    assert model.gain_ratio(-70e-6, -35e-6) == pytest.approx(2.0)
    assert model.gain_ratio(35e-6, -70e-6) == pytest.approx(-0.5)


@pytest.mark.parametrize("curve", [
    (LEVELS[:2], np.zeros(2)),
    (LEVELS, np.zeros(LEVELS.size - 1)),
    (LEVELS, np.full(LEVELS.size, np.nan)),
    (np.full(LEVELS.size, 1e-6), np.zeros(LEVELS.size)),
])
def test_straight_line_gain_rejects_a_garbled_curve(curve):
    with pytest.raises(measure.MeasureError):
        model.straight_line_gain(curve)


@pytest.mark.parametrize("pair", [(1e-6, 0.0), (math.nan, 1e-6), (1e-6, math.inf)])
def test_gain_ratio_rejects_what_it_cannot_divide(pair):
    with pytest.raises(measure.MeasureError):
        model.gain_ratio(*pair)


# the static transfer of the block bench

def write_static(path, gain, pin_v_per_ua, swing_v_per_ua=-1.4e-3, gm=lambda level: 1e-3):
    levels = range(-200, 201, 25)
    path.write_text("level_ua error_na pin_v x_swing_v gm_read_s\n" + "".join(
        f"{level} {level * gain * 1e3!r} {level * pin_v_per_ua!r} {level * swing_v_per_ua!r} "
        f"{float(gm(level))!r}\n" for level in levels))


def test_static_transfer_known_answer(tmp_path):
    write_static(tmp_path / "static.txt", -50e-6, 1.5e-3)
    static = model.static_transfer(tmp_path / "static.txt")
    assert model.straight_line_gain((static["level"], static["error"])) == pytest.approx(-50e-6, rel=1e-6)
    assert model.straight_line_gain((static["level"], static["pin"])) == pytest.approx(1.5e3, rel=1e-9)
    assert model.straight_line_gain((static["level"], static["x_swing"])) == pytest.approx(-1.4e3, rel=1e-9)
    assert static["gm_read"] == pytest.approx(np.full(17, 1e-3))


@pytest.mark.parametrize("text", [
    "",
    "level_ua error_na pin_v x_swing_v gm_read_s\n0 0 0 0 1e-3\n25 0 0.03 -0.03 1e-3\n",
    "level_ua error_na pin_v x_swing_v gm_read_s\n0 x 0 0 1e-3\n",
    "level_ua held_ua pin_v\n0 0 0\n",
])
def test_static_transfer_rejects_a_short_or_garbled_file(tmp_path, text):
    (tmp_path / "static.txt").write_text(text)
    with pytest.raises((measure.MeasureError, ValueError)):
        model.static_transfer(tmp_path / "static.txt")


def test_static_transfer_rejects_the_old_columns(tmp_path):
    levels = np.arange(-200, 201, 25)
    (tmp_path / "static.txt").write_text("level_ua held_ua pin_v\n" + "".join(
        f"{level} {level} {level * 1e-3}\n" for level in levels))
    with pytest.raises(measure.MeasureError):
        model.static_transfer(tmp_path / "static.txt")


@pytest.mark.parametrize("bad", [0.0, -1e-3, math.nan])
def test_static_transfer_rejects_a_transconductance_that_is_not_positive(tmp_path, bad):
    write_static(tmp_path / "static.txt", -50e-6, 1.5e-3,
                 gm=lambda level: bad if level == 100 else 1e-3)
    with pytest.raises(measure.MeasureError):
        model.static_transfer(tmp_path / "static.txt")


def test_static_transfer_fails_without_its_file(tmp_path):
    with pytest.raises((measure.MeasureError, OSError)):
        model.static_transfer(tmp_path / "missing.txt")


def test_hold_gain_removes_the_front_end_loss(tmp_path):
    # a front end of 10 mohm and pins at 1.5 mv per ua lose 150 ppm; a copier error of -20 ppm
    # on top of it must come out as the hold gain alone
    folder = copy_case(tmp_path, "model_blocks")
    write_static(folder / "model_static.txt", -170e-6, 1.5e-3)
    values, _, diagnostics = model.parameters(folder)
    assert values["hold_gain"] == pytest.approx(-20e-6, abs=1e-9)
    assert values["swing_pin_v_per_ua"] == pytest.approx(1.5e-3, rel=1e-9)
    assert diagnostics["static_gain"] == pytest.approx(-170e-6, rel=1e-6)


# x's move coupled onto dip and din

def test_x_coupling_gain_of_a_flat_transconductance(tmp_path):
    # 1 ms, va - vb at -75 ppm of x and x moving by -1.4 mv per ua: +105 ppm
    write_static(tmp_path / "static.txt", 0.0, 0.0)
    static = model.static_transfer(tmp_path / "static.txt")
    assert model.x_coupling_gain(static, -75e-6) == pytest.approx(105e-6, rel=1e-9)
    assert model.x_coupling_gain(static, 75e-6) == pytest.approx(-105e-6, rel=1e-9)
    assert model.x_coupling_gain(static, 0.0) == 0.0


def test_x_coupling_gain_weighs_each_level_by_its_transconductance(tmp_path):
    # gm falls to half at the ends; the straight line through gm(l) k s l over the 17 levels
    # is k s times the mean of gm(l) l^2 over the mean of l^2
    def gm(level):
        return 1e-3 * (1 - 0.5 * (level / 200) ** 2)

    write_static(tmp_path / "static.txt", 0.0, 0.0, gm=gm)
    static = model.static_transfer(tmp_path / "static.txt")
    levels = np.arange(-200, 201, 25)
    weight = np.sum(np.array([gm(level) for level in levels]) * levels ** 2) / np.sum(levels ** 2)
    expected = -75e-6 * -1.4e-3 * weight * 1e6
    assert model.x_coupling_gain(static, -75e-6) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(105e-6 * 0.66406, rel=1e-4)


def test_parameters_carry_the_x_coupling_gain(tmp_path):
    folder = copy_case(tmp_path, "model_blocks")
    write_static(folder / "model_static.txt", -170e-6, 1.5e-3, swing_v_per_ua=-2e-3, gm=lambda level: 0.5e-3)
    text = (folder / "model_blocks.txt").read_text()
    (folder / "model_blocks.txt").write_text(
        "\n".join("x_coupling -1e-4" if line.startswith("x_coupling") else line
                  for line in text.splitlines()) + "\n")
    values, _, _ = model.parameters(folder)
    assert values["x_coupling_gain"] == pytest.approx(100e-6, rel=1e-9)


# phi_t's excursion before s4 opens, and the track state's response to it

KICK_FREQUENCY = np.arange(1, 1001) * 5e6
KICK_LAG = np.arange(0, 100e-9 + 2.5e-12, 5e-12)


def first_order(gain, tau):
    # h(s) = gain / tau exp(-s / tau)
    return gain / (1 + 2j * np.pi * KICK_FREQUENCY * tau)


def pulse(height, start, stop, edge=0.2e-9):
    return height * np.clip(np.minimum((KICK_LAG - start) / edge, (stop - KICK_LAG) / edge), 0, 1)


def test_kick_responses_of_a_first_order_loop():
    # a trapezoid of 10 mv from 2 to 3 ns before the fall into h of 2 ns and 5 ns
    for tau in (2e-9, 5e-9):
        excursion = pulse(0.01, 2e-9, 3e-9)
        exact = np.sum(1e-7 / tau * np.exp(-KICK_LAG / tau) * excursion) * 5e-12
        response = model.kick_responses(KICK_FREQUENCY, [first_order(1e-7, tau), first_order(-2e-7, tau)],
                                        KICK_LAG, excursion)
        assert response[0] == pytest.approx(exact, rel=2e-3)
        assert response[1] == pytest.approx(-2 * exact, rel=2e-3)
    # the same pulse 8 ns earlier has decayed by exp(-8 / 2)
    early = model.kick_responses(KICK_FREQUENCY, [first_order(1e-7, 2e-9)], KICK_LAG,
                                 pulse(0.01, 10e-9, 11e-9))
    late = model.kick_responses(KICK_FREQUENCY, [first_order(1e-7, 2e-9)], KICK_LAG,
                                pulse(0.01, 2e-9, 3e-9))
    assert early[0] / late[0] == pytest.approx(math.exp(-4), rel=0.02)


def test_kick_responses_of_no_excursion_or_no_transfer():
    transfer = first_order(1e-7, 2e-9)
    assert model.kick_responses(KICK_FREQUENCY, [transfer], KICK_LAG, 0 * KICK_LAG)[0] == 0.0
    assert model.kick_responses(KICK_FREQUENCY, [0 * transfer], KICK_LAG,
                                pulse(0.01, 2e-9, 3e-9))[0] == 0.0


@pytest.mark.parametrize("case", ["log grid", "offset grid", "nan", "short", "long excursion"])
def test_kick_responses_reject_a_bad_grid_or_input(case):
    frequency, transfer, lag, excursion = (KICK_FREQUENCY, first_order(1e-7, 2e-9), KICK_LAG,
                                           pulse(0.01, 2e-9, 3e-9))
    if case == "log grid":
        frequency = np.geomspace(5e6, 5e9, 1000)
    elif case == "offset grid":
        frequency = frequency + 1e6
    elif case == "nan":
        transfer = transfer.copy()
        transfer[10] = np.nan
    elif case == "short":
        frequency, transfer = frequency[:3], transfer[:3]
    else:
        lag = np.arange(0, 300e-9, 5e-12)
        excursion = np.zeros(lag.size)
    with pytest.raises(measure.MeasureError):
        model.kick_responses(frequency, [transfer], lag, excursion)


def clock_table(bump=0.01, lead=2.5e-9, vdd=3.3, falls=(480e-9, 980e-9)):
    # phi_az falls at each of falls, phi_t falls 6 ns after it and rises again 200 ns later,
    # with a gaussian bump of 0.3 ns on phi_t lead before each fall of phi_az
    time = np.arange(0, 1100e-9, 0.05e-9)
    phaz = np.full(time.size, vdd)
    pht = np.full(time.size, vdd)
    for fall in falls:
        phaz[(time > fall) & (time < fall + 200e-9)] = 0.0
        pht[(time > fall + 6e-9) & (time < fall + 200e-9)] = 0.0
        pht += bump * np.exp(-0.5 * ((time - fall + lead) / 0.3e-9) ** 2)
    return {"time": time, "phaz": phaz, "pht": pht, "supply": np.full(time.size, vdd)}


def test_phase_excursion_of_a_known_bump():
    lag, excursion = model.phase_excursion(clock_table())
    assert lag[0] == 0 and lag[-1] == pytest.approx(100e-9)
    peak = int(np.argmax(np.abs(excursion)))
    assert lag[peak] == pytest.approx(2.5e-9, abs=0.03e-9)
    assert excursion[peak] == pytest.approx(0.01, rel=0.02)

    lag, excursion = model.phase_excursion(clock_table(bump=-0.02, lead=4e-9))
    peak = int(np.argmax(np.abs(excursion)))
    assert lag[peak] == pytest.approx(4e-9, abs=0.03e-9)
    assert excursion[peak] == pytest.approx(-0.02, rel=0.02)


def test_phase_excursion_takes_the_last_whole_window():
    # a bump only before the second fall, so the first one must not be taken
    table = clock_table(bump=0.0)
    table["pht"] = table["pht"] + 0.01 * np.exp(-0.5 * ((table["time"] - 977.5e-9) / 0.3e-9) ** 2)
    lag, excursion = model.phase_excursion(table)
    assert np.max(excursion) == pytest.approx(0.01, rel=0.02)


@pytest.mark.parametrize("case", ["no fall", "phi_t low", "missing column", "fall too early"])
def test_phase_excursion_rejects_a_garbled_clock(case):
    table = clock_table()
    if case == "no fall":
        table["phaz"] = np.full(table["time"].size, 3.3)
    elif case == "phi_t low":
        # phi_t's fall placed before phi_az's, a swapped edge
        table["pht"] = np.where((table["time"] > 970e-9) & (table["time"] < 1050e-9), 0.0, table["pht"])
    elif case == "missing column":
        del table["pht"]
    else:
        table = clock_table(falls=(60e-9,))
    with pytest.raises(measure.MeasureError):
        model.phase_excursion(table)


def write_kick(path, transfers, frequency=KICK_FREQUENCY):
    blocks = []
    for transfer, grid in zip(transfers, frequency if np.ndim(frequency) == 2 else [frequency] * len(transfers)):
        rows = "".join(f" {f:.10e} {t.real:.10e} {t.imag:.10e}\n" for f, t in zip(grid, transfer))
        blocks.append(" frequency kick_re kick_im\n" + rows)
    path.write_text("".join(blocks))


def test_kick_transfers_read_one_block_a_level(tmp_path):
    transfers = [first_order(level * 1e-9, 2e-9) for level in range(-200, 201, 25)]
    write_kick(tmp_path / "kick.dat", transfers)
    frequency, read = model.kick_transfers(tmp_path / "kick.dat", 17)
    assert frequency == pytest.approx(KICK_FREQUENCY)
    assert read[0] == pytest.approx(transfers[0], rel=1e-9)
    assert read[16] == pytest.approx(transfers[16], rel=1e-9)


def test_kick_transfers_reject_a_missing_level_or_another_grid(tmp_path):
    transfers = [first_order(1e-7, 2e-9)] * 17
    write_kick(tmp_path / "kick.dat", transfers[:16])
    with pytest.raises(measure.MeasureError):
        model.kick_transfers(tmp_path / "kick.dat", 17)

    grids = [KICK_FREQUENCY] * 16 + [KICK_FREQUENCY * 1.01]
    write_kick(tmp_path / "kick.dat", transfers, np.array(grids))
    with pytest.raises(measure.MeasureError):
        model.kick_transfers(tmp_path / "kick.dat", 17)

    (tmp_path / "kick.dat").write_text("")
    with pytest.raises((measure.MeasureError, IndexError)):
        model.kick_transfers(tmp_path / "kick.dat", 17)


def test_parameters_reject_a_missing_clock(tmp_path):
    folder = copy_case(tmp_path, "model_blocks")
    (folder / "model_clock.dat").unlink()
    with pytest.raises(OSError):
        model.parameters(folder)


def test_parameters_reject_a_kick_sweep_short_of_a_level(tmp_path):
    folder = copy_case(tmp_path, "model_blocks")
    text = (folder / "model_kick.dat").read_text()
    (folder / "model_kick.dat").write_text(text[:text.rindex(" frequency")])
    with pytest.raises(measure.MeasureError):
        model.parameters(folder)
