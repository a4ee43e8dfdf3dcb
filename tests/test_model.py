# ------------------------------------------------------------------
# test_model.py   real-number model of the modulator
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from kosmash import model
from ideal import modulate, tone

CASES = Path(__file__).parent / "cases"

# Known answers of the plan come from long records. At 65536 samples the
# SNDR of the ideal loop still moves by 0.4 dB rms with the tone's phase
# (tonal quantisation error, Hann window), so the tolerance is 1 dB.
LONG = 65536
LONG_BIN = 487
TOLERANCE_DB = 1.0

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def long_run(params, folder, levels):
    points = model.sweep(params, folder, amplitudes_dbfs=levels, samples=LONG, tone_bin=LONG_BIN)
    return [point.sndr_db for point in points]


def leaky(**changes):
    params = dict(model.ideal_params(), gain1_db=50.0, gain2_db=50.0, offset1_v=0.010)
    params.update(changes)
    return params


# ------------------------------------------------------------------
# Loop equations
# ------------------------------------------------------------------

def test_matches_loop_equations(folder):
    # At vdd = 2 V the span is 1 V, so the codes must equal those of the
    # loop equations in units of Vr. The first strobe sees V1 = 0 exactly,
    # which the model reads as Y1 = 0 and the equations as Y1 = 1. Both
    # loops are back on the same state two clocks later.
    x = tone(600, bin_=3, amplitude=0.6)
    d1, d2 = model.run(model.ideal_params(vdd=2.0), x, folder)
    expected1, expected2 = modulate(x)
    assert d1[0] == 0 and expected1[0] == 1
    assert np.array_equal(d1[3:], expected1[3:])
    assert np.array_equal(d2[3:], expected2[3:])
    assert len(set(d2)) >= 5


# Independent reading of the loop equations with every error term but the
# noise, in the same operation order as the model, so that the codes must
# agree exactly.
def pole(gain_db, load):
    if gain_db is None:
        return 1.0
    gain = 10.0 ** (gain_db / 20.0)
    return (1.0 + 1.0 / gain) / (1.0 + (1.0 + load) / gain)


def settle(start, target, tau, slew, phase):
    if slew is None or target == start:
        return target
    fraction = 1.0 - math.exp(-phase / tau) if tau > 0 else 1.0
    step = (target - start) / fraction
    size, direction = abs(step), math.copysign(1.0, step)
    if size <= slew * tau:
        return target
    slew_end = size / slew - tau
    if slew_end >= phase:
        return start + direction * slew * phase
    if tau == 0:
        return start + step
    return start + direction * (size - slew * tau * math.exp(-(phase - slew_end) / tau))


def reference(params, x):
    p = params
    p1 = pole(p["gain1_db"], p["g1"])
    p2 = pole(p["gain2_db"], p["a"] + (p["b"] + p["c"]) / 2.0)
    v1 = v2 = 0.0
    y1, code = False, sum(0.0 > t for t in p["thresholds_v"])
    d1, d2 = [], []
    for sample in x:
        d1.append(int(y1))
        d2.append(code)
        y1_v = p["vr"] if y1 else -p["vr"]
        v1_next = p1 * v1 + p["g1"] * (sample + 0.0 - y1_v)
        v2_next = p2 * v2 + p["a"] * v1 - p["b"] * y1_v - p["c"] * p["levels_v"][code]
        v1 = settle(v1, v1_next, p["tau1_ns"], p["slew1_v_per_ns"], p["phase_ns"])
        v2 = settle(v2, v2_next, p["tau2_ns"], p["slew2_v_per_ns"], p["phase_ns"])
        y1, code = v1 > p["offset1_v"], sum(v2 > t for t in p["thresholds_v"])
    return np.array(d1), np.array(d2)


def test_settle_reference():
    # tau = 0 limits a clock's travel to slew times the phase
    assert settle(0.0, 0.5, 0.0, 0.02, 12.5) == pytest.approx(0.25)
    assert settle(0.0, 0.2, 0.0, 0.02, 12.5) == 0.2
    # a step that stays under slew * tau settles linearly, as measured
    assert settle(0.1, 0.05, 1.0, 0.1, 12.5) == 0.05
    # past slewing, the error left is slew tau exp(x - 1) exp(-phase / tau)
    # with x = step / (slew tau), against step exp(-phase / tau) when linear
    full = 0.3 / (1 - math.exp(-12.5 / 2.0))
    left = 0.05 * 2.0 * math.exp(full / 0.1 - 1) * math.exp(-12.5 / 2.0)
    assert settle(0.0, 0.3, 2.0, 0.05, 12.5) == pytest.approx(full - left, rel=1e-12)
    assert settle(0.0, 0.3, 2.0, 0.05, 12.5) < 0.3


