"""Tests of the S-curve bench's decision count on hand-built ngspice output."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("comparator_scurve", ROOT / "benches" / "comparator_scurve.py")
scurve = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scurve)


def write_decisions(path, levels):
    rows = [f" {index * 10e-9:.8e}  {level:.8e}" for index, level in enumerate(levels)]
    path.write_text("\n".join(rows) + "\n")


def test_every_tenth_nanosecond_is_one_decision(tmp_path):
    # the row at 0 s is the reset state and is not counted
    levels = [1.8] + [1.8 if index % 3 == 0 else 0.0 for index in range(scurve.CYCLES)]
    write_decisions(tmp_path / "decisions.txt", levels)
    assert scurve.count_decisions(tmp_path / "decisions.txt") == (100, scurve.CYCLES)


def test_a_short_run_fails(tmp_path):
    write_decisions(tmp_path / "decisions.txt", [0.0] * 120)
    with pytest.raises(ValueError, match="decisions read"):
        scurve.count_decisions(tmp_path / "decisions.txt")


def test_garbled_output_fails(tmp_path):
    (tmp_path / "decisions.txt").write_text("time v(q)\n0 0 0\n")
    with pytest.raises(ValueError):
        scurve.count_decisions(tmp_path / "decisions.txt")


def test_missing_output_fails(tmp_path):
    with pytest.raises(OSError):
        scurve.count_decisions(tmp_path / "decisions.txt")
