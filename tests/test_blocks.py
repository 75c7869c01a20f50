"""Tests of the block reductions on the known tables in tests/cases (no ngspice)."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from sundial import blocks
from sundial.simulation import read_table

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
VREF = 1.5
STEP_MV = 2 * blocks.SEARCH_LIMIT / 2**blocks.SEARCH_STEPS * 1e3

# the parameters that tests/cases/blocks_cases.py wrote into the tables
UNIT = 10e-15
BANK_ERROR = {8: 0.004, 7: -0.003, 6: 0.002, 5: -0.001, 4: 0.0, 3: 0.005, 2: -0.004, 1: 0.003, 0: 0.0}
PARASITIC = 40e-15
SETTLING_MV = [0.12, 0.06, 0.03, 0.02, 0.01, 0.008, 0.004, 0.002, -0.05]


def case(name, folder, change=None):
    """Copy a case table without its generator line, as ngspice would have written it."""
    lines = [line for line in (CASES / name).read_text().split("\n") if not line.startswith("#")]
    text = "\n".join(lines)
    if change:
        text = change(text)
    path = folder / name
    path.write_text(text)
    return path


# Offset search

def test_bisection_finds_each_threshold_with_its_sign(tmp_path):
    searches = blocks.read_steps(case("blocks_offset_steps.txt", tmp_path), 2)
    offsets = [blocks.bisection_offset(steps, VDD) * 1e3 for steps in searches]
    assert offsets[0] == pytest.approx(12.345, abs=STEP_MV)
    assert offsets[1] == pytest.approx(-3.21, abs=STEP_MV)


def test_offsets_through_the_function(tmp_path, monkeypatch):
    def fake_run(folder, name, text):
        assert text.count("repeat 13") == 2 and "alter vcommon dc = 3.750000e-01" in text
        case("blocks_offset_steps.txt", folder)
        (folder / "blocks_offset_steps.txt").rename(folder / "offset_steps.txt")

    monkeypatch.setattr(blocks, "run_deck", fake_run)
    offsets = blocks.comparator_offsets_mv(tmp_path, "header.spice", "cells.spice", VDD, [0.75, 0.375])
    assert offsets == pytest.approx([12.345, -3.21], abs=STEP_MV)


def test_deck_keeps_the_offset_bench_search():
    bench = (blocks.ROOT / "benches" / "comparator_offset.sp").read_text()
    deck = blocks.offset_deck("header.spice", "cells.spice", [0.75])
    assert f"repeat {blocks.SEARCH_STEPS}" in bench
    assert re.search(r"let high = 40e-3", bench) and blocks.SEARCH_LIMIT == 40e-3
    tran = re.search(r"(?m)^\s*(tran .*)$", bench)[1]
    assert tran in deck
    for line in ("xgate vdd 0 clk vdd comp_clk clock_gate", "xdut vdd 0 comp_clk inp inn outp outn comparator",
                 "xlatch vdd 0 outp outn q qb sr_latch", "rinp inp_source inp 200"):
        assert line in bench and line in deck


def test_offset_at_the_end_of_the_range_fails():
    steps = []
    low, high = -blocks.SEARCH_LIMIT, blocks.SEARCH_LIMIT
    for _ in range(blocks.SEARCH_STEPS):
        middle = (low + high) / 2
        steps.append((middle, -VDD))
        low = middle
    with pytest.raises(SystemExit):
        blocks.bisection_offset(steps, VDD)


def test_undecided_step_fails(tmp_path):
    searches = blocks.read_steps(case("blocks_offset_steps.txt", tmp_path), 2)
    steps = list(searches[0])
    steps[5] = (steps[5][0], np.copysign(5e-3, steps[5][1]))
    with pytest.raises(SystemExit):
        blocks.bisection_offset(steps, VDD)


def test_regenerating_step_counts_by_its_sign(tmp_path):
    searches = blocks.read_steps(case("blocks_offset_steps.txt", tmp_path), 2)
    steps = list(searches[1])
    steps[12] = (steps[12][0], np.copysign(0.3, steps[12][1]))
    assert blocks.bisection_offset(steps, VDD) == blocks.bisection_offset(searches[1], VDD)


def test_step_off_the_search_fails(tmp_path):
    searches = blocks.read_steps(case("blocks_offset_steps.txt", tmp_path), 2)
    steps = list(searches[1])
    steps[3] = (-steps[3][0], steps[3][1])
    with pytest.raises(SystemExit):
        blocks.bisection_offset(steps, VDD)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("\n1 ", "\n3 ", 1),
    lambda text: text.replace("1.8", "1.8 0", 1),
    lambda text: text.replace("-1.8", "-1.x", 1),
    lambda text: "\n".join(text.split("\n")[:-3]),
    lambda text: "",
])
def test_garbled_search_record_fails(tmp_path, change):
    with pytest.raises(SystemExit):
        blocks.read_steps(case("blocks_offset_steps.txt", tmp_path, change), 2)


def test_missing_search_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        blocks.read_steps(tmp_path / "offset_steps.txt", 2)


# Comparator noise

def test_noise_deck_is_the_bench_deck_at_each_common_mode():
    bench = blocks.NOISE_DECK.read_text()
    deck = blocks.noise_deck("header.spice", "cells.spice", 0.25)
    assert re.findall(r"(?m)^\.param vcm=.*$", deck) == [".param vcm=0.25"]
    assert deck.split(".param vcm=0.25\n")[1] == bench.split(".param vcm=0.75\n")[1]


def test_noise_deck_without_its_common_mode_fails(tmp_path, monkeypatch):
    copy = tmp_path / "noise.sp"
    copy.write_text(blocks.NOISE_DECK.read_text().replace(".param vcm=0.75", ".param common=0.75"))
    monkeypatch.setattr(blocks, "NOISE_DECK", copy)
    with pytest.raises(SystemExit):
        blocks.noise_deck("header.spice", "cells.spice", 0.25)


def write_noise_files(folder, pair, gain):
    frequency = np.logspace(3, 11, 161)
    for name, level in (("pair_density.txt", pair), ("latch_density.txt", 0.0)):
        rows = [" frequency       inoise_spectrum"] + [f" {point:.8e}  {level:.8e}" for point in frequency]
        (folder / name).write_text("\n".join(rows) + "\n")
    (folder / "noise_terms.txt").write_text(f"t_int 1e-09\nt_regen 2.5e-10\ngain_int {gain}\nnoise_reset_mv 0.3\n")


def write_header(folder, switch=1):
    path = folder / "header.spice"
    path.write_text(f"* tt sample 1\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.option seed=1\n")
    return path


def test_noise_through_the_bench_reduction(tmp_path, monkeypatch):
    # 10 nV/sqrt(Hz) over 500 MHz is 0.2236 mV, with 0.3 mV of released-node kT/C; 20 nV is 0.4472 mV
    levels = iter([10e-9, 20e-9])
    decks = []

    def fake_run(folder, name, text):
        decks.append(text)
        write_noise_files(folder, next(levels), 2.0)

    monkeypatch.setattr(blocks, "run_deck", fake_run)
    noise = blocks.comparator_noise_mv(tmp_path, write_header(tmp_path), "cells.spice", VDD, [0.0, 0.75])
    assert noise == pytest.approx([np.hypot(0.2236068, 0.3), np.hypot(0.4472136, 0.3)], rel=1e-4)
    assert ".param vcm=0\n" in decks[0] and ".param vcm=0.75\n" in decks[1]


def test_noise_runs_without_mismatch(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, name, text):
        decks.append(text)
        write_noise_files(folder, 10e-9, 2.0)

    monkeypatch.setattr(blocks, "run_deck", fake_run)
    blocks.comparator_noise_mv(tmp_path, write_header(tmp_path), "cells.spice", VDD, [0.5])
    included = re.search(r'(?m)^\.include "(.*header.*)"$', decks[0])[1]
    assert ".param MC_MM_SWITCH=0\n" in Path(included).read_text()
    assert "MC_MM_SWITCH=1" not in Path(included).read_text()


def test_header_without_the_mismatch_switch_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda folder, name, text: write_noise_files(folder, 10e-9, 2.0))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(SystemExit):
        blocks.comparator_noise_mv(tmp_path, header, "cells.spice", VDD, [0.5])


def test_noise_with_a_bad_gain_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda folder, name, text: write_noise_files(folder, 10e-9, 0))
    with pytest.raises(SystemExit):
        blocks.comparator_noise_mv(tmp_path, write_header(tmp_path), "cells.spice", VDD, [0.0])


# Top plate

def known_array():
    capacitance = np.array([UNIT * 2**bank * (1 + BANK_ERROR[bank]) for bank in blocks.BANKS])
    array = capacitance.sum() + capacitance[-1]
    return capacitance, array


def test_weights_capacitance_and_settling_from_the_steps(tmp_path):
    figures = blocks.array_figures(read_table(case("blocks_top_plate.txt", tmp_path)), VREF)
    capacitance, array = known_array()
    assert figures["weights"] == pytest.approx(capacitance / (array + PARASITIC), rel=1e-6)
    assert figures["c_total_f"] * 1e15 == pytest.approx(array * 1e15, rel=1e-6)
    assert figures["c_parasitic_f"] * 1e15 == pytest.approx(PARASITIC * 1e15, rel=1e-5)
    assert figures["settling_mv"] == pytest.approx(SETTLING_MV, abs=1e-6)


def test_weights_come_bank_8_first(tmp_path):
    weights = blocks.array_figures(read_table(case("blocks_top_plate.txt", tmp_path)), VREF)["weights"]
    assert weights[0] > 0.49 and weights[-1] < 0.003
    assert weights[0] / weights[1] == pytest.approx(2 * 1.004 / 0.997, rel=1e-7)


def test_rising_bank_step_fails(tmp_path):
    table = read_table(case("blocks_top_plate.txt", tmp_path))
    edges = blocks.step_edges()
    table["v(top)"] = np.where(table["time"] > edges[4] + blocks.DRIVE_DELAY, table["v(top)"] + 0.1, table["v(top)"])
    with pytest.raises(SystemExit):
        blocks.array_figures(table, VREF)


def test_falling_known_step_fails(tmp_path):
    table = read_table(case("blocks_top_plate.txt", tmp_path))
    edges = blocks.step_edges()
    known = (table["time"] > edges[1] + blocks.DRIVE_DELAY)
    table["v(top)"] = np.where(known, table["v(top)"] - 0.06, table["v(top)"])
    with pytest.raises(SystemExit):
        blocks.array_figures(table, VREF)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("v(load)", ""),
    lambda text: text.replace("v(load)", "v(other)"),
    lambda text: "\n".join(text.split("\n")[:600]),
    lambda text: text.replace("e-01", "e-0x", 1),
])
def test_garbled_top_plate_table_fails(tmp_path, change):
    with pytest.raises(SystemExit):
        blocks.array_figures(read_table(case("blocks_top_plate.txt", tmp_path, change)), VREF)


def test_missing_top_plate_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_table(tmp_path / "top_plate.txt")


# Droop

def test_droop_is_returned_less_held(tmp_path):
    assert blocks.droop_figure(read_table(case("blocks_droop.txt", tmp_path))) == pytest.approx(3e-3, abs=1e-8)


def test_droop_sign_follows_the_sides(tmp_path):
    swapped = case("blocks_droop.txt", tmp_path, lambda text: text.replace("v(topp)", "v(swap)", 1)
                   .replace("v(topn)", "v(topp)", 1).replace("v(swap)", "v(topn)", 1))
    assert blocks.droop_figure(read_table(swapped)) == pytest.approx(-3e-3, abs=1e-8)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("v(topn)", "v(top)"),
    lambda text: "\n".join(text.split("\n")[:250]),
    lambda text: text.replace("e-04", "e-0y", 1),
])
def test_garbled_droop_table_fails(tmp_path, change):
    with pytest.raises(SystemExit):
        blocks.droop_figure(read_table(case("blocks_droop.txt", tmp_path, change)))


def test_missing_droop_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_table(tmp_path / "droop.txt")


def test_case_tables_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("blocks_cases", CASES / "blocks_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.HERE = tmp_path
    generator.main()
    for name in ("blocks_offset_steps.txt", "blocks_top_plate.txt", "blocks_droop.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


def test_sampling_gain_is_held_difference_over_input(tmp_path):
    # 1.4978 V against 0.0003 V held for 1.5 V against 0 V
    table = read_table(case("blocks_droop.txt", tmp_path))
    assert blocks.sampling_gain(table) == pytest.approx(1.4975 / 1.5, rel=1e-9)


def test_swapped_sides_give_no_sampling_gain(tmp_path):
    swapped = case("blocks_droop.txt", tmp_path, lambda text: text.replace("v(topp)", "v(swap)", 1)
                   .replace("v(topn)", "v(topp)", 1).replace("v(swap)", "v(topn)", 1))
    with pytest.raises(SystemExit, match="no sampler gives"):
        blocks.sampling_gain(read_table(swapped))
