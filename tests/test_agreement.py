# ------------------------------------------------------------------
# test_agreement.py   tone gain and in-band error of a record
# ------------------------------------------------------------------
import numpy as np
import pytest

from kosmash.agreement import measure, tone_amplitude
from kosmash.track import SAMPLE_HZ
from ideal import modulate, tone

N = 256
FLUSH = 100
TONE_HZ = SAMPLE_HZ / N


def record(gain=1.0, offset=0.0, cycles=FLUSH + N + 4):
    x = tone(cycles)
    d1, d2 = modulate(gain * x + offset)
    valid = np.arange(cycles) >= FLUSH
    return d1, d2, x, valid


def test_tone_amplitude_known():
    n = np.arange(200)
    for hz, amplitude in ((TONE_HZ, 0.5), (1.1e6, 0.25), (3 * TONE_HZ, 0.125)):
        signal = amplitude * np.sin(2 * np.pi * hz / SAMPLE_HZ * n + 1.0) + 0.1
        assert tone_amplitude(signal, hz) == pytest.approx(amplitude, rel=1e-9)


def test_tone_amplitude_rejects_garbage():
    with pytest.raises(ValueError):
        tone_amplitude([0.1, np.nan] * 8, TONE_HZ)
    with pytest.raises(ValueError):
        tone_amplitude([0.1, 0.2], TONE_HZ)
    with pytest.raises(ValueError):
        tone_amplitude(np.zeros(64), SAMPLE_HZ)


def test_ideal_cascade_has_unity_gain():
    result = measure(*record(), TONE_HZ)
    assert result.gain_db == pytest.approx(0.0, abs=0.05)
    assert result.amplitude == pytest.approx(0.5, rel=0.01)
    assert result.error_dbfs < -50


def test_half_gain_shows_six_db():
    half = measure(*record(gain=0.5), TONE_HZ)
    assert half.gain_db == pytest.approx(-6.02, abs=0.1)


def test_offset_sets_error_power():
    # a constant 5% FS error is -29 dBFS against a full-scale sine
    result = measure(*record(offset=0.05), TONE_HZ)
    expected = 10 * np.log10(0.05 ** 2 / 0.5)
    assert result.error_dbfs == pytest.approx(expected, abs=0.3)
    assert result.gain_db == pytest.approx(0.0, abs=0.05)


def test_short_or_missing_record_fails():
    d1, d2, x, valid = record()
    with pytest.raises(ValueError, match="valid clocks"):
        measure(d1[:FLUSH + 100], d2[:FLUSH + 100], x[:FLUSH + 100], valid[:FLUSH + 100], TONE_HZ)
    with pytest.raises(ValueError, match="VALID never rises"):
        measure(d1, d2, x, np.zeros_like(valid), TONE_HZ)
    with pytest.raises(ValueError, match="differ in length"):
        measure(d1, d2[:-1], x, valid, TONE_HZ)
    silent = np.zeros_like(x)
    with pytest.raises(ValueError, match="no tone"):
        measure(d1, d2, silent, valid, TONE_HZ)
