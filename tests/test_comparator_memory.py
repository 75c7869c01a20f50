"""Known-answer runs of the comparator memory deck on a behavioural comparator (ngspice, no PDK)."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "comparator_memory.sp"
STAND_IN = ROOT / "tests" / "cases" / "memory_stand_in.sp"

# The deck bisects +-40 mV in 13 steps. A threshold half a step off the grid is found exactly,
# at the centre of its last interval, and is never met by a test input.
STEP = 80e-3 / 2**13
OFFSET = -40e-3 + 4218.5 * STEP
MEMORY = 10 * STEP
TOLERANCE_MV = STEP * 1e3 / 100


def run_deck(folder, offset, memory, vcm, gain=1e7):
    title, body = DECK.read_text().split("\n", 1)
    body = body.rsplit(".end", 1)[0]
    text = "\n".join([
        title,
        f".include {STAND_IN}",
        body,
        f".param stand_in_offset={offset!r}",
        f".param stand_in_memory={memory!r}",
        f".param stand_in_gain={gain!r}",
        f".param vcm={vcm}",
        ".end",
        "",
    ])
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


@pytest.mark.parametrize("vcm", [0.0, 0.75])
def test_known_memory_is_found_with_its_sign(tmp_path, vcm):
    figures, _ = run_deck(tmp_path, OFFSET, MEMORY, vcm)
    after_positive = (OFFSET + MEMORY) * 1e3
    after_negative = (OFFSET - MEMORY) * 1e3
    assert figures["offset_after_positive_mv"] == pytest.approx(after_positive, abs=TOLERANCE_MV)
    assert figures["offset_after_negative_mv"] == pytest.approx(after_negative, abs=TOLERANCE_MV)
    assert figures["memory_mv"] == pytest.approx(2 * MEMORY * 1e3, abs=TOLERANCE_MV)


def test_offset_outside_the_range_prints_no_memory(tmp_path):
    figures, output = run_deck(tmp_path, 45e-3, MEMORY, 0.75)
    assert "memory_mv" not in figures
    assert "outside the search range" in output


def test_decision_that_does_not_resolve_prints_no_memory(tmp_path):
    # a gain of 10 leaves every test decision of the search short of half the supply
    figures, output = run_deck(tmp_path, OFFSET, MEMORY, 0.75, gain=10.0)
    assert "memory_mv" not in figures
    assert "did not resolve" in output
