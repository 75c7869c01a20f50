"""Timing diagram of one conversion frame, from a converter bench run's own table."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sundial.simulation import PERIOD, read_table  # noqa: E402

# rows from top to bottom: label, columns, height
ROWS = [("CLK", ["v(clk)"], 1), ("RST_N", ["v(rst_n)"], 1), ("SAMPLE", ["v(sample)"], 1),
        ("COMPARE", ["v(compare)"], 1), ("COMP_CLK", ["v(xadc.comp_clk)"], 1),
        ("bank 8, P side", ["v(xadc.xarray_p.bottom8)"], 1.6),
        ("TOP_P (blue)\nTOP_N (orange)", ["v(xadc.top_p)", "v(xadc.top_n)"], 2.2), ("VALID", ["v(valid)"], 1)]
COLUMNS = ["time"] + [name for _, names, _ in ROWS for name in names]
CYCLES = 16
DPI = 80


def fail(message):
    sys.exit(f"timing_diagram: {message}")


def read_run(table):
    """The diagram's columns from a converter table (converter.txt), by name."""
    table = Path(table)
    if not table.is_file():
        fail(f"{table} is missing")
    run = read_table(table)
    missing = [name for name in COLUMNS if name not in run]
    if missing:
        fail(f"{table} has no column {', '.join(missing)}")
    return {name: run[name] for name in COLUMNS}


def rising(time, value, level):
    """Times at which a trace crosses a level upward, interpolated."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frame_edges(run, frame):
    """The clock edges of a frame, its cycle 0 first, and one edge past its end.

    VALID rises just after cycle 0 of every frame but the first, so frame N starts at the
    clock edge ahead of VALID's Nth rise.
    """
    high = run["v(clk)"].max()
    edges = rising(run["time"], run["v(clk)"], high / 2)
    valid = rising(run["time"], run["v(valid)"], high / 2)
    if frame < 1 or frame > valid.size:
        fail(f"the run has {valid.size} frames with VALID, not frame {frame}")
    first = np.searchsorted(edges, valid[frame - 1]) - 1
    if first < 0 or first + CYCLES >= edges.size:
        fail(f"frame {frame} is not whole in the run")
    return edges[first:first + CYCLES + 1], high


def draw(run, frame, source, out):
    edges, high = frame_edges(run, frame)
    start = edges[0]
    window = (run["time"] >= start - PERIOD / 2) & (run["time"] <= edges[-1] + PERIOD / 2)
    time = (run["time"][window] - start) * 1e9

    figure, axes = plt.subplots(figsize=(8, 5))
    base, ticks, labels = 0.0, [], []
    for label, names, height in reversed(ROWS):
        for index, name in enumerate(names):
            axes.plot(time, base + 0.8 * height * run[name][window] / high, color=f"C{index}", linewidth=0.9)
        ticks.append(base + 0.4 * height)
        labels.append(label)
        base += height + 0.3
    for edge in edges:
        axes.axvline((edge - start) * 1e9, color="0.8", linewidth=0.6, zorder=0)
    for cycle in range(CYCLES):
        middle = (edges[cycle] + edges[cycle + 1]) / 2
        axes.text((middle - start) * 1e9, base, str(cycle), ha="center", va="bottom", fontsize=7)
    axes.text((edges[-1] - start) * 1e9 + PERIOD * 1e9 / 4, base, "0", ha="center", va="bottom", fontsize=7)

    axes.set_yticks(ticks, labels, fontsize=7)
    axes.set_ylim(-0.2, base + 0.5)
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("time from cycle 0 (ns)", fontsize=8)
    axes.tick_params(axis="x", labelsize=7)
    axes.set_title(f"One conversion (frame {frame} of the converter bench). "
                   "Bank 8 and the top plates are drawn to the scale of VDD.", fontsize=8)
    figure.text(0.01, 0.005, f"scripts/timing_diagram.py, from {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the converter bench's folder of one corner, with its converter.txt")
    parser.add_argument("--frame", type=int, default=4, help="frame of the run, counted as the bench counts them")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet_timing.png"))
    arguments = parser.parse_args()
    draw(read_run(arguments.run / "converter.txt"), arguments.frame, arguments.run, arguments.out)


if __name__ == "__main__":
    main()
