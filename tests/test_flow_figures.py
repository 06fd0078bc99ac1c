import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINISH = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
          "finish__timing__drv__max_fanout": 0, "finish__flow__errors__count": 0}
TIMING = {"setup_slack_slow_ns": "0.1536", "hold_slack_slow_ns": "0.3969",
          "setup_slack_fast_ns": "0.5803", "hold_slack_fast_ns": "0.1068",
          "untimed_tap_paths": "0", "setup_warnings": "0", "max_slew_violations": "0",
          "max_capacitance_violations": "0", "max_fanout_violations": "0"}
ROUTE_LOG = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found {nets} net violations.\n"
DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def work(folder, route=None, finish=None, timing=None, antenna_nets=0, drc_entries=0):
    logs = folder / "logs" / figures.PLACE
    reports = folder / "reports" / figures.PLACE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({**ROUTE, **(route or {})}))
    (logs / "6_report.json").write_text(json.dumps({**FINISH, **(finish or {})}))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(nets=antenna_nets))
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * drc_entries)
    lines = [f"figure {name} {value}" for name, value in {**TIMING, **(timing or {})}.items()]
    (folder / "timing.log").write_text("startpoint and path text\n" + "\n".join(lines) + "\n")
    return folder


def result(folder):
    return dict(figures.figures(folder))


def test_known_figures_of_a_clean_run(tmp_path):
    values = result(work(tmp_path))
    assert values["violations"] == 0
    assert values["setup_slack_slow_ns"] == pytest.approx(0.1536)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.3969)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.5803)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1068)


def test_negative_slack_is_passed_on(tmp_path):
    values = result(work(tmp_path, timing={"hold_slack_fast_ns": "-0.0420"}))
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.042)


def test_violations_of_every_kind_add_up(tmp_path):
    values = result(work(tmp_path, route={"detailedroute__route__drc_errors": 2},
                         finish={"finish__timing__drv__max_slew": 1},
                         timing={"untimed_tap_paths": "4", "max_fanout_violations": "1"},
                         antenna_nets=3))
    assert values["drc_count"] == 2
    assert values["antenna_count"] == 3
    assert values["untimed_tap_paths_count"] == 4
    assert values["violations"] == 2 + 3 + 1 + 1 + 4


@pytest.mark.parametrize("metric, report", [(5, 2), (2, 5)])
def test_drc_takes_the_larger_of_metric_and_report(tmp_path, metric, report):
    values = result(work(tmp_path, route={"detailedroute__route__drc_errors": metric},
                         drc_entries=report))
    assert values["drc_count"] == 5


@pytest.mark.parametrize("metric, log", [(4, 1), (1, 4)])
def test_antenna_takes_the_larger_of_metric_and_log(tmp_path, metric, log):
    values = result(work(tmp_path, route={"detailedroute__antenna__violating__nets": metric},
                         antenna_nets=log))
    assert values["antenna_count"] == 4


@pytest.mark.parametrize("missing", [
    "logs/ihp-sg13g2/clkgen/base/5_2_route.json",
    "logs/ihp-sg13g2/clkgen/base/6_report.json",
    "logs/ihp-sg13g2/clkgen/base/5_2_route.log",
    "reports/ihp-sg13g2/clkgen/base/5_route_drc.rpt",
    "timing.log",
])
def test_a_missing_report_fails(tmp_path, missing):
    (work(tmp_path) / missing).unlink()
    with pytest.raises(OSError):
        result(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "timing.log").write_text("figure setup_slack_slow_ns 0.1\n"),
    lambda folder: (folder / "timing.log").write_text(
        (folder / "timing.log").read_text().replace("0.1536", "nan")),
    lambda folder: (folder / "timing.log").write_text(
        (folder / "timing.log").read_text().replace("0.1536", "slack")),
    lambda folder: (folder / "timing.log").write_text(
        (folder / "timing.log").read_text() + "figure setup_slack_slow_ns 1.0\n"),
    lambda folder: (folder / "timing.log").write_text(
        (folder / "timing.log").read_text() + "figure broken line here\n"),
    lambda folder: (folder / "timing.log").write_text(
        (folder / "timing.log").read_text().replace("untimed_tap_paths 0", "untimed_tap_paths 0.5")),
    lambda folder: (folder / "logs" / figures.PLACE / "6_report.json").write_text("{"),
    lambda folder: (folder / "logs" / figures.PLACE / "6_report.json").write_text("{}"),
    lambda folder: (folder / "logs" / figures.PLACE / "5_2_route.json").write_text(
        json.dumps({**ROUTE, "detailedroute__route__drc_errors": -1})),
    lambda folder: (folder / "logs" / figures.PLACE / "5_2_route.json").write_text(
        json.dumps({**ROUTE, "detailedroute__route__drc_errors": "none"})),
    lambda folder: (folder / "logs" / figures.PLACE / "5_2_route.log").write_text("routed\n"),
])
def test_a_garbled_report_fails(tmp_path, damage):
    damage(work(tmp_path))
    with pytest.raises(figures.FlowError):
        result(tmp_path)


def test_the_command_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    (work(tmp_path) / "timing.log").unlink()
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert "violations" not in capsys.readouterr().out
