import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "sweep.py"


def run_folder(tmp_path, runs):
    for name, text in runs.items():
        folder = tmp_path / name
        folder.mkdir()
        if text is not None:
            (folder / "post.log").write_text(text)
    return tmp_path


def sweep(folder, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *args], capture_output=True, text=True)


def test_rows_in_corner_and_value_order(tmp_path):
    folder = run_folder(tmp_path, {
        "tt_converter_c_25p": "note\nspread_ua = 0.05\noffset_ua = 1\n",
        "tt_converter_c_5p": "spread_ua = 0.02\n",
        "ss_hot_converter_c_100p": "spread_ua = 0.2\n",
        "ss_hot_converter_c_1p": "spread_ua = 0.06\n",
    })
    result = sweep(folder, "converter_c", "spread_ua")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()[2:]
    assert lines == ["| ss_hot | 1p | 0.06 |", "| ss_hot | 100p | 0.2 |",
                     "| tt | 5p | 0.02 |", "| tt | 25p | 0.05 |"]


def test_further_parameter_after_the_value(tmp_path):
    folder = run_folder(tmp_path, {
        "tt_ripple_freq_100k_ripple_periods_24.0": "ua_per_v = 0.3\n",
        "tt_ripple_freq_1.37meg": "ua_per_v = 3\n",
    })
    result = sweep(folder, "ripple_freq", "ua_per_v")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2:] == ["| tt | 100k | 0.3 |", "| tt | 1.37meg | 3 |"]


def test_missing_figure_fails(tmp_path):
    folder = run_folder(tmp_path, {"tt_converter_c_1p": "offset_ua = 1\n"})
    result = sweep(folder, "converter_c", "spread_ua")
    assert result.returncode == 1 and "printed no spread_ua" in result.stderr


def test_run_without_log_fails(tmp_path):
    folder = run_folder(tmp_path, {"tt_converter_c_1p": None})
    assert sweep(folder, "converter_c", "spread_ua").returncode == 1


def test_other_parameter_fails(tmp_path):
    folder = run_folder(tmp_path, {"tt_ripple_freq_1meg": "error_ua = 0.1\n"})
    result = sweep(folder, "converter_c", "error_ua")
    assert result.returncode == 1 and "not a run of converter_c" in result.stderr


def test_garbled_value_fails(tmp_path):
    folder = run_folder(tmp_path, {"tt_converter_c_1x": "spread_ua = 0.1\n"})
    assert sweep(folder, "converter_c", "spread_ua").returncode == 1


def test_empty_folder_fails(tmp_path):
    assert sweep(tmp_path, "converter_c", "spread_ua").returncode == 1
