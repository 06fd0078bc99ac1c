import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402
from records import NS, UA, VDD  # noqa: E402
from test_measure import fails, figures, write  # noqa: E402

COUNT = 13
RELEASE = records.sampling_instant(2) + 100 * NS


def startup_record(errors_p, errors_n, release=RELEASE):
    ideal_p = [50 * UA] * COUNT
    ideal_n = [-50 * UA] * COUNT
    held_p = [50 * UA + error for error in errors_p]
    held_n = [-50 * UA + error for error in errors_n]
    table = records.clocked(ideal_p, ideal_n, held_p, held_n)
    time = table["time"]
    table["vinp"] = 1.2 + 0.1 * np.sin(time / (300 * NS))
    table["vinn"] = 1.1 - 0.3 * np.sin(time / (300 * NS))
    table["rstn"] = VDD * np.clip((time - release) / records.EDGE + 0.5, 0.0, 1.0)
    return table


def errors(eighth, others=1 * UA):
    # samples 3 to 12 follow the release, so the eighth after it is sample 10
    values = [others] * COUNT
    values[9], values[10], values[11] = 5 * others, eighth, 7 * others
    return values


def test_eighth_sample_after_release(tmp_path):
    result = figures("startup", write(tmp_path, startup_record(errors(3 * UA), [0.0] * COUNT)))
    assert result["error_ua"] == pytest.approx(3.0, abs=1e-3)
    assert result["vinp_max"] == pytest.approx(1.3, abs=1e-3)
    assert result["vinn_min"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("error_p, error_n", [(3 * UA, -0.5 * UA), (0.5 * UA, -3 * UA)])
def test_worst_output_in_both_orders(tmp_path, error_p, error_n):
    errors_p = [0.0] * COUNT
    errors_n = [0.0] * COUNT
    errors_p[10], errors_n[10] = error_p, error_n
    result = figures("startup", write(tmp_path, startup_record(errors_p, errors_n)))
    assert result["error_ua"] == pytest.approx(3.0, abs=1e-3)


def test_common_mode_counts(tmp_path):
    errors_p = [0.0] * COUNT
    errors_n = [0.0] * COUNT
    errors_p[10] = errors_n[10] = 2 * UA
    result = figures("startup", write(tmp_path, startup_record(errors_p, errors_n)))
    assert result["error_ua"] == pytest.approx(2.0, abs=1e-3)


def test_too_few_samples_after_release(tmp_path):
    late = records.sampling_instant(6) + 100 * NS
    fails("startup", write(tmp_path, startup_record(errors(3 * UA), [0.0] * COUNT, release=late)))


def test_missing_release(tmp_path):
    table = startup_record(errors(3 * UA), [0.0] * COUNT)
    table["rstn"] = np.zeros_like(table["time"])
    fails("startup", write(tmp_path, table))
    fails("startup", write(tmp_path, startup_record(errors(3 * UA), [0.0] * COUNT), drop="rstn"))
