import functools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import noise_check  # noqa: E402
import records  # noqa: E402
from records import NS, UA  # noqa: E402

SIGMA = 0.5 * UA
GM = 1e-3
RESISTANCE = 2e3
QUIET = 4
INJECTED = 110
# a long step keeps the synthetic record small
STEP = 20 * NS


def flat_transfer(step, resistance=RESISTANCE):
    frequency = np.geomspace(1e3, 20 / step, 400)
    return frequency, resistance * np.ones(frequency.size, dtype=complex)


def pole_transfer(step, pole, resistance=RESISTANCE):
    frequency = np.geomspace(1e3, 20 / step, 400)
    return frequency, resistance / (1 + 1j * frequency / pole)


def held_pole_variance(sigma, step, pole):
    # steps held for step seconds through a single pole, averaged over the sampling phase:
    # sigma^2/step times the energy of the pole's response to one step
    w = 2 * np.pi * pole
    decay = math.exp(-w * step)
    energy = (step - 2 * (1 - decay) / w + (1 - decay ** 2) / (2 * w)
              + (1 - decay) ** 2 / (2 * w))
    return sigma ** 2 / step * energy


# prediction

def test_flat_transfer_passes_the_source_variance():
    step = 2 * NS
    frequency, transfer = flat_transfer(step)
    variance = noise_check.predicted_variance(frequency, transfer, GM, SIGMA, step)
    assert variance == pytest.approx((GM * RESISTANCE * SIGMA) ** 2, rel=0.01)


@pytest.mark.parametrize("pole", [4e6, 40e6, 400e6])
def test_single_pole_against_closed_form(pole):
    step = 2 * NS
    frequency, transfer = pole_transfer(step, pole)
    variance = noise_check.predicted_variance(frequency, transfer, GM, SIGMA, step)
    expected = (GM * RESISTANCE) ** 2 * held_pole_variance(SIGMA, step, pole)
    assert variance == pytest.approx(expected, rel=0.01)


def test_sinc_shape_is_taken():
    # at 40 mhz and 2 ns steps the white estimate is 15% high
    step, pole = 2 * NS, 40e6
    frequency, transfer = pole_transfer(step, pole)
    variance = noise_check.predicted_variance(frequency, transfer, GM, SIGMA, step)
    white = (GM * RESISTANCE) ** 2 * 2 * SIGMA ** 2 * step * np.pi / 2 * pole
    assert variance < 0.9 * white


def test_source_density_integrates_to_its_variance():
    frequency = np.linspace(0, 2000 / STEP, 2_000_001)
    density = noise_check.source_psd(frequency, SIGMA, STEP)
    assert density[0] == pytest.approx(2 * SIGMA ** 2 * STEP)
    assert measure.trapezoid(density, frequency) == pytest.approx(SIGMA ** 2, rel=1e-3)


@pytest.mark.parametrize("damage", ["narrow", "late_start", "falling", "nan", "gm", "sigma"])
def test_prediction_rejects(damage):
    step = 2 * NS
    frequency, transfer = flat_transfer(step)
    gm, sigma = GM, SIGMA
    if damage == "narrow":
        frequency, transfer = frequency[:-100], transfer[:-100]
    elif damage == "late_start":
        frequency, transfer = frequency[200:], transfer[200:]
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "nan":
        transfer[7] = np.nan
    elif damage == "gm":
        gm = -GM
    else:
        sigma = 0.0
    with pytest.raises(measure.MeasureError):
        noise_check.predicted_variance(frequency, transfer, gm, sigma, step)


# decks

def test_compose_puts_the_run_first_and_its_parameters_last(tmp_path):
    deck = tmp_path / "benches" / "check.sp"
    deck.parent.mkdir()
    deck.write_text("check deck\n.include parts.spice\n.param noise_step = 2n\nr1 a 0 1k\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.param vdd=3.0\n.param noise_step=20n\n")
    lines = noise_check.compose(deck, header, tmp_path / "cells.spice").splitlines()
    assert lines[0] == "check deck"
    assert lines[1] == f'.include "{header}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert lines[3] == f'.include "{(deck.parent / "parts.spice").resolve()}"'
    assert lines.index(".param noise_step = 2n") < lines.index(".param noise_step=20n")
    assert lines[-3:] == [".param vdd=3.0", ".param noise_step=20n", ".end"]
    assert lines.count(".end") == 1


