import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "layout", "csh_core.py")
PARTS = ["copier.spice", "buffer.spice", "switches.spice", "csh_core.spice"]


def cells_copy(tmp_path, edit=None):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in PARTS:
        shutil.copy(os.path.join(ROOT, "cells", name), folder / name)
    if edit:
        name, change = edit
        (folder / name).write_text(change((folder / name).read_text()))
    return str(folder)


def draw(tmp_path, cells):
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "core.gds"), cells],
                          capture_output=True, text=True)


def test_core_is_drawn(tmp_path):
    result = draw(tmp_path, cells_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "core.gds").stat().st_size > 0


def test_device_without_a_place_stops(tmp_path):
    extra = "xnbf n1f d3r vss vss sg13_hv_nmos w=4u l=2u\n.ends csh_copier"
    cells = cells_copy(tmp_path, ("copier.spice", lambda text: text.replace(".ends csh_copier", extra)))
    result = draw(tmp_path, cells)
    assert result.returncode != 0
    assert "no place in the placement table for xnbf" in result.stderr
    assert not (tmp_path / "core.gds").exists()


def test_placed_device_missing_from_netlist_stops(tmp_path):
    drop = lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("xs6 "))
    cells = cells_copy(tmp_path, ("switches.spice", drop))
    result = draw(tmp_path, cells)
    assert result.returncode != 0
    assert "xs6" in result.stderr


def draw_block(tmp_path, name):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", f"{name}.py"),
                           str(tmp_path / f"{name}.gds"), os.path.join(ROOT, "cells")],
                          capture_output=True, text=True)


def test_amplifier_bias_and_clock_generator_are_drawn(tmp_path):
    for name in ("dcfa_amp", "bias", "clkgen"):
        result = draw_block(tmp_path, name)
        assert result.returncode == 0, result.stderr
        assert (tmp_path / f"{name}.gds").stat().st_size > 0


def test_phase_ports_out_of_the_cores_order_stop_the_drawing(tmp_path):
    # the clock generator's plan with its phase pairs asked for in reverse order
    script = tmp_path / "reversed.py"
    script.write_text(
        "import dataclasses, sys\n"
        f"sys.path.insert(0, {os.path.join(ROOT, 'layout')!r})\n"
        "import block, clkgen\n"
        "plan = dataclasses.replace(clkgen.PLAN, port_groups=clkgen.PLAN.port_groups[::-1])\n"
        "block.main(sys.argv, plan)\n")
    out = tmp_path / "reversed.gds"
    result = subprocess.run([sys.executable, str(script), str(out), os.path.join(ROOT, "cells")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "do not all leave left of" in result.stderr
    assert not out.exists()



def port_x(path):
    import xml.etree.ElementTree as ElementTree
    import klayout.db as db
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    entry = next(e for e in ElementTree.parse(lyp).getroot().iter("properties") if e.findtext("name") == "Metal3.text")
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*(int(n) for n in entry.findtext("source").strip().split("/")))
    return {shape.text_string: shape.text_pos.x for shape in layout.top_cell().shapes(index).each() if shape.is_text()}


def recorded_units(path):
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import centroids
    return centroids.read_units(str(path), centroids.kit_layers())


def test_dcfa_ports_leave_in_one_mirrored_bundle(tmp_path):
    assert draw(tmp_path, cells_copy(tmp_path)).returncode == 0
    x = port_x(tmp_path / "core.gds")
    assert x["dop"] < x["dip"] < x["din"] < x["don"]
    assert x["din"] - x["dip"] == 700
    assert x["dip"] - x["dop"] == x["don"] - x["din"] == 1400


def test_capacitor_units_follow_the_netlist(tmp_path):
    # c3 and c4 made 30 um square: their four units each take a quarter of the new area
    grow = lambda text: text.replace("w=24.5u l=24.5u", "w=30u l=30u")
    cells = cells_copy(tmp_path, ("csh_core.spice", grow))
    assert draw(tmp_path, cells).returncode == 0
    units = recorded_units(tmp_path / "core.gds")
    areas = {name: sum(unit["area"] for unit in parts) / 1e6 for name, parts in units.items()}
    assert [len(units[name]) for name in ("xc1", "xc3", "xca", "xccm")] == [4, 4, 4, 2]
    assert areas["xc3"] == pytest.approx(900.0, abs=0.2) and areas["xc4"] == pytest.approx(900.0, abs=0.2)
    assert areas["xc1"] == pytest.approx(43.2 ** 2, abs=0.2)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "centroids.py"), "csh_core",
                           str(tmp_path / "core.gds")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_upper_row_lines_are_mirrored_with_their_partner_nets():
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import block
    # don, vss, vss, dop over four columns: don and dop take the outer gaps, mirrored, and vss
    # the gap inside its own run on the axis
    runs = [{"row": 1, "net": "don", "first": 0, "last": 0}, {"row": 1, "net": "vss", "first": 1, "last": 2},
            {"row": 1, "net": "dop", "first": 3, "last": 3}]
    lines = {line["x"]: line for line in block.gap_lines(runs, [-23000, -11000, 1000, 13000], reserved=[])}
    assert sorted(lines) == [-24000, 0, 24000]
    assert (lines[-24000]["net"], lines[-24000]["plate_x"]) == ("don", -23300)
    assert (lines[24000]["net"], lines[24000]["plate_x"]) == ("dop", 23300)
    assert (lines[0]["net"], lines[0]["plate_x"]) == ("vss", 0)


