# ------------------------------------------------------------------
# test_model_budget.py   budget quantities from parameter records
# ------------------------------------------------------------------
import json

import pytest

from kosmash import model, model_budget


def test_ideal_record_has_no_error():
    quantities = model_budget.parameters(model.ideal_params(1.2))
    assert quantities["b/(a g1) - 1 (%)"] == "+0.000"
    assert quantities["worst flash threshold error (LSB)"] == "0.000"
    assert quantities["worst DAC level error (% of Vr)"] == "0.000"
    assert quantities["in-band noise, estimate (dBFS)"] == "none"


def test_known_errors_read_back():
    params = model.ideal_params(1.2)
    params["b"] = 0.5 * 1.004
    params["thresholds_v"][6] += 0.2 * params["vr"] / 8
    params["noise_v"] = params["vr"] / 2 ** 0.5 * 10 ** (-73 / 20)
    params["gain1_db"], params["gain2_db"] = 50.0, 51.5
    quantities = model_budget.parameters(params)
    assert quantities["b/(a g1) - 1 (%)"] == "+0.400"
    assert quantities["worst flash threshold error (LSB)"] == "0.200"
    assert quantities["in-band noise, estimate (dBFS)"] == "-73.0"
    assert quantities["OTA DC gain, stage 1 and 2 (dB)"] == "50.0 / 51.5"


def test_spread_of_two_samples():
    low, high = model.ideal_params(1.08), model.ideal_params(1.08)
    low["b"], high["b"] = 0.5 * 0.998, 0.5 * 1.002
    low["offset1_v"], high["offset1_v"] = -0.002, 0.004
    rows = {row[0]: row[1:] for row in model_budget.spread([low, high])}
    assert rows["b/(a g1) - 1 (%)"] == ["0.000", "0.283", "-0.200", "0.200"]
    assert rows["stage-1 offset (mV)"][2:] == ["-2.00", "4.00"]


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(model_budget.BudgetError, match="missing"):
        model_budget.read_params(tmp_path, "slow")
    folder = tmp_path / "spec" / "model" / "slow"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text("{not json")
    with pytest.raises(model_budget.BudgetError, match="garbled"):
        model_budget.read_params(tmp_path, "slow")
    (folder / "model_params.json").write_text(json.dumps({"vr": 0.54}))
    with pytest.raises(ValueError):
        model_budget.read_params(tmp_path, "slow")
