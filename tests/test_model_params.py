# ------------------------------------------------------------------
# test_model_params.py   model parameter decks and their record
# ------------------------------------------------------------------
import json
import math
import shutil
from pathlib import Path

import pytest

from kosmash import model_params
from kosmash.model_params import ParamError

CASES = Path(__file__).parent / "cases" / "model_decks"


def results():
    return {name: model_params.read_results(CASES / f"{name}.txt", model_params.RESULTS[name])
            for name in model_params.DECKS}


def copy_case(tmp_path, name, replace=None, append=""):
    text = (CASES / f"{name}.txt").read_text()
    if replace:
        text = text.replace(*replace)
    path = tmp_path / f"{name}.txt"
    path.write_text(text + append)
    return path


# ------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------

def test_every_deck_case_reads():
    values = results()
    assert values["flash"]["threshold1"] == pytest.approx(-0.2013530802, abs=1e-12)
    assert values["transfer"]["cdac"] == pytest.approx(0.48010874068, abs=1e-12)
    assert values["ota"]["slew1"] == pytest.approx(2.7484229033e8, rel=1e-9)
    assert values["noise"]["temp_c"] == -40


@pytest.mark.parametrize("name, replace, append, message", [
    ("flash", ("threshold3 = -6.714409579e-02\n", ""), "", "results missing: threshold3"),
    ("transfer", ("a = 1.9231965889e+00", "a = 1.92319x"), "", "not a number"),
    ("ota", ("tau1 = 6.0974326484e-10", "tau1 6.0974326484e-10"), "", "not a 'name = value' line"),
    ("noise", None, "p2_var = 1e-9\n", "given twice"),
    ("transfer", None, "tran1.g1 = 0.25\n", "unexpected result"),
    ("ota", ("gain2 = 3.8574108179e+02", "gain2 = nan"), "", "not finite"),
])
def test_garbled_results_raise(tmp_path, name, replace, append, message):
    path = copy_case(tmp_path, name, replace, append)
    with pytest.raises(ParamError, match=message):
        model_params.read_results(path, model_params.RESULTS[name])


def test_missing_results_raise(tmp_path):
    with pytest.raises(ParamError, match="results are missing"):
        model_params.read_results(tmp_path / "flash.txt", model_params.RESULTS["flash"])


# ------------------------------------------------------------------
# Logs and templates
# ------------------------------------------------------------------

def test_clean_log_passes():
    model_params.check_log(CASES / "clean.log")


@pytest.mark.parametrize("log, message", [
    ("failed_measure.log", "p2e_fall"),
    ("timestep.log", "Timestep too small"),
    ("op_fallback.log", "Transient op finished"),
])
def test_failed_run_raises(log, message):
    with pytest.raises(ParamError, match=message):
        model_params.check_log(CASES / log)


def test_missing_log_raises(tmp_path):
    with pytest.raises(ParamError, match="log is missing"):
        model_params.check_log(tmp_path / "model_flash.log")


def test_render_fills_every_placeholder():
    template = '.include "$SIGNOFF_HEADER"\n.include "$SIGNOFF_NETLIST"\n.include "$ROOT/ip/kos_ota.spice"\nlet x = $&y\n'
    text = model_params.render(template, "/run/header.spice", "/run/cells.spice", "/project")
    assert text == '.include "/run/header.spice"\n.include "/run/cells.spice"\n.include "/project/ip/kos_ota.spice"\nlet x = $&y\n'


def test_render_needs_header_and_netlist():
    with pytest.raises(ParamError, match="SIGNOFF_NETLIST"):
        model_params.render('.include "$SIGNOFF_HEADER"\n', "h", "n", "r")


def test_every_template_reads_header_and_netlist():
    for name in model_params.DECKS:
        plain = name in model_params.PLAIN_DECKS
        folder = model_params.ROOT / "tb" / ("" if plain else "model")
        template = (folder / f"{name}.sp").read_text()
        text = model_params.render(template, "h", "n", "r", plain)
        assert '.include "h"' in text and '.include "n"' in text
        assert "set num_threads=1" in template
        assert f"> {name}.txt" in template


def test_plain_deck_keeps_its_title_first():
    text = model_params.render("kosmash flash: title\n.param x = 1\n", "h", "n", "r", plain=True)
    assert text.splitlines()[:3] == ["kosmash flash: title", '.include "h"', '.include "n"']


def test_missing_template_raises(tmp_path):
    with pytest.raises(ParamError, match="template is missing"):
        model_params.run_deck("flash", tmp_path, tmp_path / "h", tmp_path / "n", tmp_path)


def test_garbled_seed_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "one")
    with pytest.raises(ParamError, match="not a sample number"):
        model_params.measure(tmp_path, tmp_path / "h", tmp_path / "n", corner="slow")


def test_missing_header_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(ParamError, match="header.spice: missing"):
        model_params.measure(tmp_path / "params", tmp_path / "header.spice", netlist, corner="slow")
    assert not (tmp_path / "params").exists()


# ------------------------------------------------------------------
# Record
# ------------------------------------------------------------------

