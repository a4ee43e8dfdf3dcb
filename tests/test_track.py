# ------------------------------------------------------------------
# test_track.py   band limit and tracking error
# ------------------------------------------------------------------
import numpy as np
import pytest

from kosmash import band_limit, track_error
from kosmash.track import SAMPLE_HZ, TAPS
from ideal import modulate, tone

N = 256
FLUSH = 100


def record(offset=0.0, cycles=FLUSH + N + 4):
    x = tone(cycles)
    d1, d2 = modulate(x)
    valid = np.arange(cycles) >= FLUSH
    return d1, d2, x + offset, valid


def test_band_edge():
    n = np.arange(N)
    centre = (TAPS - 1) // 2
    for hz in (0.55e6, 1.1e6):
        inside = np.cos(2 * np.pi * hz / SAMPLE_HZ * n)
        assert band_limit(inside) == pytest.approx(inside[centre:N - centre], abs=2e-3)
    for hz in (2.5e6, 4.4e6, 17.6e6):
        outside = np.cos(2 * np.pi * hz / SAMPLE_HZ * n)
        assert np.max(np.abs(band_limit(outside))) < 1e-3


def test_no_wrap_around():
    # a drift keeps its own value at each centre, where a periodic band
    # limit would pull both ends of the record towards their mean
    n = np.arange(N)
    centre = (TAPS - 1) // 2
    drift = 0.03 * n / N
    assert band_limit(drift) == pytest.approx(drift[centre:N - centre], abs=1e-12)


def test_constant_error_same_early_and_rms():
    d1, d2, x, valid = record(offset=-0.05)
    result = track_error(d1, d2, x, valid)
    assert result.early_pct == pytest.approx(5.0, abs=0.3)
    assert result.rms_pct == pytest.approx(5.0, abs=0.3)
    assert band_limit(np.full(N, 0.05)) == pytest.approx(np.full(N - TAPS + 1, 0.05), abs=1e-12)


def test_ideal_cascade_tracks():
    result = track_error(*record())
    assert 0.0 < result.rms_pct < 0.2


def test_known_in_band_error():
    # an in-band tone of 0.02 Vr added to the reference is 1.414 % FS rms
    n = np.arange(FLUSH + N + 4)
    d1, d2, x, valid = record()
    result = track_error(d1, d2, x + 0.02 * np.cos(2 * np.pi * 2 * (n + 2) / N), valid)
    assert result.rms_pct == pytest.approx(100 * 0.02 / np.sqrt(2), abs=0.1)


@pytest.mark.parametrize("scale, low, high", [(2.0, 33.0, 38.0), (-1.0, 60.0, 80.0)])
def test_gain_and_sign(scale, low, high):
    d1, d2, x, valid = record()
    assert low < track_error(d1, d2, scale * x, valid).rms_pct < high


def test_delay_is_two_edges():
    d1, d2, x, valid = record()
    exact = track_error(d1, d2, x, valid).rms_pct
    late = track_error(d1, d2, np.roll(x, 1), valid).rms_pct
    assert late > 0.7 > exact


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_early_error_takes_largest_magnitude(sign):
    n = np.arange(FLUSH + N + 4)
    d1, d2, x, valid = record()
    # a 3 % error at bin 1 that peaks at the first band-limited value
    peak = FLUSH + (TAPS - 1) // 2
    bump = sign * 0.03 * np.cos(2 * np.pi * (n + 2 - peak) / N)
    assert track_error(d1, d2, x + bump, valid).early_pct == pytest.approx(3.0, abs=0.3)


def test_early_error_window():
    # the same bin-1 error peaking inside and outside the early values
    peak = FLUSH + (TAPS - 1) // 2 + 16
    phase = 2 * np.pi * (np.arange(FLUSH + N + 4) + 2 - peak) / N
    d1, d2, x, valid = record()
    assert track_error(d1, d2, x + 0.03 * np.cos(phase), valid).early_pct > 2.7
    assert track_error(d1, d2, x + 0.03 * np.sin(phase), valid).early_pct < 1.4


def test_short_record_fails():
    d1, d2, x, valid = record(cycles=FLUSH + 100)
    with pytest.raises(ValueError, match="short"):
        track_error(d1, d2, x, valid)


def test_no_valid_fails():
    d1, d2, x, valid = record()
    with pytest.raises(ValueError, match="VALID"):
        track_error(d1, d2, x, np.zeros_like(valid))


def test_nan_fails():
    d1, d2, x, valid = record()
    x[FLUSH + 10] = np.nan
    with pytest.raises(ValueError):
        track_error(d1, d2, x, valid)
