# ------------------------------------------------------------------
# agreement.py   tone gain and in-band error of a converted record
# ------------------------------------------------------------------
"""Gain at the tone and in-band error power of the cancelled output.

Both figures use the record of the tracking measurement (kosmash.track):
the cancelled output and the input two clocks earlier, from the first
sample after VALID, band-limited by the same FIR low-pass where its whole
window lies inside the record. The tone's amplitude is a least-squares fit
at the known frequency, so the record need not hold whole periods. The
error power is referred to a full-scale sine (peak Vr, power 1/2 in units
of Vr squared).
"""

from dataclasses import dataclass

import numpy as np

from kosmash.cancel import cancel
from kosmash.track import DELAY, SAMPLE_HZ, band_limit

FULL_SCALE_POWER = 0.5


@dataclass
class Record:
    gain_db: float
    error_dbfs: float
    amplitude: float


def tone_amplitude(signal, tone_hz, sample_hz=SAMPLE_HZ):
    """Amplitude of the tone in signal, fitted with its offset."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or len(signal) < 8:
        raise ValueError("a tone fit needs a one-dimensional record of 8 samples or more")
    if not np.all(np.isfinite(signal)):
        raise ValueError("record holds a value that is not finite")
    if not 0 < tone_hz < sample_hz / 2:
        raise ValueError(f"tone at {tone_hz} Hz is not between DC and half the sample rate")
    phase = 2 * np.pi * tone_hz / sample_hz * np.arange(len(signal))
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    weights, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(np.hypot(weights[0], weights[1]))


def measure(d1, d2, x, valid, tone_hz, cycles=256, sample_hz=SAMPLE_HZ):
    """Gain at the tone (dB) and in-band error power (dBFS) after VALID.

    d1, d2, x and valid hold one entry a clock, as kosmash.track takes them.
    """
    valid = np.asarray(valid, dtype=bool)
    x = np.asarray(x, dtype=float)
    if not (len(d1) == len(d2) == len(x) == len(valid)):
        raise ValueError("per-clock records differ in length")
    if not np.any(valid):
        raise ValueError("VALID never rises in the record")
    first = int(np.argmax(valid))
    if first < DELAY:
        raise ValueError("too few clocks before VALID to seed the filter")
    if first + cycles > len(valid) or not np.all(valid[first:first + cycles]):
        raise ValueError(f"the record holds fewer than {cycles} valid clocks")

    reference = x[first - DELAY:first - DELAY + cycles]
    d1 = np.asarray(d1)
    d2 = np.asarray(d2)
    output = cancel(d1[first:first + cycles], d2[first:first + cycles], d1[first - 1], d2[first - 1])
    output = band_limit(output, sample_hz)
    reference = band_limit(reference, sample_hz)

    amplitude = tone_amplitude(output, tone_hz, sample_hz)
    reference_amplitude = tone_amplitude(reference, tone_hz, sample_hz)
    if reference_amplitude <= 0:
        raise ValueError("the input holds no tone")
    if amplitude <= 0:
        raise ValueError("the output holds no tone")
    error_power = float(np.mean((output - reference) ** 2))
    if error_power <= 0:
        raise ValueError("the output equals the input exactly, so its error power has no level")
    return Record(
        gain_db=20 * np.log10(amplitude / reference_amplitude),
        error_dbfs=10 * np.log10(error_power / FULL_SCALE_POWER),
        amplitude=amplitude,
    )
