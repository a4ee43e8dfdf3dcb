# ------------------------------------------------------------------
# sndr.py   in-band SNDR of a modulator output record
# ------------------------------------------------------------------
"""SNDR and fundamental amplitude of an output record.

The record is multiplied by a Hann window before the FFT. A tone on an
exact bin (a whole number of periods in the record) then falls in its own
bin and the one on either side, and nowhere else, so the fundamental is
the sum of those three bins. Powers are normalised by the window's sum of
squares, so a sine of peak A reads A^2/2 and white noise reads its
variance. The band runs from bin 2 to the last bin at or below the band
edge. Bins 0 and 1 hold the DC term and are left out.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SAMPLE_HZ = 35.2e6
BAND_HZ = 1.1e6
DC_BINS = 2
LOBE = 1
MIN_BAND_BINS = 16


@dataclass
class Sndr:
    sndr_db: float
    amplitude: float
    tone_bin: int
    tone_hz: float
    signal_power: float
    noise_power: float


def band_bins(samples, sample_hz=SAMPLE_HZ, band_hz=BAND_HZ):
    """Index of the last bin at or below the band edge."""
    return int(math.floor(band_hz * samples / sample_hz + 1e-9))


def _record(values):
    if values is None:
        raise ValueError("no record given")
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("record holds a value that is not a number") from None
    if record.ndim != 1:
        raise ValueError("record must be one-dimensional")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds a value that is not finite")
    return record


def sndr(values, sample_hz=SAMPLE_HZ, band_hz=BAND_HZ, full_scale=1.0, tone_bin=None):
    """SNDR in dB and fundamental amplitude in units of full_scale.

    The fundamental is tone_bin when given, otherwise the largest in-band
    bin. Everything else in the band, harmonics included, counts as noise
    and distortion.
    """
    record = _record(values)
    if full_scale <= 0:
        raise ValueError("full scale must be positive")
    samples = len(record)
    last = band_bins(samples, sample_hz, band_hz)
    if last - DC_BINS + 1 < MIN_BAND_BINS:
        raise ValueError(
            f"record of {samples} samples is too short: the band holds {max(last - DC_BINS + 1, 0)} bins, "
            f"at least {MIN_BAND_BINS} are needed")

    # Power per bin
    window = np.hanning(samples + 1)[:samples]
    spectrum = np.fft.rfft(record * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (samples * np.sum(window ** 2))

    # Fundamental
    if tone_bin is None:
        tone_bin = DC_BINS + int(np.argmax(power[DC_BINS:last + 1]))
    elif not DC_BINS <= tone_bin <= last:
        raise ValueError(f"tone bin {tone_bin} lies outside the band (bins {DC_BINS} to {last})")
    lobe = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    signal = float(np.sum(power[lobe]))
    if signal <= 0:
        raise ValueError("record holds no tone")

    # Noise and distortion
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:last + 1] = True
    in_band[lobe] = False
    noise = float(np.sum(power[in_band]))

    return Sndr(
        sndr_db=10 * math.log10(signal / noise) if noise > 0 else math.inf,
        amplitude=math.sqrt(2 * signal) / full_scale,
        tone_bin=int(tone_bin),
        tone_hz=tone_bin * sample_hz / samples,
        signal_power=signal,
        noise_power=noise,
    )


def spectrum_dbfs(values, sample_hz=SAMPLE_HZ, full_scale=1.0):
    """Frequency of each bin and its power against a full-scale sine, in dB."""
    record = _record(values)
    samples = len(record)
    window = np.hanning(samples + 1)[:samples]
    spectrum = np.fft.rfft(record * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (samples * np.sum(window ** 2))
    level = 10 * np.log10(np.maximum(power, 1e-30) / (full_scale ** 2 / 2))
    return np.arange(len(power)) * sample_hz / samples, level


def read_record(path):
    """Values of a text record, one a line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: record is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line.strip()}' is not a number") from None
    if not values:
        raise ValueError(f"{path}: record is empty")
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="In-band SNDR of an output record (one value a line).")
    parser.add_argument("record")
    parser.add_argument("--full-scale", type=float, default=1.0)
    parser.add_argument("--sample-hz", type=float, default=SAMPLE_HZ)
    parser.add_argument("--band-hz", type=float, default=BAND_HZ)
    options = parser.parse_args(argv)
    try:
        result = sndr(read_record(options.record), options.sample_hz, options.band_hz, options.full_scale)
    except ValueError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"amplitude_fs = {result.amplitude:.6f}")
    print(f"tone_hz = {result.tone_hz:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