def test_matches_reference_with_every_term(folder):
    params = dict(model.ideal_params(), g1=0.247, a=1.98, b=0.49, c=0.51, gain1_db=30.0, gain2_db=40.0,
                  tau1_ns=1.0, tau2_ns=1.5, slew1_v_per_ns=0.03, slew2_v_per_ns=0.025, offset1_v=0.007)
    params["thresholds_v"] = [t + 0.004 * (-1) ** i for i, t in enumerate(params["thresholds_v"])]
    params["levels_v"] = [level * 1.01 + 0.002 * i for i, level in enumerate(params["levels_v"])]
    x = tone(2000, bin_=5, amplitude=0.45, record=2000)
    d1, d2 = model.run(params, x, folder)
    expected1, expected2 = reference(params, x)
    assert np.array_equal(d1, expected1)
    assert np.array_equal(d2, expected2)
    ideal1, _ = reference(model.ideal_params(), x)
    assert not np.array_equal(d1, ideal1)


def test_records_start_from_reset(folder):
    x = tone(300, bin_=2, amplitude=0.5) * 0.6
    d1, d2 = model.run(model.ideal_params(), np.array([x, x]), folder)
    assert d1.shape == (2, 300)
    assert np.array_equal(d1[0], d1[1]) and np.array_equal(d2[0], d2[1])


# ------------------------------------------------------------------
# Known answers of the plan
# ------------------------------------------------------------------

def test_ideal_known_answers(folder):
    half, top = long_run(model.ideal_params(), folder, [model.HALF_SCALE_DBFS, -1.0])
    assert half == pytest.approx(59.5, abs=TOLERANCE_DB)
    assert top == pytest.approx(64.9, abs=TOLERANCE_DB)


def test_leakage_and_offset_known_answer(folder):
    assert long_run(leaky(), folder, [-1.0])[0] == pytest.approx(64.4, abs=TOLERANCE_DB)


def test_signal_gain_is_unity(folder):
    points = model.sweep(model.ideal_params(), folder, amplitudes_dbfs=[model.HALF_SCALE_DBFS, -20.0], phases=2)
    assert points[0].amplitude == pytest.approx(0.5, rel=0.005)
    assert points[1].amplitude == pytest.approx(0.1, rel=0.005)


# ------------------------------------------------------------------
# Planted errors
# ------------------------------------------------------------------

def test_weight_error_breaks_cancellation(folder):
    ideal = long_run(model.ideal_params(), folder, [-1.0])[0]
    assert long_run(dict(model.ideal_params(), a=1.75), folder, [-1.0])[0] < ideal - 6.0


def test_lower_gain_costs_sndr(folder):
    # 50 dB against 38 dB, both with the 10 mV offset: about 2 dB apart
    assert long_run(leaky(gain1_db=38.0, gain2_db=38.0), folder, [-1.0])[0] < long_run(leaky(), folder, [-1.0])[0] - 1.0


def test_noise_level(folder):
    # Noise alone 45 dB below the -6 dBFS tone; quantisation (60 dB) takes
    # 0.1 dB more. A noise sigma off by sqrt(OSR) would miss by 12 dB.
    params = model.ideal_params()
    params["noise_v"] = params["vr"] * 0.5 / math.sqrt(2) * 10 ** (-45 / 20)
    points = model.sweep(params, folder, amplitudes_dbfs=[model.HALF_SCALE_DBFS])
    assert points[0].sndr_db == pytest.approx(44.9, abs=TOLERANCE_DB)


def test_noise_is_seeded(folder):
    params = dict(model.ideal_params(), noise_v=2e-3)
    x = tone(400, bin_=2, amplitude=0.3)
    first = model.run(params, x, folder, seed=5)
    again = model.run(params, x, folder, seed=5)
    other = model.run(params, x, folder, seed=6)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[1], other[1])


