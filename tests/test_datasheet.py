import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture
def cases(tmp_path):
    copy = tmp_path / "datasheet"
    shutil.copytree(CASES, copy)
    return copy


def configurations(folder):
    return [(folder / "limits.toml", folder / "main"), (folder / "core.toml", folder / "core")]


def cells(lines, about):
    for line in lines:
        if line.startswith(f"| {about}"):
            return [cell.strip() for cell in line.strip().strip("|").split("|")]
    raise AssertionError(f"no line for {about}")


def test_corners_land_in_their_columns(cases):
    lines = datasheet.table_lines(configurations(cases), "the test run")
    row = cells(lines, "Pedestal spread")
    assert row[1:3] == ["≤ 0.2", "uA"]
    assert row[3:7] == ["0.031", "0.044", "0.027", "0.016"]
    assert row[7:] == ["extracted layouts", "met"]
    assert "the test run" in lines[0]


def test_worst_seed_is_the_largest_for_a_max_row(cases):
    row = cells(datasheet.table_lines(configurations(cases), "run"), "Worst seed")
    assert row[3] == "0.055 (worst of 3)"
    assert row[4:7] == ["", "", ""]


def test_worst_is_the_least_for_a_min_row_in_either_order():
    row = {"name": "pm", "min": 50}
    assert datasheet.worst(row, [82.8, 79.3]) == 79.3
    assert datasheet.worst(row, [79.3, 82.8]) == 79.3
    row = {"name": "spread", "max": 0.2}
    assert datasheet.worst(row, [0.021, 0.055]) == 0.055
    assert datasheet.worst(row, [0.055, 0.021]) == 0.055


def test_model_rows_name_the_model_and_stretch_rows_say_so(cases):
    lines = datasheet.table_lines(configurations(cases), "run")
    row = cells(lines, "Model SNDR")
    assert row[0].endswith("(stretch)")
    assert row[1] == "printed"
    assert row[7].startswith("model")


def test_document_is_rewritten_between_the_markers_only(cases):
    document = cases / "document.md"
    datasheet.rewrite(document, ["new table"])
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith("# Isocash\n\nText before.\n")
    assert text.endswith("<!-- end of figures -->\n\nText after.\n")
    assert "new table" in text


def test_missing_values_fail(cases):
    (cases / "main" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_lines(configurations(cases), "run")


def test_garbled_value_fails(cases):
    path = cases / "main" / "values.csv"
    path.write_text(path.read_text().replace("0.044", "0.0x4"))
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.table_lines(configurations(cases), "run")


def test_short_line_fails(cases):
    path = cases / "main" / "values.csv"
    path.write_text(path.read_text() + "pm_sample,tt\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_lines(configurations(cases), "run")


def test_unknown_netlist_fails(cases):
    path = cases / "main" / "values.csv"
    path.write_text(path.read_text().replace("ss_cold,83.1,deg,configured", "ss_cold,83.1,deg,nokit"))
    with pytest.raises(datasheet.DatasheetError, match="unknown netlist"):
        datasheet.table_lines(configurations(cases), "run")


def test_row_missing_from_the_table_fails(cases):
    path = cases / "main" / "table.md"
    lines = [line for line in path.read_text().splitlines() if "sample-phase" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="pm_sample"):
        datasheet.table_lines(configurations(cases), "run")


def test_document_without_markers_fails(cases):
    document = cases / "document.md"
    document.write_text("# Isocash\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.rewrite(document, ["table"])


def test_core_row_names_the_extracted_core(cases):
    row = cells(datasheet.table_lines(configurations(cases), "run"), "Core step")
    assert row[3] == "0.0006"
    assert row[7].startswith("extracted layouts")


def test_main_fails_on_a_run_folder_without_the_configurations(cases, tmp_path):
    # an empty run folder has no values of any configuration: main fails and leaves the document
    runs = tmp_path / "runs"
    runs.mkdir()
    document = cases / "document.md"
    before = document.read_text()
    assert datasheet.main(["datasheet.py", str(runs), "run", str(document)]) == 1
    assert document.read_text() == before


def test_main_names_its_usage():
    assert datasheet.main(["datasheet.py", "runs"]) == 2


def write_model_logs(spec, drop=None, garble=None):
    names = {name for _, names, _, _ in datasheet.MODEL_FIGURES for name in names}
    for index, corner in enumerate(datasheet.CORNERS):
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {index + 0.5 + k}" for k, name in enumerate(sorted(names)) if name != drop]
        if garble:
            lines.append(f"{garble} = 1.2.3")
        (folder / "command.log").write_text("model: a note\n" + "\n".join(lines) + "\n")


def test_model_table_puts_each_corner_in_its_column(tmp_path):
    write_model_logs(tmp_path)
    lines = datasheet.model_lines(tmp_path)
    row = cells(lines, "model.gain_ratio")
    names = sorted({name for _, names, _, _ in datasheet.MODEL_FIGURES for name in names})
    k = names.index("gain_ratio")
    assert row[1:5] == [f"{index + 0.5 + k:.2f}" for index in range(4)]


def test_model_table_fails_on_a_missing_figure(tmp_path):
    write_model_logs(tmp_path, drop="transistor_gain_ppm")
    with pytest.raises(datasheet.DatasheetError, match="transistor_gain_ppm"):
        datasheet.model_lines(tmp_path)


def test_model_table_fails_on_a_garbled_figure(tmp_path):
    write_model_logs(tmp_path, garble="gain_ratio")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_lines(tmp_path)


def test_model_table_fails_without_its_logs(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_lines(tmp_path)
