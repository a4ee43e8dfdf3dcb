# ------------------------------------------------------------------
# runs.py   signoff sim runs and the figures they leave
# ------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RECORD_KEYS = ("command", "started", "finished", "cpu_seconds", "returncode")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RunError(Exception):
    pass


# ------------------------------------------------------------------
# Running
# ------------------------------------------------------------------

def files(record):
    """RECORD.json and RECORD.log, for a record name that may hold dots."""
    return Path(f"{record}.json"), Path(f"{record}.log")


def run(command, record):
    """Run command with its output in RECORD.log, and write RECORD.json."""
    record_file, log_file = files(record)
    record_file.parent.mkdir(parents=True, exist_ok=True)
    record_file.unlink(missing_ok=True)
    started = datetime.datetime.now().astimezone()
    with open(log_file, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        # wait4 gives the CPU of this run alone, ngspice included, while
        # another run goes on beside it.
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    finished = datetime.datetime.now().astimezone()
    record_file.write_text(json.dumps({
        "command": list(command),
        "started": started.isoformat(timespec="seconds"),
        "finished": finished.isoformat(timespec="seconds"),
        "cpu_seconds": round(usage.ru_utime + usage.ru_stime, 1),
        "returncode": process.returncode,
    }, indent=2) + "\n")
    return process.returncode


def usable(returncode):
    """signoff sim exits 1 when a row misses or a run fails, 2 when it can't run at all."""
    return returncode in (0, 1)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no record of this run; run its make target first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: garbled record ({error})") from None
    missing = [key for key in RECORD_KEYS if not isinstance(record, dict) or key not in record]
    if missing:
        raise RunError(f"{path}: record lacks {', '.join(missing)}")
    if not isinstance(record["returncode"], int) or not isinstance(record["cpu_seconds"], (int, float)):
        raise RunError(f"{path}: garbled return code or CPU time")
    for key in ("started", "finished"):
        try:
            record[key] = datetime.datetime.fromisoformat(record[key])
        except (TypeError, ValueError):
            raise RunError(f"{path}: garbled {key} time {record[key]!r}") from None
    return record


def read_output(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: the output of signoff is missing")
    return path.read_text(errors="replace")


def read_values(folder):
    """Rows of OUT/spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: missing; the run did not finish")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: garbled header, expected {','.join(VALUES_HEADER)}")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: garbled line, {len(fields)} fields")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value {text!r} is not finite")
        found.append((name, where, value, unit, netlist))
    return found


def point_folders(folder, bench):
    """The run folders of one bench, OUT/spec/BENCH/POINT."""
    path = Path(folder) / "spec" / bench
    if not path.is_dir():
        raise RunError(f"{path}: missing; bench {bench} was not run here")
    found = sorted(child for child in path.iterdir() if child.is_dir())
    if not found:
        raise RunError(f"{path}: holds no run")
    return found


def log_figures(point, names):
    """Figures printed as 'name = number' in run.log and post.log; nan for a failed measure."""
    point = Path(point)
    if not (point / "run.log").is_file():
        raise RunError(f"{point / 'run.log'}: missing")
    text = "\n".join((point / log).read_text(errors="replace")
                     for log in ("run.log", "post.log") if (point / log).is_file())
    figures = {}
    for name in names:
        printed = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
        if not printed:
            raise RunError(f"{point}: figure {name} was never printed")
        values = set()
        for word in printed:
            if NUMBER.fullmatch(word):
                values.add(float(word))
            elif word.lower() in ("failed", "nan", "-nan", "inf", "-inf", ""):
                values.add(math.nan)
            else:
                raise RunError(f"{point}: figure {name} is garbled ({word!r})")
        if len(values) > 1:
            raise RunError(f"{point}: figure {name} was printed {len(printed)} times with different values")
        figures[name] = values.pop()
    return figures


def summary_line(output, bench):
    """signoff's line 'BENCH POINT: figures' or 'BENCH POINT: fault; see LOG'."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} ") and ": " in line]
    if len(lines) != 1:
        raise RunError(f"signoff printed {len(lines)} summary lines for bench {bench}, expected 1")
    return lines[0].split(": ", 1)[1]


def fault_of(summary):
    """The reason signoff gave for a run with no figures, or ''."""
    return summary.split("; see ")[0] if "; see " in summary else ""


def netlist_note(output):
    """What signoff says was simulated, such as 'Schematic of kos_int1, kos_bias'."""
    match = re.search(r"(?m)^Not a sign-off\. (.*?); runs in ", output)
    if not match:
        raise RunError("signoff's closing line 'Not a sign-off. ...' is missing, so the run did not finish")
    return match[1]


# ------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------

def read_config(path, root=None):
    """A signoff configuration with its included files added up, corners and rows only."""
    root = Path.cwd() if root is None else Path(root)
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if not full.is_file():
        raise RunError(f"{full}: configuration missing")
    try:
        data = tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{full}: garbled configuration ({error})") from None
    included = data.get("include", [])
    merged = {"corner": [], "spec": []}
    for other in [included] if isinstance(included, str) else included:
        part = read_config(other, root)
        merged["corner"] += part["corner"]
        merged["spec"] += part["spec"]
    merged["corner"] += data.get("corner", [])
    merged["spec"] += data.get("spec", [])
    return merged


def corner(config, name):
    found = [entry for entry in config["corner"] if entry.get("name") == name]
    if len(found) != 1:
        raise RunError(f"corner {name} is defined {len(found)} times, expected once")
    return found[0]


def misses(row, value):
    """Whether a value misses a row's limits. A value that is not a number misses."""
    if math.isnan(value):
        return True
    return (row.get("min") is not None and value < row["min"]) or (row.get("max") is not None and value > row["max"])


def limit_text(row):
    bounds = []
    if row.get("min") is not None:
        bounds.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        bounds.append(f"at most {row['max']:g}")
    if not bounds:
        return "no limit"
    return " and ".join(bounds) + f" {row.get('unit', '')}".rstrip()


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kosmash.runs")
    parser.add_argument("record", help="RECORD.json and RECORD.log are written")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    print(" ".join(command), flush=True)
    returncode = run(command, args.record)
    if not usable(returncode):
        print(f"runs: {' '.join(command)} exited {returncode}; see {args.record}.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
