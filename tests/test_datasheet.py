# ------------------------------------------------------------------
# test_datasheet.py   tables of the datasheet from run folders
# ------------------------------------------------------------------
import pytest

from kosmash import datasheet
from kosmash.datasheet import DatasheetError

VALUES = """row,where,value,unit,netlist
track,typical,0.13,%FS,schematic
track,slow,0.19,%FS,schematic
track,fast,0.16,%FS,schematic
sndr_peak,slow sample 1,63.5,dB,schematic
sndr_peak,slow sample 2,61.2,dB,schematic
sndr_peak,fast sample 1,62.9,dB,schematic
"""

ROWS = [
    {"name": "track", "figure": "top.track_err_pct", "max": 2.0, "unit": "%FS"},
    {"name": "sndr_peak", "figure": "model.sndr_peak_db", "min": 56, "unit": "dB"},
]


def write_values(tmp_path, text=VALUES):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


def test_worst_model_corner_takes_the_lowest_sample(tmp_path):
    values = datasheet.read_values(write_values(tmp_path))
    corner, worst = datasheet.worst_model_corner(values)
    assert corner == "slow" and worst[1] == 61.2


def test_characteristics_by_corner(tmp_path):
    values = datasheet.read_values(write_values(tmp_path))
    table = datasheet.characteristics(values, ROWS, "run X")
    assert "run X" in table
    lines = table.splitlines()
    start = lines.index("   * - track, ``top.track_err_pct`` (%FS)")
    assert lines[start + 1:start + 5] == ["     - at most 2", "     - 0.13", "     - 0.19", "     - 0.16"]
    assert "     - 61.2 to 63.5 (2 samples)" in lines


def test_garbled_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path)
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(write_values(tmp_path, "row,where,value,unit,netlist\ntrack,typical,x,%FS,s\n"))


def test_clock_table_takes_the_narrowest_range(tmp_path):
    for corner, low, high in (("typical", 45.4, 54.9), ("slow", 46.9, 53.6), ("fast", 44.6, 55.6)):
        folder = tmp_path / corner / "spec" / "clockgen" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(
            f"p1_ns = 13.7\np2_ns = 13.6\nduty_min_pct = {low}\nduty_max_pct = {high}\n")
    table = datasheet.clock_table(tmp_path, "runs Y")
    assert table.splitlines()[-2:] == ["     - 46.9", "     - 53.6"]


def test_clock_table_fails_on_a_missing_figure(tmp_path):
    for corner in ("typical", "slow", "fast"):
        folder = tmp_path / corner / "spec" / "clockgen" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("p1_ns = 13.7\np2_ns = 13.6\nduty_min_pct = 45\n")
    with pytest.raises(DatasheetError, match="duty_max_pct"):
        datasheet.clock_table(tmp_path, "runs Y")
