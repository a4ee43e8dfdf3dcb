# ------------------------------------------------------------------
# test_stress.py   netlist walk, raw reader and stress figure
# ------------------------------------------------------------------
import numpy as np
import pytest

from kosmash import stress
from kosmash.stress import Device, StressError

SWITCH = """.subckt kos_bootswitch VDD VSS IN OUT CK CKB
XCB BT BB cap_cmim w=8u l=8u
XMA BB CKB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMF GATE CKB BT BT sg13_lv_pmos w=1u l=0.3u   $ comment
XMS OUT GATE IN
+ VSS sg13_lv_nmos w=2u l=0.13u
.ends kos_bootswitch
"""

SCHEMATIC_CELL = """.subckt stage VDD VSS A B CK CKB
XBS VDD VSS A B CK CKB kos_bootswitch
XM1 B A VSS VSS sg13_lv_nmos w=1u l=1u
.ends stage
"""

# The same switch as a drawn and extracted cell names its inner nets xbsp_*
DRAWN_CELL = """.subckt drawn VDD VSS A B CK CKB
X7 xbsp_bb CKB VSS VSS sg13_lv_nmos w=1u l=0.13u
X9 GATEX CKB xbsp_bt xbsp_bt sg13_lv_pmos w=1u l=0.3u
X3 B xbsp_gate A VSS sg13_lv_nmos w=2u l=0.13u
X4 B A VSS VSS sg13_lv_nmos w=1u l=1u
X5 xbsp_bt xbsp_bb cap_cmim w=8u l=8u
Cw1 A xbsp_bb 1f
.ends drawn
"""

TOP = """title line
XU VDD 0 IN1 OUT1 CK CKB stage
XD VDD 0 IN2 OUT2 CK CKB drawn
"""


def netlist(tmp_path, drawn=DRAWN_CELL):
    (tmp_path / "cells.spice").write_text(SWITCH + SCHEMATIC_CELL + drawn)
    deck = tmp_path / "deck.sp"
    deck.write_text(TOP + ".include cells.spice\n.lib models.lib tt\n.end\n")
    schematics = tmp_path / "ip"
    schematics.mkdir(exist_ok=True)
    (schematics / "drawn.spice").write_text(".subckt drawn VDD VSS A B CK CKB\n"
                                            "XBSP VDD VSS A B CK CKB kos_bootswitch\n.ends\n")
    return stress.parse(stress.logical_lines(deck)[1:]), schematics


def test_flatten_finds_schematic_and_drawn_switches(tmp_path):
    (subcircuits, top), schematics = netlist(tmp_path)
    devices = stress.flatten(subcircuits, top, schematics)
    by_name = {device.name: device for device in devices}
    assert sorted(by_name) == ["xd.x3", "xd.x7", "xd.x9", "xu.xbs.xma", "xu.xbs.xmf", "xu.xbs.xms"]
    assert by_name["xu.xbs.xms"].nodes == {"d": "out1", "g": "xu.xbs.gate", "s": "in1", "b": "0"}
    assert by_name["xu.xbs.xmf"].kind == "p" and by_name["xu.xbs.xmf"].owner == "xu.xbs"
    assert by_name["xd.x9"].nodes == {"d": "xd.gatex", "g": "ckb", "s": "xd.xbsp_bt", "b": "xd.xbsp_bt"}
    assert by_name["xd.x3"].owner == "xd.xbsp"


def test_flatten_refuses_a_drawn_switch_short_of_a_device(tmp_path):
    (subcircuits, top), schematics = netlist(tmp_path, DRAWN_CELL.replace("X7 xbsp_bb", "X7 other"))
    with pytest.raises(StressError, match="xd.xbsp 2"):
        stress.flatten(subcircuits, top, schematics)


def test_flatten_refuses_unknown_cells_and_bad_port_counts(tmp_path):
    (subcircuits, top), schematics = netlist(tmp_path)
    with pytest.raises(StressError, match="nokit_cell"):
        stress.flatten(subcircuits, top + [("xz", ["a"], "nokit_cell")], schematics)
    with pytest.raises(StressError, match="ports"):
        stress.flatten(subcircuits, top + [("xz", ["a"], "stage")], schematics)


def test_parse_refuses_broken_subcircuits(tmp_path):
    with pytest.raises(StressError, match="no .ends"):
        stress.parse([".subckt a x", "XM1 x x x x sg13_lv_nmos"])
    with pytest.raises(StressError, match="without"):
        stress.parse([".ends"])
    with pytest.raises(StressError, match="missing"):
        stress.logical_lines(tmp_path / "none.spice")


