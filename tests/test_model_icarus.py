import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

LEVELS = np.arange(-200, 200.1, 25)


def held(tmp_path, values, name="run", sine=False):
    return measure.samples(model.run_model(tmp_path, values, name, sine=sine))


def pedestal(tmp_path, values, name="run"):
    ideal, error = model.levels(held(tmp_path, values, name))
    return ideal * 1e6, error * 1e6


def test_ideal_parameters_hold_the_input_exactly(tmp_path):
    ideal, error = pedestal(tmp_path, {})
    assert ideal == pytest.approx(LEVELS, abs=1e-9)
    assert np.max(np.abs(error)) < 1e-9


def test_hold_gain_gives_its_gain_error(tmp_path):
    # -1e-3 of the input, -0.2 ua at +200 ua, and the sign follows
    ideal, error = pedestal(tmp_path, {"hold_gain": -1e-3})
    assert error == pytest.approx(-1e-3 * ideal, abs=1e-7)

    ideal, error = pedestal(tmp_path, {"hold_gain": 0.5e-3}, "positive")
    assert error == pytest.approx(0.5e-3 * ideal, abs=1e-7)


@pytest.mark.parametrize("term, gain, other, other_gain", [
    ("x_coupling_gain", 1e-3, "hold_gain", -1.5e-3),
    ("track_kick_gain", 0.8e-3, "x_coupling_gain", -2e-3),
])
def test_gain_term_adds_to_the_other_terms(tmp_path, term, gain, other, other_gain):
    ideal, error = pedestal(tmp_path, {term: gain})
    assert error == pytest.approx(gain * ideal, abs=1e-7)

    ideal, error = pedestal(tmp_path, {term: gain, other: other_gain}, "sum")
    assert error == pytest.approx((gain + other_gain) * ideal, abs=1e-7)


def test_front_end_and_s1_terms_have_their_signs(tmp_path):
    values = {"swing_pin_v_per_ua": 2e-3, "r_frontend_ohm": 10e6}
    ideal, error = pedestal(tmp_path, values, "frontend")
    assert error == pytest.approx(-2e-4 * ideal, abs=1e-7)

    values = {"gm_loop_s": 1e-3, "q_s1_c_per_ua": 1e-17, "c_va_f": 1e-12, "dcfa_attenuation": 50.0}
    ideal, error = pedestal(tmp_path, values, "s1")
    assert error == pytest.approx(2e-4 * ideal, abs=1e-7)


def test_offset_is_added_to_every_level(tmp_path):
    ideal, error = pedestal(tmp_path, {"offset_ua": 0.7})
    assert error == pytest.approx(np.full(LEVELS.size, 0.7), abs=1e-7)


def test_common_mode_does_not_reach_the_outputs(tmp_path):
    samples = held(tmp_path, {"offset_ua": 0.4})
    assert samples.held_p == pytest.approx(-samples.held_n, abs=1e-15)


def test_seeded_noise_repeats_and_has_its_rms(tmp_path):
    values = {"noise_frozen_ua": 0.3, "noise_read_ua": 0.4}
    first = held(tmp_path, values, "first", sine=True)
    second = held(tmp_path, values, "second", sine=True)
    assert np.array_equal(first.held_diff, second.held_diff)

    other = held(tmp_path, dict(values, seed=2), "other", sine=True)
    assert not np.array_equal(first.held_diff, other.held_diff)

    # against the same run without noise, so that the loop's lag on the sine drops out
    silent = held(tmp_path, {}, "silent", sine=True)
    noise = (first.held_diff - silent.held_diff) * 1e6
    assert np.std(noise) == pytest.approx(0.5, rel=0.05)
    assert abs(np.mean(noise)) < 0.05


def test_sndr_of_the_noisy_model_follows_its_noise(tmp_path):
    samples = held(tmp_path, {"noise_frozen_ua": 1.0}, sine=True)
    expected = 10 * math.log10((160.0 ** 2 / 2) / 1.0 ** 2)
    assert model.sndr(samples.held_diff[-4096:], cycles=449) == pytest.approx(expected, abs=0.3)


def test_a_slow_loop_misses_a_level_that_changes_late(tmp_path):
    # with a 100 ns time constant the track of 250 ns does not settle the 25 ua steps
    ideal, error = pedestal(tmp_path, {"tau_loop_s": 100e-9, "zeta_loop": 1.0})
    assert np.all(error[1:] < -0.1)


@pytest.mark.parametrize("values", [{"r_x_q_ohm": 1e6}, {"hold_gain": math.nan},
                                    {"hold_gain": math.inf}])
def test_a_garbled_parameter_stops_the_model(tmp_path, values):
    with pytest.raises(measure.MeasureError):
        model.run_model(tmp_path, values, "garbled")


def test_a_broken_model_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "isocash.sv"
    broken.write_text(model.MODEL_SOURCES[1].read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "MODEL_SOURCES", (model.MODEL_SOURCES[0], broken))
    with pytest.raises(measure.MeasureError):
        model.run_model(tmp_path, {}, "broken")
