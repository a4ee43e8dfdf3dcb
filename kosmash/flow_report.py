# ------------------------------------------------------------------
# flow_report.py   routed kos_digital: violations and slack
# ------------------------------------------------------------------
"""Routing violations and worst slack of the routed kos_digital, from the results of flow/run.sh."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow" / "kos_digital.sdc"
RESULTS = Path("results/ihp-sg13g2/kos_digital/base")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# A slack beyond this means that no path was timed.
SLACK_LIMIT_NS = 1e3

CHECK_TCL = """\
read_db {odb}
drt::check_drc -output_file {drc}
set category [[ord::get_db_block] findMarkerCategory DRC]
set markers [expr {{$category eq "NULL" ? 0 : [$category getMarkerCount]}}]
check_antennas -report_file {antenna}
puts "kos_check drc $markers"
puts "kos_check antenna [ant::antenna_violation_count]"
"""

# The flow's extraction rules hold one RC corner, so both runs read the
# same SPEF.
STA_TCL = """\
read_liberty {liberty}
read_verilog {netlist}
link_design kos_digital
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_parasitic_annotation
puts "kos_slack setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "kos_slack hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -digits 3
"""


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the path")
    return path


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def run(command, script, folder, name):
    """Runs the tool once on a script file and returns its log."""
    script_path = folder / f"{name}.tcl"
    script_path.write_text(script)
    done = subprocess.run(command + [str(script_path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise FlowError(f"{name} stopped with exit code {done.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FlowError(f"{name}: {line}")
    return log


def tagged(log, tag, name):
    """The value after 'tag name' in a tool log, exactly once."""
    values = re.findall(rf"^{tag} {name} (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise FlowError(f"'{tag} {name}' found {len(values)} times in the log")
    return values[0]


def count(log, name):
    value = tagged(log, "kos_check", name)
    if not value.isdigit():
        raise FlowError(f"{name} count '{value}' is not a number")
    return int(value)


def slack(log, corner, kind):
    text = tagged(log, "kos_slack", kind)
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{corner} {kind} slack '{text}' is not a number") from None
    if abs(value) > SLACK_LIMIT_NS:
        raise FlowError(f"{corner} {kind} slack {value} ns: no path was timed")
    return value


def warnings(log, corner):
    """check_setup and the readers print nothing when the design is fully constrained and annotated."""
    for line in log.splitlines():
        if line.startswith("Warning"):
            raise FlowError(f"{corner}: {line}")
    found = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers", log, re.M)
    if len(found) != 2 or any(number != "0" for number, _ in found):
        raise FlowError(f"{corner}: drivers without parasitics: {found}")


def report(work, folder):
    results = work / RESULTS
    odb = need(results / "6_final.odb")
    netlist = need(results / "6_final.v")
    spef = need(results / "6_final.spef")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set, so the flow's Liberty files can't be found")
    library = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"

    folder.mkdir(parents=True, exist_ok=True)
    openroad = [tool("openroad"), "-no_splash", "-no_init", "-threads", "1", "-exit"]
    sta = [tool("sta"), "-no_splash", "-no_init", "-exit"]

    # Routing DRC and antennas
    log = run(openroad, CHECK_TCL.format(odb=odb, drc=folder / "drc.rpt", antenna=folder / "antenna.rpt"),
              folder, "checks")
    drc = count(log, "drc")
    antenna = count(log, "antenna")
    print(f"routing DRC {drc}, antenna {antenna}")

    # One corner a run
    figures = {"violations": drc + antenna}
    for corner, name in LIBERTY.items():
        log = run(sta, STA_TCL.format(liberty=need(library / name), netlist=netlist, sdc=need(SDC), spef=spef),
                  folder, f"sta_{corner}")
        warnings(log, corner)
        setup = slack(log, corner, "setup")
        hold = slack(log, corner, "hold")
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m kosmash.flow_report [FLOW_WORK]", file=sys.stderr)
        return 2
    work = Path(argv[0]) if argv else ROOT / "build" / "flow"
    folder = Path(os.environ.get("SIGNOFF_DIR", work / "report"))
    try:
        figures = report(work.resolve(), folder.resolve())
    except (FlowError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
