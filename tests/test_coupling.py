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


# dop and don with equal totals; dip and din of NETLIST are 3.7 and 0.5 fF apart
OUTPUTS = "C6 dop vss 40f\nC7 don vss 0.04p\n"


def test_script_prints_the_largest_difference_first(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST + OUTPUTS)
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(path), "0"],
                          capture_output=True, text=True)
    assert done.returncode == 1, done.stderr
    assert "| dip | din | 3.70 | 0.50 | 640.00% | 1%, FAIL |" in done.stdout
    assert "| dop | don | 40.00 | 40.00 | 0.00% | 1%, pass |" in done.stdout
    rows = [line for line in done.stdout.splitlines() if line.startswith("| d") or line.startswith("| v")]
    assert rows[0].startswith("| dip, cmt | din, cmt | 3.50 | 0.50 | +3.00 |")
    assert missing_file_fails(tmp_path)


def missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    return done.returncode != 0


def totals_netlist(dip, din, dop, don):
    # each node's total split over two capacitors, one of them shared with its mirror
    return (f"C0 dip din 10f\nC1 dip vss {dip - 10}f\nC2 din vss {din - 10}f\n"
            f"C3 dop don 5f\nC4 dop va {dop - 5}f\nC5 don vb {don - 5}f\n")


def test_totals_add_every_capacitor_of_a_net():
    total = coupling.totals(coupling.read_capacitors(totals_netlist(80, 90, 40, 45)))
    assert total["dip"] == pytest.approx(80.0) and total["din"] == pytest.approx(90.0)
    assert total["dop"] == pytest.approx(40.0) and total["don"] == pytest.approx(45.0)
    assert total["vss"] == pytest.approx(150.0)


@pytest.mark.parametrize("values, verdicts", [
    ((100, 101, 50, 50.5), (True, True)),
    ((100, 101.2, 50, 50), (False, True)),
    ((101.2, 100, 50, 50), (False, True)),
    ((100, 100, 50, 50.7), (True, False)),
    ((100, 100, 50.7, 50), (True, False)),
    ((100, 200, 50, 25), (False, False)),
])
def test_balance_against_the_smaller_total_in_both_orders(values, verdicts):
    rows = coupling.balance(coupling.read_capacitors(totals_netlist(*values)))
    assert [(row[0], row[1]) for row in rows] == [("dip", "din"), ("dop", "don")]
    assert tuple(row[-1] for row in rows) == verdicts
    dip, din = values[:2]
    assert rows[0][4] == pytest.approx(abs(dip - din) / min(dip, din))


def test_balance_without_a_node_fails():
    with pytest.raises(coupling.CouplingError, match="no wiring capacitor on dop, don"):
        coupling.balance(coupling.read_capacitors("C0 dip vss 10f\nC1 din vss 10f\n"))


@pytest.mark.parametrize("values, code", [((100, 100.5, 50, 50), 0), ((100, 100, 50, 52), 1), ((102, 100, 50, 50), 1)])
def test_script_fails_on_unbalanced_totals(tmp_path, values, code):
    path = tmp_path / "core.spice"
    path.write_text(totals_netlist(*values))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == code, done.stdout + done.stderr
    assert "| dip | din |" in done.stdout


def test_script_fails_without_the_outputs(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "dop, don" in done.stderr
