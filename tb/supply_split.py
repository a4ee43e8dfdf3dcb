# ------------------------------------------------------------------
# supply_split.py   supply current of kos_modulator by block
# ------------------------------------------------------------------
"""Reruns a signoff run of a kos_modulator bench with one supply probe for each block.

Usage: python3 tb/supply_split.py RUN_FOLDER FROM_NS TO_NS [STOP_NS]

RUN_FOLDER is a run folder that `signoff sim` left (run.sp, cells.spice).
The deck is copied to RUN_FOLDER/split, every instance of kos_modulator
gets its VDD through a 0 V source of its own, and the transient runs to
STOP_NS (default TO_NS). The average current of each block over FROM_NS to
TO_NS is printed in uA, with the bench's whole supply current.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


def split_deck(deck, window, stop_ns):
    start = deck.find(".subckt kos_modulator")
    end = deck.find(".ends", start)
    if start < 0 or end < 0:
        raise ValueError("the deck holds no kos_modulator")
    joined = []
    for line in deck[start:end].splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    lines, blocks = [], []
    for line in joined:
        words = line.split()
        if line[:1].upper() == "X" and "VDD" in words[1:]:
            name = words[0].lower()
            blocks.append(name)
            lines.append(" ".join(f"VDD_{name}" if word == "VDD" else word for word in words))
            lines.append(f"Vsplit_{name} VDD VDD_{name} 0")
        else:
            lines.append(line)
    if not blocks:
        raise ValueError("no instance of kos_modulator is on VDD")

    control = deck.find(".control")
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)", deck[control:], re.M)
    if control < 0 or not tran:
        raise ValueError("the deck has no control block with a tran line")
    first, last = window
    probes = [f"i(v.xdut.vsplit_{name})" for name in blocks]
    commands = [".control", "set xtrtol=7", "save i(vsup) " + " ".join(probes),
                f"tran {tran.group(1)} {stop_ns}n"]
    commands += [f"meas tran split_{name} avg {probe} from={first}n to={last}n"
                 for name, probe in zip(blocks, probes)]
    commands += [f"meas tran split_bench avg i(vsup) from={first}n to={last}n", ".endc"]
    body = deck[:start] + "\n".join(lines) + "\n" + deck[end:control]
    return body + "\n".join(commands) + "\n.end\n", blocks


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder = Path(argv[0]).resolve()
    first, last = float(argv[1]), float(argv[2])
    stop = float(argv[3]) if len(argv) == 4 else last
    if not (0 <= first < last <= stop):
        print("supply_split: the window must lie inside the run", file=sys.stderr)
        return 2
    try:
        deck, blocks = split_deck((folder / "run.sp").read_text(), (first, last), stop)
    except (OSError, ValueError) as error:
        print(f"supply_split: {error}", file=sys.stderr)
        return 1

    work = folder / "split"
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(folder, work, ignore=shutil.ignore_patterns("split", "*.raw", "*.dat"))
    (work / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment,
                          capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)

    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"\s*split_(\w+)\s*=\s*(\S+)", line)
        if match:
            sign = -1 if match.group(1) == "bench" else 1
            values[match.group(1)] = sign * 1e6 * float(match.group(2))
    missing = [name for name in blocks + ["bench"] if name not in values]
    if done.returncode != 0 or missing:
        print(f"supply_split: ngspice failed or gave no figure for {', '.join(missing) or 'some block'}; see {work}/run.log",
              file=sys.stderr)
        return 1
    for name in sorted(blocks, key=lambda block: -values[block]):
        print(f"{name[1:]:<10} {values[name]:12.4f} uA")
    print(f"{'sum':<10} {sum(values[name] for name in blocks):12.4f} uA")
    print(f"{'supply':<10} {values['bench']:12.4f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
