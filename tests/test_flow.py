import json

import pytest

from analysis import flow
from analysis.measure import MeasureError

REPORT = """slow setup_slack_ns = 16.4196
slow hold_slack_ns = 0.6704
fast setup_slack_ns = 17.8762
fast hold_slack_ns = 0.2028
"""


def write_run(folder, report=REPORT, route=None):
    reports = folder / "reports" / flow.RESULTS
    logs = folder / "logs" / flow.RESULTS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "corner_slack.rpt").write_text(report)
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    metrics.update(route or {})
    (logs / "5_2_route.json").write_text(json.dumps(metrics))


def test_known_answer(tmp_path, capsys):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2})
    flow.main(str(tmp_path))
    output = capsys.readouterr().out
    assert "setup_slack_ns = 16.4196\n" in output
    assert "hold_slack_ns = 0.2028\n" in output
    assert "hold_slack_slow_ns = 0.6704\n" in output
    assert "route_violations = 5\n" in output


def test_worst_of_two_corners_in_both_orders(tmp_path):
    for slow, fast in ((-0.3, 0.1), (0.1, -0.3)):
        slacks = flow.read_slack(write_report(tmp_path, f"slow hold_slack_ns = {slow}\nfast hold_slack_ns = {fast}\n"))
        assert flow.worst(slacks, "hold_slack_ns") == -0.3


def write_report(folder, text):
    path = folder / "corner_slack.rpt"
    path.write_text(text)
    return path


def test_missing_corner_fails(tmp_path):
    slacks = flow.read_slack(write_report(tmp_path, "slow setup_slack_ns = 1.0\n"))
    with pytest.raises(MeasureError):
        flow.worst(slacks, "setup_slack_ns")


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        flow.main(str(tmp_path))
    with pytest.raises(MeasureError):
        flow.read_route(str(tmp_path / "5_2_route.json"))


@pytest.mark.parametrize("line", ["slow setup_slack_ns = 1.2.3", "slow setup_slack_ns 1.0", "slow hold_slack_ns = 1e30",
                                  "fast hold_slack_ns = nan", "slow setup_slack_ns = 1.0"])
def test_garbled_report_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        flow.read_slack(write_report(tmp_path, "slow setup_slack_ns = 1.0\n" + line + "\n"))


@pytest.mark.parametrize("text", ["{", "[]", '{"detailedroute__route__drc_errors": 0}',
                                  '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
                                  '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}'])
def test_garbled_route_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        flow.read_route(str(path))
