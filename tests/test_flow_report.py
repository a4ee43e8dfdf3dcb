# ------------------------------------------------------------------
# test_flow_report.py   routed kos_digital report
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from kosmash import flow_report

CASES = Path(__file__).parent / "cases"


def test_slack_known_answer():
    log = (CASES / "flow_sta_slow.log").read_text()
    flow_report.warnings(log, "slow")
    assert flow_report.slack(log, "slow", "setup") == pytest.approx(4.0125)
    assert flow_report.slack(log, "slow", "hold") == pytest.approx(0.3645)


def test_violation_counts():
    log = (CASES / "flow_checks.log").read_text()
    assert flow_report.count(log, "drc") == 5
    assert flow_report.count(log, "antenna") == 1


@pytest.mark.parametrize("text", [
    "Warning: There is 1 input port missing set_input_delay.\n",
    "Found 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\n",
])
def test_constraint_and_annotation_gaps(text):
    log = (CASES / "flow_sta_slow.log").read_text()
    log = text + "\n".join(line for line in log.splitlines() if not line.startswith("Found"))
    with pytest.raises(flow_report.FlowError):
        flow_report.warnings(log, "slow")


@pytest.mark.parametrize("log", [
    "kos_slack setup INF\n",
    "kos_slack setup 1e+30\n",
    "kos_slack setup 0.5\nkos_slack setup 0.4\n",
    "kos_slack hold 0.5\n",
])
def test_slack_garbled(log):
    with pytest.raises(flow_report.FlowError):
        flow_report.slack(log, "fast", "setup")


@pytest.mark.parametrize("log", ["kos_check drc five\n", "kos_check antenna 0\n", ""])
def test_count_garbled(log):
    with pytest.raises(flow_report.FlowError):
        flow_report.count(log, "drc")


def test_missing_results(tmp_path):
    with pytest.raises(flow_report.FlowError, match="6_final.odb"):
        flow_report.report(tmp_path, tmp_path / "report")
    assert flow_report.main([str(tmp_path)]) == 1
