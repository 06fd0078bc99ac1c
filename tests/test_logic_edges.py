import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_edges  # noqa: E402
import measure  # noqa: E402

NS = 1e-9
VDD = 3.3
RAMP = 0.2 * NS
CLOCK_TO_D0 = 1.0 * NS
GATE = 0.8 * NS
TAPS = (5.4 * NS, 3.3 * NS, 3.3 * NS, 3.2 * NS)
RESET_EDGES = ((1125.5 * NS, 1), (1800.5 * NS, 0), (2251.5 * NS, 1))
STOP = 3100 * NS


# a digital model of the transistor clock generator: (initial level, [(time, level)])

def level_at(trace, moment):
    return logic_edges.level_at(trace, moment)


def delayed(trace, delay):
    initial, edges = trace
    return initial, [(moment + delay, value) for moment, value in edges]


def combine(function, traces, delay=0.0):
    moments = sorted({moment for _, edges in traces for moment, _ in edges})
    initial = function(*(trace[0] for trace in traces))
    level = initial
    edges = []
    for moment in moments:
        value = function(*(level_at(trace, moment) for trace in traces))
        if value != level:
            edges.append((moment + delay, value))
            level = value
    return initial, edges


def clock_trace():
    edges = []
    for index in range(int(STOP / (250 * NS)) + 1):
        start = (0.5 + 250 * index) * NS
        edges += [(start, 1), (start + 125 * NS, 0)]
    return 0, [edge for edge in edges if 0 < edge[0] < STOP]


def toggle(clock, reset):
    events = sorted([(moment, "clock") for moment, value in clock[1] if value == 1] +
                    [(moment, "reset") for moment, _ in reset[1]])
    level, edges = 1, []
    for moment, kind in events:
        if not level_at(reset, moment):
            value = 1
        elif kind == "clock":
            value = 1 - level
        else:
            value = level
        if value != level:
            edges.append((moment, value))
            level = value
    return 1, edges


def transistor_model(swap=False):
    clock = clock_trace()
    reset = (0, list(RESET_EDGES))
    d0 = delayed(toggle(clock, reset), CLOCK_TO_D0)
    taps = [d0]
    for delay in TAPS:
        chain = delayed(taps[-1], delay)
        taps.append(combine(lambda value, rst_n: value | (1 - rst_n), [chain, reset]))
    d0, d1, d2, d3, d4 = taps
    first, second = (d1, d0) if swap else (d0, d1)
    traces = {"clk2x": clock, "rst_n": reset, "d0": d0, "d1": d1, "d2": d2, "d3": d3, "d4": d4}
    phases = {
        "phi_az": combine(lambda a, b: a & b, [first, d4], GATE),
        "phi_s": combine(lambda a, b: a & b, [second, d3], GATE),
        "phi_t": combine(lambda a: a, [d2], GATE),
        "phi_h": combine(lambda a, b: (1 - a) & (1 - b), [d0, d3], GATE),
        "phi_r": combine(lambda a, b, r: ((1 - a) & (1 - b)) | (1 - r), [d0, d3, reset], GATE),
        "phi_d": combine(lambda a, r: (1 - a) | (1 - r), [d2, reset], GATE),
        "phi_c": combine(lambda a, r: a & r, [d2, reset], GATE),
    }
    for name, trace in phases.items():
        traces[name] = trace
        traces[f"{name}_b"] = combine(lambda a: 1 - a, [trace])
    return traces


def waveforms(traces):
    marks = [moment + offset for _, edges in traces.values() for moment, _ in edges
             for offset in (-RAMP, -RAMP / 2, 0.0, RAMP / 2, RAMP)]
    time = np.unique(np.concatenate((np.linspace(0.0, STOP, 3101), marks)))
    time = time[(time >= 0) & (time <= STOP)]
    table = {"time": time}
    for name, (initial, edges) in traces.items():
        value = np.full_like(time, float(initial))
        for moment, level in edges:
            ramp = np.clip((time - moment) / RAMP + 0.5, 0.0, 1.0)
            value += ramp if level else -ramp
        table[name] = VDD * value
    return table


def write_table(folder, table):
    names = ["time"] + [name for name in table if name != "time"]
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "logic_edges.dat", rows, header=" ".join(names), comments="")


def figures(folder):
    return dict(logic_edges.check(folder, VDD))


# known answers through icarus

def test_a_faithful_transistor_block_matches_the_rtl(tmp_path):
    write_table(tmp_path, waveforms(transistor_model()))
    result = figures(tmp_path)
    assert result["differences"] == 0
    assert result["edges"] > 100
    assert result["lag_min_ns"] == pytest.approx(GATE / NS, abs=0.01)
    assert result["lag_max_ns"] == pytest.approx((GATE + CLOCK_TO_D0) / NS, abs=0.01)
    for index, delay in enumerate(TAPS, start=1):
        assert result[f"tap_d{index}_ns"] == pytest.approx(delay / NS, abs=0.01)
    assert result["d0_early_ns"] == pytest.approx(CLOCK_TO_D0 / NS, abs=0.01)
    assert result["d4_late_ns"] == pytest.approx((CLOCK_TO_D0 + sum(TAPS)) / NS, abs=0.01)


def test_sampling_before_auto_zero_is_caught(tmp_path):
    write_table(tmp_path, waveforms(transistor_model(swap=True)))
    result = figures(tmp_path)
    assert result["differences"] >= 4


# comparison

