# ------------------------------------------------------------------
# test_sndr.py   in-band SNDR of an output record
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from kosmash import sndr

CASES = Path(__file__).parent / "cases"
SAMPLES = 8192


def sine(amplitude, bin_, phase=0.3, samples=SAMPLES):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * bin_ * n / samples + phase)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_band_bins():
    assert sndr.band_bins(8192) == 256
    assert sndr.band_bins(65536) == 2048


def test_tone_and_third_harmonic():
    # 0.5 against 0.5e-3 in band is exactly 60 dB; the large tone at bin 1500
    # lies out of band and must not count
    record = sine(0.5, 61) + sine(0.5e-3, 183, 1.0) + sine(0.3, 1500, 2.0)
    result = sndr.sndr(record)
    assert result.tone_bin == 61
    assert result.tone_hz == pytest.approx(61 * 35.2e6 / 8192)
    assert result.amplitude == pytest.approx(0.5, rel=1e-4)
    assert result.signal_power == pytest.approx(0.125, rel=1e-4)
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)


def test_full_scale_units():
    record = sine(0.3, 61) + sine(0.3e-3, 101)
    assert sndr.sndr(record, full_scale=0.6).amplitude == pytest.approx(0.5, rel=1e-4)
    assert sndr.sndr(record, full_scale=0.6).sndr_db == pytest.approx(60.0, abs=0.01)


def test_white_noise_in_band_share():
    # sigma^2 spreads over 4096 bins; the band keeps 252 of them (bins 2 to
    # 256 less the tone's three)
    sigma = 1e-3
    record = sine(0.25, 61) + np.random.default_rng(7).normal(0.0, sigma, SAMPLES)
    expected = 10 * math.log10(0.25 ** 2 / 2 / (sigma ** 2 * 252 / 4096))
    assert sndr.sndr(record).sndr_db == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("bin_", [2, 256])
def test_tone_at_band_edge(bin_):
    record = sine(0.5, bin_) + sine(0.5e-2, 100, 1.0)
    result = sndr.sndr(record)
    assert result.tone_bin == bin_
    assert result.amplitude == pytest.approx(0.5, rel=1e-3)
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)
    assert sndr.sndr(record, tone_bin=bin_).sndr_db == pytest.approx(40.0, abs=0.01)


def test_tone_past_band_edge_is_not_the_fundamental():
    record = sine(0.5, 260) + sine(0.05, 100, 1.0) + sine(0.5e-4, 200)
    result = sndr.sndr(record)
    assert result.tone_bin == 100
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)


def test_dc_is_left_out():
    record = sine(0.5, 61) + sine(0.5e-3, 183) + 0.2
    assert sndr.sndr(record).sndr_db == pytest.approx(60.0, abs=0.01)


# ------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------

def test_rejects_missing_record():
    with pytest.raises(ValueError, match="no record"):
        sndr.sndr(None)
    with pytest.raises(ValueError, match="missing"):
        sndr.read_record(CASES / "no_such_record.txt")


def test_rejects_short_record():
    with pytest.raises(ValueError, match="too short"):
        sndr.sndr(sine(0.5, 2, samples=256))
    with pytest.raises(ValueError, match="too short"):
        sndr.sndr([])


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_rejects_non_finite_record(bad):
    record = sine(0.5, 61)
    record[100] = bad
    with pytest.raises(ValueError, match="not finite"):
        sndr.sndr(record)


def test_rejects_garbled_record():
    with pytest.raises(ValueError, match="not a number"):
        sndr.sndr(["0.1"] * 4000 + ["abc"])
    with pytest.raises(ValueError, match="one-dimensional"):
        sndr.sndr(np.zeros((2, 4096)))
    with pytest.raises(ValueError, match=r"sndr_record_garbled.txt:4: '0,375'"):
        sndr.read_record(CASES / "sndr_record_garbled.txt")


def test_rejects_silent_record_and_bad_tone_bin():
    with pytest.raises(ValueError, match="no tone"):
        sndr.sndr(np.zeros(SAMPLES))
    with pytest.raises(ValueError, match="outside the band"):
        sndr.sndr(sine(0.5, 61), tone_bin=300)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(repr(float(v)) for v in sine(0.5, 61) + sine(0.5e-3, 183)) + "\n")
    assert sndr.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["sndr_db"]) == pytest.approx(60.0, abs=0.01)
    assert float(lines["amplitude_fs"]) == pytest.approx(0.5, rel=1e-4)
    assert sndr.main([str(CASES / "sndr_record_garbled.txt")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_spectrum_reads_a_tone_in_dbfs():
    from kosmash.sndr import spectrum_dbfs
    samples = 4096
    n = np.arange(samples)
    half_scale = 0.5 * np.sin(2 * np.pi * 37 * n / samples)
    frequency, level = spectrum_dbfs(half_scale)
    assert frequency[37] == pytest.approx(37 * 35.2e6 / samples)
    # the Hann window spreads the tone over three bins: -6.02 dBFS in all
    total = 10 * np.log10(np.sum(10 ** (level[36:39] / 10)))
    assert total == pytest.approx(-6.02, abs=0.01)
    assert np.max(np.delete(level, [36, 37, 38])) < -100