# the recorded source

def stepped(draws, step, time):
    # each draw holds from its step's start, and the record has a point on either side of it
    index = np.clip(np.ceil(time / step - 1e-9).astype(int) - 1, 0, len(draws) - 1)
    return draws[index]


def source_grid(end, step):
    edges = step * np.arange(1, int(end / step) + 1)
    inner = np.linspace(0, end, int(end / (step / 3)))
    return np.unique(np.concatenate((inner, edges, edges + 1e-12)))


def unit_draws(count, seed=7):
    draws = np.random.default_rng(seed).standard_normal(count)
    return draws / np.sqrt(np.mean(draws ** 2))


def test_source_rms_of_held_draws():
    time = source_grid(2000 * STEP, STEP)
    draws = 1.3 * unit_draws(2001)
    rms = noise_check.source_rms({"time": time, "random": stepped(draws, STEP, time)}, STEP)
    assert rms == pytest.approx(1.3, rel=0.02)


def test_source_changing_within_a_step_fails():
    time = source_grid(2000 * STEP, STEP / 2)
    random = stepped(unit_draws(4001), STEP / 2, time)
    with pytest.raises(measure.MeasureError):
        noise_check.source_rms({"time": time, "random": random}, STEP)


def test_source_held_for_two_steps_fails():
    time = source_grid(2000 * STEP, STEP)
    random = stepped(np.repeat(unit_draws(1001), 2), STEP, time)
    with pytest.raises(measure.MeasureError):
        noise_check.source_rms({"time": time, "random": random}, STEP)


# the whole script on a synthetic run folder

def known_set(count, variance, seed=11):
    values = np.random.default_rng(seed).standard_normal(count)
    values -= values.mean()
    return values * math.sqrt(variance / np.var(values, ddof=1))


@functools.lru_cache(maxsize=None)
def transient_record(scale=1.0, quiet_spread=0.0):
    # a first sample that is never valid, quiet samples, then the injected ones
    target = (GM * RESISTANCE * SIGMA) ** 2 * scale
    diff = np.concatenate(([40 * UA], 3e-12 + quiet_spread * UA * np.arange(QUIET) / QUIET,
                           known_set(INJECTED, target)))
    zeros = np.zeros(diff.size)
    table = records.clocked(zeros, zeros, 2 * UA + diff / 2, 2 * UA - diff / 2, spacing=5 * NS)

    time = np.unique(np.concatenate((table["time"], source_grid(table["time"][-1], STEP))))
    time = time[time <= table["time"][-1]]
    table = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    table["time"] = time
    table["random"] = stepped(unit_draws(int(time[-1] / STEP) + 2), STEP, time)
    start = records.sampling_instant(QUIET) + 100 * NS
    table["gate"] = np.clip(table["phaz"] / records.VDD, 0, 1) * (time > start)
    return table


