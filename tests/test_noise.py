# ------------------------------------------------------------------
# test_noise.py   input-referred noise of the first integrator
# ------------------------------------------------------------------
import math

import pytest

from kosmash import noise


def write(folder, text):
    (folder / "noise.txt").write_text(text)


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_sampling_noise_known_answer():
    # kT/C of 200 fF on each side at 27 C, over OSR 16, at 1.2 V
    level = noise.input_noise_v(27.0, 200e-15)
    assert level == pytest.approx(50.89e-6, rel=1e-3)
    assert noise.dbfs(level, 1.2) == pytest.approx(-78.4, abs=0.05)


def test_factors_of_two():
    base = noise.dbfs(noise.input_noise_v(27.0, 200e-15), 1.2)
    assert noise.dbfs(noise.input_noise_v(27.0, 100e-15), 1.2) - base == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise.dbfs(noise.input_noise_v(27.0, 200e-15), 2.4) - base == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_stage_two_noise_is_shaped():
    # 100 uV sampled on Ca reaches the input divided by g1 and shaped
    shaped = (math.pi / 16) ** 2 / 3 / 0.25 ** 2
    alone = noise.input_noise_v(27.0, 1.0, p1_var=1e-8) ** 2 * 16
    assert alone == pytest.approx(2 * 1.380649e-23 * 300.15 + 1e-8 * shaped, rel=1e-9)


def test_deck_output(tmp_path, capsys):
    write(tmp_path, "temp_c = 2.7e+01\nvdd = 1.2e+00\ncs_farad = 2.0e-13\np2_var = 0\np1_var = 0\n")
    assert noise.main([str(tmp_path)]) == 0
    assert figures(capsys)["noise_dbfs"] == pytest.approx(-78.42, abs=0.01)


def test_missing_file(tmp_path):
    assert noise.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [
    "temp_c = 27\nvdd = 1.2\ncs_farad = 2e-13\np2_var = 0\n",
    "temp_c = 27\nvdd = 1.2\ncs_farad = 2e-13\np2_var = 0\np1_var = nothing\n",
    "temp_c 27\n",
    "temp_c = 27\nvdd = 1.2\ncs_farad = -2e-13\np2_var = 0\np1_var = 0\n",
])
def test_garbled_output(tmp_path, text):
    write(tmp_path, text)
    assert noise.main([str(tmp_path)]) == 1
