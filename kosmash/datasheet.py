# ------------------------------------------------------------------
# datasheet.py   datasheet plots and tables from a sign-off run
# ------------------------------------------------------------------
"""Plots and the characteristics table of the datasheet.

Usage: python3 -m kosmash.datasheet RUN_FOLDER CLOCK_FOLDER DOC_FOLDER LABEL

RUN_FOLDER is the output folder of `signoff run signoff/kosmash.toml`
(build/signoff/kosmash). CLOCK_FOLDER holds one `signoff sim` output
folder a corner (CLOCK_FOLDER/CORNER) of the clockgen bench, which no row
of the sign-off runs. LABEL
names the sign-off run in every plot and table.
"""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from kosmash import sndr
from kosmash.cancel import cancel
from kosmash.waveform import read_wrdata

CORNERS = ["typical", "slow", "fast"]

# Where each bench's circuit comes from in the kosmash configuration.
SOURCE = {
    "top": "transistors, kos_int1 extracted",
    "powerdown": "transistors, kos_int1 extracted",
    "settle": "kos_int1 extracted",
    "transfer": "transistors, kos_int1 extracted",
    "ota": "kos_int1 extracted",
    "stress": "transistors, kos_int1 extracted",
    "flash": "schematic",
    "ladder": "schematic",
    "stability": "schematic",
    "noise": "schematic, estimate from .noise",
    "clockgen": "schematic",
    "model": "model, parameters from block runs",
    "sequencer": "RTL in Icarus",
    "flow": "routed netlist, OpenSTA",
}


SOURCE_OF_ROW = {
    "model_gain": "model against transistors, kos_int1 extracted",
    "model_error_power": "model on the top bench's input",
    "area": "layout of kos_int1",
}


class DatasheetError(ValueError):
    pass


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the run did not finish")
    rows = defaultdict(list)
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: garbled header")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: value {line['value']!r} is not a number") from None
            rows[line["row"]].append((line["where"], value, line["unit"]))
    return rows


