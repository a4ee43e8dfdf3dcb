# ------------------------------------------------------------------
# crossings.py   block benches at supply and temperature crossings
# ------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from kosmash.runs import (RunError, corner, fault_of, files, limit_text, log_figures, misses, netlist_note,
                          point_folders, read_config, read_output, read_record, read_values, run, summary_line, usable)

MAIN_CONFIG = "signoff/kosmash.toml"
OWN_CONFIG = "tb/crossings.toml"
GENERATOR = "kosmash/crossings.py"


@dataclass(frozen=True)
class Crossing:
    name: str
    config: str
    corner: str
    at: tuple
    case: str


CROSSINGS = (
    Crossing("slow_cold", MAIN_CONFIG, "slow", (), "slow and cold"),
    Crossing("fast_low_supply", MAIN_CONFIG, "fast", (("vdd", 1.08),), "fast and hot at the low supply"),
    Crossing("slow_hot", MAIN_CONFIG, "slow", (("temp", 85),), "slow and hot at the low supply"),
    Crossing("fast_cold", MAIN_CONFIG, "fast", (("temp", -40),), "fast and cold at the high supply"),
    Crossing("slow_bcs", OWN_CONFIG, "slow_bcs", (), "passives against transistors"),
    Crossing("fast_wcs", OWN_CONFIG, "fast_wcs", (), "passives against transistors"),
)

