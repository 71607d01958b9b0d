import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "report.py"
CASES = ROOT / "tests" / "cases" / "seq_flow"

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return (CASES / name).read_text()


def sta(setup, hold, slew=0, capacitance=0, fanout=0, warnings=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "max_slew_violations": slew,
            "max_capacitance_violations": capacitance, "max_fanout_violations": fanout,
            "constraint_warnings": warnings}


def work_folder(tmp_path, route="route_clean.json", drc="drc_clean.lyrdb"):
    logs = tmp_path / "logs/sky130hd/seq/base"
    reports = tmp_path / "reports/sky130hd/seq/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "sta_slow.log", tmp_path / "sta_slow.log")
    shutil.copy(CASES / "sta_fast.log", tmp_path / "sta_fast.log")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


# known answers
def test_sta_known_answer():
    slow = report.parse_sta(case("sta_slow.log"), "slow")
    fast = report.parse_sta(case("sta_fast.log"), "fast")
    assert slow == sta(414.2598, 0.6096)
    assert fast == sta(415.7547, 0.1450)


def test_route_final_count_not_iterations():
    assert report.parse_route_metrics(case("route_clean.json")) == dict.fromkeys(report.ROUTE_METRICS, 0)
    dirty = report.parse_route_metrics(case("route_dirty.json"))
    assert list(dirty.values()) == [3, 1, 2]


def test_drc_items_counted():
    assert report.count_drc_items(case("drc_clean.lyrdb")) == 0
    assert report.count_drc_items(case("drc_two.lyrdb")) == 2


def test_end_to_end(tmp_path):
    result = run(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-3:] == ["violations = 0", "slack_slow_ns = 0.6096", "slack_fast_ns = 0.1450"]


def test_end_to_end_counts_every_violation(tmp_path):
    result = run(work_folder(tmp_path, route="route_dirty.json", drc="drc_two.lyrdb"))
    assert result.returncode == 0, result.stderr
    assert "violations = 8" in result.stdout.splitlines()


# worst of setup and hold, in both orders and with either sign
@pytest.mark.parametrize("slow, fast, expected", [
    (sta(2.0, 5.0), sta(5.0, 3.0), {"slow": 2.0, "fast": 3.0}),
    (sta(5.0, 2.0), sta(3.0, 5.0), {"slow": 2.0, "fast": 3.0}),
    (sta(-0.3, 0.8), sta(0.8, -0.2), {"slow": -0.3, "fast": -0.2}),
])
def test_worst_slack(slow, fast, expected):
    _, slack = report.summarize({"slow": slow, "fast": fast}, dict.fromkeys(report.ROUTE_METRICS, 0), 0)
    assert slack == expected


def test_violations_add_up():
    route = dict(zip(report.ROUTE_METRICS, [3, 1, 2]))
    corners = {"slow": sta(1.0, 1.0, slew=1, warnings=2), "fast": sta(1.0, 1.0, capacitance=4, fanout=5)}
    violations, _ = report.summarize(corners, route, 7)
    assert violations == 3 + 1 + 2 + 7 + 1 + 2 + 4 + 5


# garbled or missing input must fail
@pytest.mark.parametrize("name, corner", [
    ("sta_truncated.log", "fast"),
    ("sta_unconstrained.log", "fast"),
    ("sta_fast.log", "slow"),
])
def test_bad_sta_fails(name, corner):
    with pytest.raises(report.ReportError):
        report.parse_sta(case(name), corner)


def test_sta_repeated_field_fails():
    text = case("sta_fast.log") + "seq_sta hold_slack_ns 9.0\n"
    with pytest.raises(report.ReportError):
        report.parse_sta(text, "fast")


def test_sta_text_in_number_fails():
    text = case("sta_fast.log").replace("seq_sta max_slew_violations 0", "seq_sta max_slew_violations none")
    with pytest.raises(report.ReportError):
        report.parse_sta(text, "fast")


def test_bad_route_fails():
    with pytest.raises(report.ReportError):
        report.parse_route_metrics(case("route_truncated.json"))
    with pytest.raises(report.ReportError):
        report.parse_route_metrics('{"detailedroute__route__drc_errors": 0}')


def test_bad_drc_fails():
    with pytest.raises(report.ReportError):
        report.count_drc_items(case("drc_truncated.lyrdb"))
    with pytest.raises(report.ReportError):
        report.count_drc_items("<report-database></report-database>")


@pytest.mark.parametrize("missing", ["sta_fast.log", "logs/sky130hd/seq/base/5_2_route.json",
                                     "reports/sky130hd/seq/base/6_drc.lyrdb"])
def test_missing_report_fails(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    result = run(work)
    assert result.returncode != 0
    assert "violations =" not in result.stdout
