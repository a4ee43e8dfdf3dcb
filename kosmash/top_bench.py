# ------------------------------------------------------------------
# top_bench.py   whole modulator on transistors beside the model
# ------------------------------------------------------------------
"""Top bench: tb/top.sp on transistors, then the model on the same tone.

signoff runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. The transistor transient runs once. The model takes its
parameters from the block runs of kosmash.model_params at the same corner
and converts the input that the transistors saw, clock for clock, from the
clock on which INT_RST falls.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kosmash import agreement, model, model_params
from kosmash.top_post import VECTORS, per_edge
from kosmash.track import track_error
from kosmash.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "top.sp"
COSIM = ROOT / "build" / "rtl" / "kos_digital.vvp"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TONE_HZ = 35.2e6 / 256
N_FLUSH = 4
MODEL_SEED = 1

TRANSIENT_FIGURES = ["wake_ns", "power_mw", "vcm_out_mv", "vcm_in_mv"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
# Lines that void a run: the same as for the model's own decks
FAILURE = model_params.LOG_ERROR


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------

def kit_cells(netlist, sources, kit_spice):
    """Kit cells that the sources place and the netlist does not define."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    wanted = set()
    for source in sources:
        for line in source.read_text().splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[0][0] in "xX" and fields[-1].startswith("sg13g2_"):
                wanted.add(fields[-1])
    wanted -= defined
    if not wanted:
        return ""
    if not kit_spice.is_file():
        raise BenchError(f"{kit_spice}: the kit's cell netlist is missing")
    library = kit_spice.read_text()
    blocks = []
    for name in sorted(wanted):
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library, re.MULTILINE | re.DOTALL)
        if match is None:
            raise BenchError(f"{name} is not a cell of {kit_spice}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def write_kit_cells(netlist, deck, folder):
    """kit_cells.spice in folder: the kit cells that deck and its $ROOT
    includes place and the netlist does not define."""
    sources = [deck] + [ROOT / path for path in re.findall(r'^\.include\s+"\$ROOT/(\S+\.spice)"',
                                                           deck.read_text(), re.MULTILINE)]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    (folder / "kit_cells.spice").write_text(kit_cells(netlist, sources, kit))


def write_run_deck(path, title, header, netlist, body):
    """Run deck: title, header, cells, kit cells, then the bench's body."""
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n.include kit_cells.spice\n{body}\n")
    return path


def compose(header, netlist, folder):
    """Run deck of tb/top.sp with its own paths.

    signoff's netlist holds the listed cells and the kit cells inside them.
    The kit cells that the macro and the testbench place at their own level
    are taken from the kit, as signoff does for a plain deck.
    """
    text = DECK.read_text().splitlines()
    if not COSIM.is_file():
        raise BenchError(f"{COSIM}: co-simulation image missing; run make first")
    # each run gets its own copy of the image, as signoff gives its decks
    shutil.copy(COSIM, folder / "kos_digital.vvp")
    write_kit_cells(netlist, DECK, folder)

    body = "\n".join(text[1:])
    body = body.replace('"$ROOT/build/rtl/kos_digital.vvp"', '"./kos_digital.vvp"')
    body = body.replace("$ROOT", str(ROOT))
    return write_run_deck(folder / "top.sp", text[0], header, netlist, body)


def simulate(deck, folder):
    """Run ngspice on deck in folder; its output goes to the deck's .log."""
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        status = subprocess.call(["ngspice", "-b", deck.name], cwd=folder,
                                 stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or failures:
        shown = "; ".join(failures[:3]) or f"exit status {status}"
        raise BenchError(f"ngspice failed on {deck.name}: {shown}")
    return text


def transient_figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in TRANSIENT_FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"top.log: {line.strip()!r} is not a number") from None
    missing = [name for name in TRANSIENT_FIGURES if name not in found]
    if missing:
        raise BenchError(f"top.log: no value for {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError("top.log: a transient figure is not finite")
    return found


# ------------------------------------------------------------------
# Model on the same input
# ------------------------------------------------------------------

def model_record(params, x_volts, valid, folder):
    """Model codes on the transistors' input, released N_FLUSH clocks before VALID."""
    first = int(np.argmax(valid))
    start = first - N_FLUSH
    if start < 1:
        raise BenchError("too few clocks before VALID to start the model")
    d1, d2 = model.run(params, x_volts[start:], folder, seed=MODEL_SEED)
    d1 = np.concatenate((np.zeros(start, dtype=int), np.asarray(d1, dtype=int)))
    d2 = np.concatenate((np.zeros(start, dtype=int), np.asarray(d2, dtype=int)))
    if len(d1) != len(valid) or len(d2) != len(valid):
        raise BenchError("the model returned a record of another length")
    return d1, d2


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or "SIGNOFF_VDD" not in os.environ:
        print("top_bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        log = simulate(compose(header, netlist, folder), folder)
        figures = transient_figures(log)
        waves = read_wrdata(folder / "top.dat", VECTORS)
        d1, d2, x, valid, edges = per_edge(waves, vdd)
        tracking = track_error(d1, d2, x, valid)
        transistors = agreement.measure(d1, d2, x, valid, TONE_HZ)

        params = model_params.measure(folder / "params", header, netlist, ROOT)
        x_volts = np.interp(edges, waves["time"], waves["inp"] - waves["inn"])
        model_d1, model_d2 = model_record(params, x_volts, valid, folder / "model")
        x_model = x_volts / params["vr"]
        behaviour = agreement.measure(model_d1, model_d2, x_model, valid, TONE_HZ)
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"top_bench: {error}", file=sys.stderr)
        return 1

    for name in TRANSIENT_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"track_err_pct = {tracking.rms_pct:.4f}")
    print(f"early_err_pct = {tracking.early_pct:.4f}")
    print(f"transistor_gain_db = {transistors.gain_db:.4f}")
    print(f"model_gain_db = {behaviour.gain_db:.4f}")
    print(f"gain_error_db = {behaviour.gain_db - transistors.gain_db:.4f}")
    print(f"transistor_err_dbfs = {transistors.error_dbfs:.2f}")
    print(f"model_err_dbfs = {behaviour.error_dbfs:.2f}")
    np.savetxt(folder / "track_error.txt", tracking.error, fmt="%.6e")
    np.savetxt(folder / "model_codes.txt", np.column_stack([model_d1, model_d2]), fmt="%d")
    return 0


if __name__ == "__main__":
    sys.exit(main())
