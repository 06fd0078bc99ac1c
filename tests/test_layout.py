import os
import shutil
import subprocess
import sys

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
