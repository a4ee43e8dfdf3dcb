# ------------------------------------------------------------------
# top_post.py   tracking figures of the top testbench
# ------------------------------------------------------------------
"""Reads top.dat from the run folder and prints track_err_pct and early_err_pct.

The codes are read half a clock after each rising CLK edge, where the output
register has settled, and the input at the edge itself, which closes the
sampling phase.
"""

import os
import sys
from pathlib import Path

import numpy as np

from kosmash.track import track_error
from kosmash.waveform import WaveformError, read_wrdata, rising_edges, sample

VECTORS = ["clk", "inp", "inn", "vrefp", "vrefn", "valid", "d1", "d2_0", "d2_1", "d2_2"]


def per_edge(waves, vdd):
    time = waves["time"]
    edges = rising_edges(time, waves["clk"], vdd / 2)
    if len(edges) < 3:
        raise WaveformError("fewer than three CLK edges in the waveform")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + period / 2 <= time[-1]]
    settled = edges + period / 2

    def bit(name):
        return (sample(time, waves[name], settled) > vdd / 2).astype(int)

    # The ladder is off in power-down, so the span is checked only where
    # the tracking figures use the input. Each phase change kicks the span
    # by up to 3% for a few nanoseconds, and the DAC takes its charge at the
    # settled level, so the span is read a tenth of a period before the edge.
    span = sample(time, waves["vrefp"] - waves["vrefn"], edges - period / 10)
    difference = sample(time, waves["inp"] - waves["inn"], edges)
    x = np.full(len(edges), np.nan)
    np.divide(difference, span, out=x, where=span > 0)
    d2 = bit("d2_0") + 2 * bit("d2_1") + 4 * bit("d2_2")
    return bit("d1"), d2, x, bit("valid").astype(bool), edges


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        waves = read_wrdata(folder / "top.dat", VECTORS)
        d1, d2, x, valid, _ = per_edge(waves, vdd)
        result = track_error(d1, d2, x, valid)
    except ValueError as error:
        print(f"top_post: {error}", file=sys.stderr)
        return 1
    print(f"track_err_pct = {result.rms_pct:.4f}")
    print(f"early_err_pct = {result.early_pct:.4f}")
    np.savetxt(folder / "track_error.txt", result.error, fmt="%.6e")
    return 0


if __name__ == "__main__":
    sys.exit(main())
