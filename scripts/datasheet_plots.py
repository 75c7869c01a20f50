"""Datasheet plots from a sign-off run's folder (build/signoff/adc by default)."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_125C_1v98"]
DPI = 80


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def read_values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        fail(f"{path} is missing")
    with open(path) as table:
        return list(csv.DictReader(table))


def row_against_common_mode(values, row):
    """Worst value of a row at each corner and common mode, from the run's table."""
    points = {}
    for entry in values:
        if entry["row"] != row:
            continue
        found = re.match(r"(\S+) vcm=([\d.]+)", entry["where"])
        if not found:
            fail(f"row {row}: unreadable place {entry['where']!r}")
        key = (found.group(1), float(found.group(2)))
        points[key] = max(points.get(key, -np.inf), float(entry["value"]))
    if not points:
        fail(f"row {row} is not in the run's table")
    return points


def figures(log):
    text = log.read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+\d.eE]+)\s*$", text)}


def bench_runs(run, bench):
    folders = sorted((run / "spec" / bench).glob("*"))
    if not folders:
        fail(f"no runs of {bench} in {run}")
    return folders


def footer(figure, run, what):
    figure.text(0.01, 0.005, f"scripts/datasheet_plots.py, {what}, from {run}", fontsize=6, color="0.4")


def comparator_plot(values, run, out):
    figure, (delay_axes, noise_axes) = plt.subplots(1, 2, figsize=(8, 3.2))
    for axes, row, limit, label in ((delay_axes, "comparator_delay", 8, "delay at 1 mV (ns)"),
                                    (noise_axes, "comparator_noise", 0.9, "noise, .noise estimate (mV rms)")):
        points = row_against_common_mode(values, row)
        for corner in CORNERS:
            modes = sorted(mode for (name, mode) in points if name == corner)
            axes.plot(modes, [points[(corner, mode)] for mode in modes], marker="o", label=corner)
        axes.axhline(limit, color="red", linestyle="--", linewidth=1, label="limit")
        axes.set_xlabel("common mode (V)")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    noise_axes.legend(fontsize=7)
    figure.suptitle("Comparator, extracted", fontsize=10)
    footer(figure, run, "rows comparator_delay and comparator_noise")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_comparator.png", dpi=DPI)


def model_runs(run):
    """The model's worst-draw records of every corner and sample, with their figures."""
    records = []
    for folder in bench_runs(run, "model"):
        data, log = folder / "model_worst.npz", folder / "command.log"
        if not data.is_file() or not log.is_file():
            fail(f"{folder} has no model_worst.npz or command.log")
        records.append((folder.name, figures(log), np.load(data)))
    return records


def linearity_plot(records, run, out):
    name, _, data = max(records, key=lambda record: record[1]["dnl_lsb"])
    codes = np.arange(1, data["dnl"].size + 1)
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True)
    dnl_axes.plot(codes, data["dnl"], linewidth=0.6)
    inl_axes.plot(codes, data["inl"], linewidth=0.6)
    for axes, limit, label in ((dnl_axes, 0.8, "DNL (LSB)"), (inl_axes, 1.0, "INL (LSB)")):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
        axes.axhline(-limit, color="red", linestyle="--", linewidth=1)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    inl_axes.set_xlabel("code")
    figure.suptitle(f"Model, worst DNL of 100 unit-capacitor draws ({name})", fontsize=10)
    footer(figure, run, "bench model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_linearity.png", dpi=DPI)


def spectrum_plot(records, run, out):
    name, found, data = min(records, key=lambda record: record[1]["sndr_db"])
    codes = data["codes"].astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    level = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(level.size) / codes.size * 2.0
    figure, axes = plt.subplots(figsize=(8, 3.2))
    axes.plot(frequency, level, linewidth=0.5)
    axes.set_xlabel("frequency (MHz) at 2 MS/s")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.grid(alpha=0.3)
    axes.set_title(f"Model output, -0.5 dBFS tone, {codes.size} samples, lowest SNDR of 100 draws: "
                   f"{found['sndr_db']:.1f} dB ({name})", fontsize=9)
    footer(figure, run, "bench model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_spectrum.png", dpi=DPI)


# power by block, bottom to top, as the converter bench prints it
POWER_PARTS = [("comparator_power_uw", "comparator, latch, clock gate"), ("samplers_power_uw", "samplers and clamp"),
               ("bank_drivers_power_uw", "bank drivers"), ("reference_power_uw", "VREF"),
               ("logic_power_uw", "logic, routed, at the named Liberty")]
LIBERTY_LINE = re.compile(r"(?m)^logic_liberty: (\S+)\s*$")


def converter_runs(run):
    """Figures and logic Liberty of the converter bench at each corner."""
    runs = {}
    for folder in bench_runs(run, "converter"):
        log = folder / "command.log"
        if not log.is_file():
            fail(f"{folder} has no command.log")
        found = figures(log)
        liberty = LIBERTY_LINE.findall(log.read_text(errors="replace"))
        found["liberty"] = liberty[-1] if liberty else None
        runs[folder.name] = found
    for corner in CORNERS:
        if corner not in runs:
            fail(f"no converter run at {corner}")
        missing = [name for name, _ in POWER_PARTS if name not in runs[corner]] + \
            [name for name in ("power_uw", "liberty") if runs[corner].get(name) is None]
        if missing:
            fail(f"converter run at {corner} printed no {', '.join(missing)}")
    return runs


