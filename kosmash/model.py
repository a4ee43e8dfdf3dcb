# ------------------------------------------------------------------
# model.py   runs of the real-number modulator model
# ------------------------------------------------------------------
"""Amplitude sweeps of the SystemVerilog model under Icarus.

The parameter record is the one kosmash.model_params writes (JSON). The
model reads it as a text file of "name value" lines, with the thresholds
and levels in order on their own lines and "none" for an infinite gain or
slew rate. Each record of a sweep starts from reset.
"""

import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kosmash.cancel import cancel
from kosmash.sndr import sndr

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "kos_model.sv", ROOT / "model" / "kos_model_tb.sv"]

RECORD_KEYS = ["corner", "sample", "vdd", "temp"]
MODEL_KEYS = ["vr", "g1", "a", "b", "c", "gain1_db", "gain2_db", "tau1_ns", "tau2_ns",
              "slew1_v_per_ns", "slew2_v_per_ns", "phase_ns", "offset1_v", "thresholds_v",
              "levels_v", "noise_v"]
OPTIONAL = {"gain1_db", "gain2_db", "slew1_v_per_ns", "slew2_v_per_ns"}

SAMPLES = 8192
TONE_BIN = 61
SETTLE = 64
PHASE = 0.3
HALF_SCALE_DBFS = 20 * math.log10(0.5)
AMPLITUDES_DBFS = (-20.0, -16.0, -12.0, -10.0, -8.0, HALF_SCALE_DBFS, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0)

BUDGET_TERMS = {
    "weights":    ["g1", "a", "b", "c"],
    "leakage":    ["gain1_db", "gain2_db"],
    "settling":   ["tau1_ns", "tau2_ns", "slew1_v_per_ns", "slew2_v_per_ns", "phase_ns"],
    "offset":     ["offset1_v"],
    "thresholds": ["thresholds_v"],
    "levels":     ["levels_v"],
    "noise":      ["noise_v"],
}


class ModelError(RuntimeError):
    pass


@dataclass
class SweepPoint:
    amplitude_dbfs: float
    sndr_db: float
    amplitude: float


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

def ideal_params(vdd=1.2, vr=None):
    """Ideal parameter set, with the reference span vdd/2 unless vr is given."""
    vr = vdd / 2 if vr is None else vr
    return {
        "corner": "ideal", "sample": None, "vdd": vdd, "temp": None,
        "vr": vr, "g1": 0.25, "a": 2.0, "b": 0.5, "c": 0.5,
        "gain1_db": None, "gain2_db": None, "tau1_ns": 0.0, "tau2_ns": 0.0,
        "slew1_v_per_ns": None, "slew2_v_per_ns": None, "phase_ns": 12.5,
        "offset1_v": 0.0,
        "thresholds_v": [(i - 4) / 8 * vr for i in range(1, 8)],
        "levels_v": [(2 * j - 7) / 8 * vr for j in range(8)],
        "noise_v": 0.0,
    }


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def check_params(params):
    """Raise ValueError when the record lacks a key or holds a value out of range."""
    if not isinstance(params, dict):
        raise ValueError("parameter record is not a mapping")
    missing = [key for key in RECORD_KEYS + MODEL_KEYS if key not in params]
    if missing:
        raise ValueError(f"parameter record lacks {', '.join(missing)}")
    if params["temp"] is not None:
        _number(params["temp"], "temp")
    if _number(params["vdd"], "vdd") <= 0:
        raise ValueError("vdd must be positive")

    for key in MODEL_KEYS:
        value = params[key]
        if key in ("thresholds_v", "levels_v"):
            size = 7 if key == "thresholds_v" else 8
            if not isinstance(value, (list, tuple)) or len(value) != size:
                raise ValueError(f"{key} must hold {size} values")
            values = [_number(item, key) for item in value]
            if any(high <= low for low, high in zip(values, values[1:])):
                raise ValueError(f"{key} must ascend")
        elif value is None and key in OPTIONAL:
            continue
        else:
            _number(value, key)

    if params["vr"] <= 0 or params["phase_ns"] <= 0:
        raise ValueError("vr and phase_ns must be positive")
    for key in ("tau1_ns", "tau2_ns", "noise_v"):
        if params[key] < 0:
            raise ValueError(f"{key} must not be negative")
    for key in ("slew1_v_per_ns", "slew2_v_per_ns"):
        if params[key] is not None and params[key] <= 0:
            raise ValueError(f"{key} must be positive")
    return params