def trace(initial, *moments):
    level, edges = initial, []
    for moment in moments:
        level = 1 - level
        edges.append((moment * NS, level))
    return initial, edges


def test_edges_within_the_window_match():
    rtl = {"phi_az": trace(1, 100.0, 350.0), "phi_s": trace(1, 105.0, 345.0)}
    transistor = {"phi_az": trace(1, 101.5, 351.0), "phi_s": trace(1, 106.0, 346.2)}
    differences, pairs = logic_edges.compare(transistor, rtl)
    assert differences == []
    assert len(pairs) == 4
    assert logic_edges.lags(pairs) == pytest.approx((1.0 * NS, 1.5 * NS))


@pytest.mark.parametrize("lag", [-0.6, 4.2, 8.0])
def test_an_edge_outside_the_window_differs(lag):
    rtl = {"phi_t": trace(1, 100.0, 350.0)}
    transistor = {"phi_t": trace(1, 100.0 + lag, 351.0)}
    differences, _ = logic_edges.compare(transistor, rtl)
    assert len(differences) == 1


def test_a_swapped_edge_differs():
    # phi_s falls 5 ns after phi_az in rtl and 0.5 ns before it in transistors
    rtl = {"phi_az": trace(1, 100.0), "phi_s": trace(1, 105.0)}
    transistor = {"phi_az": trace(1, 103.0), "phi_s": trace(1, 102.5)}
    differences, _ = logic_edges.compare(transistor, rtl)
    assert any("leads it in rtl" in line for line in differences)


def test_close_edges_are_judged_by_the_window_alone():
    rtl = {"phi_h": trace(0, 200.0), "phi_az": trace(0, 201.0)}
    transistor = {"phi_h": trace(0, 202.4), "phi_az": trace(0, 202.3)}
    differences, _ = logic_edges.compare(transistor, rtl)
    assert differences == []


@pytest.mark.parametrize("extra", ["rtl", "transistor"])
def test_a_missing_edge_differs_either_way(extra):
    short = trace(1, 100.0)
    long = trace(1, 100.0, 350.0)
    rtl, transistor = ({"phi_az": long}, {"phi_az": short}) if extra == "rtl" else \
        ({"phi_az": short}, {"phi_az": long})
    differences, _ = logic_edges.compare(transistor, rtl)
    assert len(differences) == 1


def test_a_different_start_differs():
    differences, _ = logic_edges.compare({"phi_h": trace(1)}, {"phi_h": trace(0)})
    assert len(differences) == 1


def test_a_trace_without_its_transistor_side_fails():
    with pytest.raises(measure.MeasureError):
        logic_edges.compare({}, {"phi_h": trace(0)})


# digital views and the rtl's record

def test_crossings_of_a_ramp():
    time = np.array([0.0, 10.0, 11.0, 20.0, 21.0, 30.0]) * NS
    signal = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    initial, edges = logic_edges.digital(time, signal, VDD / 2)
    assert initial == 0
    assert [value for _, value in edges] == [1, 0]
    assert [moment / NS for moment, _ in edges] == pytest.approx([10.5, 20.5])


def test_a_start_outside_the_record_fails():
    time = np.array([10.0, 20.0]) * NS
    with pytest.raises(measure.MeasureError):
        logic_edges.digital(time, np.zeros(2), VDD / 2, start=1 * NS)


def rtl_file(folder, lines):
    path = folder / "edges.rtl"
    path.write_text("\n".join(lines) + "\n")
    return path


def vector(**levels):
    bits = [str(levels.get(name, 0)) for name in logic_edges.OUTPUTS]
    return "".join(reversed(bits))


def test_the_rtl_record_is_read_bit_by_bit(tmp_path):
    path = rtl_file(tmp_path, ["0.0000 " + "x" * 15, "0.0000 " + vector(d0=1, phi_az=1),
                               "100.0000 " + vector(phi_h=1), "end 200.0000"])
    traces = logic_edges.read_rtl(path)
    assert traces["d0"] == (1, [(100 * NS, 0)])
    assert traces["phi_az"] == (1, [(100 * NS, 0)])
    assert traces["phi_h"] == (0, [(100 * NS, 1)])
    assert traces["phi_c_b"] == (0, [])


@pytest.mark.parametrize("lines", [
    ["0.0000 " + "0" * 15],
    ["0.0000 " + "0" * 15, "100.0000 " + "0" * 14 + "x", "end 200.0000"],
    ["0.0000 " + "0" * 14, "end 200.0000"],
    ["zero " + "0" * 15, "end 200.0000"],
    ["end 200.0000"],
    ["10.0000 " + "0" * 15, "end 200.0000"],
])
def test_a_garbled_rtl_record_fails(tmp_path, lines):
    with pytest.raises(measure.MeasureError):
        logic_edges.read_rtl(rtl_file(tmp_path, lines))


def test_the_stored_case_with_an_unknown_output_fails():
    with pytest.raises(measure.MeasureError, match="phi_az"):
        logic_edges.read_rtl(CASES / "logic_edges_unknown.rtl")


def test_a_missing_waveform_column_fails(tmp_path):
    table = waveforms(transistor_model())
    del table["d3"]
    write_table(tmp_path, table)
    with pytest.raises(measure.MeasureError, match="d3"):
        logic_edges.check(tmp_path, VDD)


def test_the_check_needs_the_supply(tmp_path):
    write_table(tmp_path, waveforms(transistor_model()))
    with pytest.raises(measure.MeasureError):
        logic_edges.check(tmp_path, None)
