# ------------------------------------------------------------------
# model_bench.py   model SNDR from block runs at one corner
# ------------------------------------------------------------------
"""Model bench: parameter runs, then the amplitude sweep of the model.

signoff runs this once for each corner and mismatch sample, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The parameters and the
sweep are left in the run folder for the datasheet's plots.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from kosmash import model, model_params

ROOT = Path(__file__).resolve().parent.parent

# One record's SNDR moves by up to 0.6 dB with the tone's phase, and the
# peak is the best of the sweep, so each amplitude averages four phases.
PHASES = 4


def save_sweep(params, points, folder):
    """The sweep, and the codes at its peak, for the datasheet's plots."""
    lines = ["amplitude_dbfs,sndr_db"] + [f"{point.amplitude_dbfs:.3f},{point.sndr_db:.4f}" for point in points]
    (folder / "sweep.csv").write_text("\n".join(lines) + "\n")
    best = model.peak(points)
    d1, d2 = model.run(params, model.tone(best.amplitude_dbfs, params["vr"]), folder)
    start = model.SETTLE - 1
    np.savetxt(folder / "peak_codes.txt", np.column_stack([d1[start:], d2[start:]]), fmt="%d")


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("model_bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2

    try:
        params = model_params.measure(folder / "params", header, netlist, ROOT)
        (folder / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
        points = model.sweep(params, folder / "model", phases=PHASES)
        result = model.figures(params, folder / "model", points=points)
        save_sweep(params, points, folder / "model")
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"sndr_peak_db = {result['sndr_peak_db']:.3f}")
    print(f"peak_dbfs = {result['peak_dbfs']:.2f}")
    print(f"sndr_6dbfs_db = {result['sndr_6dbfs_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
