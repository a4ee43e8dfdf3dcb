# ------------------------------------------------------------------
# noise.py   input-referred noise of the first integrator
# ------------------------------------------------------------------
"""Reads the sampled noise variances that tb/noise.sp writes and prints vn_in_uv and noise_dbfs.

Estimate, from .noise: each sample freezes the Cs1 charge at the end of P1
and of P2. P1 sampling is a plain RC, so it adds kT/Cs1 on each side. P2
adds the sampled variance of the Cs1 voltage difference (OTA and switches).
The V1 error that stage 2 samples in P1 reaches the output first-order
shaped and divided by g1. Every sampled variance folds white into 0 to
fs/2, so the band keeps 1/OSR of it. Full scale is a sine of Vr = VDD/2
differential peak.
"""

import math
import os
import sys
from pathlib import Path

from kosmash.results import read_results

BOLTZMANN = 1.380649e-23
OSR = 16
G1 = 0.25


def input_noise_v(temp_c, cs_farad, p2_var=0.0, p1_var=0.0, osr=OSR, g1=G1):
    """In-band input-referred rms noise in volts, differential."""
    if temp_c < -273.15 or cs_farad <= 0 or p2_var < 0 or p1_var < 0 or osr < 1:
        raise ValueError("noise inputs out of range")
    shaped = (math.pi / osr) ** 2 / 3
    variance = 2 * BOLTZMANN * (temp_c + 273.15) / cs_farad + p2_var + p1_var * shaped / g1 ** 2
    return math.sqrt(variance / osr)


def dbfs(rms_v, vdd):
    """rms level against the full-scale sine, Vr = VDD/2 differential peak."""
    if rms_v <= 0 or vdd <= 0:
        raise ValueError("noise level and supply must be positive")
    return 20 * math.log10(rms_v / (vdd / 2 / math.sqrt(2)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_results(folder / "noise.txt", ["temp_c", "vdd", "cs_farad", "p2_var", "p1_var"])
        noise = input_noise_v(values["temp_c"], values["cs_farad"], values["p2_var"], values["p1_var"])
        level = dbfs(noise, values["vdd"])
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"vn_in_uv = {1e6 * noise:.4f}")
    print(f"noise_dbfs = {level:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
