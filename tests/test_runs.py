# ------------------------------------------------------------------
# test_runs.py   run records and figure reading
# ------------------------------------------------------------------
import math
import sys

import pytest

from kosmash import runs
from kosmash.runs import RunError


def test_record_of_a_run(tmp_path):
    record = tmp_path / "one.run"
    code = runs.run([sys.executable, "-c", "print('settle_ns = 11.5'); raise SystemExit(1)"], record)
    assert code == 1
    found = runs.read_record(tmp_path / "one.run.json")
    assert found["returncode"] == 1 and found["cpu_seconds"] >= 0
    assert "settle_ns = 11.5" in (tmp_path / "one.run.log").read_text()


def test_garbled_record_fails(tmp_path):
    (tmp_path / "one.json").write_text('{"command": ["signoff"], "started": ')
    with pytest.raises(RunError, match="garbled record"):
        runs.read_record(tmp_path / "one.json")


def test_failed_measure_is_nan(tmp_path):
    (tmp_path / "run.log").write_text("pm_deg = 62.1\ncm_pm_deg = failed\n")
    found = runs.log_figures(tmp_path, ["pm_deg", "cm_pm_deg"])
    assert found["pm_deg"] == 62.1 and math.isnan(found["cm_pm_deg"])


def test_limits_and_misses():
    row = {"min": -0.5, "max": 0.5, "unit": "%"}
    assert runs.limit_text(row) == "at least -0.5 and at most 0.5 %"
    assert runs.limit_text({"stretch": True}) == "no limit"
    assert runs.misses(row, 0.51) and not runs.misses(row, -0.5) and runs.misses(row, math.nan)
