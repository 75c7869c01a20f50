import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossed_table  # noqa: E402

CONFIG = ROOT / "tests/cases/crossed_config.toml"


def write_values(folder, records):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},u,schematic\n" for r, w, v in records))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_largest_against_max_and_smallest_against_min(tmp_path, order):
    records = [("delay", "a vcm=0.0", 3.0), ("delay", "a vcm=0.75", 9.0),
               ("snr", "a", 60.0), ("snr", "a", 50.0)][::order]
    worst = crossed_table.worst_by_corner(write_values(tmp_path, records), crossed_table.spec_rows(CONFIG))
    assert worst["delay"]["a"] == 9.0
    assert worst["snr"]["a"] == 50.0


def test_table_marks_misses_and_unrun_corners(tmp_path):
    values = write_values(tmp_path, [("delay", "a", 9.0), ("snr", "a", 57.0)])
    done = subprocess.run([sys.executable, str(ROOT / "scripts/crossed_table.py"), str(CONFIG), str(values), "a,b"],
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    assert lines[3] == "| a | 9 (missed) | 57 |"
    assert lines[4] == "| b | not run | not run |"


def test_unknown_row_fails(tmp_path):
    values = write_values(tmp_path, [("gain", "a", 1.0)])
    with pytest.raises(SystemExit):
        crossed_table.worst_by_corner(values, crossed_table.spec_rows(CONFIG))


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossed_table.worst_by_corner(tmp_path / "values.csv", crossed_table.spec_rows(CONFIG))
