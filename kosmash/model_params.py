# ------------------------------------------------------------------
# model_params.py   model parameters from short block runs
# ------------------------------------------------------------------
"""Runs the model's decks (tb/model/ and the flash bench) at one corner and mismatch sample and writes the parameter record of the model.

The decks include the sign-off header and netlist of the run, so every
parameter comes from the circuit and the sample that signoff hands over.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kosmash import noise, results

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("noise", "ota", "flash", "transfer")
PLACEHOLDERS = ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST")

# The flash deck is the flash bench itself, so the row and the model read
# the thresholds from the same search.
PLAIN_DECKS = ("flash",)

IDEAL = {"g1": 0.25, "a": 2.0, "b": 0.5, "c": 0.5}

RESULTS = {
    "flash": ["vsup", "vr", *(f"level{j}" for j in range(8)), *(f"threshold{i}" for i in range(1, 8)),
              "offset1", "resolution", "edge", "undecided"],
    "transfer": ["g1", "g1_input", "a", "b", "cdac", "vr", "phase"],
    "ota": ["gain1", "gain2", "loop1_low", "loop2_low", "tau1", "tau2", "slew1", "slew2", "step1", "step2"],
    "noise": ["temp_c", "vsup", "cs_farad", "p2_var", "p1_var", "rppd_nv", "vout1", "vout2"],
}

# Lines of an ngspice log that void a run, after the ones signoff itself
# rejects, plus failed measures and the transient fallback of a failed
# operating point, which leaves latches metastable.
LOG_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|failed!|Transient op finished",
    re.IGNORECASE | re.MULTILINE)


# what ngspice prints after a failed operating point
FALLBACK = "Transient op finished"


class ParamError(ValueError):
    """A deck that could not run, or results that are missing, garbled or out of range."""


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def render(template, header, netlist, root, plain=False):
    """Deck text with the header, netlist and project root filled in.

    A plain deck is also a bench of signoff, which supplies the models and
    cells itself, so they are included after its title line.
    """
    if plain:
        title, _, body = template.partition("\n")
        template = f'{title}\n.include "$SIGNOFF_HEADER"\n.include "$SIGNOFF_NETLIST"\n{body}'
    missing = [name for name in PLACEHOLDERS if name not in template]
    if missing:
        raise ParamError(f"deck template lacks {', '.join(missing)}")
    text = template.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    return text.replace("$ROOT", str(root))


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: ngspice log is missing")
    for line in path.read_text(errors="replace").splitlines():
        if LOG_ERROR.search(line):
            raise ParamError(f"{path}: {line.strip()[:200]}")


def read_results(path, names):
    """The 'name = value' lines that a deck prints to its result file, each exactly once and finite."""
    try:
        return results.read_results(path, names)
    except ValueError as error:
        raise ParamError(str(error)) from None


def without_nodeset(text):
    """Deck text with its .nodeset lines and their continuations removed."""
    kept, skipping = [], False
    for line in text.splitlines():
        if line.lower().startswith(".nodeset"):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    return "\n".join(kept) + "\n"


def run_deck(name, folder, header, netlist, root):
    """Run the deck NAME in folder. Returns its results and the CPU seconds of ngspice.

    A deck with a .nodeset whose operating point still falls back to a
    transient one runs once more without it. Where both start states
    converge they give the same operating point, so this helps Newton only.
    """
    folder = Path(folder)
    plain = name in PLAIN_DECKS
    template = Path(root) / "tb" / (f"{name}.sp" if plain else f"model/{name}.sp")
    if not template.is_file():
        raise ParamError(f"{template}: deck template is missing")
    deck = folder / f"model_{name}.sp"
    log = folder / f"model_{name}.log"
    result = folder / f"{name}.txt"
    text = render(template.read_text(), header, netlist, root, plain)
    attempts = [text]
    if without_nodeset(text) != text:
        attempts.append(without_nodeset(text))

    command = ["ngspice", "-b", deck.name]
    if shutil.which("ngspice") is None:
        raise ParamError("ngspice is not on the path")
    # Without stdbuf a message on stderr can land inside a line of stdout.
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    seconds = 0.0
    for number, attempt in enumerate(attempts):
        deck.write_text(attempt)
        result.unlink(missing_ok=True)
        with open(log, "w") as output:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        seconds += usage.ru_utime + usage.ru_stime
        try:
            check_log(log)
        except ParamError as error:
            if number + 1 < len(attempts) and FALLBACK in str(error):
                shutil.copy(log, folder / f"model_{name}.first.log")
                continue
            raise
        break
    returncode = os.waitstatus_to_exitcode(status)
    if returncode != 0:
        raise ParamError(f"{log}: ngspice exited with {returncode}")
    return read_results(result, RESULTS[name]), seconds


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

def flash_params(values):
    if values["edge"] > 0:
        raise ParamError(f"{values['edge']:.0f} latch thresholds lie outside the search bracket of 0.5 LSB")
    thresholds = [values[f"threshold{i}"] for i in range(1, 8)]
    levels = [values[f"level{j}"] for j in range(8)]
    if values["vr"] <= 0 or values["vsup"] <= 0:
        raise ParamError("reference span or supply is not positive")
    if any(low >= high for low, high in zip(thresholds, thresholds[1:])):
        raise ParamError("flash thresholds are not ascending")
    if any(low >= high for low, high in zip(levels, levels[1:])):
        raise ParamError("DAC levels are not ascending")
    return {"vdd": values["vsup"], "vr": values["vr"], "offset1_v": values["offset1"],
            "thresholds_v": thresholds, "levels_v": levels}


def transfer_params(values):
    weights = {"g1": values["g1"], "a": values["a"], "b": values["b"], "c": values["cdac"]}
    wrong = [name for name, value in weights.items() if not IDEAL[name] / 1.5 < value < IDEAL[name] * 1.5]
    if wrong:
        raise ParamError(f"transfer weights more than a factor 1.5 from their design values: {', '.join(wrong)}")
    if values["phase"] <= 0:
        raise ParamError("the integrating phase has no length")
    return {**weights, "phase_ns": 1e9 * values["phase"]}


def ota_params(values, vr):
    for stage in ("1", "2"):
        if values[f"gain{stage}"] <= 1 or values[f"tau{stage}"] <= 0 or values[f"slew{stage}"] <= 0:
            raise ParamError(f"stage {stage}: gain, time constant or slew rate out of range")
        # The AC runs and the transient each solve their own operating point.
        # With the bias off the loop gain is near 0 dB, and a dead or railed
        # OTA gives no output step, so its slope means nothing.
        if values[f"loop{stage}_low"] < 20:
            raise ParamError(f"stage {stage}: loop gain of {values[f'loop{stage}_low']:.1f} dB at 10 kHz")
        if values[f"step{stage}"] < vr / 4:
            raise ParamError(f"stage {stage}: the output stepped {values[f'step{stage}']:.4f} V in the slew run")
    return {"gain1_db": 20 * math.log10(values["gain1"]), "gain2_db": 20 * math.log10(values["gain2"]),
            "tau1_ns": 1e9 * values["tau1"], "tau2_ns": 1e9 * values["tau2"],
            "slew1_v_per_ns": 1e-9 * values["slew1"], "slew2_v_per_ns": 1e-9 * values["slew2"]}


def noise_params(values):
    if values["rppd_nv"] <= 0:
        raise ParamError("rppd makes no noise in the .noise run")
    for stage in ("1", "2"):
        if abs(values[f"vout{stage}"]) > 0.05 * values["vsup"]:
            raise ParamError(f"noise run: output {stage} sits at {values[f'vout{stage}']:.3f} V, not at zero")
    try:
        level = noise.input_noise_v(values["temp_c"], values["cs_farad"], values["p2_var"], values["p1_var"])
    except ValueError as error:
        raise ParamError(f"noise run: {error}") from None
    return {"temp": values["temp_c"], "noise_v": level}


def record(corner, sample, results):
    """The parameter record from the results of the four decks."""
    flash = flash_params(results["flash"])
    if abs(results["noise"]["vsup"] - flash["vdd"]) > 1e-6:
        raise ParamError("the decks ran at different supplies")
    noise_part = noise_params(results["noise"])
    return {
        "corner": corner,
        "sample": sample,
        "vdd": flash["vdd"],
        "temp": noise_part["temp"],
        "vr": flash["vr"],
        **transfer_params(results["transfer"]),
        **ota_params(results["ota"], flash["vr"]),
        "offset1_v": flash["offset1_v"],
        "thresholds_v": flash["thresholds_v"],
        "levels_v": flash["levels_v"],
        "noise_v": noise_part["noise_v"],
    }


def measure(folder, header, netlist, root=ROOT, corner=None, sample=None, cpu=None):
    """Run every deck in folder and return the parameter record.

    corner and sample default to SIGNOFF_CORNER and SIGNOFF_SEED. cpu, a
    dict, receives the CPU seconds of each deck.
    """
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ParamError("no corner name given and SIGNOFF_CORNER is not set")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if sample is None and seed:
        if not seed.isdigit():
            raise ParamError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
        sample = int(seed)
    # ngspice runs in folder, so every path it reads is made absolute.
    folder, header, netlist, root = (Path(path).resolve() for path in (folder, header, netlist, root))
    for path in (header, netlist):
        if not path.is_file():
            raise ParamError(f"{path}: missing")
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for name in DECKS:
        results[name], seconds = run_deck(name, folder, header, netlist, root)
        if cpu is not None:
            cpu[name] = round(seconds, 2)
    # A latch still regenerating when its step is taken moves by less than
    # the step. The search still closes in, so this is a note.
    if results["flash"]["undecided"] > 0:
        print(f"model_params: {results['flash']['undecided']:.0f} latches were undecided at a search step",
              file=sys.stderr)
    return record(corner, sample, results)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def figures(params):
    """A few figures of the record, as the command prints them."""
    lsb = params["vr"] / 8
    errors = [(threshold - (i - 3) * lsb) / lsb for i, threshold in enumerate(params["thresholds_v"])]
    return {
        "offset1_mv": 1e3 * params["offset1_v"],
        "threshold_err_lsb": max(abs(error) for error in errors),
        "g1": params["g1"],
        "a": params["a"],
        "b": params["b"],
        "c": params["c"],
        "cancel_err_pct": 100 * (params["b"] / (params["a"] * params["g1"]) - 1),
        "gain1_db": params["gain1_db"],
        "gain2_db": params["gain2_db"],
        "noise_uv": 1e6 * params["noise_v"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kosmash.model_params", description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cells (SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist") if not getattr(arguments, name)]
    if missing:
        print(f"model_params: no {', '.join(missing)} given and signoff set none", file=sys.stderr)
        return 1

    folder = Path(arguments.folder)
    cpu = {}
    try:
        params = measure(folder, arguments.header, arguments.netlist, cpu=cpu)
    except ParamError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    (folder / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    (folder / "model_params_cpu.json").write_text(json.dumps(cpu, indent=2) + "\n")
    for name, value in figures(params).items():
        print(f"{name} = {value:.6g}")
    print(f"model_params: CPU seconds {cpu}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