def power_plot(runs, run, out):
    figure, axes = plt.subplots(figsize=(8, 3.4))
    for position, corner in enumerate(CORNERS):
        bottom = 0.0
        for index, (name, label) in enumerate(POWER_PARTS):
            value = runs[corner][name]
            axes.bar(position, value, bottom=bottom, color=f"C{index}", label=label if position == 0 else None)
            bottom += value
        axes.text(position, bottom + 2, f"{runs[corner]['power_uw']:.0f}", ha="center", fontsize=8)
    axes.axhline(150, color="red", linestyle="--", linewidth=1, label="limit at typical")
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    axes.set_ylabel("power at 2 MS/s (uW)")
    axes.set_ylim(0, 1.15 * max([150] + [runs[corner]["power_uw"] for corner in CORNERS]))
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    footer(figure, run, "bench converter")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "datasheet_power.png", dpi=DPI)


def power_table(runs, run_name):
    lines = [f"Made by scripts/datasheet_plots.py from {run_name}. Each figure is averaged over the converter "
             "bench's eight conversions at 2 MS/s.", "",
             "| Corner | Comparator, latch, gate (uW) | Samplers and clamp (uW) | Bank drivers (uW) | VREF (uW) "
             "| Logic (uW) | Logic Liberty | Total (uW) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = runs[corner]
        cells = [f"{found[name]:.1f}" for name, _ in POWER_PARTS]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {found['liberty']} | {found['power_uw']:.1f} |")
    return "\n".join(lines)


# the datasheet's table of figures

TABLE_BEGIN = "<!-- figures: begin -->"
TABLE_END = "<!-- figures: end -->"
POWER_BEGIN = "<!-- power: begin -->"
POWER_END = "<!-- power: end -->"

# Benches whose netlist holds only the drawn cells, and those with no transistors.
EXTRACTED = {"comparator_delay", "comparator_noise", "comparator_offset", "comparator_memory"}
OTHER_SOURCES = {"model": "model", "sar_logic": "RTL", "sar_flow": "routed netlist"}


def rows(configurations):
    """Every [[spec]] row of the configurations and the files that they include."""
    found = {}
    for path in configurations:
        text = tomllib.loads(Path(path).read_text())
        if "include" in text:
            found.update(rows([text["include"]]))
        for spec in text.get("spec", []):
            found[spec["name"]] = spec
    return found


def source(figure):
    bench = figure.split(".")[0]
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    if bench in EXTRACTED:
        return "extracted"
    return "schematic, comparator extracted"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "reported"
    if spec.get("statistic"):
        text += f" ({spec['statistic']} of {spec['samples']} samples)"
    elif spec.get("samples"):
        text += f" (each of {spec['samples']} samples)"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def worst(spec, values):
    if not values:
        return "not run"
    if "min" in spec and "max" in spec or ("min" not in spec and "max" not in spec):
        low, high = min(values), max(values)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return f"{(min(values) if 'min' in spec else max(values)):.4g}"


def verdict(spec, found):
    values = [value for corner in found.values() for value in corner]
    if "min" not in spec and "max" not in spec:
        return "reported"
    held = all(spec.get("min", -np.inf) <= value <= spec.get("max", np.inf) for value in values)
    if spec.get("stretch"):
        return "met (stretch)" if held else "missed (stretch)"
    return "met" if held else "missed"


def figures_table(values, specs, run_name):
    by_row = {}
    for entry in values:
        corner = entry["where"].split()[0].rstrip(",")
        by_row.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    lines = [f"Made by scripts/datasheet_plots.py from {run_name}. Each corner's figure is the worst over its "
             "common modes and samples.", "",
             "| Figure | Unit | Limit | " + " | ".join(CORNERS) + " | Verdict | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, spec in specs.items():
        found = by_row.get(name, {})
        cells = [worst(spec, found.get(corner, [])) if corner in found else "-" for corner in CORNERS]
        if not found:
            fail(f"row {name} has no value in the run")
        lines.append(f"| {spec.get('about', name)} (`{spec['figure']}`) | {spec.get('unit', '')} | {limit_text(spec)} | "
                     + " | ".join(cells) + f" | {verdict(spec, found)} | {source(spec['figure'])} |")
    return "\n".join(lines)


def write_table(datasheet, table, begin=TABLE_BEGIN, end=TABLE_END):
    text = datasheet.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        fail(f"{datasheet} must hold one {begin} and one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    datasheet.write_text(f"{head}{begin}\n{table}\n{end}{tail}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/signoff/adc"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--config", type=Path, default=Path("signoff/adc.toml"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--name", required=True, help="the run's name as the datasheet gives it")
    arguments = parser.parse_args()
    if not arguments.run.is_dir():
        fail(f"{arguments.run} is not a run folder")

    values = read_values(arguments.run)
    comparator_plot(values, arguments.run, arguments.out)
    records = model_runs(arguments.run)
    linearity_plot(records, arguments.run, arguments.out)
    spectrum_plot(records, arguments.run, arguments.out)
    runs = converter_runs(arguments.run)
    power_plot(runs, arguments.run, arguments.out)
    write_table(arguments.datasheet, figures_table(values, rows([arguments.config]), arguments.name))
    write_table(arguments.datasheet, power_table(runs, arguments.name), POWER_BEGIN, POWER_END)


if __name__ == "__main__":
    main()