def write_folder(folder, scale=1.0, quiet_spread=0.0):
    table = transient_record(scale, quiet_spread)
    records.write_table(folder / "noise_transient.dat", table)
    frequency, transfer = flat_transfer(STEP)
    rows = np.column_stack((frequency, transfer.real, transfer.imag, transfer.real / 4, transfer.imag))
    with open(folder / "transfer.dat", "w") as handle:
        handle.write(" frequency h_re h_im va_re va_im\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / "transfer_gm.txt").write_text(f"gm_loop {GM}\nk_dip 1.04\n")
    (folder / "noise_source.txt").write_text(f"sigma {SIGMA}\nstep {STEP}\n")


def run_script(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_check.py"), str(folder)],
                          capture_output=True, text=True, timeout=120, env=environment)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def test_script_matches_a_known_variance(tmp_path):
    write_folder(tmp_path)
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    rms = GM * RESISTANCE * SIGMA * 1e9
    assert figures["measured_na"] == pytest.approx(rms, rel=1e-3)
    assert figures["predicted_na"] == pytest.approx(rms, rel=0.01)
    assert figures["ratio"] == pytest.approx(1.0, rel=0.02)
    assert figures["samples"] == INJECTED
    assert figures["uncertainty"] == pytest.approx(math.sqrt(2 / (INJECTED - 1)))
    assert figures["floor_na"] < 1e-3
    assert figures["source_rms"] == pytest.approx(1.0, rel=0.01)
    assert figures["gm_loop_ms"] == pytest.approx(1.0)
    assert figures["va_only_na"] == pytest.approx(rms / 4, rel=0.01)
    assert figures["step_ns"] == pytest.approx(STEP / NS)


def test_script_fails_on_twice_the_variance(tmp_path):
    write_folder(tmp_path, scale=2.0)
    done, figures = run_script(tmp_path)
    assert done.returncode != 0
    assert figures["ratio"] == pytest.approx(2.0, rel=0.02)
    assert "outside" in done.stderr


def test_quiet_samples_stay_out_of_the_variance(tmp_path):
    # quiet samples far from the injected set would move the variance if they were counted
    write_folder(tmp_path, quiet_spread=5.0)
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["ratio"] == pytest.approx(1.0, rel=0.02)
    assert figures["floor_na"] == pytest.approx(
        1e3 * 5.0 * np.std(np.arange(QUIET) / QUIET, ddof=1), rel=1e-3)


def damage_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("damage", [
    "no_transient", "no_transfer", "no_gm", "no_source", "garbled_transient", "garbled_transfer",
    "garbled_gm", "no_step", "small_k", "no_gate", "few_injected", "partial_gate", "renamed_va"])
def test_script_fails_on_bad_input(tmp_path, damage):
    write_folder(tmp_path)
    transient = tmp_path / "noise_transient.dat"
    if damage.startswith("no_") and damage not in ("no_step", "no_gate"):
        name = {"no_transient": "noise_transient.dat", "no_transfer": "transfer.dat",
                "no_gm": "transfer_gm.txt", "no_source": "noise_source.txt"}[damage]
        (tmp_path / name).unlink()
    elif damage == "garbled_transient":
        lines = transient.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        transient.write_text("\n".join(lines) + "\n")
    elif damage == "garbled_transfer":
        lines = (tmp_path / "transfer.dat").read_text().splitlines()
        lines[9] = lines[9].rsplit(" ", 1)[0]
        (tmp_path / "transfer.dat").write_text("\n".join(lines) + "\n")
    elif damage == "garbled_gm":
        (tmp_path / "transfer_gm.txt").write_text("gm_loop high\nk_dip 1.04\n")
    elif damage == "no_step":
        (tmp_path / "noise_source.txt").write_text(f"sigma {SIGMA}\n")
    elif damage == "small_k":
        (tmp_path / "transfer_gm.txt").write_text(f"gm_loop {GM}\nk_dip 0.96\n")
    elif damage == "no_gate":
        table = dict(transient_record())
        del table["gate"]
        records.write_table(transient, table)
    elif damage == "renamed_va":
        damage_text(tmp_path / "transfer.dat", " va_im", " va_xx")
    elif damage == "few_injected":
        table = transient_record()
        keep = table["time"] < records.sampling_instant(QUIET + 60)
        records.write_table(transient, {name: values[keep] for name, values in table.items()})
    else:
        # the gate opens in the middle of a track
        table = dict(transient_record())
        start = records.sampling_instant(QUIET) + 400 * NS
        table["gate"] = np.clip(table["phaz"] / records.VDD, 0, 1) * (table["time"] > start)
        records.write_table(transient, table)
    done, figures = run_script(tmp_path)
    assert done.returncode != 0
    assert not figures
    assert done.stderr.strip()
