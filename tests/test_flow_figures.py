import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

REPORT = "slow setup 9.91\nslow hold 0.21\nfast setup 9.95\nfast hold 0.0965\n"


def write(tmp_path, report=REPORT, metrics=None):
    slack = tmp_path / "6_corner_slack.rpt"
    route = tmp_path / "5_2_route.json"
    slack.write_text(report)
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0} if metrics is None else metrics))
    return [str(slack), str(route)]


def test_worst_slack_over_both_corners_and_checks(tmp_path, capsys):
    assert figures.main(write(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "worst_slack_ns = 0.0965" in printed
    assert "route_violations = 0" in printed
    assert "setup_slack_slow_ns = 9.9100" in printed


def test_worst_is_the_smallest_in_either_order():
    late = figures.corner_slack("slow setup -0.5\nslow hold 0.2\nfast setup 3\nfast hold 0.1\n")
    early = figures.corner_slack("fast hold 0.1\nfast setup 3\nslow hold 0.2\nslow setup -0.5\n")
    assert min(late.values()) == min(early.values()) == -0.5


def test_violations_are_counted():
    assert figures.route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3


@pytest.mark.parametrize("report", [
    "slow setup 9.9\nslow hold 0.2\nfast setup 9.9\n",
    "slow setup 9.9\nslow hold x\nfast setup 9.9\nfast hold 0.1\n",
    "slow setup 1e30\nslow hold 0.2\nfast setup 9.9\nfast hold 0.1\n",
    "slow setup 9.9 ns\nslow hold 0.2\nfast setup 9.9\nfast hold 0.1\n",
    "",
])
def test_missing_or_garbled_slack_fails(tmp_path, report):
    assert figures.main(write(tmp_path, report=report)) == 1


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": -1}])
def test_missing_or_garbled_violations_fail(tmp_path, metrics):
    assert figures.main(write(tmp_path, metrics=metrics)) == 1


def test_missing_files_fail(tmp_path):
    assert figures.main([str(tmp_path / "absent.rpt"), str(tmp_path / "absent.json")]) == 1