def test_record_known_answer():
    params = model_params.record("slow", None, results())
    assert params["corner"] == "slow" and params["sample"] is None
    assert params["vdd"] == 1.08 and params["temp"] == -40
    assert params["vr"] == pytest.approx(0.5399797933, abs=1e-12)
    assert (params["g1"], params["a"], params["b"], params["c"]) == pytest.approx(
        (0.24704988773, 1.9231965889, 0.47502682047, 0.48010874068), abs=1e-12)
    assert params["gain1_db"] == pytest.approx(50.990, abs=1e-3)
    assert params["gain2_db"] == pytest.approx(51.726, abs=1e-3)
    assert params["tau1_ns"] == pytest.approx(0.6097, abs=1e-4)
    assert params["tau2_ns"] == pytest.approx(1.2935, abs=1e-4)
    assert params["slew1_v_per_ns"] == pytest.approx(0.2748, abs=1e-4)
    assert params["slew2_v_per_ns"] == pytest.approx(0.4267, abs=1e-4)
    assert params["phase_ns"] == pytest.approx(12.934, abs=1e-3)
    assert params["offset1_v"] == pytest.approx(9.22e-5, abs=1e-7)
    assert len(params["thresholds_v"]) == 7 and len(params["levels_v"]) == 8
    assert params["thresholds_v"][0] == pytest.approx(-0.20135, abs=1e-5)
    assert params["levels_v"][7] == pytest.approx(0.47248, abs=1e-5)
    # same figure as the noise testbench at slow, 72.544 uV
    assert params["noise_v"] == pytest.approx(72.544e-6, rel=1e-4)
    assert set(params) == {"corner", "sample", "vdd", "temp", "vr", "g1", "a", "b", "c", "gain1_db", "gain2_db",
                           "tau1_ns", "tau2_ns", "slew1_v_per_ns", "slew2_v_per_ns", "phase_ns", "offset1_v",
                           "thresholds_v", "levels_v", "noise_v"}
    json.dumps(params)


def test_figures_known_answer():
    printed = model_params.figures(model_params.record("slow", 3, results()))
    assert printed["offset1_mv"] == pytest.approx(0.0922, abs=1e-4)
    # latch 1, 1.14 mV above its ideal level of -3/8 Vr
    assert printed["threshold_err_lsb"] == pytest.approx(0.01688, abs=1e-5)
    assert printed["cancel_err_pct"] == pytest.approx(-0.0208, abs=1e-4)
    assert printed["noise_uv"] == pytest.approx(72.544, abs=1e-3)


def test_threshold_error_of_a_shifted_latch():
    # latch 7 sits 0.0169 LSB low, so half an LSB up leaves 0.4831
    values = results()
    values["flash"]["threshold7"] += 0.5 * values["flash"]["vr"] / 8
    printed = model_params.figures(model_params.record("slow", None, values))
    assert printed["threshold_err_lsb"] == pytest.approx(0.4831, abs=1e-4)


@pytest.mark.parametrize("deck, name, value, message", [
    ("flash", "edge", 1, "outside the search bracket"),
    ("flash", "threshold5", -0.1, "not ascending"),
    ("flash", "level3", 0.5, "not ascending"),
    ("transfer", "b", -0.475, "from their design values: b"),
    ("transfer", "a", 4.2, "from their design values: a"),
    ("transfer", "phase", 0, "no length"),
    ("ota", "loop1_low", 0.9, "stage 1: loop gain of 0.9 dB"),
    ("ota", "step2", 0.01, "stage 2: the output stepped"),
    ("ota", "gain1", 0.5, "stage 1: gain"),
    ("noise", "rppd_nv", 0, "rppd makes no noise"),
    ("noise", "vout1", 0.3, "not at zero"),
    ("noise", "vsup", 1.2, "different supplies"),
])
def test_out_of_range_raises(deck, name, value, message):
    values = results()
    values[deck][name] = value
    with pytest.raises(ParamError, match=message):
        model_params.record("slow", None, values)


def test_gain_in_decibels():
    values = results()
    values["ota"].update(gain1=1000.0, gain2=500.0)
    params = model_params.record("slow", None, values)
    assert params["gain1_db"] == pytest.approx(60.0, abs=1e-9)
    assert params["gain2_db"] == pytest.approx(20 * math.log10(500), abs=1e-9)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def test_command_needs_a_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_params.main([]) == 1
    assert "no folder, header, netlist" in capsys.readouterr().err


def test_command_fails_without_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    arguments = ["--folder", str(tmp_path), "--header", str(tmp_path / "h"), "--netlist", str(tmp_path / "n")]
    assert model_params.main(arguments) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert not (tmp_path / "model_params.json").exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_fails_the_deck(tmp_path):
    # a deck whose netlist names an unknown subcircuit
    root = tmp_path / "root"
    (root / "tb" / "model").mkdir(parents=True)
    (root / "tb" / "model" / "noise.sp").write_text(
        'broken\n.include "$SIGNOFF_HEADER"\n.include "$SIGNOFF_NETLIST"\nX1 a b nothing\n'
        '.control\nop\nprint v(a) > noise.txt\n.endc\n.end\n')
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    with pytest.raises(ParamError):
        model_params.run_deck("noise", tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", root)


def test_nodeset_removed_with_its_continuations():
    text = "title\n.nodeset v(a)=0\n+ v(b)=1\n.param x = 1\n+ y = 2\n.end\n"
    assert model_params.without_nodeset(text) == "title\n.param x = 1\n+ y = 2\n.end\n"
    assert model_params.without_nodeset("title\n.end\n") == "title\n.end\n"