def point_folders(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no runs of bench {bench}")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def read_sweep(point):
    path = point / "model" / "sweep.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] < 2 or len(data) < 3:
        raise DatasheetError(f"{path}: garbled sweep")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def _axes(width=6.4, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(alpha=0.3)
    return plt, figure, axis


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def worst_model_corner(values):
    samples = values.get("sndr_peak")
    if not samples:
        raise DatasheetError("values.csv holds no sndr_peak figure")
    worst = min(samples, key=lambda entry: entry[1])
    return worst[0].split()[0], worst


def plot_sndr(run, values, output, label):
    corner, worst = worst_model_corner(values)
    points = [path for path in point_folders(run, "model") if path.name.startswith(f"{corner}_sample_")]
    if not points:
        raise DatasheetError(f"no mismatch samples of the model at {corner}")
    plt, figure, axis = _axes()
    for point in points:
        amplitude, result = read_sweep(point)
        axis.plot(amplitude, result, color="tab:blue", alpha=0.5, linewidth=0.9)
    axis.axhline(56, color="tab:red", linestyle="--", linewidth=1, label="56 dB")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 1.1 MHz (dB)")
    axis.set_title(f"SNDR, model, {len(points)} mismatch samples at {corner} ({label})", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    _save(plt, figure, output)
    return corner, worst


def plot_spectrum(run, corner, worst, output, label):
    point = Path(run) / "spec" / "model" / worst[0].replace(" ", "_")
    path = point / "model" / "peak_codes.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    codes = np.loadtxt(path, dtype=int, ndmin=2)
    if codes.shape[1] != 2:
        raise DatasheetError(f"{path}: garbled codes")
    output_signal = cancel(codes[1:, 0], codes[1:, 1], codes[0, 0], codes[0, 1])
    frequency, level = sndr.spectrum_dbfs(output_signal)
    plt, figure, axis = _axes()
    axis.semilogx(frequency[1:] / 1e6, level[1:], color="tab:blue", linewidth=0.7)
    axis.axvline(1.1, color="tab:red", linestyle="--", linewidth=1, label="band edge")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_title(f"Cancelled output at the SNDR peak, model, {worst[0]} ({label})", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    _save(plt, figure, output)


def plot_settle(run, output, label):
    path = Path(run) / "spec" / "settle" / "slow" / "settle.dat"
    waves = read_wrdata(path, ["v1"])
    time_ns = waves["time"] * 1e9
    start = 28.985
    window = (time_ns > start - 2) & (time_ns < start + 20)
    final = float(np.interp(88.5, time_ns, waves["v1"]))
    initial = float(np.interp(28.9, time_ns, waves["v1"]))
    step = abs(final - initial)
    error_pct = 100 * np.abs(waves["v1"] - final) / step

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    upper.plot(time_ns[window] - start, waves["v1"][window], color="tab:blue", linewidth=1.2)
    upper.set_ylabel("V1, differential (V)")
    upper.set_title(f"First integrator, full-scale step, kos_int1 extracted, slow ({label})", fontsize=9)
    lower.semilogy(time_ns[window] - start, np.maximum(error_pct[window], 1e-4), color="tab:blue", linewidth=1.2)
    lower.axhline(0.1, color="tab:red", linestyle="--", linewidth=1, label="0.1% of the step")
    lower.set_ylim(1e-3, 300)
    lower.set_ylabel("error (% of step)")
    lower.set_xlabel("time from the start of P2 (ns)")
    for axis in (upper, lower):
        axis.axvline(12, color="0.4", linewidth=0.8, linestyle=":")
        axis.grid(alpha=0.3)
    lower.legend(fontsize=8, loc="upper right")
    _save(plt, figure, output)


def plot_wakeup(run, output, label):
    path = Path(run) / "spec" / "top" / "typical" / "top.dat"
    waves = read_wrdata(path, ["pd", "valid", "vrefp", "vrefn", "v1", "v2"])
    time_us = waves["time"] * 1e6
    window = time_us < 1.0
    plt, figure, axis = _axes(height=3.6)
    axis.plot(time_us[window], waves["pd"][window], color="0.3", linewidth=1, label="PD")
    axis.plot(time_us[window], waves["valid"][window], color="tab:green", linewidth=1.4, label="VALID")
    axis.plot(time_us[window], (waves["vrefp"] - waves["vrefn"])[window], color="tab:orange", linewidth=1,
              label="VREFP - VREFN")
    axis.plot(time_us[window], waves["v1"][window], color="tab:blue", linewidth=0.6, label="V1")
    axis.plot(time_us[window], waves["v2"][window], color="tab:purple", linewidth=0.6, label="V2")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Wake-up from power-down, transistors, typical ({label})", fontsize=9)
    axis.legend(fontsize=7, loc="center left", ncol=2)
    _save(plt, figure, output)


# ------------------------------------------------------------------
# Characteristics table
# ------------------------------------------------------------------

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "printed"


def cell(entries):
    if not entries:
        return ""
    if len(entries) == 1:
        return f"{entries[0][1]:.4g}"
    values = [entry[1] for entry in entries]
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"


def characteristics(values, rows, label):
    lines = [
        f".. Generated by kosmash.datasheet from {label}. Do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 24 12 14 14 14 22",
        "",
        "   * - Row (figure)",
        "     - Limit",
        "     - Typical",
        "     - Slow",
        "     - Fast",
        "     - Circuit",
    ]
    for row in rows:
        entries = values.get(row["name"], [])
        by_corner = {corner: [entry for entry in entries if entry[0].split()[0] == corner] for corner in CORNERS}
        # a layout figure belongs to no corner
        if entries and not any(by_corner.values()):
            by_corner["typical"] = entries
        bench = row["figure"].split(".")[0]
        unit = f" ({row['unit']})" if row.get("unit") else ""
        stretch = ", stretch" if row.get("stretch") else ""
        lines += [
            f"   * - {row['name']}, ``{row['figure']}``{unit}",
            f"     - {limit_text(row)}{stretch}",
            *[f"     - {cell(by_corner[corner])}" for corner in CORNERS],
            f"     - {SOURCE_OF_ROW.get(row['name'], SOURCE.get(bench, bench))}",
        ]
    return "\n".join(lines) + "\n"


CLOCK_FIGURES = ["duty_min_pct", "duty_max_pct", "p1_ns", "p2_ns"]


def read_log_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        fields = [field.strip() for field in line.split("=")]
        if len(fields) == 2 and fields[0] in names:
            try:
                found[fields[0]] = float(fields[1])
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no value for {', '.join(missing)}")
    return found


def clock_table(folder, label):
    """CLK duty range that keeps both phases at 12 ns, from clockgen runs."""
    lines = [
        f".. Generated by kosmash.datasheet from {label}. Do not edit by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - P1 at 50% duty (ns)",
        "     - P2 at 50% duty (ns)",
        "     - Least CLK duty (%)",
        "     - Greatest CLK duty (%)",
    ]
    least, greatest = 0.0, 100.0
    for corner in CORNERS:
        figures = read_log_figures(Path(folder) / corner / "spec" / "clockgen" / corner / "run.log",
                                   CLOCK_FIGURES)
        least, greatest = max(least, figures["duty_min_pct"]), min(greatest, figures["duty_max_pct"])
        lines += [f"   * - {corner}", f"     - {figures['p1_ns']:.2f}", f"     - {figures['p2_ns']:.2f}",
                  f"     - {figures['duty_min_pct']:.1f}", f"     - {figures['duty_max_pct']:.1f}"]
    lines += ["   * - every corner", "     -", "     -", f"     - {least:.1f}", f"     - {greatest:.1f}"]
    return "\n".join(lines) + "\n"


def read_rows(config_files):
    import tomllib
    rows = []
    for path in config_files:
        with open(path, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    run, clock, doc, label = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3]
    doc.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(run)
        rows = read_rows(["signoff/kosmash.limits.toml", "signoff/kosmash.toml"])
        (doc / "characteristics.rst").write_text(characteristics(values, rows, label))
        (doc / "clock.rst").write_text(clock_table(clock, f"the clockgen runs in {clock}"))
        corner, worst = plot_sndr(run, values, doc / "sndr_amplitude.png", label)
        plot_spectrum(run, corner, worst, doc / "spectrum.png", label)
        plot_settle(run, doc / "settle.png", label)
        plot_wakeup(run, doc / "wakeup.png", label)
    except (ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
