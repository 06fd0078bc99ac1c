import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import chgtol_compare  # noqa: E402

CHGTOLS = ["1e-14", "5e-14", "1e-13"]


def run(root, chgtol, group, bench, corner, text, log="ngspice done\n"):
    folder = root / chgtol / group / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(text)


def tree(root, shift=None):
    # every run of the three chgtol values; shift moves one figure of one chgtol
    shift = shift or {}
    for chgtol in CHGTOLS:
        def value(label, base):
            return base + shift.get((label, chgtol), 0.0)
        run(root, chgtol, "tt", "cm_rejection", "tt", f"error_ua = {value('cmr', 0.011)}\n")
        run(root, chgtol, "tt", "pedestal", "tt", f"spread_ua = {value('ped', 0.043)}\n")
        for seed in range(1, 17):
            run(root, chgtol, "tt", "pedestal", f"tt_sample_{seed}",
                f"spread_ua = {0.040 + 0.001 * seed}\noffset_ua = 1.0\n")
        run(root, chgtol, "thd", "thd", "ff_cold", "thd_dbc = -74.0\n")
        run(root, chgtol, "release", "release", "ff_cold_release_1.001e-06", "error_ua = 0.22\n")
        run(root, chgtol, "ss_hot", "pedestal", "ss_hot", f"spread_ua = {value('ped_ss', 0.088)}\n")
        run(root, chgtol, "ss_hot", "step", "ss_hot", "error_ua = 0.023\n")
        run(root, chgtol, "ss_hot", "cm_rejection", "ss_hot", "error_ua = 0.032\n")


def test_table_of_known_figures(tmp_path, capsys):
    tree(tmp_path)
    assert chgtol_compare.main(["x", str(tmp_path)] + CHGTOLS) == 0
    table, problems = chgtol_compare.compare(tmp_path, CHGTOLS)
    assert not problems
    assert table["pedestal tt seed 14", "5e-14"] == pytest.approx(0.054)
    assert table["pedestal tt worst seed", "1e-13"] == pytest.approx(0.056)
    assert table["release ff_cold", "1e-14"] == pytest.approx(0.22)
    assert "cm_rejection ss_hot" in capsys.readouterr().out


@pytest.mark.parametrize("chgtol", ["1e-14", "1e-13"])
@pytest.mark.parametrize("sign", [1, -1])
def test_steady_figure_that_moves_fails(tmp_path, chgtol, sign):
    tree(tmp_path, {("ped_ss", chgtol): sign * 0.0025})
    assert chgtol_compare.main(["x", str(tmp_path)] + CHGTOLS) == 1
    _, problems = chgtol_compare.compare(tmp_path, CHGTOLS)
    assert len(problems) == 1 and "pedestal ss_hot moves by 0.0025" in problems[0]


def test_movement_within_tolerance_and_of_other_figures_passes(tmp_path):
    tree(tmp_path, {("ped_ss", "5e-14"): 0.0015, ("ped", "1e-14"): 0.01})
    assert chgtol_compare.main(["x", str(tmp_path)] + CHGTOLS) == 0


def test_stopped_run_fails(tmp_path, capsys):
    tree(tmp_path)
    run(tmp_path, "5e-14", "tt", "cm_rejection", "tt", "",
        log="doAnalyses: TRAN:  Timestep too small; time = 4.77277e-06\n")
    assert chgtol_compare.main(["x", str(tmp_path)] + CHGTOLS) == 1
    captured = capsys.readouterr()
    assert "stopped" in captured.out and "too small" in captured.err


def test_stopped_mismatch_sample_fails(tmp_path):
    tree(tmp_path)
    run(tmp_path, "1e-13", "tt", "pedestal", "tt_sample_14", "", log="Timestep too small\n")
    _, problems = chgtol_compare.compare(tmp_path, CHGTOLS)
    assert any("tt_sample_14" in text for text in problems)


def test_missing_sample_and_garbled_figure_fail(tmp_path):
    tree(tmp_path)
    sample = tmp_path / "1e-14" / "tt" / "spec" / "pedestal" / "tt_sample_3"
    for path in sample.iterdir():
        path.unlink()
    sample.rmdir()
    run(tmp_path, "5e-14", "thd", "thd", "ff_cold", "thd_dbc = abc\n")
    _, problems = chgtol_compare.compare(tmp_path, CHGTOLS)
    assert any("15 folders" in text for text in problems)
    assert any("printed no thd_dbc" in text for text in problems)


def test_missing_folder_fails(tmp_path):
    assert chgtol_compare.main(["x", str(tmp_path)] + CHGTOLS) == 1