def test_upper_row_without_a_free_gap_stops(tmp_path):
    # every gap of a two-column array is taken by a reserved drop
    script = tmp_path / "crowded.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {os.path.join(ROOT, 'layout')!r})\n"
        "import block\n"
        "block.PLAN = block.Plan(top='t', netlists=[], bands=[])\n"
        "runs = [{'row': 1, 'net': 'dop', 'first': 0, 'last': 0}, {'row': 1, 'net': 'don', 'first': 1, 'last': 1}]\n"
        "block.gap_lines(runs, [-11000, 1000], reserved=[-12000, 0, 12000])\n")
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no free gap for the dop plates in capacitor row 1" in result.stderr


def test_channel_order_names_a_signal_once_and_a_supply_at_most_twice(tmp_path):
    for order, ok in ((["pg", "cmt", "vss", "dop", "va", "dip", "din", "vb", "don", "vss"], True),
                      (["pg", "cmt", "vss", "dop", "va", "dip", "din", "vb", "don", "dop"], False)):
        script = tmp_path / "order.py"
        script.write_text(
            "import dataclasses, sys\n"
            f"sys.path.insert(0, {os.path.join(ROOT, 'layout')!r})\n"
            "import block, csh_core\n"
            f"plan = dataclasses.replace(csh_core.PLAN, channel_order={order!r})\n"
            "block.main(sys.argv, plan)\n")
        out = tmp_path / "order.gds"
        result = subprocess.run([sys.executable, str(script), str(out), os.path.join(ROOT, "cells")],
                                capture_output=True, text=True)
        assert (result.returncode == 0) == ok, result.stderr
        if not ok:
            assert "its order names" in result.stderr


def strip_nets(mode):
    # the switch segment of the core built alone: each contact strip's x against its net
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    import block
    import csh_core
    import sg13g2_pycell_lib  # noqa: F401
    block.PLAN = csh_core.PLAN
    _, devices = block.read_devices(os.path.join(ROOT, "cells"))
    names = next(names for band in csh_core.PLAN.bands for kind, names in band if "xs4a" in names)
    segment = block.build_segment(block.Core(block.kit_layers()), devices, mode, names)
    strips = {}
    for slot in segment["slots"]:
        if slot["device"]:
            for k, x in enumerate(slot["geometry"]["strips"]):
                strips[slot["x"] + x] = slot["nets"][k % 2]
    return strips, segment["width"]


def mirror_net(net, nets):
    for a, b in (("f", "r"), ("a", "b"), ("p", "n")):
        for this, that in ((a, b), (b, a)):
            if net.endswith(this) and net[:-1] + that in nets:
                return net[:-1] + that
    return net


@pytest.mark.parametrize("mode, mirrored", [("mirror", True), ("list", False)])
def test_mirror_segment_mirrors_its_contacts(mode, mirrored):
    strips, width = strip_nets(mode)
    assert {"dip", "din", "xf", "xr", "va", "vb"} <= set(strips.values())
    nets = set(strips.values())
    matched = all(strips.get(width - x) == mirror_net(net, nets) for x, net in strips.items())
    assert matched == mirrored


def test_planted_capacitor_gap_fault_applies_and_is_caught(tmp_path):
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    patch = os.path.join(ROOT, "tests", "faults", "narrow_cap_gap.patch")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", patch], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    out = tmp_path / "core.gds"
    drawn = subprocess.run([sys.executable, str(tmp_path / "layout" / "csh_core.py"), str(out),
                            os.path.join(ROOT, "cells")], capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    checked = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rules.py"), str(out)],
                             capture_output=True, text=True)
    assert checked.returncode != 0
    assert "M5.f: FAIL" in checked.stdout
