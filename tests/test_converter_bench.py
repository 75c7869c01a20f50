import numpy as np
import pytest

from sundial.converter_bench import codes_at, core_lines, core_nodes, supply_powers
from sundial.simulation import ROOT, read_table
from sundial.startup_bench import subcircuits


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
