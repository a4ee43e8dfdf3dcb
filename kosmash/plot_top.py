# ------------------------------------------------------------------
# plot_top.py   input and cancelled output of a top run
# ------------------------------------------------------------------
"""Plots the input and the band-limited cancelled output of a top run.

Usage: python3 -m kosmash.plot_top RUN_FOLDER OUTPUT.png [LABEL]
"""

import os
import sys
from pathlib import Path

import numpy as np

from kosmash.cancel import cancel
from kosmash.top_post import VECTORS, per_edge
from kosmash.track import DELAY, TAPS, band_limit
from kosmash.waveform import read_wrdata


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    label = argv[2] if len(argv) > 2 else folder.name
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    d1, d2, x, valid, edges = per_edge(read_wrdata(folder / "top.dat", VECTORS), vdd)
    first = int(np.argmax(valid))
    count = min(256, len(valid) - first)
    y = cancel(d1[first:first + count], d2[first:first + count], d1[first - 1], d2[first - 1])
    reference = x[first - DELAY:first - DELAY + count]
    time_us = (edges[first:first + count] - edges[first]) * 1e6

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    axis.step(time_us, y, where="post", color="0.75", linewidth=0.6, label="cancelled output")
    centre = (TAPS - 1) // 2
    limited = band_limit(y)
    axis.plot(time_us[centre:centre + len(limited)], limited, color="tab:blue", linewidth=1.4,
              label="cancelled output, 1.1 MHz band")
    axis.plot(time_us, reference, color="tab:orange", linestyle="--", linewidth=1.2, label="input, two clocks earlier")
    axis.set_xlabel("time after VALID (us)")
    axis.set_ylabel("differential level / Vr")
    level_dbfs = 20 * np.log10(np.max(np.abs(reference)))
    axis.set_title(f"kosmash, {level_dbfs:.1f} dBFS tone, transistors ({label})", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
