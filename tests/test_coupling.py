import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import coupling  # noqa: E402

NETLIST = """* extracted
.subckt csh_core dip din va vb cmt xf xr
C0 dip cmt 2.5f
C1 cmt din 0.0005p
C2 cmt dip 1e-15
C3 va xf 4f
C4 xr vb 3f
C5 xf dip 0.2f
X1 a b c d sg13_hv_nmos w=1u l=1u
.ends
"""


def test_units_and_parallel_capacitors_add():
    pairs = coupling.read_capacitors(NETLIST)
    assert pairs[("cmt", "dip")] == pytest.approx(3.5)
    assert pairs[("cmt", "din")] == pytest.approx(0.5)
    assert coupling.femtofarads("300a") == pytest.approx(0.3)


def test_shared_net_against_itself_and_side_net_against_its_mirror():
    rows = {(first, net): (mirror, a, b) for first, net, _, mirror, a, b in
            coupling.imbalance(coupling.read_capacitors(NETLIST))}
    assert rows[("dip", "cmt")] == ("cmt", pytest.approx(3.5), pytest.approx(0.5))
    # xf against va is compared with xr against vb, in both orders of the values
    assert rows[("va", "xf")] == ("xr", pytest.approx(4.0), pytest.approx(3.0))
    assert rows[("va", "xr")] == ("xf", pytest.approx(0.0), pytest.approx(0.0))
    assert rows[("dip", "xf")] == ("xr", pytest.approx(0.2), pytest.approx(0.0))


def test_partner_names():
    nets = {"xf", "xr", "va", "vb", "dip", "din", "g2f", "g2r", "cmt", "pg"}
    assert coupling.partner("xr", nets) == "xf"
    assert coupling.partner("g2f", nets) == "g2r"
    assert coupling.partner("din", nets) == "dip"
    assert coupling.partner("cmt", nets) == "cmt"
    assert coupling.partner("pg", nets) == "pg"


@pytest.mark.parametrize("text", ["C0 dip cmt 2.5q\n", "C0 dip cmt\n", "* nothing\n"])
def test_garbled_or_empty_netlist_fails(tmp_path, text):
    with pytest.raises(coupling.CouplingError):
        coupling.read_capacitors(text)
    path = tmp_path / "bad.spice"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "coupling.py" in done.stderr


def test_script_prints_the_largest_difference_first(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(path), "0"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("| d") or line.startswith("| v")]
    assert rows[0].startswith("| dip, cmt | din, cmt | 3.50 | 0.50 | +3.00 |")
    assert missing_file_fails(tmp_path)


def missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    return done.returncode != 0
