# ------------------------------------------------------------------
# track.py   band-limited tracking error of the cancelled output
# ------------------------------------------------------------------
"""Tracking measurement of the top bench.

The cancelled output Y[n] equals the input sampled two clocks earlier plus
second-order shaped quantisation error. The error against the delayed input
is band-limited by a linear-phase FIR low-pass that runs over the record
from the first sample after VALID, and only where its whole window lies
inside the record, so nothing from the end of the record reaches its start.
Each band-limited value belongs to the centre of its window. The figures
are in percent of full scale (Vr, differential).
"""

from dataclasses import dataclass

import numpy as np

from kosmash.cancel import cancel

SAMPLE_HZ = 35.2e6
BAND_HZ = 1.1e6
STOP_HZ = 2.5e6
TAPS = 97
KAISER_BETA = 6.0
DELAY = 2
EARLY = 32


@dataclass
class TrackResult:
    rms_pct: float
    early_pct: float
    error: np.ndarray


def lowpass(sample_hz=SAMPLE_HZ, band_hz=BAND_HZ, stop_hz=STOP_HZ, taps=TAPS, beta=KAISER_BETA):
    """Kaiser-window FIR, flat to band_hz and 60 dB down from stop_hz, unity gain at DC."""
    if taps % 2 == 0:
        raise ValueError("the low-pass needs an odd number of taps")
    offset = np.arange(taps) - (taps - 1) / 2
    cutoff = 0.5 * (band_hz + stop_hz) / sample_hz
    weights = 2 * cutoff * np.sinc(2 * cutoff * offset) * np.kaiser(taps, beta)
    return weights / weights.sum()


def band_limit(signal, sample_hz=SAMPLE_HZ, band_hz=BAND_HZ):
    """Band-limited signal at the centres of the windows that fit in the record.

    The result is TAPS - 1 samples shorter than the record: its sample k
    belongs to record sample k + (TAPS - 1) / 2.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1:
        raise ValueError("band_limit needs a one-dimensional record")
    if not np.all(np.isfinite(signal)):
        raise ValueError("record holds a value that is not finite")
    if len(signal) < TAPS + EARLY:
        raise ValueError(f"record of {len(signal)} samples is too short for a {TAPS}-tap band limit")
    return np.convolve(signal, lowpass(sample_hz, band_hz), mode="valid")


def track_error(d1, d2, x, valid, cycles=256, delay=DELAY, early=EARLY,
                sample_hz=SAMPLE_HZ, band_hz=BAND_HZ):
    """Tracking error of the cancelled output after VALID.

    d1, d2, x and valid hold one entry for each rising CLK edge: the
    registered codes after the edge, the differential input at the edge in
    units of Vr, and the VALID flag after the edge. The early figure is the
    worst of the first band-limited values, whose windows start at VALID.
    """
    valid = np.asarray(valid, dtype=bool)
    x = np.asarray(x, dtype=float)
    if not (len(d1) == len(d2) == len(x) == len(valid)):
        raise ValueError("per-edge records differ in length")
    if not np.any(valid):
        raise ValueError("VALID never rises in the record")
    first = int(np.argmax(valid))
    if not np.all(valid[first:first + cycles]):
        raise ValueError("VALID falls inside the measured record")
    if first < max(delay, 1):
        raise ValueError("too few edges before VALID to seed the filter")
    if first + cycles > len(valid):
        raise ValueError(f"record ends {first + cycles - len(valid)} edges short of {cycles} after VALID")

    reference = x[first - delay:first - delay + cycles]
    if not np.all(np.isfinite(reference)):
        raise ValueError("the input is undefined at an edge that the figures use (reference span not positive)")
    d1 = np.asarray(d1)
    d2 = np.asarray(d2)
    y = cancel(d1[first:first + cycles], d2[first:first + cycles], d1[first - 1], d2[first - 1])
    error = band_limit(y - reference, sample_hz, band_hz)
    return TrackResult(
        rms_pct=100.0 * float(np.sqrt(np.mean(error ** 2))),
        early_pct=100.0 * float(np.max(np.abs(error[:early]))),
        error=error,
    )
