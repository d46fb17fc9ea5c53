import importlib.util
import json
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

_spec = importlib.util.spec_from_file_location("flow_report", os.path.join(ROOT, "flow", "report.py"))
report = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(report)


def case(name):
    return os.path.join(CASES, name)


def figures(final="6_report.json", route="5_2_route.json", sdc="6_final.sdc"):
    return report.read_figures(case(final), case(route), case(sdc))


def known_metrics():
    with open(case("6_report.json")) as handle:
        return json.load(handle)


def test_known_answer():
    result = figures()
    assert result == {"setup_slack_ns": 23.5547, "hold_slack_ns": 0.106602, "route_violations": 2}


@pytest.mark.parametrize("final, setup, hold", [
    # setup worse at slow, hold worse at fast
    ("6_report.json", 23.5547, 0.106602),
    # setup worse at fast, hold worse at slow
    ("6_report_swapped.json", 21.25, -0.04),
])
def test_worst_of_two_corners_in_both_orders(final, setup, hold):
    result = figures(final=final)
    assert result["setup_slack_ns"] == setup
    assert result["hold_slack_ns"] == hold


def test_missing_metric_fails():
    with pytest.raises(report.FlowReportError, match="hold__ws__corner:fast"):
        figures(final="6_report_missing.json")


def test_garbled_file_fails():
    with pytest.raises(report.FlowReportError, match="unreadable"):
        figures(final="6_report_garbled.json")


def test_missing_file_fails():
    with pytest.raises(report.FlowReportError, match="missing"):
        figures(route="no_such_file.json")


def test_missing_derate_fails():
    with pytest.raises(report.FlowReportError, match="derate"):
        figures(sdc="6_final_no_derate.sdc")


@pytest.mark.parametrize("value", ["0.1", None, float("nan"), True])
def test_metric_not_a_number_fails(tmp_path, value):
    metrics = known_metrics()
    metrics["finish__timing__setup__ws__corner:slow"] = value
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(report.FlowReportError, match="not a finite number"):
        report.read_figures(str(path), case("5_2_route.json"), case("6_final.sdc"))


def test_corners_disagreeing_with_flow_worst_fail(tmp_path):
    metrics = known_metrics()
    metrics["finish__timing__hold__ws"] = 0.05
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(report.FlowReportError, match="disagrees"):
        report.read_figures(str(path), case("5_2_route.json"), case("6_final.sdc"))


def run_folder(tmp_path, final="6_report.json"):
    for name, target in [(final, report.FINAL_METRICS), ("5_2_route.json", report.ROUTE_METRICS),
                         ("6_final.sdc", report.FINAL_SDC)]:
        os.makedirs(os.path.dirname(tmp_path / target), exist_ok=True)
        shutil.copy(case(name), tmp_path / target)
    return str(tmp_path)


def test_prints_the_three_figures(tmp_path, capsys):
    assert report.main(["report.py", run_folder(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 23.5547",
        "hold_slack_ns = 0.1066",
        "route_violations = 2",
    ]


def test_empty_run_folder_fails_with_message(tmp_path, capsys):
    assert report.main(["report.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_garbled_run_folder_prints_nothing(tmp_path, capsys):
    assert report.main(["report.py", run_folder(tmp_path, final="6_report_garbled.json")]) == 1
    assert capsys.readouterr().out == ""
