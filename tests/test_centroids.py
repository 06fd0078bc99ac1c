import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import block  # noqa: E402
import centroids  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "centroids.py")
LAYERS = centroids.kit_layers()
STEP = block.GRID

# one centroid segment of two transistors and a tail of its own, a capacitor pair and a
# side capacitor, as a block's plan gives them
PLAN = block.Plan(top="case", netlists=[], bands=[[("centroid", ["xa", "xb"]), ("centroid", ["xt"])]],
                  cap_rows=[["xc1", "xc2"]], cap_partner={"xc1": "xc2", "xc2": "xc1"}, cap_side="xs")


def mos_cell(layout, name="mos", width=1000):
    # a channel of 500 nm by width, centred on the cell's origin
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Box(-600, -width // 2, 600, width // 2))
    cell.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.Box(-250, -width // 2 - 200, 250, width // 2 + 200))
    return cell


def mim_cell(layout, name="mim", height=4000):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*LAYERS["MIM"])).insert(db.Box(-2000, -height // 2, 2000, height // 2))
    return cell


def write(path, units, extra=None):
    # units: (device or None, kind, x, y) in nm; kind mos, wide (twice the channel) or mim
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    makers = {"mos": lambda: mos_cell(layout), "wide": lambda: mos_cell(layout, "wide", 2000),
              "mim": lambda: mim_cell(layout)}
    cells = {}
    for device, kind, x, y in units:
        if kind not in cells:
            cells[kind] = makers[kind]()
        instance = db.CellInstArray(cells[kind].cell_index(), db.Trans(x, y))
        if device is None:
            top.insert(instance)
        else:
            top.insert(instance, layout.properties_id({block.DEVICE_PROPERTY: device}))
    if extra:
        extra(layout, top)
    layout.write(str(path))
    return str(path)


def case(moves=None):
    # abba transistors, a tail of three units, the capacitors at 0 and 3 against 1 and 2 and the
    # side columns, then two dummies. moves: by unit index or by device, in nm
    moves = moves or {}
    units = [("xa", "mos", 0, 0), ("xb", "mos", 2000, 0), ("xb", "mos", 4000, 0), ("xa", "mos", 6000, 0),
             ("xt", "mos", 10000, 0), ("xt", "mos", 12000, 0), ("xt", "mos", 14000, 0),
             ("xc1", "mim", 0, 10000), ("xc2", "mim", 5000, 10000), ("xc2", "mim", 10000, 10000),
             ("xc1", "mim", 15000, 10000), ("xs", "mim", -5000, 10000), ("xs", "mim", 20000, 10000),
             (None, "mos", -2000, 0), (None, "mos", 16000, 0)]
    moved = []
    for k, (device, kind, x, y) in enumerate(units):
        dx, dy = moves.get(k, moves.get(device, (0, 0)))
        moved.append((device, kind, x + dx, y + dy))
    return moved


def failures_of(path, plan=PLAN):
    _, failures, _ = centroids.check(plan, path, LAYERS)
    return failures


def test_centred_groups_pass(tmp_path):
    rows, failures, recorded = centroids.check(PLAN, write(tmp_path / "ok.gds", case()), LAYERS)
    assert failures == []
    assert recorded == 6
    by_group = {row["group"]: row for row in rows}
    assert by_group["band 1 segment 1"]["points"]["xa"] == pytest.approx((3000.0, 0.0))
    assert by_group["band 1 segment 1"]["points"]["xb"] == pytest.approx((3000.0, 0.0))
    assert by_group["xc1 and xc2"]["points"]["xc1"] == pytest.approx((7500.0, 10000.0))
    assert by_group["xs about the array"]["x"] == pytest.approx(0.0)


def test_centroid_is_weighted_by_channel_area(tmp_path):
    # a unit of twice the channel at 0 and one at 3000: the centroid lies at 1000, not 1500
    plan = block.Plan(top="case", netlists=[], bands=[[("centroid", ["xa", "xb"])]])
    path = write(tmp_path / "weighted.gds", [("xa", "wide", 0, 0), ("xa", "mos", 3000, 0), ("xb", "mos", 1000, 0)])
    rows, failures, _ = centroids.check(plan, path, LAYERS)
    assert rows[0]["points"]["xa"] == pytest.approx((1000.0, 0.0))
    assert failures == []


@pytest.mark.parametrize("device", ["xa", "xb"])
@pytest.mark.parametrize("axis", [0, 1])
def test_one_grid_step_passes_and_two_fail_in_either_axis(tmp_path, device, axis):
    # one unit of a pair moved: its member's centroid moves by half the move
    for steps, fails in ((2, False), (4, True)):
        move = [0, 0]
        move[axis] = steps * STEP
        path = write(tmp_path / f"{device}{axis}{steps}.gds", case({0 if device == "xa" else 1: tuple(move)}))
        failures = failures_of(path)
        assert bool(failures) == fails, failures
        if fails:
            assert "band 1 segment 1" in failures[0]
            assert f"{steps * STEP / 2:.1f} nm" in failures[0]


@pytest.mark.parametrize("members", [["xa", "xb"], ["xb", "xa"]])
@pytest.mark.parametrize("device", ["xa", "xb"])
def test_offset_member_is_found_in_both_orders(tmp_path, members, device):
    plan = block.Plan(top="case", netlists=[], bands=[[("centroid", members), ("centroid", ["xt"])]],
                      cap_rows=[["xc1", "xc2"]], cap_partner={"xc1": "xc2", "xc2": "xc1"}, cap_side="xs")
    path = write(tmp_path / "offset.gds", case({device: (0, 2 * STEP)}))
    failures = failures_of(path, plan)
    assert len(failures) == 1
    assert "0.0 nm apart in x and 10.0 nm in y" in failures[0]


@pytest.mark.parametrize("device", ["xc1", "xc2"])
def test_capacitor_pair_off_by_two_steps_fails(tmp_path, device):
    path = write(tmp_path / "cap.gds", case({7 if device == "xc1" else 8: (4 * STEP, 0)}))
    failures = failures_of(path)
    # the outer unit of xc1 also moves the array's edge, and with it the side capacitor's axis
    assert failures[0] == "xc1 and xc2: centroids 10.0 nm apart in x and 0.0 nm in y"


@pytest.mark.parametrize("index", [11, 12])
def test_side_capacitor_off_the_axis_fails(tmp_path, index):
    path = write(tmp_path / "side.gds", case({index: (4 * STEP, 0)}))
    failures = failures_of(path)
    assert len(failures) == 1 and failures[0].startswith("xs about the array: centroids 10.0 nm apart in x")


def test_lone_device_with_uneven_units_fails(tmp_path):
    # the middle unit of three moved by 20 nm moves the centroid by 6.7 nm from the middle
    path = write(tmp_path / "tail.gds", case({5: (4 * STEP, 0)}))
    failures = failures_of(path)
    assert failures == ["band 1 segment 2: centroids 6.7 nm apart in x"]


def test_unknown_device_fails(tmp_path):
    path = write(tmp_path / "unknown.gds", case() + [("xq", "mos", 20000, 0)])
    assert failures_of(path) == ["xq: recorded in the layout, unknown to the plan"]


def test_member_without_units_fails(tmp_path):
    units = [unit for unit in case() if unit[0] != "xb"]
    failures = failures_of(write(tmp_path / "missing.gds", units))
    assert failures == ["band 1 segment 1: no unit of xb is recorded"]


def test_layout_without_records_fails(tmp_path):
    path = write(tmp_path / "bare.gds", [(None, kind, x, y) for _, kind, x, y in case()])
    with pytest.raises(centroids.CentroidError, match="records no device name"):
        centroids.check(PLAN, path, LAYERS)


def test_recorded_unit_without_a_device_shape_fails(tmp_path):
    def empty(layout, top):
        cell = layout.create_cell("empty")
        cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Box(0, 0, 100, 100))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)),
                   layout.properties_id({block.DEVICE_PROPERTY: "xa"}))
    path = write(tmp_path / "empty.gds", case(), empty)
    with pytest.raises(centroids.CentroidError, match="neither a channel nor a MIM"):
        centroids.check(PLAN, path, LAYERS)


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(centroids.CentroidError):
        centroids.check(PLAN, str(path), LAYERS)
    with pytest.raises(centroids.CentroidError, match="no layout"):
        centroids.check(PLAN, str(tmp_path / "none.gds"), LAYERS)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def drawn_core(tmp_path):
    out = tmp_path / "csh_core.gds"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "csh_core.py"), str(out),
                           os.path.join(ROOT, "cells")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def test_drawn_core_passes_and_a_moved_capacitor_unit_fails(tmp_path):
    path = drawn_core(tmp_path)
    done = run("csh_core", str(path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "xc1 and xc2" in done.stdout and "xc3 and xc4" in done.stdout and "xccm about the array" in done.stdout

    # one of the four units of C3 moved up: by two grid steps its centroid moves by 2.5 nm, by
    # eight grid steps by 10 nm
    for steps, code in ((2, 0), (8, 1)):
        layout = db.Layout()
        layout.read(str(path))
        unit = next(i for i in layout.top_cell().each_inst() if i.property(block.DEVICE_PROPERTY) == "xc3")
        unit.transform(db.Trans(0, steps * STEP))
        moved = tmp_path / f"moved{steps}.gds"
        layout.write(str(moved))
        done = run("csh_core", str(moved))
        assert done.returncode == code, done.stdout + done.stderr
        if code:
            assert "FAIL xc3 and xc4: centroids 0.0 nm apart in x and 10.0 nm in y" in done.stdout


def test_script_fails_on_a_layout_it_cannot_read_or_an_unknown_block(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    done = run("csh_core", str(path))
    assert done.returncode == 1 and "centroids.py" in done.stderr
    done = run("no_such_block", str(path))
    assert done.returncode == 1 and "no plan" in done.stderr
