# lna_ctrl flow bench tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "benches/flow.py"


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


def work_folder(tmp_path, corners="corners", route="route_metrics", drc="route_drc_empty",
                finish="finish_metrics"):
    logs, reports = tmp_path / "logs" / flow.STAGE, tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(case(route))
    (logs / "6_report.json").write_text(case(finish))
    (reports / "5_route_drc.rpt").write_text(case(drc))
    (reports / "6_finish_corners.rpt").write_text(case(corners))
    return tmp_path


# corner report

def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(case("corners"))
    assert slacks == {("slow", "max"): 0.4125, ("slow", "min"): 0.9310,
                      ("fast", "max"): 1.2875, ("fast", "min"): 0.2650}


def test_worst_is_setup_when_setup_comes_first():
    figures = flow.slack_figures(flow.corner_slacks(case("corners")))
    assert figures["slack_slow_ns"] == 0.4125
    assert figures["setup_slow_ns"] == 0.4125
    assert figures["hold_slow_ns"] == 0.9310


def test_worst_is_hold_when_hold_comes_last():
    figures = flow.slack_figures(flow.corner_slacks(case("corners")))
    assert figures["slack_fast_ns"] == 0.2650
    assert figures["setup_fast_ns"] == 1.2875
    assert figures["hold_fast_ns"] == 0.2650


def test_worst_in_reversed_section_order():
    figures = flow.slack_figures(flow.corner_slacks(case("corners_reversed")))
    assert figures["slack_slow_ns"] == 0.1875
    assert figures["hold_slow_ns"] == 0.1875
    assert figures["setup_slow_ns"] == 0.6420
    assert figures["slack_fast_ns"] == 0.5150
    assert figures["setup_fast_ns"] == 0.5150
    assert figures["hold_fast_ns"] == 0.7400


def test_negative_slack_keeps_its_sign():
    figures = flow.slack_figures(flow.corner_slacks(case("corners_negative")))
    assert figures["setup_slow_ns"] == -0.1230
    assert figures["slack_slow_ns"] == -0.1230
    assert figures["hold_fast_ns"] == -0.0450
    assert figures["slack_fast_ns"] == -0.0450


@pytest.mark.parametrize("name, message", [
    ("corners_garbled", "unreadable slack"),
    ("corners_missing", "no min section for the fast corner"),
    ("corners_no_paths", "no min path at the fast corner"),
    ("corners_swapped", "reports corner slow"),
    ("corners_lost_sign", "marked VIOLATED"),
])
def test_bad_corner_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(case(name))


def test_empty_corner_report_fails():
    with pytest.raises(flow.FlowError, match="no max section for the slow corner"):
        flow.corner_slacks("")


def test_corner_report_must_match_flow_metrics():
    flow.check_metrics(flow.corner_slacks(case("corners")), case("finish_metrics"))
    with pytest.raises(flow.FlowError, match="worst setup slack"):
        flow.check_metrics(flow.corner_slacks(case("corners_reversed")), case("finish_metrics"))


# route reports

def test_clean_route_counts_zero():
    assert flow.route_violations(case("route_metrics"), case("route_drc_empty")) == (0, 0)


def test_dirty_route_counts_router_and_antenna():
    assert flow.route_violations(case("route_metrics_dirty"), case("route_drc")) == (3, 2)


def test_drc_report_must_match_router_count():
    with pytest.raises(flow.FlowError, match="lists 3 violations"):
        flow.route_violations(case("route_metrics"), case("route_drc"))


@pytest.mark.parametrize("metrics, drc, message", [
    ("route_metrics_garbled", "route_drc_empty", "not JSON"),
    ("route_metrics_no_antenna", "route_drc_empty", "lacks detailedroute__antenna__violating__nets"),
    ("route_metrics_dirty", "route_drc_garbled", "unreadable DRC record"),
])
def test_bad_route_report_fails(metrics, drc, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(case(metrics), case(drc))


# whole work folder

def test_report_known_answer(tmp_path):
    figures = flow.report(work_folder(tmp_path, route="route_metrics_dirty", drc="route_drc"))
    assert figures == {"violations": 5, "drc_violations": 3, "antenna_nets": 2,
                       "slack_slow_ns": 0.4125, "setup_slow_ns": 0.4125, "hold_slow_ns": 0.9310,
                       "slack_fast_ns": 0.2650, "setup_fast_ns": 1.2875, "hold_fast_ns": 0.2650}


@pytest.mark.parametrize("missing", ["logs/5_2_route.json", "logs/6_report.json",
                                     "reports/5_route_drc.rpt", "reports/6_finish_corners.rpt"])
def test_missing_report_fails(tmp_path, missing):
    work = work_folder(tmp_path)
    folder, name = missing.split("/")
    (work / folder / flow.STAGE / name).unlink()
    with pytest.raises(flow.FlowError, match=f"{name} is missing"):
        flow.report(work)


# bench exits

def bench(tmp_path, **environment):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment)
    print(f"running {BENCH.name} with {environment}")
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60, stdin=subprocess.DEVNULL)


def test_bench_needs_signoff_dir(tmp_path):
    result = bench(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_bench_fails_when_the_flow_fails(tmp_path):
    result = bench(tmp_path, SIGNOFF_DIR=str(tmp_path), FLOW_HOME="")
    assert result.returncode == 1
    assert "FLOW_HOME is not set" in result.stderr
    assert "flow/run.sh exited 1" in result.stderr
    assert result.stdout == ""