def read_params(path):
    """Parameter record from its JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: parameter record is missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: garbled parameter record ({error})") from None
    try:
        return check_params(params)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def write_params(params, path):
    """Text file of the model's parameters, one "name value" line each."""
    check_params(params)
    lines = []
    for key in MODEL_KEYS:
        value = params[key]
        if isinstance(value, (list, tuple)):
            text = " ".join(repr(float(item)) for item in value)
        elif value is None:
            text = "none"
        else:
            text = repr(float(value))
        lines.append(f"{key:<15} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------

def compile_model(folder):
    """kos_model.vvp in folder, compiled again only when a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "kos_model.vvp"
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"{source}: model source is missing")
    if image.is_file() and all(image.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return image

    partial = folder / "kos_model.vvp.tmp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "kos_model_tb", "-o", str(partial)] + [str(s) for s in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    partial.replace(image)
    return image


def _read_codes(path, count):
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no codes")
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: garbled codes ({error})") from None
    if codes.shape != (count, 2):
        raise ModelError(f"{path}: {codes.shape[0]} code lines for {count} inputs")
    if np.any((codes[:, 0] < 0) | (codes[:, 0] > 1) | (codes[:, 1] < 0) | (codes[:, 1] > 7)):
        raise ModelError(f"{path}: code out of range")
    return codes[:, 0], codes[:, 1]


def run(params, x, folder, seed=1):
    """Codes D1, D2 for the input x in volts, one entry a clock.

    Entry n holds the codes that kos_digital would register on the edge
    that samples x[n], so they were strobed a clock earlier and entry 0 is
    the strobe of the integrators at reset (two reset clocks precede it).
    params is a parameter record or the path of a parameter text file. A
    two-dimensional x holds one record a row, each started from reset.
    """
    folder = Path(folder)
    image = compile_model(folder)
    x = np.asarray(x, dtype=float)
    if x.ndim not in (1, 2) or x.size == 0:
        raise ValueError("input must be a non-empty record or a list of records")
    if not np.all(np.isfinite(x)):
        raise ValueError("input holds a value that is not finite")

    if isinstance(params, (str, Path)):
        params_file = Path(params)
    else:
        params_file = folder / "model_params.txt"
        write_params(params, params_file)
    x_file = folder / "x.txt"
    codes_file = folder / "codes.txt"
    x_file.write_text("\n".join(repr(float(value)) for value in x.ravel()) + "\n")
    codes_file.unlink(missing_ok=True)

    command = ["vvp", "-n", str(image), f"+model_params={params_file}", f"+model_seed={int(seed)}",
               f"+x={x_file}", f"+codes={codes_file}"]
    if x.ndim == 2:
        command.append(f"+record={x.shape[1]}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    if result.returncode != 0:
        raise ModelError(f"model run failed:\n{result.stdout}{result.stderr}")

    d1, d2 = _read_codes(codes_file, x.size)
    return d1.reshape(x.shape), d2.reshape(x.shape)


# ------------------------------------------------------------------
# Sweep and figures
# ------------------------------------------------------------------

def tone(amplitude_dbfs, vr, samples=SAMPLES, tone_bin=TONE_BIN, phase=PHASE, settle=SETTLE):
    """Coherent input in volts, with settle samples ahead of the measured record."""
    n = np.arange(-settle, samples)
    return vr * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * tone_bin * n / samples + phase)


def sweep(params, folder, amplitudes_dbfs=AMPLITUDES_DBFS, samples=SAMPLES, tone_bin=TONE_BIN, seed=1,
          phases=1):
    """SNDR of the cancelled output at each amplitude, all in one Icarus run.

    With phases above 1, each amplitude runs that many records with the
    tone's phase spread over half a turn, and their powers are averaged.
    The quantisation error of this loop is tonal, so one record's SNDR
    moves by up to 0.6 dB rms with the phase.
    """
    check_params(params)
    if phases < 1:
        raise ValueError("phases must be 1 or more")
    starts = [PHASE + np.pi * k / phases for k in range(phases)]
    x = np.array([tone(level, params["vr"], samples, tone_bin, start)
                  for level in amplitudes_dbfs for start in starts])
    d1, d2 = run(params, x, folder, seed)

    points = []
    for index, level in enumerate(amplitudes_dbfs):
        signal = noise = 0.0
        for row in range(index * phases, (index + 1) * phases):
            codes1, codes2 = d1[row], d2[row]
            y = cancel(codes1[SETTLE:], codes2[SETTLE:], codes1[SETTLE - 1], codes2[SETTLE - 1])
            result = sndr(y, tone_bin=tone_bin)
            signal += result.signal_power / phases
            noise += result.noise_power / phases
        ratio_db = 10 * math.log10(signal / noise) if noise > 0 else math.inf
        points.append(SweepPoint(float(level), ratio_db, math.sqrt(2 * signal)))
    return points


def peak(points):
    return max(points, key=lambda point: point.sndr_db)


def figures(params, folder, seed=1, points=None):
    """Peak SNDR, its amplitude and the SNDR at -6 dBFS (half scale)."""
    points = sweep(params, folder, seed=seed) if points is None else points
    half = [point for point in points if abs(point.amplitude_dbfs - HALF_SCALE_DBFS) < 1e-6]
    if not half:
        raise ValueError("the sweep holds no -6 dBFS point")
    best = peak(points)
    return {
        "sndr_peak_db": best.sndr_db,
        "peak_dbfs": best.amplitude_dbfs,
        "sndr_6dbfs_db": half[0].sndr_db,
    }


def budget_table(params, folder, seed=1, phases=4, **options):
    """Peak SNDR with each error term of params alone, the rest ideal.

    The ideal set keeps the measured span vr. Four phases a point bring the
    scatter of the tonal quantisation error down to a few tenths of a dB.
    options go to sweep.
    """
    check_params(params)
    options["phases"] = phases
    base = ideal_params(params["vdd"], params["vr"])
    table = {"ideal": peak(sweep(base, folder, seed=seed, **options)).sndr_db}
    for term, keys in BUDGET_TERMS.items():
        trial = dict(base)
        trial.update({key: params[key] for key in keys})
        table[term] = peak(sweep(trial, folder, seed=seed, **options)).sndr_db
    table["all"] = peak(sweep(params, folder, seed=seed, **options)).sndr_db
    return table


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR sweep of the kosmash real-number model.")
    parser.add_argument("action", choices=["figures", "budget"])
    parser.add_argument("params", nargs="?", help="parameter record (JSON); the ideal set at 1.2 V if left out")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "model",
                        help="work folder of the Icarus runs")
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)

    try:
        params = read_params(options.params) if options.params else ideal_params()
        if options.action == "figures":
            points = sweep(params, options.folder, seed=options.seed)
            for point in points:
                print(f"sweep {point.amplitude_dbfs:6.1f} dBFS  {point.sndr_db:6.2f} dB  "
                      f"amplitude {point.amplitude:.4f} FS")
            for name, value in figures(params, options.folder, points=points).items():
                print(f"{name} = {value:.2f}")
        else:
            for term, value in budget_table(params, options.folder, seed=options.seed).items():
                print(f"{term:<12} {value:6.2f} dB")
    except (ValueError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