# Figures kept from each bench
BENCHES = {
    "settle": ("settle_ns", "output_step_v"),
    "transfer": ("g1", "a", "b", "c", "cancel_err_pct"),
    "ladder": ("settle_ns", "span_mv", "peak_vrefp_mv", "peak_vrefn_mv", "ladder_power_mw"),
    "stability": ("pm_deg", "cm_pm_deg"),
    "ota": ("dc_gain_db", "res_high_mv", "res_low_mv"),
    "noise": ("noise_dbfs", "vn_in_uv"),
    "clockgen": ("p1_ns", "p2_ns", "gap12_ns", "gap21_ns", "duty_min_pct", "duty_max_pct", "edge_ps"),
    "flash": ("threshold_err_lsb", "span_mv", "decision_ns"),
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run_name(crossing, bench):
    return f"{crossing.name}.{bench}"


def command(crossing, bench, folder):
    words = ["signoff", "sim", crossing.config, bench, "--corner", crossing.corner]
    for name, value in crossing.at:
        words += ["--at", f"{name}={value:g}"]
    # The flash row draws 40 mismatch samples, and one nominal run is
    # enough here, so its samples are switched off.
    if bench == "flash":
        words += ["--samples", "0"]
    return words + ["-j", "1", "--out", str(Path(folder) / run_name(crossing, bench))]


def run_all(folder, jobs=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tasks = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]

    def one(task):
        words = command(*task, folder)
        print(" ".join(words), flush=True)
        return task, run(words, folder / run_name(*task))

    broken = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for (crossing, bench), returncode in pool.map(one, tasks):
            if not usable(returncode):
                broken.append(f"{run_name(crossing, bench)} exited {returncode}")
    if broken:
        raise RunError("signoff could not run: " + ", ".join(broken))


# ------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------

@dataclass
class Result:
    crossing: Crossing
    bench: str
    command: list
    started: object
    cpu_seconds: float
    netlist: str
    fault: str = ""
    figures: dict = None


def read_run(folder, crossing, bench, rows):
    name = run_name(crossing, bench)
    record_file, log_file = files(Path(folder) / name)
    record = read_record(record_file)
    if not usable(record["returncode"]):
        raise RunError(f"{name}: signoff exited {record['returncode']}; see {log_file}")
    output = read_output(log_file)
    try:
        summary = summary_line(output, bench)
        netlist = netlist_note(output)
    except RunError as error:
        raise RunError(f"{log_file}: {error}") from None
    result = Result(crossing, bench, record["command"], record["started"], record["cpu_seconds"], netlist)
    if fault := fault_of(summary):
        result.fault = fault
        return result

    out = Path(folder) / name
    points = point_folders(out, bench)
    if len(points) != 1:
        raise RunError(f"{out}: {len(points)} runs of bench {bench}, expected one")
    result.figures = log_figures(points[0], BENCHES[bench])

    # signoff's own reading of the row figures must agree with the log
    by_figure = {row["name"]: row["figure"].split(".", 1)[1] for row in rows}
    for row_name, where, value, _, _ in read_values(out):
        figure = by_figure.get(row_name)
        if figure is None:
            raise RunError(f"{out}: values.csv holds row {row_name}, which the configuration lacks")
        if figure not in result.figures:
            raise RunError(f"{out}: row {row_name} reads {figure}, which is not kept from bench {bench}")
        printed = result.figures[figure]
        if math.isnan(printed) or not math.isclose(value, printed, rel_tol=1e-4, abs_tol=1e-9):
            raise RunError(f"{out}: row {row_name} is {value:g} in values.csv but {printed:g} in the log")
    return result


def bench_rows(config):
    rows = [row for row in config["spec"] if row.get("figure", "").split(".")[0] in BENCHES]
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if figure not in BENCHES[bench]:
            raise RunError(f"row {row['name']} reads {row['figure']}, which is not kept from bench {bench}")
    return rows


def read_all(folder, root=None):
    config = read_config(MAIN_CONFIG, root)
    rows = bench_rows(config)
    results = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            own = [row for row in rows if row["figure"].split(".")[0] == bench]
            results.append(read_run(folder, crossing, bench, own))
    return results, rows


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

UNIT = re.compile(r"(?<=\d) (?=(%|ns|dB|dBFS|deg|LSB|V|C|mV|uA|mW|s)(\W|$))")


def prose(text, **indents):
    # A value is kept on one line with its unit, so the space between
    # them is hidden from textwrap.
    kept = UNIT.sub("\0", text)
    return textwrap.fill(kept, width=100, break_on_hyphens=False, **indents).replace("\0", " ")


def item(text):
    return prose(text, initial_indent="- ", subsequent_indent="  ")


def number(value):
    return "no value" if math.isnan(value) else f"{value:.4g}"


def table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for line in [header, *lines]:
        text += [f"   * - {line[0]}", *(f"     - {cell}" for cell in line[1:])]
    return text + [""]


def conditions(crossing, root=None):
    entry = dict(corner(read_config(crossing.config, root), crossing.corner))
    entry.update(dict(crossing.at))
    passives = f"res {entry.get('res', 'typ')}, cap {entry.get('cap', 'typ')}"
    return entry["process"], passives, f"{entry['vdd']:g}", f"{entry['temp']:g}"


def miss_list(results, rows):
    found = []
    for result in results:
        where = result.crossing.name
        if result.fault:
            found.append(f"Bench {result.bench} gave no figures at {where}. signoff reported: {result.fault}. "
                         f"Command: ``{' '.join(result.command)}``.")
            continue
        for row in rows:
            bench, figure = row["figure"].split(".", 1)
            if bench != result.bench or not misses(row, result.figures[figure]):
                continue
            held = f", which is held at {', '.join(row['corners'])} only" if row.get("corners") else ""
            kind = "stretch row" if row.get("stretch") else "row"
            value = result.figures[figure]
            if math.isnan(value):
                text = f"{bench}.{figure} has no value at {where}, because its measure failed"
            else:
                text = f"{bench}.{figure} is " + " ".join(filter(None, [number(value), row.get("unit", "")])) + f" at {where}"
            found.append(f"{text}, against {limit_text(row)} ({kind} {row['name']}{held}).")
    return found


def write(folder, doc, root=None):
    results, rows = read_all(folder, root)
    started = min(result.started for result in results)
    cpu_minutes = sum(result.cpu_seconds for result in results) / 60
    lines = [
        f".. Generated by {GENERATOR} from the runs of make crossings. Edit the generator, not this file.",
        "",
        "=" * 62,
        "kosmash block benches at the supply and temperature crossings",
        "=" * 62,
        "",
        "1. Design",
        "=" * 9,
        "",
        prose("The sign-off corners of kosmash are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case "
              "resistors and capacitors) and fast (ff, 1.32 V, 85 C, best-case resistors and capacitors). The "
              "specification's ranges of supply (1.08 to 1.32 V) and temperature (-40 to 85 C) also allow the "
              "crossings of section 2, so the shortest bench of every block is run once at each of them. Every "
              "bench that holds kos_int1 simulates its Magic extraction (``build/layout/kos_int1.pex.spice``, "
              "wiring capacitance, fingers merged), and every other block its schematic netlist in ``ip/``. "
              "Each bench's section names the schematic netlists as signoff reported them."),
        "",
        prose(f"This file is generated by ``{GENERATOR}`` (``make crossings``) and is rewritten by every run. "
              f"The runs started on {started:%Y-%m-%d} at {started:%H:%M %Z}, with one ngspice thread each and "
              f"two at a time, and took {cpu_minutes:.1f} CPU-minutes in all."),
        "",
        "2. Crossings",
        "=" * 12,
        "",
        "The following table gives the conditions of each crossing and the options that select it.",
        "",
    ]
    crossing_lines = []
    for crossing in CROSSINGS:
        process, passives, vdd, temp = conditions(crossing, root)
        options = f"``{crossing.config} --corner {crossing.corner}" + "".join(
            f" --at {name}={value:g}" for name, value in crossing.at) + "``"
        crossing_lines.append([crossing.name, process, passives, vdd, temp, options, crossing.case])
    lines += table(["Crossing", "MOS", "Passives", "Supply, V", "Temperature, C", "Configuration and options", "Case"],
                   crossing_lines, [12, 5, 12, 7, 9, 30, 25])
    lines += [
        prose("slow_cold is the slow corner itself. It is run as the reference for the other crossings, and "
              "because a sign-off run never simulates the clockgen bench, which holds no row. The two corners "
              f"with passives against transistors are defined in ``{OWN_CONFIG}``, which includes "
              f"``{MAIN_CONFIG}`` and adds only corners. They keep the supply and temperature of the slow and "
              "fast corners, so that only the passives differ from those corners. CI never runs that "
              "configuration."),
        "",
        "3. Benches",
        "=" * 10,
        "",
        prose("The following table lists the benches run at every crossing, with the rows that hold their "
              "figures and the limits of those rows."),
        "",
    ]
    bench_lines = []
    for bench in BENCHES:
        own = [f"{row['name']} ({row['figure'].split('.', 1)[1]} {limit_text(row)}"
               + ", stretch" * bool(row.get("stretch")) + ")"
               for row in rows if row["figure"].split(".")[0] == bench]
        bench_lines.append([bench, f"``tb/{bench}.sp``", "; ".join(own) or "none"])
    lines += table(["Bench", "Deck", "Rows and limits"], bench_lines, [12, 20, 50])
    lines += [
        prose("The flash bench is run without mismatch (``--samples 0``), so its threshold error is the "
              "systematic part alone, while the flash_threshold row is specified over 40 mismatch samples. The "
              "top and powerdown benches simulate the whole macro rather than one block, and are left out. A "
              "top run alone costs about half an hour of CPU."),
        "",
        prose("Every row is judged at every crossing, including a row that the specification holds at one "
              "corner only, and section 5 names such rows. Every run writes its own folder under "
              "``build/crossings/``."),
        "",
        "4. Results",
        "=" * 10,
        "",
    ]
    for index, bench in enumerate(BENCHES, start=1):
        title = f"4.{index} {bench}"
        mine = [result for result in results if result.bench == bench]
        notes = sorted({result.netlist for result in mine})
        lines += [title, "-" * len(title), "",
                  prose(f"The following table gives the figures of ``tb/{bench}.sp`` at every crossing. signoff "
                        f"reported the netlists as: {'; '.join(notes)}. A run that gave no figures is marked as "
                        "failed and is listed in section 5. The last column is the CPU time of the run."),
                  ""]
        body = []
        for result in mine:
            if result.fault:
                body.append([result.crossing.name, *["run failed"] * len(BENCHES[bench]), f"{result.cpu_seconds:.0f}"])
            else:
                body.append([result.crossing.name, *(number(result.figures[name]) for name in BENCHES[bench]),
                             f"{result.cpu_seconds:.0f}"])
        lines += table(["Crossing", *(f"``{name}``" for name in BENCHES[bench]), "CPU, s"], body)
        lines += ["The figures were made by these commands::", ""]
        lines += [f"    {' '.join(result.command)}" for result in mine] + [""]
    lines += [
        "5. Misses",
        "=" * 9,
        "",
    ]
    found = miss_list(results, rows)
    if found:
        lines += [prose("The following list gives every row of the specification or of the project that a "
                        "crossing misses, and every run that gave no figures."), ""]
        lines += [item(text) for text in found] + [""]
    else:
        lines += [prose("No row of the specification or of the project is missed at any crossing, and every run "
                        "gave its figures."), ""]
    Path(doc).write_text("\n".join(lines))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kosmash.crossings")
    steps = parser.add_subparsers(dest="step", required=True)
    running = steps.add_parser("run", help="run every bench at every crossing")
    running.add_argument("folder")
    running.add_argument("-j", dest="jobs", type=int, default=2, help="runs at once")
    writing = steps.add_parser("write", help="write the document from the runs")
    writing.add_argument("folder")
    writing.add_argument("doc")
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            run_all(args.folder, args.jobs)
        else:
            write(args.folder, args.doc)
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
