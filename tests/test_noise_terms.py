import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

KT = 1.380649e-23 * 300.0


def write_spectra(path, frequency, columns):
    names = ["frequency"] + list(columns)
    rows = np.column_stack([frequency] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def rc_density(frequency, resistance, capacitance):
    # output density of a resistor's thermal noise on a capacitor, in v per root hz
    return np.sqrt(4 * KT * resistance) / np.sqrt(1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)


def spectra(frequency, devices):
    columns = {f"onoise_{name}": density for name, density in devices.items()}
    for name, density in devices.items():
        columns[f"onoise_{name}_thermal"] = density
        columns[f"onoise_{name}_flicker"] = 0 * density
    columns["onoise_spectrum"] = np.sqrt(sum(density ** 2 for density in devices.values()))
    return columns


FREQUENCY = np.logspace(0, 12, 2401)


def test_kt_over_c_known_answer():
    # an rc's integrated noise is kt/c whatever r is, above the cds corner
    density = rc_density(FREQUENCY, 1e3, 1e-12)
    rms = measure.psd_rms(FREQUENCY, density ** 2)
    assert rms == pytest.approx(math.sqrt(KT / 1e-12), rel=0.01)


def test_groups_by_device_name_in_both_orders():
    small = rc_density(FREQUENCY, 1e3, 4e-12)
    large = rc_density(FREQUENCY, 1e3, 1e-12)
    for first, second in ((small, large), (large, small)):
        devices = measure.device_spectra(spectra(FREQUENCY, {
            "n.xcore.xswitches.xs4a.nsg13_hv_nmos": first,
            "n.xamp.xm1.nsg13_hv_nmos": second,
        }))
        assert len(devices) == 2
        groups = measure.group_noise(FREQUENCY, devices)
        assert groups["s4"] == pytest.approx(measure.psd_rms(FREQUENCY, first ** 2), rel=1e-9)
        assert groups["amp"] == pytest.approx(measure.psd_rms(FREQUENCY, second ** 2), rel=1e-9)
        assert set(groups) == {"s4", "amp"}


def test_core_switch_other_than_s4_counts_as_copier():
    density = rc_density(FREQUENCY, 1e3, 1e-12)
    devices = measure.device_spectra(spectra(FREQUENCY, {
        "n.xcore.xswitches.xs1a.nsg13_hv_nmos": density,
        "r.xfep.rout": 2 * density,
    }))
    groups = measure.group_noise(FREQUENCY, devices)
    assert "s4" not in groups
    assert groups["copier"] == pytest.approx(math.sqrt(KT / 1e-12), rel=0.01)
    assert groups["frontend"] == pytest.approx(2 * math.sqrt(KT / 1e-12), rel=0.01)


def test_cds_weight_cancels_slow_noise_only():
    weight = measure.cds_weight(np.array([1.0, 1e3, 1.25e6, 2.49e6, 1e8]))
    assert weight[0] < 1e-10 and weight[1] < 1e-3
    assert weight[2] == pytest.approx(1.0, rel=1e-6)
    assert weight[3] == pytest.approx(2.0, rel=1e-3)
    assert weight[4] == 1.0


def test_noise_terms_scale_frozen_by_loop_gm(tmp_path):
    density = rc_density(FREQUENCY, 1e3, 1e-12)
    track = spectra(FREQUENCY, {"n.xcore.xcopier.xn1f.nsg13_hv_nmos": density})
    hold = spectra(FREQUENCY, {"n.xcore.xcopier.xn1f.nsg13_hv_nmos": 1e-3 * density})
    track["frequency"] = hold["frequency"] = FREQUENCY
    terms = measure.noise_terms(track, hold, 2e-3)
    frozen = 2e-3 * math.sqrt(KT / 1e-12)
    assert terms["copier_frozen"] == pytest.approx(frozen, rel=0.02)
    # the read window's mean passes far less than the whole band of a 1 ns rc
    assert 0 < terms["copier_read"] < 0.2 * 1e-3 * math.sqrt(KT / 1e-12)
    halved = measure.noise_terms(track, hold, 1e-3)
    assert halved["copier_frozen"] == pytest.approx(terms["copier_frozen"] / 2, rel=1e-9)


def test_device_sum_must_match_total():
    density = rc_density(FREQUENCY, 1e3, 1e-12)
    columns = spectra(FREQUENCY, {"n.xamp.xm1.nsg13_hv_nmos": density})
    columns["onoise_spectrum"] = 2 * density
    with pytest.raises(measure.MeasureError):
        measure.device_spectra(columns)


def test_negative_or_missing_gm_fails():
    density = rc_density(FREQUENCY, 1e3, 1e-12)
    table = spectra(FREQUENCY, {"n.xamp.xm1.nsg13_hv_nmos": density})
    table["frequency"] = FREQUENCY
    for gm in (0.0, -1e-3, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.noise_terms(table, table, gm)


def run_script(folder, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_terms.py"), str(folder)],
                          capture_output=True, text=True, timeout=60, env=environment)


def make_folder(folder, gm_text="gm_loop 0.001\nk_dip 1.07",
                state_text="xcm_v 1.29\nvcs_v 2.18\npg_v 1.98", switch="n.xcore.xswitches.xs4a.nsg13_hv_nmos"):
    density = rc_density(FREQUENCY, 1e3, 1e-12)
    columns = spectra(FREQUENCY, {"n.xcore.xcopier.xn1f.nsg13_hv_nmos": density, switch: 1e-3 * density})
    write_spectra(folder / "noise_track.dat", FREQUENCY, columns)
    write_spectra(folder / "noise_hold.dat", FREQUENCY, columns)
    (folder / "noise_gm.txt").write_text(gm_text + "\n")
    (folder / "noise_state.txt").write_text(state_text + "\n")


def test_script_prints_dynamic_range(tmp_path):
    make_folder(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    frozen = 1e-3 * math.sqrt(KT / 1e-12)
    assert float(figures["copier_frozen_na"]) == pytest.approx(frozen * 1e9, rel=0.02)
    assert float(figures["dr_db"]) < 20 * math.log10(measure.FULL_SCALE_RMS / frozen)
    assert float(figures["k_dip"]) == pytest.approx(1.07)
    assert float(figures["gm_loop_ms"]) == pytest.approx(1.0)
    assert float(figures["vcs_v"]) == pytest.approx(2.18)
    assert "estimate" in done.stderr


@pytest.mark.parametrize("damage", ["no_gm", "garbled_gm", "no_k", "small_k", "no_state",
                                    "partial_state", "no_track", "garbled_track"])
def test_script_fails_on_bad_input(tmp_path, damage):
    make_folder(tmp_path)
    if damage == "no_gm":
        (tmp_path / "noise_gm.txt").unlink()
    elif damage == "garbled_gm":
        (tmp_path / "noise_gm.txt").write_text("gm_loop fast\nk_dip 1.07\n")
    elif damage == "no_k":
        (tmp_path / "noise_gm.txt").write_text("gm_loop 0.001\n")
    elif damage == "small_k":
        # 1 + cp/c1 below 1 means a wrong sign or a wrong node
        (tmp_path / "noise_gm.txt").write_text("gm_loop 0.001\nk_dip 0.93\n")
    elif damage == "no_state":
        (tmp_path / "noise_state.txt").unlink()
    elif damage == "partial_state":
        (tmp_path / "noise_state.txt").write_text("xcm_v 1.29\nvcs_v\n")
    elif damage == "no_track":
        (tmp_path / "noise_track.dat").unlink()
    else:
        text = (tmp_path / "noise_track.dat").read_text().splitlines()
        text[5] = text[5].replace("e", "x", 1)
        (tmp_path / "noise_track.dat").write_text("\n".join(text) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


# slow noise, a 1 khz rc: the sampling instant and the read 200 ns later see the same value
SLOW = rc_density(FREQUENCY, 1e9, 1.6e-13)


def test_slow_noise_cancels_only_for_devices_present_in_hold():
    table = spectra(FREQUENCY, {"n.xcore.xcopier.xn1f.nsg13_hv_nmos": SLOW,
                                "n.xcore.xswitches.xs4a.nsg13_hv_nmos": 0.5 * SLOW,
                                "r.xfep.rout": 0.25 * SLOW})
    table["frequency"] = FREQUENCY
    whole = measure.psd_rms(FREQUENCY, SLOW ** 2)
    terms = measure.noise_terms(table, table, 1.0)
    assert terms["copier_frozen"] < 0.1 * whole
    assert terms["s4_frozen"] == pytest.approx(0.5 * whole, rel=0.01)
    assert terms["frontend_frozen"] == pytest.approx(0.25 * whole, rel=0.01)
    assert "s4_read" not in terms


def test_switch_found_by_its_gate_net_in_a_flat_netlist():
    netlist = """* extracted
.subckt other a b
X1 a phi_az b vss sg13_hv_nmos w=1u l=1u
.ends
.subckt csh_core dip din dop don phi_az vss
X41 dop phi_az din vss sg13_hv_nmos w=2e-06 l=0.45u
X7 don phi_s
+ dip vss sg13_hv_nmos w=2e-06 l=0.45u
X67 don phi_az
+ dip vss sg13_hv_nmos w=2e-06 l=0.45u
X5 dip phi_az cap_cmim l=1u w=1u
.ends
"""
    assert measure.gate_devices(netlist, "csh_core", "phi_az") == ["x41", "x67"]
    assert measure.gate_devices(netlist, "csh_core", "phi_s") == ["x7"]
    with pytest.raises(measure.MeasureError):
        measure.gate_devices(netlist, "dcfa_amp", "phi_az")
    # an extracted switch takes the s4 group, a device of another gate stays in the copier
    devices = {"n.xcore.x41.nsg13_hv_nmos": SLOW, "n.xcore.x7.nsg13_hv_nmos": SLOW}
    groups = measure.group_noise(FREQUENCY, devices, switch_keys=("xcore.x41.",))
    assert set(groups) == {"s4", "copier"}


def test_script_takes_s4_from_the_netlist(tmp_path):
    make_folder(tmp_path, switch="n.xcore.x41.nsg13_hv_nmos")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csh_core dip din phi_az vss\nX41 dip phi_az din vss sg13_hv_nmos w=2u l=0.45u\n.ends\n")
    done = run_script(tmp_path, netlist)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["s4_frozen_na"]) == pytest.approx(1e-3 * 1e-3 * math.sqrt(KT / 1e-12) * 1e9, rel=0.02)
    # without the netlist the numbered switch has no group of its own, which fails
    assert run_script(tmp_path).returncode != 0
    assert run_script(tmp_path, tmp_path / "missing.spice").returncode != 0