def test_linear_settling_is_not_counted_twice(folder):
    # tau alone, or a slew rate that the steps never reach, changes nothing
    x = tone(500, bin_=3, amplitude=0.3)
    ideal = model.run(model.ideal_params(), x, folder)
    for changes in ({"tau1_ns": 2.0, "tau2_ns": 2.0},
                    {"tau1_ns": 0.6, "tau2_ns": 0.6, "slew1_v_per_ns": 10.0, "slew2_v_per_ns": 10.0}):
        codes = model.run(dict(model.ideal_params(), **changes), x, folder)
        assert np.array_equal(codes[0], ideal[0]) and np.array_equal(codes[1], ideal[1])


def test_slewing_costs_sndr(folder):
    level = [model.HALF_SCALE_DBFS]
    ideal = model.sweep(model.ideal_params(), folder, amplitudes_dbfs=level)[0].sndr_db
    slow = dict(model.ideal_params(), tau1_ns=0.6, tau2_ns=0.6, slew1_v_per_ns=0.02, slew2_v_per_ns=0.02)
    assert model.sweep(slow, folder, amplitudes_dbfs=level)[0].sndr_db < ideal - 3.0


def test_figures_of_the_ideal_sweep(folder):
    # 8192-sample records move by up to 0.6 dB rms with the tone's phase
    result = model.figures(model.ideal_params(), folder)
    assert result["sndr_peak_db"] == pytest.approx(64.9, abs=1.5)
    assert -3.0 <= result["peak_dbfs"] <= -1.0
    assert result["sndr_6dbfs_db"] == pytest.approx(59.5, abs=1.5)


def test_budget_table_isolates_terms(folder):
    params = dict(model.ideal_params(), offset1_v=0.05)
    table = model.budget_table(params, folder, phases=1, amplitudes_dbfs=[-3.0, -1.0])
    assert list(table) == ["ideal", *model.BUDGET_TERMS, "all"]
    for term in model.BUDGET_TERMS:
        if term != "offset":
            assert table[term] == table["ideal"]
    assert table["offset"] == table["all"] != table["ideal"]


# ------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------

def test_written_file_runs_as_the_record(folder, tmp_path):
    params = leaky()
    path = tmp_path / "params.txt"
    model.write_params(params, path)
    x = tone(300, bin_=2, amplitude=0.3)
    from_file = model.run(path, x, folder)
    from_record = model.run(params, x, folder)
    assert np.array_equal(from_file[0], from_record[0]) and np.array_equal(from_file[1], from_record[1])


@pytest.mark.parametrize("name, message", [
    ("model_params_bad_number.txt", "'2.0x' is not a number"),
    ("model_params_missing_key.txt", "'levels_v' is missing"),
    ("model_params_short_levels.txt", "'levels_v' takes 8 value"),
    ("model_params_unknown_key.txt", "unknown parameter 'gain3_db'"),
    ("model_params_twice.txt", "'g1' given twice"),
    ("no_such_params.txt", "cannot open"),
])
def test_garbled_parameter_file_fails(folder, name, message):
    with pytest.raises(model.ModelError, match=message):
        model.run(CASES / name, np.zeros(10), folder)


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="missing"):
        model.read_params(CASES / "no_such_params.json")
    with pytest.raises(ValueError, match="garbled"):
        model.read_params(CASES / "model_params_garbled.json")
    with pytest.raises(ValueError, match="lacks vr"):
        model.read_params(CASES / "model_params_no_vr.json")
    with pytest.raises(ValueError, match="ascend"):
        model.check_params(dict(model.ideal_params(), thresholds_v=[0.1, 0.0, 0.2, 0.3, 0.4, 0.5, 0.6]))
    with pytest.raises(ValueError, match="not a finite number"):
        model.check_params(dict(model.ideal_params(), gain1_db="50"))
    with pytest.raises(ValueError, match="not finite"):
        model.run(model.ideal_params(), [0.0, math.nan], Path("."))


def test_command_line(tmp_path, capsys):
    assert model.main(["figures", "--folder", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == ["sndr_peak_db", "peak_dbfs", "sndr_6dbfs_db"]
    assert model.main(["figures", str(CASES / "model_params_no_vr.json"), "--folder", str(tmp_path)]) == 1
    assert "lacks vr" in capsys.readouterr().err
