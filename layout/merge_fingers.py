# ------------------------------------------------------------------
# merge_fingers.py   parallel MOS fingers of an extraction as one device
# ------------------------------------------------------------------
"""Merges the MOS fingers of an extracted netlist that share gate, bulk and both diffusions.

Usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice

Magic writes every finger as a device of its own, which costs one model
evaluation each. Fingers of one length on the same four nets become one
device with the widths, junction areas and perimeters summed and ng set to
their number, so the model still sees the width of one finger. Every other
line, the parasitic capacitors included, is copied as it stands.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    text = text.strip().lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    groups, order, out = {}, [], []
    for number_, line in enumerate(lines, start=1):
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = {}
        for word in rest.split():
            key, _, value = word.partition("=")
            if not value:
                raise ValueError(f"line {number_}: parameter without value: {word}")
            params[key.lower()] = value
        missing = {"w", "l", "as", "ad", "ps", "pd"} - params.keys()
        if missing or params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise ValueError(f"line {number_}: {name} is not a single extracted finger")
        key = (model.lower(), gate, bulk, frozenset((drain, source)), number(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "l": params["l"], "extra": {k: v for k, v in params.items()
                           if k not in ("w", "l", "as", "ad", "ps", "pd")},
                           "w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "ng": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        if group["extra"] != {k: v for k, v in params.items() if k not in ("w", "l", "as", "ad", "ps", "pd")}:
            raise ValueError(f"line {number_}: {name} differs from its parallel fingers")
        flipped = drain != group["drain"]
        group["w"] += number(params["w"])
        group["as"] += number(params["ad" if flipped else "as"])
        group["ad"] += number(params["as" if flipped else "ad"])
        group["ps"] += number(params["pd" if flipped else "ps"])
        group["pd"] += number(params["ps" if flipped else "pd"])
        group["ng"] += 1

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        text.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                    f"{group['model']} w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['ng']} "
                    f"as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                    f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u {extra}".rstrip())
    return text, len(order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = source.read_text().splitlines()
        if not any(MOS.match(line) for line in lines):
            raise ValueError("no MOS device in the netlist")
        text, devices = merge(lines)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(text) + "\n")
    print(f"merge_fingers: {sum(1 for line in lines if MOS.match(line))} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
