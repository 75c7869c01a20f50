import re
from itertools import combinations
from pathlib import Path

import pytest

from sundial.simulation import subcircuits, terminals

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/comparator_delay.sp"
NETLIST = ROOT / "build/xschem/comparator.spice"

# the comparator's ports as the delay deck names them
PORTS = {"vdd": "vdd_comparator", "vss": "0", "clk": "comp_clk", "inp": "inp", "inn": "inn",
         "outp": "outp", "outn": "outn"}


def deck_node(name):
    return PORTS.get(name, f"xdut.{name}")


def deck_pairs(text):
    pairs = set()
    for inside in re.findall(r"(?m)^let pair = vecmax\(abs\((.*)\)\)$", text):
        nodes = re.findall(r"v\(([^)]+)\)", inside)
        if len(nodes) == 1:
            nodes.append("0")
        if len(nodes) != 2:
            raise ValueError(f"unreadable pair: {inside}")
        pairs.add(tuple(sorted(nodes)))
    return pairs


def netlist_pairs(text):
    ports, elements = subcircuits(text)["comparator"]
    pairs = set()
    for element in elements:
        nodes = {deck_node(name) for name in terminals(element)}
        pairs.update(combinations(sorted(nodes), 2))
    return pairs


def test_delay_deck_watches_every_pair_of_every_comparator_device():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make netlists")
    missing = netlist_pairs(NETLIST.read_text()) - deck_pairs(DECK.read_text())
    assert not missing, f"the delay deck does not watch {sorted(missing)}"


def test_a_device_left_out_of_the_deck_is_found():
    netlist = """.subckt comparator VDD VSS CLK INP INN OUTP OUTN
XMa OUTP CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMb OUTP NEW VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends
"""
    deck = """let pair = vecmax(abs(v(outp) - v(comp_clk)))
let pair = vecmax(abs(v(outp)))
let pair = vecmax(abs(v(comp_clk)))
"""
    missing = netlist_pairs(netlist) - deck_pairs(deck)
    assert missing == {("outp", "xdut.new"), ("outp", "vdd_comparator"), ("vdd_comparator", "xdut.new")}


def test_a_garbled_pair_fails():
    with pytest.raises(ValueError):
        deck_pairs("let pair = vecmax(abs(v(a) - v(b) - v(c)))\n")
