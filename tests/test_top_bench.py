# ------------------------------------------------------------------
# test_top_bench.py   deck assembly and log reading of the top bench
# ------------------------------------------------------------------
import pytest

from kosmash import top_bench
from kosmash.top_bench import BenchError

LOG = """Circuit: kosmash top
wake_ns = 609.8
power_mw = 2.95
vcm_out_mv = 11.9
vcm_in_mv = 23.4
"""


def test_transient_figures_read():
    figures = top_bench.transient_figures(LOG)
    assert figures == {"wake_ns": 609.8, "power_mw": 2.95, "vcm_out_mv": 11.9, "vcm_in_mv": 23.4}


def test_transient_figures_missing_or_garbled():
    with pytest.raises(BenchError, match="wake_ns"):
        top_bench.transient_figures(LOG.replace("wake_ns = 609.8\n", ""))
    with pytest.raises(BenchError, match="not a number"):
        top_bench.transient_figures(LOG.replace("609.8", "six"))
    with pytest.raises(BenchError, match="not finite"):
        top_bench.transient_figures(LOG.replace("609.8", "nan"))


def test_failures_in_the_log():
    for line in ("Error: unknown subckt: xdut.xirst", "doAnalyses: TRAN:  Timestep too small",
                 "    Simulation interrupted due to error!"):
        assert top_bench.FAILURE.search(line)
    for line in ("wake_ns = 609.8", "Note: No compatibility mode selected!", "reltol = 1e-3"):
        assert not top_bench.FAILURE.search(line)


def test_kit_cells_added_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    source = tmp_path / "macro.spice"
    source.write_text("XA Y A VDD VSS sg13g2_inv_1\nXB Z Y VDD VSS sg13g2_inv_4   $ comment\n")
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nX1 a\n.ends\n\n"
                   ".subckt sg13g2_inv_4 Y A VDD VSS\nX4 a\n.ends\n")
    text = top_bench.kit_cells(netlist, [source], kit)
    assert text.startswith(".subckt sg13g2_inv_4") and "sg13g2_inv_1" not in text
    source.write_text("XC Z Y VDD VSS sg13g2_nokit_9\n")
    with pytest.raises(BenchError, match="sg13g2_nokit_9"):
        top_bench.kit_cells(netlist, [source], kit)
