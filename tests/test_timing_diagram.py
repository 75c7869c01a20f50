import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import timing_diagram  # noqa: E402

PERIOD = 31.25e-9


def write_run(path, columns):
    """A converter table with a 32 MHz clock and VALID high for cycle 0 of frames 1 and 2, a little
    after the clock edge as the register's output delay puts it."""
    time = np.arange(0, 60 * PERIOD, PERIOD / 10)
    clock = 1.8 * ((time / PERIOD) % 1 < 0.5)
    cycle = np.floor(time / PERIOD - 0.1).astype(int)
    values = {name: np.full(time.size, 0.9) for name in columns}
    values["time"] = time
    values["v(clk)"] = clock
    values["v(valid)"] = 1.8 * np.isin(cycle, [20, 36])
    names = ["time"] + [name for name in columns if name != "time"]
    lines = [" ".join(names)] + [" ".join(f"{values[name][row]:.7e}" for name in names) for row in range(time.size)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reading_takes_every_column_by_name(tmp_path):
    path = write_run(tmp_path / "converter.txt", timing_diagram.COLUMNS + ["i(vsupply)"])
    run = timing_diagram.read_run(path)
    assert set(run) == set(timing_diagram.COLUMNS)
    assert run["v(clk)"].max() == pytest.approx(1.8)
    assert run["v(xadc.top_n)"][0] == pytest.approx(0.9)


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        timing_diagram.read_run(tmp_path / "absent.txt")
    columns = [name for name in timing_diagram.COLUMNS if name != "v(xadc.comp_clk)"]
    with pytest.raises(SystemExit, match="comp_clk"):
        timing_diagram.read_run(write_run(tmp_path / "converter.txt", columns))


def test_frame_starts_at_the_clock_edge_ahead_of_valid(tmp_path):
    run = timing_diagram.read_run(write_run(tmp_path / "converter.txt", timing_diagram.COLUMNS))
    edges, high = timing_diagram.frame_edges(run, 2)
    assert high == pytest.approx(1.8)
    assert edges.size == 17
    assert edges[0] == pytest.approx(36 * PERIOD, abs=PERIOD / 10)
    assert edges[-1] == pytest.approx(52 * PERIOD, abs=PERIOD / 10)
    with pytest.raises(SystemExit):
        timing_diagram.frame_edges(run, 3)
