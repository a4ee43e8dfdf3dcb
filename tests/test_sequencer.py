# ------------------------------------------------------------------
# test_sequencer.py   Icarus benches of kos_digital
# ------------------------------------------------------------------
import os
import shutil
from pathlib import Path

import pytest

from kosmash import sequencer

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_kit_cells_known_answer():
    names, text = sequencer.kit_cells((CASES / "sequencer_rtl.sv").read_text(),
                                      (CASES / "sequencer_kit_cells.v").read_text())
    assert names == ["sg13g2_inv_1", "sg13g2_nand2b_1"]
    assert text.startswith("`timescale")
    assert "module sg13g2_inv_1 " in text and "module sg13g2_nand2b_1 " in text
    assert "sg13g2_inv_16" not in text
    assert text.count("endmodule") == 2


def test_kit_cell_missing():
    rtl = "    sg13g2_lgcp_1 clock_gate (.GCLK (g), .CLK (c), .GATE (e));\n"
    with pytest.raises(sequencer.BenchError, match="sg13g2_lgcp_1"):
        sequencer.kit_cells(rtl, (CASES / "sequencer_kit_cells.v").read_text())


def test_no_kit_cell():
    with pytest.raises(sequencer.BenchError):
        sequencer.kit_cells("module empty; endmodule\n", (CASES / "sequencer_kit_cells.v").read_text())


def test_figure_known_answer():
    log = "sequencer: 1980 checks\nfailures = 12\nsome.sv:3: $finish called\n"
    assert sequencer.figure(log, "failures") == 12


@pytest.mark.parametrize("log", [
    "sequencer: 1980 checks\n",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
])
def test_figure_garbled(log):
    with pytest.raises(sequencer.BenchError):
        sequencer.figure(log, "failures")


def copy_tree(folder):
    for part in ["rtl", "tb", "model"]:
        shutil.copytree(ROOT / part, folder / part)


def test_benches_pass_on_the_rtl(tmp_path):
    assert sequencer.run(ROOT, tmp_path / "run", PDK_ROOT) == (0, 0)


def test_valid_one_cycle_early_is_caught(tmp_path):
    # Five wake-ups, each with VALID high one edge early
    copy_tree(tmp_path)
    rtl = tmp_path / "rtl" / "kos_digital.sv"
    text = rtl.read_text()
    assert "LAST        = N_BIAS + N_FLUSH - 1;" in text
    rtl.write_text(text.replace("LAST        = N_BIAS + N_FLUSH - 1;", "LAST        = N_BIAS + N_FLUSH - 2;"))
    assert sequencer.run(tmp_path, tmp_path / "run", PDK_ROOT) == (5, 0)


def test_reset_value_is_checked(tmp_path):
    # D1 kept instead of cleared in power-down: 11 bad bits in the reset test
    copy_tree(tmp_path)
    rtl = tmp_path / "rtl" / "kos_digital.sv"
    text = rtl.read_text()
    assert text.count("D1 <= 1'b0;") == 1
    rtl.write_text(text.replace("D1 <= 1'b0;", "D1 <= D1;"))
    failures, unknowns = sequencer.run(tmp_path, tmp_path / "run", PDK_ROOT)
    assert failures > 0
    assert unknowns == 11


def test_compile_error_fails(tmp_path):
    copy_tree(tmp_path)
    rtl = tmp_path / "rtl" / "kos_digital.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(sequencer.BenchError, match="exit code"):
        sequencer.run(tmp_path, tmp_path / "run", PDK_ROOT)


def test_missing_model_fails(tmp_path):
    copy_tree(tmp_path)
    (tmp_path / "model" / "kos_model.sv").unlink()
    with pytest.raises(sequencer.BenchError, match="kos_model.sv"):
        sequencer.run(tmp_path, tmp_path / "run", PDK_ROOT)
