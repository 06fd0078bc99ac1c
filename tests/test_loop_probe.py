import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import records  # noqa: E402
from records import EDGE, NS, UA  # noqa: E402
from test_measure import corrupt, fails, figures, write  # noqa: E402

CROSSOVER = 2 * math.pi * 20e6
FREQUENCY = np.logspace(4, 10, 241)


def true_margin(gain_of, low=1e3, high=1e11):
    # bisection on |T| = 1, for loops that cross once
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain_of(2j * math.pi * middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(gain_of(2j * math.pi * low))), low


def model(margin, source_c=1e-12, load_c=4e-12, source_g=0.0, load_g=0.0, sign=1.0):
    # node x (source side) with admittance ya, node s (load side) with yb, and a
    # transconductance from s into x with one pole: T = gm / (ya + yb)
    total = source_c + load_c
    pole = CROSSOVER / math.tan(math.radians(90 - margin))
    g0 = sign * CROSSOVER * total * math.hypot(1, CROSSOVER / pole)

    def admittances(s):
        return source_g + s * source_c, load_g + s * load_c, g0 / (1 + s / pole)

    def loop_gain(s):
        ya, yb, gm = admittances(s)
        return gm / (ya + yb)

    s = 2j * math.pi * FREQUENCY
    ya, yb, gm = admittances(s)

    # unit voltage between s and x: x carries gm v(s) and the current of yb
    vs = ya / (ya + yb + gm)
    vx = vs - 1
    # unit current into the joined node, ix is the part that flows on into x
    joined = 1 / (ya + yb + gm)
    ix = (ya + gm) * joined
    table = {
        "frequency": FREQUENCY, "vx_re": vx.real, "vx_im": vx.imag, "vs_re": vs.real,
        "vs_im": vs.imag, "ix_re": ix.real, "ix_im": ix.imag,
    }
    return table, loop_gain


@pytest.mark.parametrize("margin", [45.0, 60.0, 75.0])
def test_double_injection_margin(tmp_path, margin):
    table, loop_gain = model(margin)
    result = figures("loop_probe", write(tmp_path, table))
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["crossover_mhz"] == pytest.approx(20.0, rel=0.01)

    # the voltage injection alone sees the load's admittance as gain and never crosses
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(FREQUENCY, -(table["vx_re"] + 1j * table["vx_im"])
                            / (table["vs_re"] + 1j * table["vs_im"]))


def test_double_injection_with_finite_gain(tmp_path):
    table, loop_gain = model(60.0, source_g=2e-6, load_g=5e-6)
    expected, crossover = true_margin(loop_gain)
    result = figures("loop_probe", write(tmp_path, table), cli=True)
    assert result["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_double_injection_formula():
    tv, ti = 3.0 + 1.0j, 0.5 - 2.0j
    loop_gain = measure.double_injection(tv, ti)
    assert 1 / (1 + loop_gain) == pytest.approx(1 / (1 + tv) + 1 / (1 + ti))


def test_positive_loop_fails(tmp_path):
    assert "positive" in fails("loop_probe", write(tmp_path, model(60.0, sign=-1.0)[0]))


def test_reversed_probe_fails(tmp_path):
    table = model(60.0)[0]
    swapped = dict(table, vx_re=table["vs_re"], vx_im=table["vs_im"],
                   vs_re=table["vx_re"], vs_im=table["vx_im"])
    fails("loop_probe", write(tmp_path, swapped))


def test_gain_that_never_crosses_fails(tmp_path):
    table = model(60.0)[0]
    keep = table["frequency"] < 5e6
    assert "stays above 1" in fails("loop_probe", write(tmp_path, {k: v[keep] for k, v in table.items()}))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_crossovers(order):
    # the gain falls through 1 near 10 MHz, rises above it and falls again near 30 MHz,
    # with a different phase at each
    frequency = np.logspace(5, 9, 401)
    position = np.log10(frequency)
    magnitude = 10 ** (2 - (position - 5) + 0.6 * np.exp(-((position - 7.4) / 0.1) ** 2))
    early, late = (-100.0, -130.0) if order == 1 else (-130.0, -100.0)
    phase = np.where(position < 7.2, early, late)
    margin = measure.loop_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert np.flatnonzero(np.diff(magnitude > 1)).size == 3
    assert margin.degrees == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("column", ["frequency", "vx_im", "vs_re", "ix_re", "ix_im"])
def test_missing_column(tmp_path, column):
    fails("loop_probe", write(tmp_path, model(60.0)[0], drop=column))


@pytest.mark.parametrize("token", ["nan", "--1", "j"])
def test_garbled_number(tmp_path, token):
    fails("loop_probe", corrupt(write(tmp_path, model(60.0)[0]), token))


# the clocked sample loop: the pins see the pole of s1 as a zero, va, vb and the gates of the
# memory pair do not

def step_of(numerator, denominator, tau):
    # step response of a rational transfer with simple poles, from its residues
    tau = np.maximum(tau, 0.0)
    poles = np.roots(denominator)
    total = np.polyval(numerator, 0) / np.polyval(denominator, 0) * np.ones_like(tau)
    derivative = np.polyder(denominator)
    for pole in poles:
        residue = np.polyval(numerator, pole) / (pole * np.polyval(derivative, pole))
        total = total + (residue * np.exp(pole * tau)).real
    return total


def sample_loop_record(margin):
    # x with capacitance c and loop transconductance gm, s1 against va as a pole 1/t1:
    # v(x)/i = (1 + s t1)/d and v(va)/i = 1/d with d = s c (1 + s t1) + gm
    capacitance = 6e-12
    pole = CROSSOVER / math.tan(math.radians(90 - margin))
    gm = CROSSOVER * capacitance * math.hypot(1, CROSSOVER / pole)
    denominator = [capacitance / pole, capacitance, gm]

    table = records.loop(0.7)
    step_at = records.START + records.PERIOD + 20 * NS
    time = table["time"]
    delays = np.linspace(-EDGE / 2, EDGE / 2, 41)
    # the memory pair's gates carry gm v(va), the loop's own current
    for nodes, numerator in ((("va", "vb"), [1.0]), (("d3r", "d3f"), [1.0]),
                             (("vinp", "vinn"), [1 / pole, 1.0])):
        response = np.mean([step_of(numerator, denominator, time - step_at - d) for d in delays],
                           axis=0)
        response = 2 * UA * response * (time > step_at - EDGE)
        table[nodes[0]] = 1.2 + response / 2
        table[nodes[1]] = 1.2 - response / 2
    return table, 90 - math.degrees(math.atan(CROSSOVER / pole))


@pytest.mark.parametrize("margin", [55.0, 70.0])
def test_sample_loop_reads_the_memory_gates(tmp_path, margin):
    table, expected = sample_loop_record(margin)
    result = figures("loop_sample", write(tmp_path, table))
    assert result["pm_deg"] == pytest.approx(expected, abs=2.0)


def test_pins_read_low():
    table, expected = sample_loop_record(55.0)
    _, fit = measure.loop_step(table, nodes=("vinp", "vinn"))
    assert measure.phase_margin(fit.zeta) < expected - 5
