# ------------------------------------------------------------------
# stress.py   terminal voltages of every bootstrapped switch device
# ------------------------------------------------------------------
"""Stress bench: the largest voltage across any two terminals of a
kos_bootswitch device while the modulator converts a full-scale tone.

signoff runs this once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. The figure device_v is the largest of |VGS|, |VGD|, |VDS|,
|VSB|, |VDB| and |VGB| over the run and over every device of every
kos_bootswitch instance. The gate-to-bulk voltage of an NMOS is left out
while its channel conducts, taken as its gate at least CONDUCTING_V above
its source or drain.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kosmash.top_bench import BenchError, simulate, write_kit_cells, write_run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "stress.sp"
SCHEMATICS = ROOT / "ip"
CELL = "kos_bootswitch"
RAW = "stress.raw"
SAVES = "stress_saves.spice"

# Above the kit's NMOS threshold at every corner (0.51 V at ss, -40 C;
# 0.56 V with the source at 0.54 V)
CONDUCTING_V = 0.6
LIMIT_V = 1.6

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
# Kit devices that are leaves of the netlist but no MOS
KIT_LEAVES = {"cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh", "ntap1", "ptap1"}
PAIRS = [("g", "s"), ("g", "d"), ("d", "s"), ("s", "b"), ("d", "b"), ("g", "b")]
PAIR_NAMES = {("g", "s"): "gate to source", ("g", "d"): "gate to drain", ("d", "s"): "drain to source",
              ("s", "b"): "source junction", ("d", "b"): "drain junction", ("g", "b"): "gate to bulk"}


class StressError(RuntimeError):
    pass


@dataclass
class Device:
    name: str           # flat name, as ngspice gives it
    kind: str           # "n" or "p"
    nodes: dict         # terminal letter to flat node name
    owner: str          # flat name of its kos_bootswitch instance


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def logical_lines(path, seen=None):
    """Lines of a SPICE file with .include files read in place, continuations
    joined and comments dropped. .lib lines are the kit's models and are skipped."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise StressError(f"{path}: netlist file is missing")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + text.lstrip()[1:]
            continue
        lines.append(text.strip())
    expanded = []
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".include":
            target = Path(line.split(None, 1)[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            expanded.extend(logical_lines(target, seen))
        else:
            expanded.append(line)
    return expanded


def parse(lines):
    """(subcircuits, top-level instances): subcircuits maps a lower-case name
    to (ports, instances), an instance is (name, nodes, subcircuit)."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {fields[1]} opens inside {current[0]}")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), ports, [])
        elif word == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif word[0] == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) < 2:
                raise StressError(f"instance line not understood: {line!r}")
            instance = (fields[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower())
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def bootswitch_instances(schematic):
    """Instance names of kos_bootswitch in a cell's own schematic file."""
    subcircuits, top = parse(logical_lines(schematic))
    bodies = [top] + [body for _, body in subcircuits.values()]
    return [name for body in bodies for name, _, cell in body if cell == CELL]


def flatten(subcircuits, top, schematics=SCHEMATICS):
    """Every MOS of every kos_bootswitch instance, with flat node names.

    A cell drawn and extracted is flat, so its bootstrap devices are found
    through the inner nets that extraction names after the schematic's
    instance (xbsp/gate becomes xbsp_gate): a MOS with a terminal on such
    a net belongs to that instance."""
    if CELL not in subcircuits:
        raise StressError(f"the netlist defines no {CELL}")
    per_switch = sum(1 for _, _, cell in subcircuits[CELL][1] if cell in MOS)
    devices = []

    def node_name(prefix, local, mapping):
        if local in mapping:
            return mapping[local]
        if local in ("0", "gnd"):
            return "0"
        return prefix + local

    def walk(instances, prefix, mapping, owner, flat_owners):
        for name, nodes, cell in instances:
            flat = node_name(prefix, name, {})
            if cell in MOS:
                if len(nodes) != 4:
                    raise StressError(f"{flat}: a MOS needs four nodes")
                terminals = {t: node_name(prefix, n, mapping) for t, n in zip("dgsb", nodes)}
                holder = owner
                if holder is None:
                    for instance in flat_owners:
                        if any(n.startswith(instance + "_") for n in nodes):
                            holder = prefix + instance
                            break
                if holder is not None:
                    devices.append(Device(flat, MOS[cell], terminals, holder))
                continue
            if cell in KIT_LEAVES or (cell.startswith("sg13g2_") and cell not in subcircuits):
                continue
            if cell not in subcircuits:
                raise StressError(f"{flat}: subcircuit {cell} is not defined")
            ports, body = subcircuits[cell]
            if len(ports) != len(nodes):
                raise StressError(f"{flat}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
            inner = {port: node_name(prefix, node, mapping) for port, node in zip(ports, nodes)}
            inner_owner = owner if owner is not None else (flat if cell == CELL else None)
            drawn = []
            if inner_owner is None and not any(c == CELL for _, _, c in body):
                schematic = Path(schematics) / f"{cell}.spice"
                if schematic.is_file():
                    drawn = bootswitch_instances(schematic)
            walk(body, flat + ".", inner, inner_owner, drawn)

    walk(top, "", {}, None, [])
    if not devices:
        raise StressError(f"no device of {CELL} found in the netlist")
    counts = {}
    for device in devices:
        counts[device.owner] = counts.get(device.owner, 0) + 1
    wrong = {owner: count for owner, count in counts.items() if count != per_switch}
    if wrong:
        shown = ", ".join(f"{owner} {count}" for owner, count in sorted(wrong.items()))
        raise StressError(f"{CELL} has {per_switch} MOS, but found: {shown}")
    return devices


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, by lower-case
    name without v()."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: raw file is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise StressError(f"{path}: variable line not understood: {line!r}")
            names.append(parts[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise StressError(f"{path}: a complex plot is not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header without variable or point count") from None
    if count != len(names):
        raise StressError(f"{path}: {len(names)} variables listed against {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    if "time" not in vectors or np.any(np.diff(vectors["time"]) <= 0):
        raise StressError(f"{path}: time is missing or does not increase")
    return vectors


# ------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------

def device_stress(device, vectors):
    """(largest voltage, terminal pair, time) of one device over the record."""
    def wave(terminal):
        node = device.nodes[terminal]
        if node == "0":
            return np.zeros_like(vectors["time"])
        if node not in vectors:
            raise StressError(f"{device.name}: node {node} was not saved")
        return vectors[node]

    v = {terminal: wave(terminal) for terminal in "dgsb"}
    worst = (-1.0, None, 0.0)
    for pair in PAIRS:
        across = np.abs(v[pair[0]] - v[pair[1]])
        if pair == ("g", "b") and device.kind == "n":
            conducting = np.maximum(v["g"] - v["s"], v["g"] - v["d"]) >= CONDUCTING_V
            across = np.where(conducting, 0.0, across)
        index = int(np.argmax(across))
        if across[index] > worst[0]:
            worst = (float(across[index]), pair, float(vectors["time"][index]))
    return worst


def save_lines(devices):
    nodes = sorted({node for device in devices for node in device.nodes.values() if node != "0"})
    return "".join(f".save v({node})\n" for node in nodes)


def report(devices, vectors, limit=LIMIT_V):
    """Figure lines and a table of the worst devices."""
    results = sorted(((device_stress(device, vectors), device) for device in devices),
                     key=lambda item: -item[0][0])
    worst = results[0][0][0]
    over = sum(1 for (value, _, _), _ in results if value > limit)
    lines = [f"device_v = {worst:.4f}", f"devices_over = {over}", "",
             f"Worst devices of {len(devices)} in {len({d.owner for d in devices})} instances of {CELL}:"]
    for (value, pair, time), device in results[:12]:
        lines.append(f"  {device.name:<28} ({device.owner}) {value:.3f} V {PAIR_NAMES[pair]} "
                     f"at {time * 1e9:.2f} ns")
    return "\n".join(lines)


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def compose(header, netlist, folder):
    """Run deck of tb/stress.sp, which includes the saves before its .end."""
    text = DECK.read_text().splitlines()
    write_kit_cells(netlist, DECK, folder)
    body = "\n".join(text[1:]).replace("$ROOT", str(ROOT))
    body, ends = re.subn(r"^\.end\s*$", f".include {SAVES}\n.end", body, count=1, flags=re.MULTILINE)
    if not ends:
        raise StressError(f"{DECK}: no .end line")
    return write_run_deck(folder / "stress.sp", text[0], header, netlist, body)


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not header or not netlist:
            raise StressError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        folder.mkdir(parents=True, exist_ok=True)
        deck = compose(header, netlist, folder)
        (folder / SAVES).write_text("")
        subcircuits, top = parse(logical_lines(deck)[1:])
        devices = flatten(subcircuits, top)
        (folder / SAVES).write_text(save_lines(devices))
        simulate(deck, folder)
        print(report(devices, read_raw(folder / RAW)))
    except (StressError, BenchError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
