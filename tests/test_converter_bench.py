import numpy as np
import pytest

from sundial.converter_bench import BLOCK_CURRENTS, FIRST_FRAME, SPLIT_TOLERANCE_UW, TIMING_NODES, block_powers, \
    codes_at, core_lines, core_nodes, deck, split_gap_uw, supply_current_steps, supply_devices, supply_powers
from sundial.simulation import ROOT, read_table
from sundial.simulation import subcircuits


def write_table(path, time, words, vdd=1.8):
    names = ["time"] + [f"v(d{bit})" for bit in range(9, -1, -1)]
    rows = []
    for moment, word in zip(time, words):
        rows.append([moment] + [vdd * ((word >> bit) & 1) for bit in range(9, -1, -1)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_codes_are_read_msb_first(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    words = np.where(time < 0.5e-6, 717, 306)
    write_table(tmp_path / "run.txt", time, words)
    table = read_table(tmp_path / "run.txt")
    assert list(codes_at(table, [0.2e-6, 0.8e-6], 1.8)) == [717, 306]


def test_bit_between_levels_fails(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    write_table(tmp_path / "run.txt", time, np.full(200, 5))
    table = read_table(tmp_path / "run.txt")
    table["v(d2)"][:] = 0.9
    with pytest.raises(SystemExit):
        codes_at(table, [0.5e-6], 1.8)


def test_read_past_the_run_fails(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    write_table(tmp_path / "run.txt", time, np.full(200, 5))
    with pytest.raises(SystemExit):
        codes_at(read_table(tmp_path / "run.txt"), [2e-6], 1.8)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_table(tmp_path / "absent.txt")
    time = np.linspace(0, 1e-6, 200)
    write_table(tmp_path / "run.txt", time, np.full(200, 5))
    text = (tmp_path / "run.txt").read_text().split("\n")
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(text))
    with pytest.raises(SystemExit):
        read_table(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("\n".join(text[:20]))
    with pytest.raises(SystemExit):
        read_table(tmp_path / "short.txt")


def test_core_instance_fills_every_port_of_the_analog_core():
    ports, _ = subcircuits((ROOT / "spice/sar_adc.spice").read_text())["sar_adc"]
    nodes = core_nodes("vdd_comp")
    assert len(nodes) == len(ports)
    assert dict(zip(ports, nodes))["vdd_comp"] == "vdd_comp"
    instance = next(line for line in core_lines(1.8, "vdd_comp").replace("\n+", " ").split("\n")
                    if line.startswith("xadc "))
    assert instance.split()[1:-1] == nodes


def test_comparator_cells_are_on_their_own_supply():
    _, elements = subcircuits((ROOT / "spice/sar_adc.spice").read_text())["sar_adc"]
    supplies = {element[-1].lower(): element[1].lower() for element in elements if element[0].lower().startswith("x")}
    for cell in ("comparator", "sr_latch", "clock_gate"):
        assert supplies[cell] == "vdd_comp"
    for cell in ("bootstrap_switch", "top_clamp", "cdac"):
        assert supplies[cell] == "vdd"


def test_comparator_power_is_a_share_of_the_supply_power():
    time = np.linspace(0, 1e-6, 200)
    # ngspice gives a delivering source's current as negative and the 0 V sense as positive
    table = {"time": time, "i(vsupply)": np.full(200, -30e-6), "i(vreference)": np.full(200, -8e-6),
             "i(vcomparator)": np.full(200, 20e-6)}
    supply, reference, comparator = supply_powers(table, (0.1e-6, 0.9e-6), 1.8, 1.5)
    assert supply == pytest.approx(54e-6)
    assert reference == pytest.approx(12e-6)
    assert comparator == pytest.approx(36e-6)


# power by block
CASES = ROOT / "tests/cases"
STAND_IN = (CASES / "supply_split.spice").read_text()


def test_supply_devices_of_the_stand_in_core():
    assert supply_devices(subcircuits(STAND_IN)) == [
        ("samplers", "m.xadc.xsample_p.xmsource_up.msky130_fd_pr__pfet_01v8", 1),
        ("samplers", "m.xadc.xsample_p.xmdrain_up.msky130_fd_pr__pfet_01v8", -1),
        ("bank_drivers", "m.xadc.xarray_n.xbuffer8.xmoutput_p.msky130_fd_pr__pfet_01v8_hvt", 1),
        ("bank_drivers", "m.xadc.xarray_n.xmsource_follower.msky130_fd_pr__nfet_01v8", 1),
        ("samplers", "m.xadc.xclamp.xmreset_up.msky130_fd_pr__pfet_01v8", 1)]


@pytest.mark.parametrize("after, added", [
    ("xsample_p VDD VSS SAMPLE INP TOP_P bootstrap_switch", "rbias VDD TOP_P 1k"),
    ("XMclamp_p TOP_P clamp VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1",
     "XRleak VDD clamp VSS sky130_fd_pr__res_generic_po W=1 L=1"),
    ("cwire_top TOP_P VSS 15f", "xextra VDD VSS CLK TOP_P TOP_N OUT_P OUT_N comparator")])
def test_anything_else_on_vdd_fails(after, added):
    assert after in STAND_IN
    with pytest.raises(SystemExit):
        supply_devices(subcircuits(STAND_IN.replace(after, f"{after}\n{added}")))


def test_supply_devices_of_the_core():
    netlist = "\n".join(path.read_text() for path in sorted((ROOT / "build/xschem").glob("*.spice")))
    cells = subcircuits(netlist + (ROOT / "spice/cdac.spice").read_text() + (ROOT / "spice/sar_adc.spice").read_text())
    devices = supply_devices(cells)
    blocks = [block for block, _, _ in devices]
    # nine in each sampler and one in the clamp, two in each of the 18 buffer chains
    assert blocks.count("samplers") == 19
    assert blocks.count("bank_drivers") == 36
    signs = {name: sign for _, name, sign in devices}
    assert signs["m.xadc.xsample_n.xmrecharge.msky130_fd_pr__pfet_01v8"] == -1
    assert signs["m.xadc.xarray_p.xbuffer8.xmoutput_p.msky130_fd_pr__pfet_01v8_hvt"] == 1


def test_block_current_follows_the_mode_of_each_device():
    name = "m.xadc.xsample_p.xmdrain_up.msky130_fd_pr__pfet_01v8"
    lines = supply_current_steps([("samplers", name, -1)]).splitlines()
    assert lines[:2] == [f"let {vector} = 0 * time" for vector in BLOCK_CURRENTS.values()]
    assert lines[2] == (f"let samplers_current = samplers_current + (-1) * @{name}[id]"
                        f" * ((@{name}[vds] ge 0) - (@{name}[vds] lt 0))")


def test_split_changes_only_what_the_deck_saves(tmp_path):
    devices = supply_devices(subcircuits(STAND_IN))
    plain = deck("header.spice", "cells.spice", tmp_path, 1.8, 1.5, FIRST_FRAME)
    split = deck("header.spice", "cells.spice", tmp_path, 1.8, 1.5, FIRST_FRAME, devices)

    def circuit(text):
        return [line for line in text.splitlines() if not line.startswith((".save", "+ @", "let ", "wrdata"))]

    assert circuit(plain) == circuit(split)
    assert f"+ @{devices[0][1]}[id] @{devices[0][1]}[vds]" in split.splitlines()
    written = next(line for line in split.splitlines() if line.startswith("wrdata")).split()
    assert {f"v({node})" for node in TIMING_NODES} | set(BLOCK_CURRENTS.values()) <= set(written)


def test_power_by_block_known_answers():
    table = read_table(CASES / "converter_currents.txt")
    span = (0.5e-6, 4.5e-6)
    supply, reference, comparator = supply_powers(table, span, 1.8, 1.5)
    blocks = block_powers(table, span, 1.8)
    assert supply == pytest.approx(71.1e-6)
    assert reference == pytest.approx(69.0e-6)
    assert comparator == pytest.approx(63.0e-6)
    assert blocks["samplers"] == pytest.approx(3.6e-6)
    assert blocks["bank_drivers"] == pytest.approx(4.5e-6)

    logic = 50.0
    parts = {"comparator": comparator * 1e6, "samplers": blocks["samplers"] * 1e6,
             "bank_drivers": blocks["bank_drivers"] * 1e6, "reference": reference * 1e6, "logic": logic}
    total = (supply + reference) * 1e6 + logic
    assert split_gap_uw(parts, total) == pytest.approx(0.0, abs=1e-9)
    assert split_gap_uw(parts, total + 0.9 * SPLIT_TOLERANCE_UW) == pytest.approx(0.9 * SPLIT_TOLERANCE_UW)


def test_split_that_misses_a_block_fails():
    parts = {"comparator": 63.0, "samplers": 3.6, "bank_drivers": 4.5, "reference": 69.0, "logic": 50.0}
    total = sum(parts.values())
    for name in ("samplers", "bank_drivers"):
        with pytest.raises(SystemExit):
            split_gap_uw({**parts, name: 0.0}, total)
    with pytest.raises(SystemExit):
        split_gap_uw({**parts, "samplers": parts["samplers"] + 2 * SPLIT_TOLERANCE_UW}, total)
