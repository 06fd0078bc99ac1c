import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")
LAYERS = rules.kit_layers()


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x0, y0, x1, y1 in shapes:
        layer = layout.layer(*LAYERS[name])
        top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    # a contacted P+ substrate tie, 1 um square, lower left corner at (x, y)
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y, width=1.0):
    return [("Activ", x, y, x + width, y + 1)]


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def spacing(path, rule):
    tie_result, spacing_result, _ = rules.check(path)
    return next(r for r in spacing_result if r["rule"] == rule)["errors"]


# latch-up ties

def test_nplus_within_reach_passes(tmp_path):
    # the N+ area's far corner lies 19.8 um from the tie's corner, along x
    path = draw(tmp_path / "near.gds", tie(0, 0) + [("Activ", 10.8, 0, 20.8, 1)])
    result, _, _ = rules.check(path)
    assert result["far"] == []
    assert result["worst_um"] == pytest.approx(19.8, abs=0.02)
    assert run(path).returncode == 0


def test_nplus_beyond_reach_fails(tmp_path):
    path = draw(tmp_path / "far.gds", tie(0, 0) + [("Activ", 11.2, 0, 21.2, 1)])
    result, _, _ = rules.check(path)
    assert len(result["far"]) == 1
    assert run(path).returncode == 1


def test_every_part_of_an_area_counts(tmp_path):
    # one end lies next to the tie, the other 25 um away
    path = draw(tmp_path / "long.gds", tie(0, 0) + nplus(2, 0, width=24))
    result, _, _ = rules.check(path)
    assert len(result["far"]) == 1
    box = result["far"][0]
    assert box.left == pytest.approx(21000, abs=20) and box.right == 26000


def test_nplus_in_nwell_and_untied_pplus_are_ignored(tmp_path):
    shapes = tie(0, 0) + [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)]
    # a P+ area without a contact is no tie
    shapes += [("Activ", 60, 0, 61, 1), ("pSD", 59.9, -0.1, 61.1, 1.1), ("Activ", 70, 0, 71, 1)]
    path = draw(tmp_path / "wells.gds", shapes)
    result, _, _ = rules.check(path)
    assert [b.left for b in result["far"]] == [70000]


@pytest.mark.parametrize("order", [(5, 15), (15, 5)])
def test_worst_distance_in_both_orders(tmp_path, order):
    shapes = tie(0, 0)
    for gap in order:
        shapes += nplus(1 + gap, 0)
    path = draw(tmp_path / "order.gds", shapes)
    result, _, _ = rules.check(path)
    assert result["worst_um"] == pytest.approx(16.0, abs=0.02)


def test_no_tie_fails(tmp_path):
    path = draw(tmp_path / "untied.gds", nplus(0, 0))
    assert run(path).returncode == 1


# wide metal

def lines(layer, width, space, run_length, other=0.16):
    return [(layer, 0, 0, width, run_length), (layer, width + space, 0, width + space + other, run_length)]


@pytest.mark.parametrize("layer,rule,width,space,fails", [
    ("Metal1", "M1.e", 0.5, 0.20, True),
    ("Metal1", "M1.e", 0.5, 0.23, False),
    ("Metal1", "M1.e", 0.3, 0.20, False),
    ("Metal3", "M3.e", 0.4, 0.23, True),
    ("Metal3", "M3.e", 0.4, 0.25, False),
    ("Metal3", "M3.e", 0.39, 0.23, False),
    ("Metal5", "M5.e", 1.0, 0.22, True),
])
def test_wide_line_space(tmp_path, layer, rule, width, space, fails):
    path = draw(tmp_path / "wide.gds", lines(layer, width, space, 2.0))
    assert bool(spacing(path, rule)) == fails
    assert run(path).returncode == (1 if fails else 0)


def test_short_parallel_run_is_exempt(tmp_path):
    path = draw(tmp_path / "short.gds", [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.7, 0, 0.9, 0.9)])
    assert spacing(path, "M2.e") == []
    path = draw(tmp_path / "long.gds", [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.7, 0, 0.9, 1.1)])
    assert len(spacing(path, "M2.e")) == 1


@pytest.mark.parametrize("space,fails", [(0.55, True), (0.62, False)])
def test_very_wide_line(tmp_path, space, fails):
    path = draw(tmp_path / "plate.gds", lines("Metal4", 11, space, 11))
    assert bool(spacing(path, "M4.f")) == fails
    assert spacing(path, "M4.e") == []


@pytest.mark.parametrize("space,fails", [(0.4, True), (0.6, False)])
def test_two_wide_plates(tmp_path, space, fails):
    path = draw(tmp_path / "plates.gds", lines("Metal5", 11, space, 20, other=11))
    assert bool(spacing(path, "M5.f")) == fails


def test_very_wide_needs_the_long_run(tmp_path):
    path = draw(tmp_path / "plate.gds", lines("Metal4", 11, 0.5, 9.5))
    assert spacing(path, "M4.f") == []


@pytest.mark.parametrize("width,space,run_length,fails", [
    (6, 4.8, 60, True), (6, 5.2, 60, False), (6, 4.8, 45, False), (4.8, 4.8, 60, False)])
def test_top_metal2(tmp_path, width, space, run_length, fails):
    path = draw(tmp_path / "tm2.gds", lines("TopMetal2", width, space, run_length, other=2))
    assert bool(spacing(path, "TM2.bR")) == fails


# inputs that cannot be read

def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode == 1
    assert "no layout" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    result = run(str(path))
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_layer_table_fails(tmp_path):
    path = draw(tmp_path / "ok.gds", tie(0, 0))
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True,
                            env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1
    assert "layer table" in result.stderr


def test_layer_table_without_a_layer_fails(tmp_path):
    table = tmp_path / "partial.lyp"
    table.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                     "</properties></layer-properties>")
    with pytest.raises(rules.Unreadable, match="lacks"):
        rules.kit_layers(str(table))


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert run(path).returncode == 1
