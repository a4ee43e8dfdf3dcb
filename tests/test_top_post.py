# ------------------------------------------------------------------
# test_top_post.py   waveform reader and top bench post-processing
# ------------------------------------------------------------------
import numpy as np
import pytest

from kosmash import top_post
from kosmash.waveform import WaveformError, read_wrdata
from ideal import modulate, tone

VDD = 1.2
PERIOD = 1 / 35.2e6
STEPS = 16
FLUSH = 100


def write_top(folder, d1_inverted=False, drop=None, garble=False, ladder_off_until=0, kick=0.0, span_scale=1.0):
    """A top.dat as the bench writes it, from the ideal cascade."""
    edges = FLUSH + 256 + 4
    x = tone(edges)
    d1, d2 = modulate(x)
    d1 = 1 - d1 if d1_inverted else d1
    vr = VDD / 2
    time = np.arange((edges + 1) * STEPS) * PERIOD / STEPS
    edge = np.minimum(np.floor(time / PERIOD - 0.5).astype(int), edges - 1)
    clk = np.where((time / PERIOD) % 1 >= 0.5, VDD, 0.0)
    held = np.maximum(edge, 0)
    after_edge = ((time / PERIOD) % 1 >= 0.5) & ((time / PERIOD) % 1 < 0.5 + 1.5 / STEPS)
    half_span = VDD / 4 * span_scale * np.where(after_edge, 1 - kick, 1.0)
    diff = np.interp(time, (np.arange(edges) + 0.5) * PERIOD, x * vr)
    columns = {
        "time": time,
        "clk": clk,
        "inp": VDD / 2 + diff / 2,
        "inn": VDD / 2 - diff / 2,
        "vrefp": np.where(held < ladder_off_until, VDD / 2 - 0.3e-3, VDD / 2 + half_span),
        "vrefn": np.where(held < ladder_off_until, VDD / 2 + 0.3e-3, VDD / 2 - half_span),
        "valid": np.where(held >= FLUSH, VDD, 0.0),
        "d1": VDD * d1[held],
        "d2_0": VDD * (d2[held] & 1),
        "d2_1": VDD * ((d2[held] >> 1) & 1),
        "d2_2": VDD * ((d2[held] >> 2) & 1),
    }
    if drop:
        del columns[drop]
    names = list(columns)
    lines = [" ".join(f"{name:>14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in zip(*columns.values())]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "top.dat").write_text("\n".join(lines) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_ideal_record(tmp_path, capsys):
    write_top(tmp_path)
    assert top_post.main([str(tmp_path)]) == 0
    result = figures(capsys)
    assert 0 < result["track_err_pct"] < 0.2
    assert 0 < result["early_err_pct"] < 0.5


def test_ladder_off_before_valid(tmp_path, capsys):
    # power-down edges, where the unpowered ladder gives a span of -0.6 mV
    write_top(tmp_path)
    assert top_post.main([str(tmp_path)]) == 0
    reference = figures(capsys)
    write_top(tmp_path, ladder_off_until=FLUSH - 10)
    assert top_post.main([str(tmp_path)]) == 0
    assert figures(capsys) == reference


def test_ladder_off_after_valid(tmp_path):
    write_top(tmp_path, ladder_off_until=FLUSH + 5)
    assert top_post.main([str(tmp_path)]) == 1


def test_kick_at_edges(tmp_path, capsys):
    # the span dips by 5% just after every CLK edge and has settled before the next
    write_top(tmp_path)
    assert top_post.main([str(tmp_path)]) == 0
    reference = figures(capsys)
    write_top(tmp_path, kick=0.05)
    assert top_post.main([str(tmp_path)]) == 0
    assert figures(capsys) == reference


def test_low_span(tmp_path, capsys):
    # a span 5% low throughout is a real gain error
    write_top(tmp_path, span_scale=0.95)
    assert top_post.main([str(tmp_path)]) == 0
    assert figures(capsys)["track_err_pct"] > 1.0


def test_inverted_single_bit_code(tmp_path, capsys):
    write_top(tmp_path, d1_inverted=True)
    assert top_post.main([str(tmp_path)]) == 0
    assert figures(capsys)["track_err_pct"] > 2.0


def test_missing_file(tmp_path):
    assert top_post.main([str(tmp_path)]) == 1


def test_missing_vector(tmp_path):
    write_top(tmp_path, drop="valid")
    with pytest.raises(WaveformError, match="valid"):
        read_wrdata(tmp_path / "top.dat", top_post.VECTORS)
    assert top_post.main([str(tmp_path)]) == 1


def test_garbled_line(tmp_path):
    write_top(tmp_path, garble=True)
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "top.dat", top_post.VECTORS)
    assert top_post.main([str(tmp_path)]) == 1


def test_truncated_file(tmp_path):
    write_top(tmp_path)
    text = (tmp_path / "top.dat").read_text().splitlines()
    (tmp_path / "top.dat").write_text("\n".join(text[: len(text) // 2]) + "\n")
    assert top_post.main([str(tmp_path)]) == 1