def write_raw(path, names, rows, points=None, extra=b""):
    points = len(rows) if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data + extra)


def test_read_raw_known_answer(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(xd.gate)", "out1"], [[0.0, 1.0, 2.0], [1e-9, 1.5, -0.5]])
    vectors = stress.read_raw(raw)
    assert set(vectors) == {"time", "xd.gate", "out1"}
    assert vectors["xd.gate"].tolist() == [1.0, 1.5] and vectors["out1"].tolist() == [2.0, -0.5]


def test_read_raw_refuses_garbled_files(tmp_path):
    raw = tmp_path / "a.raw"
    with pytest.raises(StressError, match="missing"):
        stress.read_raw(raw)
    write_raw(raw, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 1.5]], extra=b"\0")
    with pytest.raises(StressError, match="bytes"):
        stress.read_raw(raw)
    write_raw(raw, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 1.5]], points=3)
    with pytest.raises(StressError, match="bytes"):
        stress.read_raw(raw)
    write_raw(raw, ["time", "v(a)"], [[0.0, 1.0], [0.0, 1.5]])
    with pytest.raises(StressError, match="time"):
        stress.read_raw(raw)
    write_raw(raw, ["time", "v(a)"], [[0.0, float("nan")], [1e-9, 1.5]])
    with pytest.raises(StressError, match="finite"):
        stress.read_raw(raw)
    raw.write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(StressError, match="binary"):
        stress.read_raw(raw)


def vectors(**waves):
    return {"time": np.array([0.0, 1e-9, 2e-9]), **{name: np.array(wave, dtype=float) for name, wave in waves.items()}}


def test_gate_to_bulk_left_out_only_while_an_nmos_conducts():
    # boosted gate 2.0 V above the substrate with source and drain at 0.8 V
    waves = vectors(g=[0.0, 2.0, 0.0], d=[0.8, 0.8, 0.8], s=[0.8, 0.8, 0.8])
    nmos = Device("xm", "n", {"d": "d", "g": "g", "s": "s", "b": "0"}, "x")
    value, pair, time = stress.device_stress(nmos, waves)
    assert value == pytest.approx(1.2) and pair == ("g", "s") and time == 1e-9
    pmos = Device("xm", "p", {"d": "d", "g": "g", "s": "s", "b": "0"}, "x")
    value, pair, _ = stress.device_stress(pmos, waves)
    assert value == pytest.approx(2.0) and pair == ("g", "b")
    # an NMOS just below the conducting level keeps its gate-to-bulk voltage
    waves = vectors(g=[0.0, 1.75, 0.0], d=[1.2, 1.2, 1.2], s=[1.2, 1.2, 1.2])
    value, pair, _ = stress.device_stress(nmos, waves)
    assert value == pytest.approx(1.75) and pair == ("g", "b")


def test_drain_and_source_in_either_order():
    waves = vectors(a=[0.0, 2.1, 1.0], c=[0.0, 0.2, 0.1], g=[1.2, 1.2, 1.2])
    forward = Device("xm", "n", {"d": "a", "g": "g", "s": "c", "b": "0"}, "x")
    backward = Device("xm", "n", {"d": "c", "g": "g", "s": "a", "b": "0"}, "x")
    assert stress.device_stress(forward, waves)[0] == pytest.approx(2.1)
    assert stress.device_stress(backward, waves)[0] == pytest.approx(2.1)


def test_unsaved_node_fails():
    device = Device("xm", "n", {"d": "a", "g": "g", "s": "c", "b": "0"}, "x")
    with pytest.raises(StressError, match="not saved"):
        stress.device_stress(device, vectors(a=[0, 0, 0], g=[0, 0, 0]))


def test_report_counts_devices_over_the_limit():
    waves = vectors(a=[0.0, 1.7, 0.0], c=[0.0, 0.0, 0.0], g=[0.0, 0.0, 0.0])
    devices = [Device("x1", "n", {"d": "a", "g": "g", "s": "c", "b": "0"}, "xa"),
               Device("x2", "n", {"d": "c", "g": "g", "s": "c", "b": "0"}, "xb")]
    text = stress.report(devices, waves)
    assert text.splitlines()[:2] == ["device_v = 1.7000", "devices_over = 1"]
    assert "x1" in text and "1.700 V gate to drain" in text


def test_save_lines_skip_ground():
    devices = [Device("x1", "n", {"d": "b", "g": "a", "s": "0", "b": "0"}, "xa")]
    assert stress.save_lines(devices) == ".save v(a)\n.save v(b)\n"
