# ------------------------------------------------------------------
# sequencer.py   Icarus benches of kos_digital
# ------------------------------------------------------------------
"""Sequencer bench and reset test of kos_digital, compiled by Icarus in the run folder."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/kos_digital.sv")
MODEL = Path("model/kos_model.sv")
SEQUENCER_TB = Path("tb/kos_sequencer_tb.sv")
RESET_TB = Path("tb/kos_reset_tb.sv")
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the path")
    return path


def source(root, relative):
    path = root / relative
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def kit_cells(rtl_text, kit_text):
    """The kit modules that the RTL instantiates, cut from the kit's model file."""
    names = sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+(?:#\s*\(.*?\)\s*)?\w+\s*\(", rtl_text, re.M)))
    if not names:
        raise BenchError("the RTL instantiates no kit cell")
    modules = ["`timescale 1ns / 1ns"]
    for name in names:
        found = re.search(rf"^module {name}\s*\(.*?^endmodule\b", kit_text, re.M | re.S)
        if found is None:
            raise BenchError(f"{name} is not in the kit's Verilog models")
        modules.append(found.group(0))
    return names, "\n".join(modules) + "\n"


def figure(log, name):
    """The one value printed as 'name = N' in a simulation log."""
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise BenchError(f"'{name}' printed {len(values)} times, expected once")
    if not values[0].isdigit():
        raise BenchError(f"'{name}' is '{values[0]}', not a count")
    return int(values[0])


def simulate(command, folder, name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {done.returncode}:\n{log.strip()[-2000:]}")
    return log


def run(root, folder, pdk_root):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)

    # Kit cells
    rtl = source(root, RTL)
    kit_folder = pdk_root / KIT_VERILOG
    kit_model = source(kit_folder, "sg13g2_stdcell.v")
    udp = source(kit_folder, "sg13g2_udp.v")
    names, text = kit_cells(rtl.read_text(), kit_model.read_text())
    cells = folder / "kit_cells.v"
    cells.write_text(text)
    print(f"kit cells: {' '.join(names)}")

    # Sequencer bench around the model
    sequencer = folder / "sequencer.vvp"
    simulate([iverilog, *IVERILOG_FLAGS, "-s", "kos_sequencer_tb", "-o", str(sequencer),
              str(source(root, SEQUENCER_TB)), str(source(root, MODEL)), str(rtl), str(cells), str(udp)],
             folder, "sequencer_compile")
    log = simulate([vvp, "-n", str(sequencer)], folder, "sequencer")
    failures = figure(log, "failures")
    for line in log.splitlines():
        if line.startswith("sequencer:"):
            print(line)

    # Reset test
    reset = folder / "reset.vvp"
    simulate([iverilog, *IVERILOG_FLAGS, "-s", "kos_reset_tb", "-o", str(reset),
              str(source(root, RESET_TB)), str(rtl), str(cells), str(udp)],
             folder, "reset_compile")
    log = simulate([vvp, "-n", str(reset)], folder, "reset")
    unknowns = figure(log, "reset_unknowns")
    for line in log.splitlines():
        if line.startswith("reset:"):
            print(line)

    return failures, unknowns


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m kosmash.sequencer [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        failures, unknowns = run(ROOT, folder.resolve(), pdk_root)
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
